kamber-loop input-referred offset of the whole loop at its own null
.include ../circuits/integrator.sp
.include ../circuits/modulator.sp
.param step_input=3u step_d1=10m
.csparam step_input={step_input}
.csparam step_d1={step_d1}

vdd vdd 0 {vdd}

* sensor, 10 Megohm || 20 pF
Isig 0 sen pwl(0 0 6u 0 6.001u {step_input} 12u {step_input} 12.001u 0)
Rsig sen 0 10meg
Csig sen 0 20p

* reference, 10 uA behind 10 Megohm
Iref vdd ref dc 10u
Rref vdd ref 10meg

* loop filter in the modulator's order
* The loop_offset command runs the whole modulator with these devices in the same order, so both
* decks draw the same mismatch for them. Keep every transistor of the bench below Xint2.
Xbias vdd 0 ref nb nc pb pc bias
Xin vdd 0 sen chop xp xn x2p x2n nb nc pb pc input_stage
Xdac1 vdd 0 bit bitn xp xn nb nc pb pc dac units=3
Xint1 vdd 0 xp xn chop chopb v1p v1n nb nc pb pc integrator cw=74.5 cl=74.5 i0w=6 ilw=14
Xstage vdd 0 v1p v1n x2p x2n d1_stage
Xdac2 vdd 0 bit bitn x2p x2n nb nc pb pc dac units=1
Xint2 vdd 0 x2p x2n chop chopb v2p v2n nb nc pb pc integrator cw=60 cl=60 i0w=4 ilw=11

* differences held, common modes free
* Each pair's common mode settles where its two capacitor currents cancel, as it does in the loop,
* and the floating sources carry the differential current.
Vd1 v1p v1n pwl(0 0 13u 0 13.001u {step_d1})
Vd2 v2p v2n 0

* chop and bit
* Static at first, then the chop toggles at every edge from 1 us and the bit at every second one, so
* the four states take one clock each from 2 to 6 us, and again from 7 to 11 us with the input
* stepped. Both stay low from 11 us for the static steps of the input (12 us) and of D1 (13 us).
Vchop chopin 0 pwl(0 0 1u 0 1.001u {vdd} 2u {vdd} 2.001u 0 3u 0 3.001u {vdd} 4u {vdd} 4.001u 0
+ 5u 0 5.001u {vdd} 6u {vdd} 6.001u 0 7u 0 7.001u {vdd} 8u {vdd} 8.001u 0 9u 0 9.001u {vdd}
+ 10u {vdd} 10.001u 0)
Vbit bitin 0 pwl(0 0 1u 0 1.001u {vdd} 3u {vdd} 3.001u 0 5u 0 5.001u {vdd} 7u {vdd} 7.001u 0
+ 9u 0 9.001u {vdd} 11u {vdd} 11.001u 0)
Xchop1 chopin 0 0 vdd vdd chopb sky130_fd_sc_hd__inv_2
Xchop2 chopb 0 0 vdd vdd chop sky130_fd_sc_hd__inv_2
Xbit1 bitin 0 0 vdd vdd bitn sky130_fd_sc_hd__inv_2
Xbit2 bitn 0 0 vdd vdd bit sky130_fd_sc_hd__inv_2

.control
option num_threads=1

* A 50 ns step limit moved the offsets of two samples at tt by 0.9 and 3.2 nA against 10 ns, and
* 25 ns by 0.8 and 3.9 nA, while a run took less than half the time.
tran 10n 14u 0 50n
let first = i(vd1)
let second = i(vd2)

* one whole period of the four states, and each chop phase's two clocks
meas tran f1 avg first from=2u to=6u
meas tran f2 avg second from=2u to=6u
meas tran f1_low_a avg first from=2u to=3u
meas tran f1_low_b avg first from=4u to=5u
meas tran f1_high_a avg first from=3u to=4u
meas tran f1_high_b avg first from=5u to=6u
let common1 = (v(v1p) + v(v1n)) / 2
let common2 = (v(v2p) + v(v2n)) / 2
meas tran balance1 avg common1 from=2u to=6u
meas tran balance2 avg common2 from=2u to=6u

* the same period with the input stepped, after one clock of settling
meas tran f1_stepped avg first from=7u to=11u
meas tran f2_stepped avg second from=7u to=11u

* static steps, each read over the last 0.4 us of its clock
meas tran f1_input avg first from=11.6u to=12u
meas tran f2_input avg second from=11.6u to=12u
meas tran f1_base avg first from=12.6u to=13u
meas tran f2_base avg second from=12.6u to=13u
meas tran f1_d1 avg first from=13.6u to=14u
meas tran f2_d1 avg second from=13.6u to=14u

* gains while the sets swap, and the static steps scaled by the same share
* A swap loses part of every clock's integrand, the offsets' as much as the input's, so the null is
* taken against the gains of the swapping run. The D1 steps are static and take the same scale.
let gain1 = (f1_stepped - f1) / step_input
let gain2 = (f2_stepped - f2) / step_input
let scale1 = gain1 / ((f1_input - f1_base) / step_input)
let scale2 = gain2 / ((f2_input - f2_base) / step_input)
let leak1 = scale1 * (f1_d1 - f1_base) / step_d1
let pull2 = scale2 * (f2_d1 - f2_base) / step_d1

* the loop's own null
* With the bit's density at one half, both integrators' mean differential currents vanish where
* f + gain iin + (leak or pull) d1 = 0. The offset is what the loop reads at zero input, minus that input.
let determinant = gain1 * pull2 - leak1 * gain2
let null_input = (-f1 * pull2 + leak1 * f2) / determinant
let null_d1 = (-gain1 * f2 + gain2 * f1) / determinant
let offset = -null_input * 1e9
let d1_null_mv = null_d1 * 1e3
let offset_chop0 = (f1_low_a + f1_low_b) / 2 / gain1 * 1e9
let offset_chop1 = (f1_high_a + f1_high_b) / 2 / gain1 * 1e9
let offset_first = f1 / gain1 * 1e9
print balance1 balance2 offset d1_null_mv offset_chop0 offset_chop1 offset_first scale1 scale2
.endc
.end
