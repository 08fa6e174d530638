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
   * - 2
     - N = 1, integrators with the mended leak, two-path splitter with the timed swap (commit 19bdd63)
     - 2,048
     - 1e-4
     - not finished
     - over 197 min
   * - 3
     - the same circuit, the full record
     - 4,096
     - 1e-4
     - stopped unfinished
     - 121 min when stopped
   * - 4
     - N = 1, the splitter's units grouped (commit eb5eace, the circuit on main)
     - 4,096
     - 1e-4
     - 44.6 dB
     - 307 min
   * - 5
     - the same circuit
     - 2,048
     - 1e-4
     - 56.2 dB
     - 170 min
   * - trial
     - attempt 4's circuit with the swap window and the loop coefficient restored (commit 4c597d8, branch window)
     - 2,048
     - 1e-4
     - 51.1 dB
     - 228 min

The first-build rows are the runs behind the design review's findings C7 and C9. Attempt 1 misses the
60 dB target. Attempt 1 gained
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

Attempt 3 was stopped by hand after 121 minutes of ngspice time, because the 2,048-clock run of the
same circuit showed that it could not end before the working session did. It gave no figure.
Attempt 2 had run for 197 minutes of ngspice time, against 100 for attempt 1, when these results were written,
and had not finished. Both were slowed by the splitter's unit devices (see Run times).

Attempts 4 and 5 and the window trial ran side by side on one thread each, from 08:25, 09:40 and
09:38 UTC, while CI and the trial's bench runs shared the machine, and took 307, 170 and 228 minutes,
about 4.4 to 6.5 s a clock against the 3.4 s of a 20-clock profile. Attempt 4 is the full record on the
circuit on main and gives 44.6 dB. Read with a scratch script on the same spectrum, its in-band floor
has a median of about -58 dB a bin, and the third to fifth harmonics (three bins each) read -53 to
-55 dBc, a few dB above that floor, so distortion and a raised floor both miss the 60 dB target. The
second harmonic shares bins with the tone's window lobe and was not read. Attempt 5, on the same circuit at 2,048 clocks, gives 56.2 dB with a floor near -63 dB a
bin. The two differ by 11.6 dB, far more than the estimator's spread, so the SNDR depends strongly on
the record and tone, and the 2,048-clock figures cannot stand for the full record. The window trial
gives 51.1 dB at 2,048 clocks, 5.1 dB below attempt 5, which is more than the spread at that length,
so in this single pair of runs the swap window does not raise the SNDR. The best transistor figure on the full record
stays below 60 dB after the recorded attempts.

Three runs started on the trimmed cells with earlier versions of the two-path splitter, two with the
chop at every clock and one with it held, were cut off unfinished, two by the end of a working session
and one when the machine was shut down. They gave no figure and are not counted.

Mismatch spectra
----------------
``make spectrum RECORD=2048 CYCLES=4`` on the nominal circuit and with ``SAMPLES=2 SEED=1`` (samples
10001 and 10002) were started side by side at 03:27 UTC on commit dbbcb37, the circuit on main with
both integrators chopped, one thread each. They shared the machine with CI and three block trials,
and had run 4 h 21 min of ngspice time each at 07:48 UTC without finishing. They end with the working
session, so they give no figure. Earlier 2,048-clock runs of the same record took 170 to 307 minutes
with the second integrator unchopped. The chopped second integrator switches at every clock edge,
which we take to be why these runs are longer. The review's figures under F1 (56.18 dB nominal,
46.80 and 46.45 dB with two samples, commit 09ab953, second integrator unchopped) remain the only mismatch spectra, and the swap window's mismatch spectra were not run.

Offset
------
The offset row judges the mean of 30 mismatch samples plus and minus three standard deviations, and
the offset is what the loop reads at zero input. dc_offset holds both integrators, the D1 stage and
both dac pairs, with each integrator's difference held by a floating source and its common mode free.
One transient runs the four states of chop and bit twice, at zero input and with the input stepped,
and then steps the input and D1 with the chop held. The null is the input and D1 at which both
integrators' mean differential currents vanish, with the gains of the swapping run (design notes).

