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

The first-build rows are the runs behind the design review's findings C7 and C9. Attempt 1 misses the
60 dB target and is the best transistor figure so far. Attempt 1 gained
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

Attempts 2 and 3 were started on the trimmed cells with an intermediate version of the two-path
splitter, one with the chop at every clock and one with the chop held, and had not finished when
these results were written. They are not counted.

Offset
------
The offset row judges the mean of 30 mismatch samples plus and minus three standard deviations.
dc_offset holds the first integrator's capacitors at their common-mode balance and finds the input
that nulls the differential capacitor current, from static operating points in the four states of
chop and bit and a short transient with the chop toggling at every clock edge and the bit at every
second one. Figures are from hand runs of dc_offset (``signoff sim ... dc_offset --samples 30``) on
the two-path splitter and the trimmed cells.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean, sigma
     - Mean ± 3 sigma
     - Each chop phase, 3 sigma
   * - tt_027C_1v80
     - 57 nA, 23.4 nA
     - -13 to +127 nA
     - 20.4 uA
   * - ss_n40C_1v62
     - 69 nA, 75.8 nA
     - -158 to +297 nA
     - 23.7 uA
   * - ff_085C_1v98
     - 48 nA, 7.1 nA
     - +26 to +69 nA
     - 19.1 uA

The row's ±400 nA is met at every corner and the ±200 nA stretch is missed at ss. The budget's lines,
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
     - -5.5 / -12.3 / -15.0 nA at tt / ss / ff (the transient part of dc_offset)
   * - Sensor leak on the bench's 10 MOhm
     - 70 nA
     - 64.0 / 69.7 / 59.1 nA of static offset at tt / ss / ff, the pin sitting at 0.59 to 0.84 V
   * - Residue of the swapped splitter and first integrator, 3 sigma
     - 150 nA
     - 70 / 227 / 21 nA at tt / ss / ff
   * - The splitter alone, each phase, 3 sigma
     - about 1 uA
     - 1.22 uA, cancelling to 1.0 nA over both phases (28 samples, scratch decks at tt)

Each phase on its own is offset by 19 to 24 uA at 3 sigma, almost all of it from the first
integrator's two cell sets, which the loop absorbs as a square wave at half the clock rate. The -260 nA
that the first build's transient read with no mismatch came from the bench, not the circuit. Every chop
edge of the old pattern followed a clock with the bit at 1, so every swap lost its 130 ns of the same
-20 uA integrand, about -327 nA in all. Held chop gave +63 nA and the bit held at either level
averaged 61.5 nA. The new pattern gives every chop edge each bit state equally.

Swap and integrator benches
---------------------------
Hand runs of the integrator block benches (``signoff sim ... BENCH --corner C``) on the trimmed cells
and the two-path splitter, schematic:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Budget
   * - swap_loss (ns of the previous integrand)
     - 136.4
     - 132.8
     - 181.0
     -
   * - swap_loss_slope (ns/uA)
     - 1.151
     - 0.652
     - 1.061
     - 0.15
   * - swap_loss_direction (ns)
     - -0.09
     - -0.68
     - -0.61
     - 1.5
   * - swap_loss_sign (ns)
     - -1.59
     - -2.27
     - -3.41
     - 1.5
   * - swap_charge_gain, the splitter's swap charge (%)
     - -4.34
     - -3.82
     - -4.88
     -
   * - gain_bow_1 / gain_bow_2 (%)
     - 0.012 / 0.070
     - 0.030 / 0.277
     - 0.536 / 0.314
     - 1.5 for the first
   * - dc_gain_1 / dc_gain_2 (dB)
     - 23.1 / 22.7
     - 24.8 / 23.2
     - 22.0 / 20.8
     - 40 (rows of our own)

The tilt reads zero at every corner because the two halves are mirror images with no mismatch, so
only the bow carries information until the bench runs with mismatch samples. chop_swap was run at
reltol 1e-4 and 1e-5 on the same netlist and its figures moved by at most 0.04 ns. Both integrators
leak: the DC gain of 21 to 25 dB is set by an error that is linear and odd in the state and the same
in both chop phases, and the squarer/divider's state-dependent error is the suspect.

The splitter's swap charge is a loss of 62.5 ns of input after -15 uA and 37.7 ns after +15 uA (scratch
runs at tt), which follows the diode node's step of VGS(I_B + iin) - VGS(I_B) charged from the pin.
It is a gain error of about 4 % and a second harmonic estimated near -48 dBc at -6 dBFS. At -15 uA DC
it moves the density to 0.155 against 0.125, which leaves dc_conversion exactly at its 0.03 limit.

Ranked by analysis rather than by single SNDR figures, the leak is the largest known error in the
loop now. The ideal loop keeps 68 dB down to 34 dB of DC gain an integrator and falls to about 52 dB
at 20 dB, which is where both integrators sit. The swap-loss growth (about -55 dBc of third harmonic
at 1.15 ns/uA, scaled from the review's 0.68 ns/uA case) and the splitter's second harmonic come next.
None of these has been mended yet. With the first
build's device sizes the loss is 17.0 / 10.3 ns (about -59 dBc), and with small flips 6.0 / 3.7 ns.

Supply
------
Each block's own supply current at tt with zero input, from the supply bench (hand runs for the first
two columns, the signoff run for the last):

.. list-table::
   :header-rows: 1

   * - Block
     - First build
     - Trimmed cells, one-diode splitter
     - Trimmed cells, two-path splitter
   * - First integrator
     - 282.2
     - 259.4
     - 259.7
   * - Second integrator
     - 227.0
     - 206.1
     - 206.1
   * - Input splitter
     - 43.9
     - 43.9
     - 71.0
   * - Comparator
     - 11.3
     - 11.5
     - 11.5
   * - Bias
     - 6.1
     - 6.1
     - 6.1
   * - DAC pairs
     - 6.0
     - 6.0
     - 6.0
   * - D1 stage
     - 3.1
     - 3.2
     - 3.2
   * - Kit cells
     - 0.2
     - 0.2
     - 0.2
   * - Modulator, uA
     - 579.7
     - 536.2
     - 563.8
