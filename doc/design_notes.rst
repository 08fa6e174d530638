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

Soft clamp on the discharge copies
----------------------------------
The first clamp was a series nfet with its gate on the nc cascode line. nc sits near 0.96 V, so the
state copy under it left saturation from about 3 uA and the discharge term was compressed over the
whole normal range (5.1 uA passed where 9.1 uA was asked, at tt). The clamp is now a min circuit: a
limit source feeds the copy and an nfet diode takes the surplus, which a mirror removes from a second
limit source. The copy stays saturated up to the limit (now 7 uA in the first integrator and 5.5 uA in the
second).

Geometric-mean cell
-------------------
- The output erred by 6 to 8 % at tt and ff, because M3 and the copies had their drains near 1.1 V while
  the input pins sat at 0.5 to 0.75 V. Native cascodes gated by the input pins now hold those drains
  just below the pins, so channel-length modulation cancels.
- pfet_01v8 mirror diodes left the subtraction node near 0.3 V at ss_n40C_1v62. The mirror mains are
  lvt pfets with pfet_01v8 cascodes on pc.
- Without compensation the follower loop of each buffered diode had 31 to 33 degrees of margin and rang
  near 550 MHz. A small MIM capacitor on each input pin gives more than 60 degrees.
- The first loop-gain readings were false, because the injection copies shared bias lines. The bench now
  gives each copy its own bias cell and opens the loop at the follower's gate. The opened copy is derived
  from the cell netlist at run time, so it cannot go stale.
