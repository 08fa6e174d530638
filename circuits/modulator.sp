* kamber-loop modulator
.subckt modulator vdd vss iin iref clk bs

* block supplies, for the supply bench's per-block currents
Vsbias vdd dd_bias 0
Vsin vdd dd_in 0
Vsdac vdd dd_dac 0
Vsint1 vdd dd_int1 0
Vsint2 vdd dd_int2 0
Vsstage vdd dd_stage 0
Vscmp vdd dd_cmp 0
Vskit vdd dd_kit 0

Xbias dd_bias vss iref nb nc pb pc bias
Xin dd_in vss iin chop xp xn x2p x2n nb nc pb pc input_stage

* first integrator, chopped
Xdac1 dd_dac vss bit bitn xp xn nb nc pb pc dac units=3
Xint1 dd_int1 vss xp xn chop chopb v1p v1n nb nc pb pc integrator cw=74.5 cl=74.5 i0w=6 ilw=14

* first state into the second integrator's input
Xstage dd_stage vss v1p v1n x2p x2n d1_stage

* second integrator, chopped with the first
* Fixed sets left their offset in D1, which the loop held off centre by up to 2 uA, and the first
* integrator's finite gain passed on to the input. Errors of its swap are shaped by the first integrator.
Xdac2 dd_dac vss bit bitn x2p x2n nb nc pb pc dac units=1
Xint2 dd_int2 vss x2p x2n chop chopb v2p v2n nb nc pb pc integrator cw=60 cl=60 i0w=4 ilw=11

* quantizer and chop
Xq dd_cmp dd_kit vss v2p v2n clk bit bitn chop chopb bs nb nc pb pc quantizer

* wire loads
Cw_nb nb vss 20f
Cw_nc nc vss 20f
Cw_pb pb vss 20f
Cw_pc pc vss 20f
Cw_xp xp vss 10f
Cw_xn xn vss 10f
Cw_x2p x2p vss 10f
Cw_x2n x2n vss 10f
Cw_bit bit vss 10f
Cw_bitn bitn vss 10f
Cw_chop chop vss 20f
Cw_chopb chopb vss 20f
.ends modulator

* first state's difference into the second integrator, 0.2 of each state
* The second integrator takes D1 as a difference, so the first one's common mode never reaches it.
.subckt d1_stage vdd vss v1p v1n x2p x2n
XMs1 s1p v1p vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4.2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ W/L 0.1, a fifth of the state transistor
XMs2 s1p s1p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 1 uA, 1:1 mirror
XMs3 x2p s1p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMs2
XMs4 x2n v1p vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4.2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs5 s1n v1n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4.2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs6 s1n s1n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs7 x2n s1n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs8 x2p v1n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4.2 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cw_s1p s1p vss 3f
Cw_s1n s1n vss 3f
.ends d1_stage

* comparator on the second integrator's states, output flip-flop and chop
.subckt quantizer vcmp vkit vss v2p v2n clk bit bitn chop chopb bs nb nc pb pc
XMq1 qp v2p vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ state transistor of the second integrator
XMq2 qn v2n vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcmp vcmp vss qp qn cmp nb nc pb pc comparator
Xclk clk vss vss vkit vkit clkb sky130_fd_sc_hd__clkbuf_4
Xff clkb cmp vss vss vkit vkit bit bitn sky130_fd_sc_hd__dfxbp_1
Xbs bit vss vss vkit vkit bs sky130_fd_sc_hd__buf_2

* chop, toggling at every clock (N = 1)
* A swap at every edge costs the same at every clock, where a swap every N > 1 clocks modulates
* the first integrator's gain and folds shaped quantization noise into the band.
Xd1 clkb chopb vss vss vkit vkit chop chopb sky130_fd_sc_hd__dfxbp_1

Cw_qp qp vss 5f
Cw_qn qn vss 5f
Cw_cmp cmp vss 3f
Cw_clkb clkb vss 10f
.ends quantizer