dc_offset with 30 samples at each corner, in the clean-clone ``.ci/run`` of commit e1d7f44
(schematic, the deck with its 50 ns step limit). The per-phase figures are the standard deviation of
offset_chop0 times three, and offset_chop1 is within 0.3 uA of it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean, sigma
     - Mean ± 3 sigma
     - Samples' extremes
     - Each chop phase, 3 sigma
     - D1 at the null, sigma
   * - tt_027C_1v80
     - -61.7 nA, 125.8 nA
     - -439 to +316 nA
     - -504 and +263 nA
     - 21.0 uA
     - 9.1 mV
   * - ss_n40C_1v62
     - -90.5 nA, 193.1 nA
     - -670 to +489 nA
     - -704 and +252 nA
     - 24.3 uA
     - 9.8 mV
   * - ff_085C_1v98
     - -60.2 nA, 108.9 nA
     - -387 to +266 nA
     - -431 and +163 nA
     - 19.9 uA
     - 8.9 mV

The row's ±400 nA is met at ff only, and the ±200 nA stretch nowhere. The nominal circuit reads about
-65 nA, about the size of the sensor leak line of the budget below. The spread is mismatch, in two parts of about equal size
at ss: a few percent of each sample's per-phase offset, which chopping does not cancel, and the D1 at
which the unchopped D1 stage balances the second integrator, referred to the input by the first
integrator's finite gain (design notes, where the attempts are given).

The figures below, from the earlier bench that held the first integrator alone, are kept for the
record. They are from dc_offset with 30 samples in the clean-clone .ci/run of commit 18e05c3, the
integrators with the mended leak and the splitter with the timed swap, its units grouped, and the
second integrator unchopped. The offsets of that bench were printed as the null input, the opposite
sign of what the loop reads.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean, sigma
     - Mean ± 3 sigma
     - Each chop phase, 3 sigma
   * - tt_027C_1v80
     - 59.7 nA, 23.0 nA
     - -9 to +129 nA
     - 18.8 uA
   * - ss_n40C_1v62
     - 67.6 nA, 37.9 nA
     - -46 to +181 nA
     - 22.0 uA
   * - ff_085C_1v98
     - 53.4 nA, 5.5 nA
     - +37 to +70 nA
     - 17.1 uA

The row's ±400 nA and its ±200 nA stretch are met at every corner. The budget's lines,
with what was measured for each (no mismatch unless a spread is given):

.. list-table::
   :header-rows: 1

   * - Line
     - Budget
     - Measured
   * - DAC charge per transition, rise against fall
     - 60 nA
     - +6.80 and -6.88 fC into 0.72 V, 0.08 fC apart, under 1 nA (hand run at tt, reltol 1e-4)
   * - Swap injection and settling
     - 40 nA
     - -7.8 / -6.9 / -10.2 nA at tt / ss / ff (the transient part of dc_offset, hand runs with no mismatch)
   * - Sensor leak on the bench's 10 MOhm
     - 70 nA
     - 69.6 / 75.1 / 64.8 nA of static offset at tt / ss / ff (the same hand runs), the pin's voltage over 10 MOhm
   * - Residue of the swapped splitter and first integrator, 3 sigma
     - 150 nA
     - 69 / 114 / 17 nA at tt / ss / ff
   * - The splitter alone, each phase, 3 sigma
     - about 1 uA
     - 1.38 / 1.57 / 1.26 uA at tt / ss / ff (splitter_offset, 30 samples, the same .ci/run)

The sensor leak at ss is 5 nA over its line, inside the row's margin. Each phase on its own is offset
by 18 to 22 uA at 3 sigma, almost all of it from the first
integrator's two cell sets, which the loop absorbs as a square wave at half the clock rate. The -260 nA
that the first build's transient read with no mismatch came from the bench, not the circuit. Every chop
edge of the old pattern followed a clock with the bit at 1, so every swap lost its 130 ns of the same
-20 uA integrand, about -327 nA in all. Held chop gave +63 nA and the bit held at either level
averaged 61.5 nA. The new pattern gives every chop edge each bit state equally.

Whole loop under mismatch
-------------------------
``make loop_offset`` runs the modulator at 0 uA for 1,500 clocks from the states of dc_offset's null
of the same sample, and reads the loop's offset from the density over the last 1,480 clocks with the
error still held in the first state added back. dc_offset and the loop deck instantiate the same
devices in the same order, so a sample is the same circuit in both (checked on node voltages at the
first operating point). The loop runs are on commit e3eb62c (the circuit on main) at tt, and their
density alone resolves only 27 nA, one bit in the record. The null of the earlier static-gain deck
(e3eb62c) and of the present deck (commit 2590ba7, the same samples by hand) are given beside them.

