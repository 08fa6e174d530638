Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and the plan.
They worked concrete cases through it by hand and with small Python models of the loop equations; no
circuit was simulated in the review. A second review of the plan added cases S1 to S4. The first
transistor build was then run outside CI at cases no bench names and read as netlists and waveforms,
which gave C1 to C9. A review of the revised splitter and supply budget gave D1 to D4, and one of the
chop at every clock, the linearity target and the tolerance rule gave E1 to E5. Runs of the second
build with mismatch in the whole loop, and a review of the plan for the model and the layout, gave F1
to F6. Each finding is listed
with its failing case, its severity, the fix and the bench or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A plain diode feeding the averaging divider errs by 3 to 6 % at 4/16 uA with R = 10/gm, and a
       divider large enough for 1 % loading adds 2.4 times the noise budget.
     - serious
     - M1 and M2 are buffered diodes: a native follower drives the gate and the divider, so no divider
       current flows in them. R is sized for noise and speed.
     - geometric_mean_sweep (gm_accuracy, 4/16 and 16/4 in the grid); buffered_diode_loop
       (buffered_diode_stability, a row of our own)
   * - R2
     - Static matching of the first integrator needs VT matching near 0.1 mV for 200 nA, so gates of
       tens of picofarads that cannot follow the clock; their flicker noise alone exceeds the budget.
     - serious
     - The first integrator's two cell sets swap between the capacitors every N clocks, together with
       the copy devices they use, and the input stage swaps its two common-mode sources. The chop
       divider is kit flip-flops inside the modulator netlist.
     - dc_offset (offset, both chop phases, 30 mismatch samples, every corner); dc_conversion and
       dc_density run the chop divider on transistors
   * - R3
     - Once one state exceeds the other half's largest squarer/divider output, the smaller half is
       discharged to 0 V and the integrator latches (+19 uA DC, a clock stop, an operating point with
       the clock frozen).
     - serious
     - Buffered diodes leave the squarer/divider limited by headroom only. Each state copy that feeds a
       discharge cell is limited to min(u, i_lim). Whole-modulator decks start from .ic at balance
       without uic.
     - startup (every capacitor at 0 V); the recovery runs are not built yet and are listed in
       signoff/pending
   * - R4
     - Scaled on the static relation, the states leave 4 to 16 uA at -6 dBFS, and the crossings of
       transistors against MIM capacitors grow the peaks by 2.2 and 3.2 times.
     - serious
     - The scaling was set on the square-root-domain loop equations, with cell-level states near
       4 uA in the first integrator and 3 uA in the second. At +10 uA DC the transistor-level states
       stay within 3.1 to 5.9 uA and 2.4 to 4.6 uA over the three corners (dc_density, schematic).
     - dc_density prints the four state currents; the -6 dBFS case needs the model, and the crossing
       runs come with the corners work; both are listed in signoff/pending
   * - R5
     - Counted branch by branch, the supply came to about 555 uA and would grow towards 740 uA.
     - moderate
     - The second integrator runs at a lower scale than the first.
     - supply (modulator_current at tt)
   * - R6
     - Headroom was budgeted at 16 uA, but the squarer/divider output runs from 1 to 37 uA, leaving
       0.51 V for the cascoded pfet feeding M3's drain at ss_n40C_1v62.
     - moderate
     - The headroom rule holds at the largest current each device carries; pfet sources are sized for a
       VDSAT of 0.2 V or less there.
     - the headroom bench (least VDS - VDSAT at the dc_conversion operating points), run by hand at
       ss_n40C_1v62; not met yet and listed in signoff/pending
   * - R7
     - The squarer/divider loop could not be opened at the planned ports, and its loop gain changes by
       about 5:1 over Iy.
     - moderate
     - The cell brings the loop out at fb and fbin, which the integrator joins.
     - squarer_divider_loop (divider_stability)
   * - R8
     - Equal bypass capacitors leave the divider's high-frequency ratio 4.5 % low, settling in the band.
     - moderate
     - Small fast cells; bypass capacitors sized with M3's gate and the bottom plate counted.
     - geometric_mean_sweep; the settling figure of each cell is not measured in CI yet
   * - S1
     - The offset bench held the capacitors and measured each chop phase at rest, so swap settling and
       charge injection, the largest item of the offset budget, always read zero.
     - serious
     - dc_offset also runs a transient with the chop and the dac running, capacitors held, and takes
       the mean differential current over whole chop periods as the offset.
     - dc_offset
   * - S2
     - Devices that are never swapped (the inputs of the x mirrors, the iin split) keep the sign of
       their mismatch at every swap and bring back up to 0.9 uA of offset at 3 sigma.
     - serious
     - Not fixed yet. The input stage swaps only its two common-mode sources, and a split with two
       chopped input diodes is estimated at 70 uA against its 50 uA budget.
     - dc_offset with 30 mismatch samples (the offset row is listed in signoff/pending)
   * - S3
     - The anti-latch clamp was set at ss_n40C_1v62, but the squarer/divider's largest output is lowest
       when slow, hot and at low supply, where a clamp set cold lies above it.
     - serious
     - The clamp must lie below the lowest squarer/divider output over -40 to 85 C and 1.62 to 1.98 V,
       slow and hot included, with the recovery runs repeated there.
     - not built yet: listed in signoff/pending
   * - S4
     - The squarer/divider's stability was checked at Iy = 4 and 16 uA only, where the net loop gain is
       highest; at the small Iy and large Ix that the integrators use, a lag at M3's gate costs more phase.
     - moderate
     - squarer_divider_loop reports the worst phase margin over (Iy, Ix) pairs that cover both
       integrators, including Iy = 1 and 2 uA with large Ix, and keeps the two original points.
     - squarer_divider_loop (divider_stability)
   * - C1
     - Thirty mismatch samples give -2.62 to +2.28 uA of offset at 3 sigma, six times the limit, because
       the splitter's copies, flip and bias returns carry 1.9 to 3.7 uA of bias each and are never swapped.
     - serious
     - Two identical split paths trade roles at every swap, so their mismatch changes sign with the chop.
     - dc_offset (offset, 30 samples, every corner)
   * - C2
     - The modulator already draws 581 uA at tt, and the two-path splitter adds about 30 uA.
     - serious
     - The follower sinks and the clamps are trimmed, each trim with its compensation.
     - supply, which prints each block's current
   * - C3
     - The cells run at 2 to 3 uA (references and low states), below the 4 uA where the cell benches
       start, and the 4 to 16 uA state range of the specification is not met.
     - serious
     - Cell benches cover the currents the loop uses; the state range is listed with its figures until
       the supply allows larger states.
     - squarer_divider_loop covers Iy down to 1 uA; the state range stands in signoff/pending
   * - C4
     - The squarer/divider errs by up to 15.6 % over its 2 to 8 uA grid and settles in 136 to 695 ns,
       against 1 % and 50 ns in the plan.
     - moderate
     - The model reads the cell's table and step response from block runs at the corner.
     - integrator_linearity shows the effect on the first integrator; the model is not built yet
   * - C5
     - The comparator's inverter amplifier and followers form a feedback loop with no stability figure.
     - moderate
     - A loop bench opens it with the sense node held off the trip point on either side.
     - comparator_loop (comparator_stability)
   * - C6
     - The transient offset with no mismatch reads about -260 nA at tt, four times the static phases'
       63 nA, possibly following the DAC's transition density.
     - moderate
     - The cause is found by holding the DAC bit or the chop, and cut in the circuit.
     - dc_offset's no-mismatch transient at the three corners
   * - C7
     - A 4,096-clock -6 dBFS run on transistors gives 38.2 dB at tt and 39.4 dB at ss_n40C_1v62 against
       60 dB, with an in-band floor that stays flat to the band edge.
     - serious
     - The causes of C8 and C9 are mended; the transistor spectrum is rerun at each attempt.
     - make spectrum, recorded in doc/results.rst
   * - C8
     - Every chop swap loses about 125 ns of the previous clock's integrand, so at N = 8 the first
       integrator's gain dips every eight clocks and folds shaped noise into the band.
     - serious
     - The chop swaps at every clock edge (N = 1), so the loss is the same at every clock.
     - chop_swap (loss, its growth with the integrand, its direction and sign differences); make spectrum
   * - C9
     - With the chop held, a flat floor still caps the transistor SNDR near 42 dB. A first integrator
       whose gain depends on its own state mixes the shaped noise into the band.
     - serious
     - The first integrator's gain is measured over the states the loop visits, and every long run uses a
       tolerance shown converged clock by clock.
     - integrator_linearity (tilt and bow); make spectrum
   * - D1
     - The second integrator cannot give up 77 uA without dropping its buffered diodes and clamps, which
       brings back the latch at +19 uA.
     - serious
     - Both integrators keep both; all 24 follower sinks and the clamps are trimmed instead.
     - supply; buffered_diode_loop and squarer_divider_loop at every corner
   * - D2
     - The offset budget added the systematic mean in root sum of squares, although the row judges the
       mean plus and minus 3 sigma.
     - serious
     - The budget adds the mean linearly, with the DAC charge, switch injection and sensor leak as mean lines.
     - dc_offset; the budget in doc/results.rst
   * - D3
     - With the first build's sizes each chop phase still carries about 2.4 uA at 3 sigma, which the loop
       absorbs as a square wave that pushes one phase past full scale above +17.6 uA.
     - serious
     - The path copies and flips are sized for about 1 uA a phase at 3 sigma.
     - dc_offset prints offset_chop0 and offset_chop1 for the whole first integrator, and
       splitter_offset the splitter's own phase offset (splitter_phase_offset, a row of our own at
       ±1 uA, 30 samples, every corner)
   * - D4
     - At each swap the idle path's diode node moves by the step of VGS(I_B + iin), the same sign in both
       directions, which is a gain error and a second harmonic of -71 dBc at N = 1.
     - moderate
     - The swap is timed so that the path going idle drops its gate charge into both diode lines at
       once, and one shared flip whose gate does not move at the swaps gives the x halves.
     - splitter_swap (splitter_swap_hd2, a row of our own at -71 dBc, every corner)
   * - E1
     - The first sub-targets (2 % tilt, 2 ns between swap directions, 4 nA noise) summed to 57.7 to 59.9 dB
       at tt before corners.
     - serious
     - One error-power budget that sums to 62.1 dB at tt: tilt 0.7 %, bow 1.5 %, swap growth 0.15 ns/uA,
       directions within 1.5 ns, noise 3 nA rms.
     - integrator_linearity, chop_swap
   * - E2
     - At N = 1 a swap loss that grows 0.68 ns/uA with the previous integrand is a third harmonic near
       -60 dBc.
     - serious
     - chop_swap sweeps the integrand over ±5 to ±35 uA in both signs and prints the growth.
     - chop_swap (swap_loss_slope)
   * - E3
     - A single SNDR estimate spreads by about 2 dB at 2,048 clocks, so a 1 dB difference between two
       runs proves nothing.
     - serious
     - Convergence is judged clock by clock (the first differing bit and the state error before it), and
       each recorded SNDR gives its spread.
     - kamberloop.convergence on runs at two tolerances, recorded in doc/results.rst
   * - E4
     - The block benches that feed the model ran at a tolerance coarser than what they resolve.
     - serious
     - chop_swap, integrator_linearity and integrator_gain run at a tolerance shown converged and print
       their resolution.
     - those benches
   * - E5
     - A 221-clock deck takes about 7 minutes, and dc_conversion's three inputs in one job about 20.
     - moderate
     - dc_conversion runs one job an input; each bench's time is recorded.
     - the run times in doc/results.rst
   * - F1
     - With mismatch, chop_swap stopped in 4 of 10 samples and read swap directions of -7.6 to +23 ns in
       the rest, and integrator_linearity stopped in 8 of 10, because both measure against a balance
       that holds only at nominal. A difference between the two cell sets is a gain that alternates at
       half the clock: 5 ns of swap difference costs the ideal loop about 12 dB.
     - serious
     - Both benches find each sample's own balance in each chop phase, and rows of our own hold the
       swap direction and each phase's tilt over 30 samples. The swap window, which cuts the loss and
       so its mismatch, gave the whole-loop offset no gain in six samples and slows every deck 1.6 to
       6 times, so the plain swap stays. Both sampled rows still miss and are listed.
     - chop_swap and integrator_linearity with samples; make spectrum SAMPLES=2
   * - F2
     - A model built from cell step responses sees a constant swap loss only, which leaves it about
       13 dB optimistic on the loss's growth, and misses the loop coefficient that the loss lowers.
     - serious
     - The model reads the loss against the previous integrand, both signs and directions, from
       chop_swap at each corner.
     - the model (not built yet)
   * - F3
     - The unchopped second integrator's offset holds D1 off centre (0.38 to 2.02 uA in three samples
       at ss), where the first integrator's bow acts as a tilt and one first state falls to 1.85 uA.
     - serious
     - The second integrator's sets are chopped with the first.
     - make mismatch_sine (mean D1 and the states of five samples at ss); dc_offset prints the held D1
   * - F4
     - dc_offset held only the first integrator at balance, so it could not see the second integrator's
       offset reaching the input through the first one's finite gain; whole-loop runs read up to
       -884 nA where dc_offset read -46 to +181 nA.
     - serious
     - dc_offset holds both integrators' differences with their common modes free and solves for the
       input and D1 at which both mean differential currents vanish; the second integrator is chopped.
       The whole-loop offset still misses at 3 sigma. About half of it at ss follows the D1 null that
       the unchopped D1 stage sets, the rest the cell sets' per-phase offsets (design notes).
     - dc_offset (offset, 30 samples, every corner); make loop_offset against whole-loop runs; the
       offset row is listed in signoff/pending
   * - F5
     - The density row (0.02, about 0.8 uA at the input) and a single SNDR comparison cannot show that
       the model follows the transistors to the 7 nA that 60 dB allows.
     - serious
     - The model's loop filter is driven by a transistor run's bitstream and input from its saved states,
       and its states are compared clock by clock.
     - the model (not built yet)
   * - F6
     - Tables from standalone cell benches do not add up to the integrator's leak and bow, because the
       cells load each other.
     - moderate
     - Each integrator is fitted as a whole from its capacitor currents in both chop phases.
     - the model (not built yet), held against integrator_gain and integrator_linearity
   * - G1
     - +19 uA DC from a supply ramp, and a clock started after the supply, fail; the documents
       claimed recovery and start-up without conditions.
     - moderate
     - Documents name the conditions; both cases listed failing.
     - signoff/pending, recovery
