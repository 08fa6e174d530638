Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and the plan.
They worked concrete cases through it by hand and with small Python models of the loop equations; no
circuit was simulated in the review. A second review of the plan added cases S1 to S4. Each finding is
listed with its failing case, its severity, the fix and the bench or run that covers it.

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