.. list-table::
   :header-rows: 1

   * - tt_027C_1v80
     - Loop, density alone
     - Loop, with the first state
     - dc_offset, static gains
     - dc_offset, gains of the swapping run
   * - nominal
     - -54.1 nA
     - -47.0 nA
     - -55.7 nA
     - -65.7 nA
   * - sample 1
     - -54.1 nA
     - -65.6 nA
     - -54.1 nA
     - -64.1 nA
   * - sample 2
     - -135.1 nA
     - -141.1 nA
     - -172.9 nA
     - -204.0 nA
   * - sample 3
     - -54.1 nA
     - -61.8 nA
     - -2.6 nA
     - -3.9 nA

The bench and the loop agree within about 60 nA a sample, which is within the row's margin but far
more than the loop's resolution. The bench averages each chop phase over both bit states, while at
zero input the loop's bitstream is close to 1010 and can lock to the chop, so a gain that differs
between the phases (F1) acts on the dac's ±20 uA. That is the likely cause and is not proven. The
runs took 1 h 55 min to 2 h 5 min of one thread each on a loaded machine.

``make mismatch_sine`` runs a -6 dBFS 5 kHz sine for 410 clocks with five mismatch samples at
ss_n40C_1v62, and fits the last 400 bits with the sine and a constant (schematic, the circuit of
commit e3eb62c run on commit fb3fb04; the post script of commit 6ae231e was run by hand on the raw
files after the first post script failed on the saved vectors' names). The DC term adds back the
error held in the first state, since 400 bits alone resolve 100 nA.

.. list-table::
   :header-rows: 1

   * - Sample
     - DC term
     - Gain
     - Mean D1
     - First states
     - Second states
     - Clamp
   * - 1
     - -100.6 nA
     - 0.929
     - -0.09 uA
     - 2.67 to 6.51 uA
     - 2.89 to 4.89 uA
     - not engaged
   * - 2
     - -114.7 nA
     - 0.974
     - -0.24 uA
     - 4.16 to 6.60 uA
     - 2.61 to 3.78 uA
     - not engaged
   * - 3
     - -81.3 nA
     - 0.956
     - -0.23 uA
     - 3.41 to 6.20 uA
     - 3.56 to 5.27 uA
     - not engaged
   * - 4
     - +281.1 nA
     - 1.045
     - +0.67 uA
     - 3.21 to 8.18 uA
     - 2.14 to 4.61 uA
     - not engaged
   * - 5
     - -126.2 nA
     - 0.983
     - -0.06 uA
     - 2.81 to 5.88 uA
     - 1.99 to 3.91 uA
     - not engaged

Before the second integrator was chopped, the same run on three samples (commit 09ab953, review runs)
read DC terms of +246, +350 and -884 nA, gains of 0.948 to 0.979, a mean D1 of 0.38 to 2.02 uA and
first states down to 1.85 uA. Chopping it brought the mean D1 within 0.67 uA and the DC terms within
-126 to +281 nA, while the gain still spreads from 0.93 to 1.05, more than the fit's resolution of
about 1.4 %, for a reason not found. The nominal run at ss was stopped by its time-out on the loaded
machine and is not recorded. Each run took about 40 minutes of one thread.

Swap and integrator benches
---------------------------
The integrator block benches in the signoff run of commit 19bdd63 (schematic):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - swap_loss (ns of the previous integrand)
     - 137.8
     - 134.0
     - 156.4
     -
   * - swap_loss_slope (ns/uA)
     - 0.736
     - 0.771
     - 1.021
     - 0.15
   * - swap_loss_direction (ns)
     - 0.17
     - -0.20
     - 0.08
     - 1.5
   * - swap_loss_sign (ns)
     - -2.36
     - -2.72
     - -2.48
     - 1.5
   * - gain_bow_1 / gain_bow_2 (%)
     - 0.098 / 0.050
     - 0.483 / 0.130
     - 0.343 / 0.272
     - 1.5 for the first
   * - dc_gain_1 / dc_gain_2 (dB)
     - 43.7 / 45.2
     - 49.1 / 48.9
     - 45.6 / 54.8
     - 40

The integrators' DC gain was mended in three steps, each read with integrator_gain at tt:

.. list-table::
   :header-rows: 1

   * - Attempt
     - dc_gain_1 / dc_gain_2 at tt
   * - trimmed cells, divider lean 0.5225, half-scale clamp, plain discharge mirror
     - 23.1 / 22.7 dB
   * - divider lean set on the integrators' states, clamp and discharge mirror mended
     - 50.1 to 52.0 / 53.0 to 53.5 dB in two trials (hand runs; their ff figures were not read back)
   * - the same with the squarer/divider's output cascodes on their own gate line (this circuit)
     - 43.7 / 45.2 dB, with 45.6 / 54.8 dB at ff and 49.1 / 48.9 dB at ss

The last step was taken for ff, where the output mirror's input cascode had run out of VDS (design
notes), and it gave up some of the gain at tt. The tilt reads zero at every corner
because the two halves are mirror images with no mismatch, so only the bow carries information until
the bench runs with mismatch samples. chop_swap now runs at reltol 1e-4. On this circuit at tt its
figures at 1e-4 and 1e-5 differed by at most 0.013 ns (0.7355 against 0.7358 ns/uA, 0.153 against
0.165 ns and -2.366 against -2.358 ns).

