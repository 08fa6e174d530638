buffered_diode_loop: loop gain of the first buffered diode at 4 and 16 uA

Vdd vdd 0 {vdd}

* bias lines, one set for each copy so that the injections stay apart
* Stand-in masters fed from ideal 2 uA sources, until the bias cell exists.
.subckt bias_lines vdd nb nc pb pc
Inb vdd nb dc 2u
XNB nbx nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNBc nb nc nbx 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Inc vdd nc dc 2u
XNC nc nc 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Ipb pb 0 dc 2u
XPB pbx pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPBc pb pc pbx vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ipc pc 0 dc 2u
XPC pc pc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias_lines

* copy of geometric_mean with the first follower's gate brought out at fg1
* The loop is opened between i1 and fg1 by double injection, one copy for the voltage
* and one for the current, so a single ac run gives both.
.subckt geometric_mean_open vdd vss i1 i2 out nb nc pb pc fg1

* buffered diode 1
XM1a i1 g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM1b i1 g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XF1 vdd fg1 g1 vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1 s1 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1c g1 nc s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC1 i1 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* buffered diode 2
XM2a i2 g2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM2b i2 g2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XF2 vdd i2 g2 vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2 s2 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2c g2 nc s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2 i2 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* averaging divider
XR1 g1 mid vss sky130_fd_pr__res_high_po w=0.35 l=200
XR2 mid g2 vss sky130_fd_pr__res_high_po w=0.35 l=200

* M3, four times beta1
XM3a n3a mid vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM3b n3a mid vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM3c n3a mid vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM3d n3a mid vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM3e n3b mid vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM3f n3b mid vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM3g n3b mid vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM3h n3b mid vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* half copies of M1 and M2
XM4 n4 g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM5 n5 g2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* cascodes
* Natives driven from the input pins hold M3 and the copies near the pins' level, so channel-length modulation cancels.
XK3a na i1 n3a vss sky130_fd_pr__nfet_03v3_nvt w=16 l=0.7 ad=4.64 as=4.64 pd=32.58 ps=32.58
XK3b na i2 n3b vss sky130_fd_pr__nfet_03v3_nvt w=16 l=0.7 ad=4.64 as=4.64 pd=32.58 ps=32.58
XK4 copy i1 n4 vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.7 ad=1.16 as=1.16 pd=8.58 ps=8.58
XK5 copy i2 n5 vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.7 ad=1.16 as=1.16 pd=8.58 ps=8.58

* copy sum into na at twice its value
XP1 p1 copy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XP1c copy pc p1 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XP2a p2 copy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XP2b p2 copy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XP2ca na pc p2 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XP2cb na pc p2 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* difference diode, 2*sqrt(i1*i2)
XP3a p3 na vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XP3b p3 na vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XP3ca na pc p3 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XP3cb na pc p3 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* output at half the difference
XP4 p4 na vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XP4c out pc p4 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* wire loads
Cw_g1 g1 vss 5f
Cw_g2 g2 vss 5f
Cw_mid mid vss 2f
Cw_s1 s1 vss 1f
Cw_s2 s2 vss 1f
Cw_na na vss 4f
Cw_n3a n3a vss 1f
Cw_n3b n3b vss 1f
Cw_n4 n4 vss 1f
Cw_n5 n5 vss 1f
Cw_copy copy vss 3f
Cw_p1 p1 vss 1f
Cw_p2 p2 vss 1f
Cw_p3 p3 vss 1f
Cw_p4 p4 vss 1f
.ends geometric_mean_open

* loop at 4 uA: voltage injection (a) and current injection (b)
xabias vdd nba nca pba pca bias_lines
Ia1 vdd ia1 dc 4u
Ra1 vdd ia1 10Meg
Ia2 vdd ia2 dc 16u
Ra2 vdd ia2 10Meg
xa vdd 0 ia1 ia2 oa nba nca pba pca fa geometric_mean_open
Vza fa ia1 dc 0 ac 1
XLa oal oal 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

xbbias vdd nbb ncb pbb pcb bias_lines
Ib1 vdd ib1 dc 4u
Rb1 vdd ib1 10Meg
Ib2 vdd ib2 dc 16u
Rb2 vdd ib2 10Meg
xb vdd 0 ib1 ib2 ob nbb ncb pbb pcb fb geometric_mean_open
Vzb fb ib1 dc 0
Izb 0 ib1 dc 0 ac 1
XLb ob ob 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* loop at 16 uA
xcbias vdd nbc ncc pbc pcc bias_lines
Ic1 vdd ic1 dc 16u
Rc1 vdd ic1 10Meg
Ic2 vdd ic2 dc 4u
Rc2 vdd ic2 10Meg
xc vdd 0 ic1 ic2 oc nbc ncc pbc pcc fc geometric_mean_open
Vzc fc ic1 dc 0 ac 1
XLc oc oc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

xdbias vdd nbd ncd pbd pcd bias_lines
Id1 vdd id1 dc 16u
Rd1 vdd id1 10Meg
Id2 vdd id2 dc 4u
Rd2 vdd id2 10Meg
xd vdd 0 id1 id2 od nbd ncd pbd pcd fd geometric_mean_open
Vzd fd id1 dc 0
Izd 0 id1 dc 0 ac 1
XLd od od 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* the cell itself at the same point, to check the copy against it
xebias vdd nbe nce pbe pce bias_lines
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

* Middlebrook: T = (Tv*Ti - 1)/(Tv + Ti + 2)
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
meas ac ugf4 when mag4=1 fall=1
meas ac ugf16 when mag16=1 fall=1
meas ac phase4 find ph4 when mag4=1 fall=1
meas ac phase16 find ph16 when mag16=1 fall=1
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
