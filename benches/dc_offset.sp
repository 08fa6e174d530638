kamber-loop input-referred offset of the input stage, first integrator and dac
.include ../circuits/integrator.sp
.param iin=0 vcm=0.73 chopv=0 bitv=0 chopswing=1 bitswing=1 chophold=0 bithold=0 transient=0

vdd vdd 0 {vdd}

* sensor, 10 Megohm || 20 pF
Isig 0 sen dc {iin}
Rsig sen 0 10meg
Csig sen 0 20p

* reference, 10 uA behind 10 Megohm
Iref vdd ref dc 10u
Rref vdd ref 10meg

Xbias vdd 0 ref nb nc pb pc bias
Xin vdd 0 sen chop xp xn fp fn nb nc pb pc input_stage
Xdac vdd 0 bit bitn xp xn nb nc pb pc dac units=3
Xint vdd 0 xp xn chop chopb v1p v1n nb nc pb pc integrator cw=74.5 cl=74.5 i0w=6 ilw=14

* chop phase and dac state
* Static levels for the sweeps. In the transient the chop toggles at every clock edge from 1 us and
* the bit at every second edge, so the four states of chop and bit take one clock each in 4 us.
* A swing of 0 holds that signal in the transient at its hold level, which separates the swaps from
* the dac transitions.
Vchop chopin 0 dc {((1-transient)*chopv+transient*chophold)*vdd} pulse({chophold*vdd} {(chophold+chopswing*(1-2*chophold))*vdd} 1u 1n 1n 0.999u 2u)
Vbit bitin 0 dc {((1-transient)*bitv+transient*bithold)*vdd} pulse({bithold*vdd} {(bithold+bitswing*(1-2*bithold))*vdd} 1u 1n 1n 1.999u 4u)
* share of the transient spent with chop high and with bit high, for the static prediction
Vwchop wchop 0 {0.5*chopswing+(1-chopswing)*chophold}
Vwbit wbit 0 {0.5*bitswing+(1-bitswing)*bithold}
Xchop1 chopin 0 0 vdd vdd chopb sky130_fd_sc_hd__inv_2
Xchop2 chopb 0 0 vdd vdd chop sky130_fd_sc_hd__inv_2
Xbit1 bitin 0 0 vdd vdd bitn sky130_fd_sc_hd__inv_2
Xbit2 bitn 0 0 vdd vdd bit sky130_fd_sc_hd__inv_2

* feed-forward pair into diodes standing for the second integrator's inputs
XMfp fp fp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfn fn fn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* capacitors held at one voltage, currents sensed
Vcm cm 0 {vcm}
Vhp cm v1p 0
Vhn cm v1n 0

.control
option num_threads=1
* Few points, because every point converges only through gmin stepping, and no more resets than needed.
option itl1=500 itl2=200

* common-mode balance at zero input, from a chord
dc Vcm 0.7 0.8 0.1
let total = i(vhp) + i(vhn)
let vbal = 0.7 - total[0] * 0.1 / (total[1] - total[0])
let vsup = v(vdd)[0]
print vbal
alterparam vcm=$&vbal
reset

* differential current at zero input in the four states of chop and bit
dc vbit 0 $&vsup $&vsup vchop 0 $&vsup $&vsup
let diff = i(vhp) - i(vhn)
let d00 = diff[0]
let d01 = diff[1]
let d10 = diff[2]
let d11 = diff[3]
set d00 = $&d00
set d01 = $&d01
set d10 = $&d10
set d11 = $&d11

* gain, then the null of each chop phase averaged over both dac states
dc Isig -3u 3u 6u
let diff = i(vhp) - i(vhn)
let gain = (diff[1] - diff[0]) / 6u
set gain = $&gain
let offset_chop0 = -($d00 + $d01) / 2 / gain * 1e9
let offset_chop1 = -($d10 + $d11) / 2 / gain * 1e9
let offset_static = (offset_chop0 + offset_chop1) / 2
print offset_chop0 offset_chop1 offset_static

* swap settling, charge injection and dac transitions: the mean differential current over one
* whole period of the four states, after one clock of settling
alterparam transient=1
reset
tran 10n 6u
let diff = i(vhp) - i(vhn)
meas tran diff_mean avg diff from=2u to=6u
let offset = -diff_mean / $gain * 1e9
print offset

* what the static currents of the states visited predict, so that the rest is dynamic
let wchop = v(wchop)[0]
let wbit = v(wbit)[0]
let expected = (1 - wchop) * ((1 - wbit) * $d00 + wbit * $d01) + wchop * ((1 - wbit) * $d10 + wbit * $d11)
let offset_dynamic = -(diff_mean - expected) / $gain * 1e9
print offset_dynamic
.endc
.end