The swap loss still grows with the integrand by five to seven times its budget. The mended leak cut
the growth at tt from 1.15 to 0.74 ns/uA. Scratch decks with ideal cells put the rest on the
squarer/divider's settling at small outputs (design notes). Scaled from the review's 0.68 ns/uA case,
this growth is a third harmonic near -59 dBc at -6 dBFS.

Swap and tilt under mismatch
----------------------------
chop_swap and integrator_linearity find each sample's own nulls in each chop phase before they
measure, and each has a short mode for the sampled rows (``--at short=1``). Hand runs of the short
modes with 30 samples at tt (``signoff sim signoff/kamber_loop.toml BENCH --corner tt_027C_1v80
--at short=1 --samples 30 -j 2``, schematic, on the commits named):

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - Mean ± 3 sigma of 30 samples
     - Limit
     - Commit
   * - swap_loss_direction (short mode)
     - 0.89 ns (the full bench reads 0.13 ns)
     - -2.55 to +5.77 ns
     - 1.5 ns
     - b3b2e08
   * - gain_tilt_1_phase0 (short mode)
     - 0
     - -5.40 to +5.27 %
     - 0.7 %
     - fca99ea
   * - gain_tilt_1_phase1 (short mode)
     - 0
     - -5.23 to +5.91 %
     - 0.7 %
     - fca99ea

The two phases' tilts are opposed (correlation -0.95, sigma 1.8 % each), so their mean spreads only by
-0.72 to +0.99 %, but the loop sees the difference as a gain alternating at half the clock. The
full integrator_linearity bench at nominal reads a bow of 0.098 % at tt on commit fca99ea, as before.
Each short run took 51 s (integrator_linearity) and 70 s (chop_swap) on one thread of a machine
loaded 14 to 17 on 8 cores.

Swap window trial
-----------------
Branch window2 (commit 08cc10a) parks both of the first integrator's cell sets on a held dump node for
the first 0.24 us of every clock at tt, timed by a 1 uA ramp on 0.4 pF from the buffered clock and
an nfet comparator, with the chop delayed behind the window by kit delay cells and capacitor units of
64.7 um. Hand runs on that commit (schematic, no mismatch):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - swap_loss
     - 2.315 ns
     - 2.073 ns
     - 4.249 ns
   * - swap_loss_slope
     - -0.0015 ns/uA
     - 0.0103 ns/uA
     - -0.0283 ns/uA
   * - swap_loss_direction
     - -0.072 ns
     - -0.008 ns
     - -0.077 ns
   * - swap_loss_sign
     - -0.002 ns
     - 0.008 ns
     - -0.046 ns
   * - Window length (scratch timer deck)
     - 0.239 us
     - 0.289 us
     - 0.196 us
   * - dc_density at +10 uA
     - 0.755
     -
     -
   * - Modulator supply
     - 567.1 uA
     -
     -

