* current comparator with input buffers and inverter feedback
.subckt comparator vdd vss inp inn out nb nc pb pc

* buffer gate
* pfet unit without its cascode, 2 uA; the cascode would run out of headroom at ss
XMG1 gate pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* half the buffer width, so the pins sit on the level diode at 4 uA
XMG3 gate gate level vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wide and short, near threshold at 2 uA, pins at 0.47 to 0.67 V over corners
XMG4 level level vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* input buffers
* lvt, 4/0.5 keeps the buffer's drop small at 6 uA
XMB1 sense gate inp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2 mirror gate inn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* u- mirror into sense
* lvt and wide, so the mirror node stays 50 mV above the inn buffer's saturation at ss
* l=2 holds the mirror's own offset below 0.2 uA
XMP1 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2 sense mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* feedback amplifier
* pfet unit without its cascode, 2 uA, so fb can rise to 1.5 V
XMA1 fb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* small W/L sets the trip, and so sense, at 0.8 to 0.95 V
XMA2 fb sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* followers back onto sense
* The nfet sits in its own p-well on sense, in deep n-well. With its body at vss the body effect put
* its drop near 0.75 V at ss_n40C_1v62, fb ran into the rail and the loop gain stayed below 1.
XMF1 vdd fb sense sense sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sources the difference when u+ wins, 0.47 to 0.63 V above sense
* lvt pfet sinks it when u- wins, about 0.55 V below sense
XMF2 vss fb sense vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output
* We copy the amplifier so this stage trips where sense sits. The follower drops on fb
* are then its noise margins at every corner.
XMO1 outb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO2 outb fb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum inverter, drives one flip-flop D input
XMO3 out outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMO4 out outb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* feedback compensation
XCf fb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF, 59 deg or more with a 1 uA input, 23 ns at most for the step

Cw_gate gate vss 2f
Cw_level level vss 1f
Cw_sense sense vss 12f $ with the p-well of XMF1 in its deep n-well
Cw_mirror mirror vss 2f
Cw_fb fb vss 2f
Cw_outb outb vss 1f
.ends comparator
