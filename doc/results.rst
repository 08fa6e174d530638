Results of long runs
====================

These runs are too long for CI, so they are started by hand or by make targets and recorded here,
failures too. Every figure comes from the schematic (transistor netlists with junction areas and
estimated wire loads, kit models, ngspice) unless it says otherwise.

Transistor spectrum
-------------------
``make spectrum`` runs the whole modulator on a -6 dBFS sine (10 uA peak behind 10 MOhm and 20 pF)
and measures the last record of the bitstream with a four-term Blackman-Harris window over the
7.8125 kHz band, the tone taking its bin and four bins either side and DC's lobe left out. The full
record is 4,096 clocks with five tone cycles (1220.7 Hz) after 54 clocks of warm-up. Attempts use
2,048 clocks with four cycles (1953.1 Hz, ``make spectrum RECORD=2048 CYCLES=4``), whose band holds
only eight noise bins. A single estimate of a flat floor near 41 dB spreads by about 2 dB (standard
deviation) at 2,048 clocks and 1.5 dB at 4,096, so two runs that differ by less than about 3 dB are
not told apart.

.. list-table::
   :header-rows: 1
   :widths: 8 40 12 10 10 20

   * - Attempt
     - Circuit
     - Record
     - reltol
     - SNDR
     - ngspice time, one thread
   * - first build
     - chop every 8 clocks (N = 8), one-diode splitter
     - 4,096
     - 1e-3
     - 38.2 dB
     -
   * - first build
     - N = 8, one-diode splitter
     - 2,048
     - 1e-3 / 1e-4
     - 38.3 / 41.1 dB
     - 62 / 116 min
   * - 1
     - chop at every clock (N = 1), one-diode splitter, first-build cells
     - 2,048
     - 1e-4
     - 48.9 dB
     - 100 min
   * - 1, coarse
     - the same circuit
     - 2,048
     - 1e-3
     - 53.6 dB
     - 44 min

The first-build rows are the runs behind the design review's findings C7 and C9. Attempt 1 gained
about 10 dB from the chop at every clock alone. Its spectrum has a floor of about -55 to -64 dB a
bin (relative to the tone) across the band, rising to about -47 dB a bin at 20 to 30 kHz, and no
harmonic stands clear of the floor. The 1e-3 run of the same circuit reads 4.7 dB higher, which is
more than the estimator's usual spread but is a single pair of runs whose bitstreams part after
202 clocks.

Tolerance
---------
Convergence is judged clock by clock with ``python3 -m kamberloop.convergence COARSE.raw FINE.raw``,
which reads both runs at each falling clock edge and reports the clocks whose bits agree and the
largest difference of v1p - v1n before the first bit that differs. The runs are attempt 1's circuit
at tt.

.. list-table::
   :header-rows: 1

   * - Coarse against fine
     - Clocks compared
     - Bits agree for
     - Largest v1p - v1n difference before that
   * - reltol 1e-3 against 1e-5
     - 300
     - 202 clocks
     - 0.111 mV
   * - reltol 1e-3 against 1e-4
     - 2,102
     - 202 clocks
     - 0.085 mV
   * - reltol 1e-4 against 1e-5
     - 300
     - all 300
     - 0.031 mV

At 1e-4 the first state is within 0.03 mV of the 1e-5 run over 300 clocks, well below the 0.11 mV that
a 1.5 ns swap difference makes, so 1e-4 is the tolerance of every spectrum run. The 1e-5 run took
6.4 s a clock, 1e-4 2.9 s and 1e-3 1.25 s on one thread.