It meets all three swap rows at every corner. The window's length follows the comparator nfet's VT,
so the loop coefficient moves by roughly -6 % and +6 % at ss and ff before the MIM corners
(estimated from the window lengths). With the window, chop_swap takes 18 to 20 minutes a corner
against 3.2, and dc_density 22 minutes at tt. integrator_gain, startup, integrator_linearity and the
whole-loop benches were not run on that commit.

The trial merge of the window with the whole-loop dc_offset (branch window_loop, commit be6a8f2) was
run with six mismatch samples at tt (``signoff sim ... dc_offset --samples 6 --seed 1``), beside ten
samples of main's circuit from the same seed (commit dbbcb37). Adding the window changes the order of
the devices, so a sample number is not the same circuit in the two decks, and only the spreads compare.

.. list-table::
   :header-rows: 1

   * - tt_027C_1v80
     - Offsets of the samples
     - Mean ± 3 sigma
     - Largest per-phase offset, its residual
   * - plain swap, 10 samples
     - -60, -12, -99, -39, -380, -107, -364, -37, -47, +139 nA
     - -566 to +364 nA
     - 26.4 uA, -380 nA (1.4 %)
   * - swap window, 6 samples
     - +52, -122, -242, -42, +75, -39 nA
     - -403 to +297 nA
     - 19.8 uA, -242 nA (1.2 %)

The residual that chopping leaves is about the same share of each sample's per-phase offset with and
without the window, so the unequal swap losses of the two sets are not what sets it. The window's
decks take 1.6 to 6 times as long (a dc_offset sample 117 to 151 s against 69 to 92 s in the same
hand runs), which CI cannot carry at 90 runs a bench. The plain swap stays on main. The window's
mismatch spectra were not run, because its 2,048-clock run would take more than the working session.

Crossings
---------
``make crossings`` (schematic, no mismatch, commits 32e9abf and 77964d5, circuit of commit 12b3b2a):

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - ss_n40C_1v62
     - slow, 85 C, 1.62 V
     - fast, 85 C, 1.62 V
     - fast, -40 C, 1.98 V
   * - geometric_mean_sweep error (5 %)
     - 2.20 %
     - 1.47 %
     - 3.36 %
     - 1.62 %
   * - comparator_step delay (50 ns)
     - 22.5 ns
     - 20.9 ns
     - 15.1 ns
     - 17.2 ns
   * - squarer_divider_loop margin (45 deg)
     - 62.4
     - 61.8
     - 60.6
     - 59.6
   * - buffered_diode_loop margin (45 deg)
     - 63.6
     - 60.6
     - 59.6
     - 58.4
   * - comparator_loop margin (45 deg)
     - 103.2
     - 74.1
     - 61.3
     - 58.9
   * - integrator_gain 1 / 2 (40 dB)
     - stopped at its time-out
     - 46.6 / 47.8 dB
     - 47.4 / 57.0 dB
     - 41.8 / 43.9 dB
   * - splitter_offset chopped offset, nominal
     - 75.1 nA
     - 69.3 nA
     - 64.8 nA
     - 70.8 nA
   * - splitter headroom at -20 / +20 uA (goal 50 mV)
     - 36.3 / 32.0 mV
     - 77.9 / 148 mV
     - 96.9 / 215 mV
     - 280 / 417 mV
   * - dc_density (0.72 to 0.78)
     - 0.745
     - 0.740
     - 0.745
     - 0.750
   * - startup (100 us)
     - 12.2 us
     - 13.18 us
     - 10.68 us
     - 9.42 us

Slow and cold with MIM and resistors high is the ss corner itself. No block stopped working or missed
a row where it ran. The two integrator_gain runs at -40 C stopped at their time-out on a machine
loaded 14 on 8 cores. The cases left out then were run by hand on commit 47c3812, the circuit of
commit dbbcb37 (``signoff sim`` of integrator_gain, dc_density and startup with ``--at temp=-40``,
``--at vdd=1.62`` or ``--at temp=85``, one job at a time). integrator_gain at slow and cold is the
ss corner, whose time-out is now 25 minutes, and CI runs it.

Recovery
--------
``make recovery`` (schematic, commits c24c658 and 77964d5, circuit of commit 12b3b2a). A clock counts
as recovered when, from it to the end of the run, every 32-clock window of the bitstream is within 3/32
of (1 + iin/20 uA)/2, no run of equal bits is longer than max(8, 2/density of the rarer bit), and both
integrators' common modes stay at 1 uA or more, with at least 64 clocks left. Each run lasts 160
clocks after the event.

