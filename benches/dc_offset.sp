kamber-loop input-referred offset of the input stage, first integrator and dac
.include ../circuits/integrator.sp
.param iin=0 vcm=0.73 chopv=0 bitv=0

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

* chop phase and dac state: static levels for the sweeps, running in the transient
* (chop toggles every 8 clocks from 2 us, the dac bit every clock from 1 us)
Vchop chopin 0 dc {chopv*vdd} pulse(0 {vdd} 2u 1n 1n 7.999u 16u)
Vbit bitin 0 dc {bitv*vdd} pulse(0 {vdd} 1u 1n 1n 0.999u 2u)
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
* The sweeps take few points, because each point converges only through gmin stepping.
option itl1=500 itl2=200

* common-mode balance at zero input
dc Vcm 0.5 0.95 0.05
let total = i(vhp) + i(vhn)
meas dc vbal when total=0
alterparam vcm=$&vbal
reset

* null of the differential current averaged over both dac states, in each chop phase,
* from a straight line through three points
alterparam chopv=0
alterparam bitv=0
reset
dc Isig -3u 3u 3u
let diff0 = i(vhp) - i(vhn)
set first = $curplot
alterparam bitv=1
reset
dc Isig -3u 3u 3u
let mean = (i(vhp) - i(vhn) + {$first}.diff0) / 2
let slope0 = (mean[2] - mean[0]) / 6u
let null0 = -mean[1] / slope0
set slope0 = $&slope0
set null0 = $&null0

alterparam chopv=1
alterparam bitv=0
reset
dc Isig -3u 3u 3u
let diff0 = i(vhp) - i(vhn)
set first = $curplot
alterparam bitv=1
reset
dc Isig -3u 3u 3u
let mean = (i(vhp) - i(vhn) + {$first}.diff0) / 2
let slope1 = (mean[2] - mean[0]) / 6u
let null1 = -mean[1] / slope1
let gain = ($slope0 + slope1) / 2
set gain = $&gain
let offset_chop0 = $null0 * 1e9
let offset_chop1 = null1 * 1e9
let offset_static = (offset_chop0 + offset_chop1) / 2
print offset_chop0 offset_chop1 offset_static

* swap settling and charge injection: the mean differential current over two whole chop periods
alterparam chopv=0
alterparam bitv=0
reset
tran 10n 34u
let diff = i(vhp) - i(vhn)
meas tran diff_mean avg diff from=2u to=34u
let offset = -diff_mean / $gain * 1e9
print offset
.endc
.end
