Design notes
============

Each design failure met on the way, with its cause and the fix.

Chop divider without a stable operating point
---------------------------------------------
The last divider stage had its D input on an undriven net, so the operating point failed (singular
matrix at that net), ngspice fell back to a transient operating point and the run started from a
metastable state. The stage now toggles from its own Q_N, like the others, and the operating point
converges directly.

Offset bench lost its vectors between sweeps
--------------------------------------------
The first dc_offset deck kept the per-phase results in vectors of the plot that was current before
each sweep. Every new sweep makes a new current plot, so the loop variable disappeared after the first
pass. The deck now runs the two chop phases as plain steps and carries results in control variables.