.. list-table::
   :header-rows: 1

   * - Case
     - tt_027C_1v80
     - ss_n40C_1v62 at 85 C (1.62 V)
   * - +19 uA DC, from capacitors at balance
     - 0 clocks (largest state 15.7 uA)
     - not recovered (a run of 98 ones)
   * - +19 uA DC, from a supply ramp with the input applied
     - fails
     - not run
   * - -19 uA DC
     - not recovered (largest state 58.7 uA)
     - not recovered (39.6 uA)
   * - clock stopped for 20 us
     - not recovered in 160 clocks (turning back at clock 158)
     - latched, bitstream at 1 to the end
   * - +25 uA step back to zero
     - not recovered, swinging with D1 near ±45 uA
     - not run
   * - reference removed for 20 us
     - 0 clocks
     - not run
   * - +19 uA DC, mismatch sample 1
     - 61 clocks
     -

+19 uA DC recovers at once from capacitors at balance, and fails from a supply ramp with the input
applied. make recovery starts every case from capacitors at balance, so the supply-ramp case is not
one of its runs. Samples 2 and 3 were not run. The cause of the failures is the D1 stage's cut-off of
the second integrator's input (design notes), and the fix is not built yet.

Clamps
------
``make clamps`` (schematic, commit 77964d5) drives each integrator's cell set with ix at its largest
(7 uA in the first, 6.4 uA in the second) and iy = 0, and sweeps the other state up to 40 to 73 uA.

.. list-table::
   :header-rows: 1

   * - Point
     - Largest output, first
     - Clamp, first
     - Largest output, second
     - Clamp, second
   * - tt_027C_1v80
     - 49.9 uA
     - 11.92 uA
     - 49.4 uA
     - 9.49 uA
   * - ss_n40C_1v62
     - 41.4 uA
     - 11.52 uA
     - 41.4 uA
     - 9.24 uA
   * - ff_085C_1v98
     - 43.1 uA
     - 12.15 uA
     - 42.3 uA
     - 9.67 uA
   * - ss, 85 C, 1.62 V (the lowest output)
     - 35.8 uA
     - 12.09 uA
     - 35.7 uA
     - 9.65 uA
   * - ss, 85 C, 1.98 V (the highest clamp)
     - 49.0 uA
     - 12.36 uA
     - 48.5 uA
     - 9.81 uA

Over every process corner, -40 and 85 C and 1.62 and 1.98 V the clamps span 11.35 to 12.36 uA and
9.09 to 9.81 uA, at least 23.7 uA below the lowest largest output. A scratch sweep of one cell set at
ss_n40C_1v62 (no mismatch) showed that the clamped copy reads about 6 % below the state at every state
and bends softly toward its limit from about 8 uA (8.57 uA of copy at a 9.72 uA state), where at tt
it stays within 3 % up to 10.8 uA.

Input splitter
--------------
splitter_swap runs the input stage alone with the chop toggling for seven clocks at six DC inputs and
fits the charge lost at each swap as q0 + t0 i + t1 i^2. splitter_offset takes 30 mismatch samples of
the input stage alone in each chop phase. Both are in the signoff run of commit 19bdd63, except the
offset at ss and ff (hand runs of the same bench and commit).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Loss at each swap, -15 / +15 uA (ns of input)
     - 3.34 / 1.67
     -
     -
     -
   * - Loss growth t1 (ns/uA)
     - -0.038
     -
     -
     -
   * - Second harmonic at -6 dBFS (dBc)
     - -74.5
     - -74.7
     - -73.7
     - -71
   * - Offset in each phase, 3 sigma of 30 samples (uA)
     - -1.87 to +1.64
     - -2.13 to +1.86
     - -1.72 to +1.51
     - ±1

The per-phase offset and the swap charge trade against each other through the units' area. The
attempts so far:

.. list-table::
   :header-rows: 1

   * - Splitter
     - Each phase, 3 sigma
     - Swap loss at -15 / +15 uA, second harmonic
   * - first build's sizes, one diode per path
     - about 2.4 uA (design review)
     - 17.0 / 10.3 ns, about -59 dBc
   * - four times that area
     - 1.22 uA (28 samples, scratch decks at tt)
     - 62.5 / 37.7 ns, about -48 dBc
   * - timed swap, shared flip, 4 um2 units (this circuit)
     - 1.87 uA
     - 3.34 / 1.67 ns, -74.5 dBc