- Ratio-matched bypass capacitors (1.2 pF a side, more than 50 times M3's gate) made the 2 uA follower
  sinks slew, and settling took 190 ns. The sinks were raised to 6 uA and the followers widened, which
  brought settling to 81 to 105 ns. The plan's 50 ns is not met yet (listed in signoff/pending).

Supply over the limit
---------------------
The first whole-modulator supply run drew 629 uA at tt, over the specification's 600 uA before the
decimator's share. The twelve translinear cells' followers (12 uA a geometric-mean cell) and the
reference currents dominated. The references were cut to 3 uA and 2 uA (the first integrator's
capacitors shrunk to 44 pF to keep tau at 1.8 us), the geometric-mean follower sinks to 5 uA and the
clamp limits to 7 uA and 5.5 uA, which brought the modulator to 580 uA. The geometric-mean error at ff
rose from 3.68 % to 3.88 % and its settling to 69 to 115 ns.

Squarer/divider cell
--------------------
- Errors of +44 % and -16 % at the corners of the 2 to 8 uA grid, from moderate inversion at 0.5 uA and
  mobility loss at 32 uA. The cell uses W/L = 0.67 and a midpoint that leans towards M1's gate
  (0.5225/0.4775 in both the resistors and the capacitors), which brings the worst error to 15.6 % at tt.
- The gain on the ix = iy diagonal erred by -9 % at ss and +11 % at ff, because the core drains sat at
  different levels. A native cascode on M2 and native diodes under the iy pin and n3 now put every core
  drain one native VGS below its own node.
- The loop gain crossed unity up to three times at small iy, because above the pole of the output copy
  the loop transconductance rises from gm1 towards gm1 + gm2. The final sizing crosses once, and the
  bench takes the smaller of the first and last crossings' margins.
- A slow settling tail of about 3 % (400 ns) came from the 1 % ratio error that M3's gate leaves on the
  midpoint, amplified at the output. The total divider resistance was cut to 200 kOhm.

Input stage and comparator
--------------------------
- pfet_01v8 sub-units of w = 2.4 gave 1.40 uA instead of 1.2 uA, because current per width rises below
  w = 4. The input stage uses w = 2 sub-units, with its bias and return sources built from the same unit.
- Single wide cascodes against narrow ones moved the copy ratio by 0.43 % (a -150 nA systematic offset).
  The copies now use repeated unit cascodes.
- In the comparator, regular pfets left the sense node too low and put the inn buffer in triode at ss.
  The mirror, follower and load are lvt pfets. A plain output inverter did not track the feedback node's
  levels and stuck high at tt, so the output stage is a replica of the feedback amplifier.

Parameters on instance lines
----------------------------
The integrator first passed its sizes to the cell sets as ``cellset params: i0w=...``. That ran in a
plain ngspice session, but under the sign-off start-up file (HSPICE compatibility) ngspice read
``params:`` as a node and stopped with an unknown subcircuit. Instance lines now give the values
plainly (``cellset i0w={i0w} ilw={ilw}``).

Operating points that ignore .ic
--------------------------------
The first headroom runs used ngspice's ``op`` command, which ignores ``.ic``. The integrators then
ran away from balance, the discharge clamps engaged, and the least margin read -650 mV on a clamped
copy. The bench now reads each point at the start of a 1 ns transient, whose operating point holds the
capacitors at their ``.ic`` values, like every whole-modulator deck.

Slow offset sweeps
------------------
Under the sign-off start-up file, every point of the offset bench's DC sweeps converged only through
gmin stepping, and one mismatch sample took over five minutes, which would have put 90 samples far
past the CI budget. The bench now sweeps three points a chop phase and takes the null from the line
through them, which brought a sample to under a minute. Per-phase nulls of up to 12 uA at
ss_n40C_1v62 had fallen outside the first, narrower sweep, and the common-mode balance of some ff
samples below 0.62 V, so both ranges were widened.

Chop every eight clocks
-----------------------
With the chop swapping every eight clocks, each swap lost about 125 ns of the previous clock's
integration while the cell sets settled at their new operating points. A loss that recurs every
eighth clock modulates the first integrator's gain and folds shaped quantization noise into the band,
and a 2,048-clock -6 dBFS run gave 38.3 dB. The chop now toggles at every clock edge from a single
kit flip-flop, so the loss is nearly the same at every clock and acts as a fixed filter on the
integrand. The same run then gave 48.9 dB at reltol 1e-4 (doc/results.rst).

Comparator follower without loop gain at ss
-------------------------------------------
The new comparator_loop bench found no unity-gain crossing at ss_n40C_1v62. The lvt nfet follower had
its body at vss while its source sits near 0.85 V, so the body effect raised its drop to 0.74 V, fb
pinned at 1.56 V and the amplifier's gain collapsed. The follower now sits in its own p-well tied to
sense (deep n-well), with the sense wire load raised to 12 fF for that well. That cut the margins at
tt and ff to 53 and 51 degrees, so a 3 x 3 um MIM capacitor on fb was added, which gives 64 and 59
degrees. Tying the pfet follower's well as well gave 44 degrees and was dropped.

Bias-unit sources that do not scale with width
----------------------------------------------
Hand runs of the bias-unit sources against width showed that current per width changes at small
widths: an nfet sink of w = 2.5 gives 5.59 uA, not 5, and a pfet limit source of w = 14 gives 5.91 uA,
not 7. The clamps therefore sat at 5.9 and 4.7 uA, and a half-width limit source set against a
full-width one gave a -0.2 uA clamp offset at ss. Both limit sources of a clamp are now built from one
repeated unit.

Clamp half copy
---------------
The leaner clamp forms the surplus ilim - u at half scale. A half copy of l = 4 moved by +8, +16 and
+3 % against the state copy at tt, ss and ff. A stacked pair of the state transistor's own size sits a
constant 4 % low at every corner, which moves only the common mode.

Follower sinks trimmed too far
------------------------------
A 3 uA sink on the squarer/divider's iy follower cut the follower off at iy = 0, because the divider
feeds up to 4.2 uA into g1. The iy pin fell to 0.06 V and the largest output fell from 48 to 31 uA at
tt, so that sink stays at 4.4 uA. A 4.4 uA loop-follower sink with 0.4 pF on n3 left the output 5.5 %
off 100 ns after an iy step, against 1.4 % before, so that sink is 5.6 uA with 0.35 pF.

Swap loss read from the capacitor voltages
------------------------------------------
The first chop_swap deck compared v1p - v1n with and without swaps. Its slope goes as 1/gm+ + 1/gm-,
so it differs once the two runs' states part, and the loss drifted from 202 to -9 ns over identical
clocks. The bench now reads D = u+ - u- through a state transistor on each capacitor and fits each
clock's change of the difference between the two runs.

Bench faults in the integrator benches
--------------------------------------
- Holding the probes with behavioural sources sent every operating point to source stepping (4 s a
  point), so each hold is now set from the previous point's state.
- ``reset`` drops the save list, which gave raw files of up to 520 MB. The save is repeated after it.
- ``option klu`` hung for 13 minutes on the 81 us transient, so the deck keeps the default solver.
- ``meas when`` failed on three-point sweeps, so the fine sweeps have five points.

Convergence run at another tone
-------------------------------
The first reltol 1e-5 run for the clock-by-clock comparison was given a shorter record, which also
changed the tone's frequency (it is set as cycles in the record), so its bitstream could not be
compared with the 2,048-clock runs. The spectrum deck now takes the run's length as its own parameter
(clocks), and the comparison run keeps the record and tone of the runs it checks.

Whole-modulator benches past their time-out
-------------------------------------------
The first full sign-off run with the chop at every clock and the two-path splitter stopped all three
dc_density runs at their 20-minute time-out. Hand runs had taken 9 to 11 minutes at tt, but the
sign-off run shared the machine's cores with two long spectrum runs. The whole-modulator benches now
have time-outs of 40 to 60 minutes, which bound a hung run and leave room for a loaded machine.

Headroom read on series units and switches
------------------------------------------
The headroom bench judged every transistor against its own VDSAT. The common-mode sources are strings
of four pfet units with one gate, and the discharge copy is a stacked pair, so their lower units sit in
triode by design and the bench read -244 mV at tt. The two-path splitter's pin and chop switches had
also been renamed, which let them through the bench's list of switches. Units in series with one gate,
whose joining node reaches no other transistor, are now judged as one device on their summed VDS, and
the switch pattern takes the new names. What is left at ss_n40C_1v62 is real: the cascode of a
common-mode source at +10 uA and the squarer/divider's drain follower at 0 uA.

Integrator leak from the divider's lean
---------------------------------------
Both integrators held only 21 to 25 dB of DC gain. The leak was linear and odd in the state and the
same in both chop phases, so it came from a static error of the cells against the state. The largest
part was the squarer/divider's averaging-divider lean of 0.5225, which had been set to flatten the
corners of the 2 to 8 uA grid and instead tilted the output by about 8 % across the states the
integrators use (iy from 0.6 to 1.5 times ix). The lean is now 0.5084, set on those states.

Clamp and discharge mirror bending the state copy
-------------------------------------------------
With the lean mended, the clamp's surplus mirror still bent the discharge copy by up to 4 % across
the states, because its drain sat on the geometric-mean cell's input at 0.25 V at ff, and the
uncascoded discharge mirror followed the state node and alone held the gain near 38 dB. The clamp is
now a pfet mirror whose two sources are fed by matched limit sources, which sit in triode together
below the limit, and the discharge mirror is cascoded at nc.

Starved output cascode in the squarer/divider
---------------------------------------------
At ff the output mirror's input cascode on the shared pc line ran out of VDS, so XP1 sat at VSD = VSG
while XP2 and XP3 sat near 0.8 V, which tilted the output by another 1 % across the states. The
cascodes are now lvt devices on a local gate line (pk) from a small diode.

Gain bench voided by a leak of the wrong sign
---------------------------------------------
One trial turned a leak negative, and ``db()`` of the negative gain voided the integrator_gain run
without a figure. The bench now prints the signed leaks first.

Splitter swap charge
--------------------
The first two-path splitter lost 62.5 ns of input at each swap after -15 uA and 37.7 ns after
+15 uA, because the path taking the pin had to charge its diode node by the step of VGS(I_B + iin)
from the input, and its own source flip moved with it. The swap is now timed. For about 5 ns after
each chop edge the pin rests on the sensor's capacitance and the two diode lines are shorted, so the
path going idle drops its gate charge into both lines at once and moves x+ and x- alike. One shared
flip, fed by both paths' copies, gives the x halves, so its gate does not move at the swaps. The loss
fell to 1.3 to 3.3 ns, with a growth of -0.038 ns/uA (splitter_swap, tt).

Swap loss set by the squarer/divider
------------------------------------
The swap loss kept growing with the integrand (0.74 ns/uA at tt) after the leak was mended. Scratch
decks stepped one cell set alone between the two halves' operating points and reproduced the bench
(0.71 ns/uA). With an ideal squarer/divider in the set the loss fell to 22 to 28 ns with no growth,
and with both cells ideal to 1 ns, so the squarer/divider sets it. After a 35 uA integrand its output
must fall from 11 to 0.5 uA, its loop node n3 slews by 0.39 V, and the output mirror and the next
geometric-mean input then settle slowly at that small current. Faster cells were not enough: a
quarter-size output mirror, doubled sinks and smaller divider capacitors left the growth at 0.42 to
0.83 ns/uA. A trial that parks both sets' outputs on a dump capacitor for the first 0.24 us of every
clock brought the growth to 0.003 / 0.053 / -0.018 ns/uA at tt / ss / ff (chop_swap, hand runs).
The swap window below finishes that trial.

Swap window
-----------
On branch window (commit 4c597d8, a branch that was later lost and rebuilt as window2, commit 08cc10a), not yet on main, both cell sets' outputs wait on a dump node for
the first 0.24 us of every clock (tt), timed by a 1 uA ramp on 0.4 pF from the rising clock, and
reach the capacitors only once the sets have settled. In hand runs of chop_swap on that commit the
loss's growth fell to 0.017 / 0.013 / -0.017 ns/uA at tt / ss / ff, the sign difference to
0.11 / 0.43 / 0.27 ns, and the loss itself from about 140 ns to 2.3 to 2.8 ns.

The window opens at every clock, so it scales the first integrator's input by the share of the clock
it leaves: 0.755 / 0.727 / 0.770 at tt / ss / ff with the capacitors held (integrator_gain's new
window_scale_1). Without the window the swaps alone left 0.868 / 0.874 / 0.848, so the spectrum runs
so far saw a loop coefficient 13 % below its design value at tt. The trial cuts the capacitor units
from 74.5 to 64.7 um (44.6 to 33.7 pF a half), which puts the coefficient back on its design value
at tt, 3.7 % low at ss and 2.0 % high at ff. Left floating, the dump node wandered between 0.7 and
1.2 V at tt, so a quarter-beta copy of the state transistor at 1 uA now holds it at 0.739 / 0.771 /
0.705 V, near the states' balance. The trial draws 567.8 uA at tt (supply), and its integrator gain,
gain bow, density and start-up stay as on main (hand runs at tt, and at ss and ff for the integrator
benches), and dc_conversion reads 0.120 / 0.500 / 0.750 at tt. dc_offset ties the integrator's clock
low, so its transient still reads the swaps without the window, and it was not rerun. Its 2,048-clock
spectrum run read 51.1 dB against 56.2 dB for the circuit on main (doc/results.rst), so it stays off
main, and chop_swap takes about 10 minutes a corner with it.

Splitter offset against its swap charge
---------------------------------------
Growing one device group of the splitter at a time (30 samples at tt) put about 43 % of the
per-phase offset's variance on the diode, sink and flip-input units, 29 % on the bias sources, 19 % on
the x halves and flip and 8 % on the common-mode sources. Wider or longer diode units at w/l = 1/4
multiplied the swap charge's growth t1 by 5 to 10, while narrow long units (w = 0.42, l = 8) lowered
both the mismatch and t1. Bias strings of four units, or units longer than the bias master's 2 um,
lost current to body effect, so I_B fell toward 20 uA, which starved the -20 uA point and raised t1,
and common-mode strings of eight lost 10 % of their current. A trial with narrow long units, bias
units of w = 5.3 l = 4.04 and wider common-mode units met both splitter rows, but at ss only at their
limits (-1.00 uA, -71.2 dBc), left the input stage's cascode headroom below zero at ss and was not run
through dc_conversion or dc_offset, so it is not in the circuit yet.
Rerun on the grouped devices of commit 7a88f48 (hand runs, worktree trial, 30 samples), the same sizes
gave -0.84 to +0.80 / -0.74 to +0.72 / -0.68 to +0.67 uA at ss / tt / ff and a swap second harmonic of
-71.2 dBc at ss and -75.9 dBc at tt, while splitter_offset's own headroom at -20 uA and ss fell to
-11.8 mV in the worst sample. It stays out of the circuit until the headroom is mended, since the
spectrum run of this issue is on the present splitter.

Headroom read on the new clamp and swap timing
----------------------------------------------
The first headroom run on the mended integrators read -113 mV at every input, on a limit source of
the second integrator's clamp. Below the limit both limit sources of the new clamp sit in triode by
design, and the splitter's swap-timing logic and diode-line short were also outside the bench's list
of by-design devices. Both are now left out, with a test, and the bench reads the real least margins
(the squarer/divider's drain follower and a common-mode cascode at ss).

Whole-modulator decks slowed by the splitter's unit devices
-----------------------------------------------------------
With the two-path splitter the whole-modulator decks ran about twice as slowly, and the clean-clone
CI took 43.6 minutes. A 20-clock profile of dc_density at tt showed the same time steps and Newton
iterations as before, but a second input stage added to the deck took its analysis time from 46.7 s
to 85.6 s, so almost all of it went into evaluating the splitter's 608 unit transistors. Each group of
matched units is now one kit device with ``m`` for its current and ``mult`` for its mismatch, since the
kit divides the mismatch draw by sqrt(l w mult). The profile then took 25 to 29 s, with a bitstream and
states equal to the unit netlist's within 1e-15.

A first try used one wide device with ``nf`` fingers. It matched the units' currents at tt, but the
kit scales its VT shift by a narrow-width factor of the whole width, so 250 groups of 40 narrow nfet
units spread by 104 nA while the fingered devices spread by 77 nA, and splitter_offset fell from
0.59 uA to 0.40 uA at 1 sigma. With ``m`` and ``mult`` the same groups spread by 97 nA, within the
estimate's spread of the units' figure. Two seeds of splitter_offset at tt on both netlists (30 samples
each) read 0.586 and 0.435 uA on the units and 0.441 and 0.455 uA on the grouped devices, so the
first seed's 0.59 uA was a high draw of the same statistics.

Offset bench blind to the second integrator
-------------------------------------------
dc_offset held the first integrator's capacitors at balance with no second integrator, so it could
not see the second integrator's offset, which the loop nulls by holding D1 off centre and which the
first integrator's finite gain then refers to the input. It read -46 to +181 nA at ss while whole-loop
runs with mismatch read up to -884 nA. The second integrator is now chopped with the first, and the
bench holds both integrators, the D1 stage and both dac pairs. It holds only each pair's difference,
with a floating source, so each common mode settles where its capacitor currents cancel, as in the
loop. From one transient it takes the mean differential currents over the four states of chop and bit
and their steps with the input and with D1, and solves for the input and D1 at which both vanish.

Offset bench slowed by separate analyses
----------------------------------------
The first whole-loop offset deck found the common-mode balance from a chord, then took the four
states and the two steps as separate ``dc`` sweeps. Each ``dc`` command starts from a fresh operating
point, every point needed gmin stepping, and a run took 160 s at tt, about 240 core-minutes for the
90 runs of CI. With the common modes left free no chord is needed, and the steps are read from the
end of the same transient, which brought a run to 50 s.

Mismatch draws shared between two decks
---------------------------------------
A sample's mismatch follows the order in which its deck instantiates devices. To check dc_offset's
null against a free-running loop of the same sample, dc_offset instantiates the loop's blocks in the
modulator's order with every other transistor below them, and the loop_offset deck places its clock
buffer and state probes after the modulator. Node voltages of the input stage and of both
integrators' reference sources at the first operating point then agree between the two decks to all
printed digits (two samples at tt, hand run).

D1 stage cutting off the second integrator after an overload
------------------------------------------------------------
In make recovery a 20 us clock stop latched the modulator at slow, hot and 1.62 V, and at tt the clock
stop and a +25 uA step back to zero did not settle within 160 clocks. During the overload D1 runs to
42 to 47 uA. The first integrator's smaller half holds against its 12 uA clamp as intended, but the D1
stage passes 0.2 D1, about 9 uA, to the second integrator, three times its 3 uA input common mode, so
one x2 input falls to zero. That half's squarer/divider then has no input, its state collapses to
0.01 to 0.1 uA and the other half runs to 50 to 85 uA, and D1 comes back at only about 0.3 uA a clock.
The clamps cannot help, because the lost term is the input, not a state copy (make clamps puts every
clamp at least 23.7 uA below the squarer/divider's largest output). Near full scale the second
integrator's states also run past its clamp: at -19 uA DC they reach 40 to 59 uA and the bitstream
has not settled after 160 clocks. The fix is not built yet: a limit of about 2.5 uA on each D1-stage
copy (above the 1.2 uA that -6 dBFS takes, and checked at +-19 uA DC), and the overload detector that
the plan calls for past 200 clocks, triggered by a state comparator, since a correct stream at
+-19 uA holds runs of up to about 80 equal bits.

Integrator benches under mismatch
---------------------------------
- chop_swap compared a swap run with a held-chop run. With mismatch, one cell set's offset (up to
  about 13 uA at the input) drove the held run's state away, and the swap run's integrand became
  20 uA plus or minus that offset in alternate phases, so the loss's growth read as a direction
  difference of 4.4 to 8.1 ns. The bench now finds each phase's null from a short run with the
  capacitors held, feeds the held run its phase's null and the swap run each phase's null switched
  with the chop.
- The first short stimulus for the sampled row (11 clocks, 8 swaps for 5 fitted terms) read 1.69 ns at
  nominal where the full bench reads 0.13 ns. With 13 clocks, three swaps in each direction and sign,
  and terms for each phase's gain, its tilt and a cubic state share, it reads 0.89 ns. That is still
  outside the full bench's resolution, and the cause is open.
- integrator_linearity held the capacitors at the nominal balance, and eight of ten samples stopped.
  It now finds each phase's null and common-mode balance first. Every DC point fell back to gmin
  stepping, sweep continuation included, so the bench reads its points from one transient that is
  stopped, altered and resumed at each 4 us step. Gear integration is needed there, because the
  trapezoidal rule rings without decay on a capacitor held by an ideal source.
- Its gm came from separate probe transistors 2 mV apart, whose own mismatch (about 3.9 mV of VT at
  w = 1, l = 2) swamped the spacing, and one sample read a tilt of -89 %. Each probe's gm is now taken
  by stepping its own gate.

Per-phase tilt and swap direction under mismatch
------------------------------------------------
With 30 samples at tt each chop phase's gain tilts with D by about 1.8 % (sigma), opposite in the two
phases, and the swap direction spreads by 1.3 ns (sigma) about a 1.6 ns mean. Both are far outside
the 0.7 % and 1.5 ns targets at 3 sigma. Since the phases alternate at every clock, the loop sees a
gain modulated at half the clock in proportion to D1, which folds shaped noise near 500 kHz into the
band. This is the cell sets' own mismatch, not a bench fault, and the mismatch spectra show its cost.

Offset bench against static gains
---------------------------------
The first whole-loop offset deck divided the swapping run's mean current by a gain read from static
steps. Each swap loses part of every clock's integrand, the offsets' as much as the input's, so that
understated the offset by the share the swaps leave (0.856 at tt). The deck now repeats the swapping
period with the input stepped, takes both gains from the two periods, and scales the static D1 steps
by the same share. Nominal at tt moved from -55.7 to -65.7 nA, and a run takes about 80 s.

CI past its half hour
---------------------
The clean-clone CI of the whole-loop offset bench and the two sampled integrator rows took 84 minutes.
With eight runs side by side a dc_offset sample took about 95 s and a short chop_swap sample about
120 s, and each bench runs 90 times. dc_offset's transient was held to 10 ns steps by ngspice's
default step limit. A 50 ns limit moved two samples' offsets at tt by 0.9 and 3.2 nA and took a run
to less than half the time. In the same CI integrator_gain stopped at its 10-minute time-out at
ss_n40C_1v62: every static point there needs gmin stepping, and its second pass at reltol 1e-5 alone
takes about five minutes. Its time-out is now 25 minutes.

Short linearity stops missed with relaxed step control
------------------------------------------------------
The sampled rows' short modes were sped up by lifting the truncation-error control where figures are
read from settled states (the nulls of chop_swap, every static step of integrator_linearity), by 1 us
steps in integrator_linearity and by a 50 ns step limit at reltol 2e-4 in chop_swap's two runs. With
1 us steps integrator_linearity's short mode then missed its stop at 15 us: ngspice warned that the
stop would set a breakpoint in the past, ran on to the end, and every later figure failed on a
division by zero. Each stop fell on the probes' repeating breakpoint at the end of the step, which we
take to be the cause. The stops now come 1 ns before that breakpoint. Against the old short modes
the swap direction moved by at most 0.049 ns and the phase tilts by at most 0.015 % over the nominal
circuit and six samples at tt, and a short run takes about half the time (hand runs, commit 5428fe3
against dbbcb37).

Larger cell-set devices against the loop offset
-----------------------------------------------
Doubling W and L of the geometric-mean cells' lvt units and of the squarer/divider's lvt units (four
times the area at the same W/L, with the bypass capacitors grown to keep their ratio) cut dc_offset's
sigma from 158 to 104 nA at tt and from 227 to 176 nA at ss (ten samples, seed 1, schematic, trial
commit fe9074e on branch big_units), so ss still misses ±400 nA. Doubling the state transistors alone
changed nothing. The larger gates and bypass capacitors dropped the buffered diode's phase margin to
36.5 degrees and the divider's at (iy 8, ix 1) to 38 degrees at tt, below their 45-degree rows, and
the swap-loss sign difference grew to -11 ns, so the sizes are not on main. They would need new
compensation of both follower loops, which was not tried.

A least-squares split of the ten samples' figures puts the offset at about 1.2 to 1.7 times the mean
of the two chop phases' offsets plus 9 to 14 nA for each mV of D1 at the null. The D1 null spreads by
about 11 mV (sigma) in every variant, and carries about half of the offset at ss. The D1 stage is
neither chopped nor large (lvt w = 0.42, l = 4.2 copies of the state and 2/2 pfet mirrors, about 1 uA
each), so its current offset into the second integrator's input is nulled by D1, and the first
integrator's finite gain refers that D1 to the input. The scaling of the per-phase spread with the
units' areas puts about 45 % of its variance in the geometric-mean cells and little in the
squarer/divider, so most of the rest sits in devices not resized here, most likely the output
mirrors, whose currents nearly cancel on the capacitor. Chopping the D1 stage with the sets and
enlarging the output mirrors are the next steps. Neither was tried.

Squarer/divider drain follower out of headroom at ss
----------------------------------------------------
XC2 holds M2's drain one native VGS below n3, level with M3's drain, while its own drain p2 is the
output mirror's gate, one lvt pfet VSG below the supply. At ss_n40C_1v62 the mirror's VSG (0.81 V at
13 uA) and M2's gate (0.90 V) nearly fill 1.62 V, so XC2 leaves saturation above about 9 uA and the
headroom bench reads -72 mV at +10 uA. A trial (branch headroom, commit 888c61f) took XC2's gate from
fb at l = 0.9, which puts M2's drain about 0.2 V lower at ss and leaves it almost in place at ff,
where the native follower's VGS is near zero. XC2 then reads +87 mV at +10 uA, and the cell's phase
margin and the swap figures stay within a few percent at tt and ss. Moving M2's drain off M3's level
also changed the leak, which turned negative in the second integrator at ff (-0.078 %), so
integrator_gain gives no figure there and the trial is not on main. With XC2 mended the output
mirror mains XP1 to XP3 read 19 to 30 mV at ss. Wider mains or a lower cascode line take their
headroom from the input cascode XP1c, which is already short at ff (-71 mV), and moving every core
drain down pushed M1 and M3 towards triode at ff. A cascode line that follows the mirror current is
the next thing to try. The bench also reads -201 mV at -15 uA on the input stage's common-mode
source cascode at ss, where the x- node sits at 1.25 V behind the minimum chop switch.
