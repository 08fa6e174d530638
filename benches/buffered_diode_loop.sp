buffered_diode_loop: loop gain of the first buffered diode at 4 and 16 uA

Vdd vdd 0 {vdd}

* The loop is opened between i1 and fg1 of geometric_mean_open, a copy of the cell that
* kamberloop.openloop makes from the run's netlist. Middlebrook's double injection needs one
* copy for the voltage and one for the current, so a single ac run gives both. Each copy has
* its own bias cell, because shared bias lines would carry one copy's injection into the others.

* loop at 4 uA: voltage injection (a) and current injection (b)
Ira vdd ira dc 10u
Rra vdd ira 10Meg
xabias vdd 0 ira nba nca pba pca bias
Ia1 vdd ia1 dc 4u
Ra1 vdd ia1 10Meg
Ia2 vdd ia2 dc 16u
Ra2 vdd ia2 10Meg
xa vdd 0 ia1 ia2 oa nba nca pba pca fa geometric_mean_open
Vza fa ia1 dc 0 ac 1
XLa oal oal 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

Irb vdd irb dc 10u
Rrb vdd irb 10Meg
xbbias vdd 0 irb nbb ncb pbb pcb bias
Ib1 vdd ib1 dc 4u
Rb1 vdd ib1 10Meg
Ib2 vdd ib2 dc 16u
Rb2 vdd ib2 10Meg
xb vdd 0 ib1 ib2 ob nbb ncb pbb pcb fb geometric_mean_open
Vzb fb ib1 dc 0
Izb 0 ib1 dc 0 ac 1
XLb ob ob 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* loop at 16 uA
Irc vdd irc dc 10u
Rrc vdd irc 10Meg
xcbias vdd 0 irc nbc ncc pbc pcc bias
Ic1 vdd ic1 dc 16u
Rc1 vdd ic1 10Meg
Ic2 vdd ic2 dc 4u
Rc2 vdd ic2 10Meg
xc vdd 0 ic1 ic2 oc nbc ncc pbc pcc fc geometric_mean_open
Vzc fc ic1 dc 0 ac 1
XLc oc oc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

Ird vdd ird dc 10u
Rrd vdd ird 10Meg
xdbias vdd 0 ird nbd ncd pbd pcd bias
Id1 vdd id1 dc 16u
Rd1 vdd id1 10Meg
Id2 vdd id2 dc 4u
Rd2 vdd id2 10Meg
xd vdd 0 id1 id2 od nbd ncd pbd pcd fd geometric_mean_open
Vzd fd id1 dc 0
Izd 0 id1 dc 0 ac 1
XLd od od 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* the cell itself at the same point, to check the copy against it
Ire vdd ire dc 10u
Rre vdd ire 10Meg
xebias vdd 0 ire nbe nce pbe pce bias
Ie1 vdd ie1 dc 4u
Re1 vdd ie1 10Meg
Ie2 vdd ie2 dc 16u
Re2 vdd ie2 10Meg
xe vdd 0 ie1 ie2 oe nbe nce pbe pce geometric_mean
Vme oe oel 0
XLe oel oel 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vma oa oal 0

.control
option num_threads=1

op
let copy_error_pct = abs(i(vma)/i(vme) - 1)*100
print copy_error_pct

ac dec 40 10k 10g

* Middlebrook's double-injection loop gain
let tva = -v(ia1)/v(fa)
let iya = -i(vzb)
let tia = (1 - iya)/iya
let ta = (tva*tia - 1)/(tva + tia + 2)
let tvc = -v(ic1)/v(fc)
let iyc = -i(vzd)
let tic = (1 - iyc)/iyc
let tc = (tvc*tic - 1)/(tvc + tic + 2)

let mag4 = abs(ta)
let mag16 = abs(tc)
let ph4 = 180/pi*cph(ta)
let ph16 = 180/pi*cph(tc)
meas ac ugf4 when mag4=1 fall=last
meas ac ugf16 when mag16=1 fall=last
meas ac phase4 find ph4 when mag4=1 fall=last
meas ac phase16 find ph16 when mag16=1 fall=last
meas ac dc_gain4 find mag4 at=10k

let phase_margin_4u = 180 + phase4
let phase_margin_16u = 180 + phase16
let phase_margin = min(phase_margin_4u, phase_margin_16u)
let ugf_4u = ugf4/1e6
let ugf_16u = ugf16/1e6
let loop_gain_db = 20*log10(dc_gain4)
print phase_margin_4u phase_margin_16u phase_margin ugf_4u ugf_16u loop_gain_db
.endc

.end
