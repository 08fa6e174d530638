comparator_loop: loop gain of the comparator's inverter feedback, one follower conducting in each case
* The states differ by 1 uA, the input the comparator must decide, on the second integrator's
* 3 uA common mode.
.param icm=3u idiff=1u

Vdd vdd 0 {vdd}

* The loop is opened between fb and fg of comparator_open, a copy of the cell whose follower gates
* are on fg, made by kamberloop.openloop from the run's netlist. Vf and Vz keep it closed at DC.
* The first ac run drives Vz (voltage injection), the second drives Iz (current injection).
* Each copy has its own bias cell, so no injection reaches the other copy, and 2 fF stands for
* the flip-flop's D input.

* u+ above u-: sense is pulled low and the nfet follower sources the difference
Irp vdd irp dc 10u
Rrp vdd irp 10Meg
xpbias vdd 0 irp nbp ncp pbp pcp bias
Ipp vdd gpp dc {icm + idiff/2}
Ipn vdd gpn dc {icm - idiff/2}
XDpp gpp gpp 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDpn gpn gpn 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpp inpp gpp 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpn innp gpn 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp vdd 0 inpp innp outp nbp ncp pbp pcp fbp fgp comparator_open
Cw_inpp inpp 0 5f
Cw_innp innp 0 5f
Vfp fbp jp dc 0
Vzp fgp jp dc 0 ac 1
Izp 0 jp dc 0 ac 0
Cdp outp 0 2f

* u- above u+: sense is pulled high and the pfet follower sinks the difference
Irn vdd irn dc 10u
Rrn vdd irn 10Meg
xnbias vdd 0 irn nbn ncn pbn pcn bias
Inp vdd gnp dc {icm - idiff/2}
Inn vdd gnn dc {icm + idiff/2}
XDnp gnp gnp 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDnn gnn gnn 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnp inpn gnp 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnn innn gnn 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn vdd 0 inpn innn outn nbn ncn pbn pcn fbn fgn comparator_open
Cw_inpn inpn 0 5f
Cw_innn innn 0 5f
Vfn fbn jn dc 0
Vzn fgn jn dc 0 ac 1
Izn 0 jn dc 0 ac 0
Cdn outn 0 2f

.control
option num_threads=1

op
let sense_pos = v(xp.sense)
let sense_neg = v(xn.sense)
let fb_pos = v(fbp)
let fb_neg = v(fbn)
print sense_pos sense_neg fb_pos fb_neg

* voltage injection
ac dec 40 1k 10g

* current injection
alter @vzp[acmag]=0
alter @izp[acmag]=1
alter @vzn[acmag]=0
alter @izn[acmag]=1
ac dec 40 1k 10g

* Middlebrook: T = (Tv*Ti - 1)/(Tv + Ti + 2)
let tvp = -ac1.v(fbp)/ac1.v(fgp)
let tip = i(vfp)/i(vzp)
let tp = (tvp*tip - 1)/(tvp + tip + 2)
let magp = abs(tp)
let php = 180/pi*cph(tp)
meas ac ugfp when magp=1 fall=last
meas ac phasep find php when magp=1 fall=last
meas ac phasefp find php when magp=1 fall=1
meas ac gainp find magp at=1k

let tvn = -ac1.v(fbn)/ac1.v(fgn)
let tin = i(vfn)/i(vzn)
let tn = (tvn*tin - 1)/(tvn + tin + 2)
let magn = abs(tn)
let phn = 180/pi*cph(tn)
meas ac ugfn when magn=1 fall=last
meas ac phasen find phn when magn=1 fall=last
meas ac phasefn find phn when magn=1 fall=1
meas ac gainn find magn at=1k

let phase_margin_pos = 180 + min(phasep, phasefp)
let phase_margin_neg = 180 + min(phasen, phasefn)
let ugf_pos = ugfp/1e6
let ugf_neg = ugfn/1e6
let loop_gain_pos_db = 20*log10(gainp)
let loop_gain_neg_db = 20*log10(gainn)
print phase_margin_pos phase_margin_neg ugf_pos ugf_neg loop_gain_pos_db loop_gain_neg_db
.endc

.end