The loop absorbs a per-phase offset as a square wave at half the clock, and the first integrator's cell
sets add 18 to 22 uA of their own at 3 sigma, so the splitter's share is small beside them.

Supply
------
Each block's own supply current at tt with zero input, from the supply bench (hand runs for the first
two columns, signoff runs for the last two):

.. list-table::
   :header-rows: 1

   * - Block
     - First build
     - Trimmed cells, one-diode splitter
     - Trimmed cells, two-path splitter
     - Mended leak, timed-swap splitter (19bdd63)
   * - First integrator
     - 282.2
     - 259.4
     - 259.7
     - 260.4
   * - Second integrator
     - 227.0
     - 206.1
     - 206.1
     - 205.8
   * - Input splitter
     - 43.9
     - 43.9
     - 71.0
     - 70.6
   * - Comparator
     - 11.3
     - 11.5
     - 11.5
     - 11.5
   * - Bias
     - 6.1
     - 6.1
     - 6.1
     - 6.1
   * - DAC pairs
     - 6.0
     - 6.0
     - 6.0
     - 6.0
   * - D1 stage
     - 3.1
     - 3.2
     - 3.2
     - 3.2
   * - Kit cells
     - 0.2
     - 0.2
     - 0.2
     - 0.2
   * - Modulator, uA
     - 579.7
     - 536.2
     - 563.8
     - 563.7

Run times
---------
Wall time of each bench in the clean-clone ``.ci/run`` of commit e1d7f44, which took 88.7 minutes on
8 cores that it shared with three 2,048-clock spectrum runs, so the machine carried 11 to 13 jobs and
every figure is about two to three times the time of a run alone. The project's CI of commit dbbcb37
took 84 minutes. Both are far over the 30 minutes that we allow (listed as ci_time in
signoff/pending). The times are taken from each run folder's first and last file, and the total is
the sum over the bench's jobs.

.. list-table::
   :header-rows: 1

   * - Bench
     - Jobs
     - Mean, minutes
     - Longest, minutes
     - Total, minutes
   * - chop_swap (3 full at reltol 1e-4, 90 short)
     - 93
     - 1.6
     - 10.7
     - 152
   * - dc_offset
     - 90
     - 1.4
     - 2.0
     - 123
   * - integrator_linearity (3 full, 90 short)
     - 93
     - 1.3
     - 10.0
     - 117
   * - dc_density
     - 3
     - 36.6
     - 39.9
     - 110
   * - startup
     - 3
     - 20.7
     - 22.1
     - 62
   * - dc_conversion (three inputs, run as three jobs by its command)
     - 1
     - 28.3
     - 28.3
     - 28
   * - integrator_gain
     - 3
     - 6.8
     - 9.7
     - 20
   * - splitter_swap
     - 3
     - 5.5
     - 6.3
     - 17
   * - splitter_offset
     - 90
     - 0.1
     - 0.2
     - 9
   * - supply
     - 1
     - 8.3
     - 8.3
     - 8
   * - comparator_step, geometric_mean_sweep and the three loop benches
     - 15
     - under 1
     - 0.9
     - 4

The three sampled benches take about 60 % of the total. Their short modes were cut to about half
their former time (design notes), dc_offset to less than half with its 50 ns step limit, and
integrator_gain's time-out was raised to 25 minutes after it stopped at 10 minutes at ss in the
project's CI. The earlier table, from the clean-clone run of commit 18e05c3 before the sampled rows,
had the spec group at 24.2 minutes.

The clean-clone run of commit 1c247e1 had taken 43.6 minutes, its dc_density 19 to 24 minutes a
corner. A 20-clock profile of dc_density at tt (hand run, default tolerance) put almost all of that
time into the splitter's 608 unit transistors (design notes), and grouping them into kit devices
with m and mult took the profile from 46.7 s to 25 to 29 s and dc_density at tt alone to 5.0 minutes
(hand run on an otherwise lightly loaded machine). At reltol 1e-4 the same profile takes 3.4 s a
clock, about 240 time steps, most of them within a few nanoseconds of the clock edges.
