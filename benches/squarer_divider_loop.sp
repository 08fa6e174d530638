squarer_divider_loop: loop gain of the squarer/divider at fb/fbin over six input pairs

Vdd vdd 0 {vdd}

* bias lines
Iref vdd iref dc 10u
Rref vdd iref 10Meg
xbias vdd 0 iref nb nc pb pc bias

* one cell per (iy, ix) pair, each opened between fb and fbin
* Vf and Vz keep the loop closed at DC. The first ac run drives Vz (voltage injection),
* the second drives Iz into the junction (current injection).

* iy = 4 uA, ix = 4 uA
Iya vdd iya dc 4u
Rya vdd iya 10Meg
Ixa vdd ixa dc 4u
Rxa vdd ixa 10Meg
Vcell vdd vddc 0
xsda vddc 0 ixa iya outa fba fbina nb nc pb pc squarer_divider
Vfa fba ja dc 0
Vza fbina ja dc 0 ac 1
Iza 0 ja dc 0 ac 0
Cw_fbina fbina 0 2f
XLa outa outa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* iy = 16 uA, ix = 16 uA
Iyb vdd iyb dc 16u
Ryb vdd iyb 10Meg
Ixb vdd ixb dc 16u
Rxb vdd ixb 10Meg
xsdb vdd 0 ixb iyb outb fbb fbinb nb nc pb pc squarer_divider
Vfb fbb jb dc 0
Vzb fbinb jb dc 0 ac 1
Izb 0 jb dc 0 ac 0
Cw_fbinb fbinb 0 2f
XLb outb outb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* iy = 2 uA, ix = 7 uA
Iyc vdd iyc dc 2u
Ryc vdd iyc 10Meg
Ixc vdd ixc dc 7u
Rxc vdd ixc 10Meg
xsdc vdd 0 ixc iyc outc fbc fbinc nb nc pb pc squarer_divider
Vfc fbc jc dc 0
Vzc fbinc jc dc 0 ac 1
Izc 0 jc dc 0 ac 0
Cw_fbinc fbinc 0 2f
XLc outc outc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* iy = 1.5 uA, ix = 4.5 uA
Iyd vdd iyd dc 1.5u
Ryd vdd iyd 10Meg
Ixd vdd ixd dc 4.5u
Rxd vdd ixd 10Meg
xsdd vdd 0 ixd iyd outd fbd fbind nb nc pb pc squarer_divider
Vfd fbd jd dc 0
Vzd fbind jd dc 0 ac 1
Izd 0 jd dc 0 ac 0
Cw_fbind fbind 0 2f
XLd outd outd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* iy = 1 uA, ix = 4 uA
Iye vdd iye dc 1u
Rye vdd iye 10Meg
Ixe vdd ixe dc 4u
Rxe vdd ixe 10Meg
xsde vdd 0 ixe iye oute fbe fbine nb nc pb pc squarer_divider
Vfe fbe je dc 0
Vze fbine je dc 0 ac 1
Ize 0 je dc 0 ac 0
Cw_fbine fbine 0 2f
XLe oute oute 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* iy = 8 uA, ix = 1 uA
Iyf vdd iyf dc 8u
Ryf vdd iyf 10Meg
Ixf vdd ixf dc 1u
Rxf vdd ixf 10Meg
xsdf vdd 0 ixf iyf outf fbf fbinf nb nc pb pc squarer_divider
Vff fbf jf dc 0
Vzf fbinf jf dc 0 ac 1
Izf 0 jf dc 0 ac 0
Cw_fbinf fbinf 0 2f
XLf outf outf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
option num_threads=1

op
let supply_current_iy4_ix4 = i(vcell)*1e6
print supply_current_iy4_ix4

* voltage injection
ac dec 20 1k 10g

* current injection
alter @vza[acmag]=0
alter @iza[acmag]=1
alter @vzb[acmag]=0
alter @izb[acmag]=1
alter @vzc[acmag]=0
alter @izc[acmag]=1
alter @vzd[acmag]=0
alter @izd[acmag]=1
alter @vze[acmag]=0
alter @ize[acmag]=1
alter @vzf[acmag]=0
alter @izf[acmag]=1
ac dec 20 1k 10g

* Middlebrook: T = (Tv*Ti - 1)/(Tv + Ti + 2)
* Above the pole of the iout copy the loop transconductance rises from gm1 towards gm1 + gm2, so at
* low iy the gain can cross 1 more than once. The margin is the smaller of the first and last crossing's.
let tva = -ac1.v(fba)/ac1.v(fbina)
let tia = i(vfa)/i(vza)
let ta = (tva*tia - 1)/(tva + tia + 2)
let maga = abs(ta)
let pha = 180/pi*cph(ta)
meas ac phasea find pha when maga=1 fall=1
meas ac phasela find pha when maga=1 fall=last
let pm_iy4_ix4 = 180 + min(phasea, phasela)

let tvb = -ac1.v(fbb)/ac1.v(fbinb)
let tib = i(vfb)/i(vzb)
let tb = (tvb*tib - 1)/(tvb + tib + 2)
let magb = abs(tb)
let phb = 180/pi*cph(tb)
meas ac phaseb find phb when magb=1 fall=1
meas ac phaselb find phb when magb=1 fall=last
let pm_iy16_ix16 = 180 + min(phaseb, phaselb)

let tvc = -ac1.v(fbc)/ac1.v(fbinc)
let tic = i(vfc)/i(vzc)
let tc = (tvc*tic - 1)/(tvc + tic + 2)
let magc = abs(tc)
let phc = 180/pi*cph(tc)
meas ac phasec find phc when magc=1 fall=1
meas ac phaselc find phc when magc=1 fall=last
let pm_iy2_ix7 = 180 + min(phasec, phaselc)

let tvd = -ac1.v(fbd)/ac1.v(fbind)
let tid = i(vfd)/i(vzd)
let td = (tvd*tid - 1)/(tvd + tid + 2)
let magd = abs(td)
let phd = 180/pi*cph(td)
meas ac phased find phd when magd=1 fall=1
meas ac phaseld find phd when magd=1 fall=last
let pm_iy1p5_ix4p5 = 180 + min(phased, phaseld)

let tve = -ac1.v(fbe)/ac1.v(fbine)
let tie = i(vfe)/i(vze)
let te = (tve*tie - 1)/(tve + tie + 2)
let mage = abs(te)
let phe = 180/pi*cph(te)
meas ac phasee find phe when mage=1 fall=1
meas ac phasele find phe when mage=1 fall=last
let pm_iy1_ix4 = 180 + min(phasee, phasele)

let tvf = -ac1.v(fbf)/ac1.v(fbinf)
let tif = i(vff)/i(vzf)
let tf = (tvf*tif - 1)/(tvf + tif + 2)
let magf = abs(tf)
let phf = 180/pi*cph(tf)
meas ac phasef find phf when magf=1 fall=1
meas ac phaself find phf when magf=1 fall=last
let pm_iy8_ix1 = 180 + min(phasef, phaself)

let phase_margin = min(pm_iy4_ix4, pm_iy16_ix16)
let phase_margin = min(phase_margin, pm_iy2_ix7)
let phase_margin = min(phase_margin, pm_iy1p5_ix4p5)
let phase_margin = min(phase_margin, pm_iy1_ix4)
let phase_margin = min(phase_margin, pm_iy8_ix1)
print pm_iy4_ix4 pm_iy16_ix16 pm_iy2_ix7 pm_iy1p5_ix4p5 pm_iy1_ix4 pm_iy8_ix1
print phase_margin
.endc

.end
