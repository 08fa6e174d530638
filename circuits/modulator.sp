* kamber-loop modulator
.subckt modulator vdd vss iin iref clk bs

Xbias vdd vss iref nb nc pb pc bias
Xin vdd vss iin chop xp xn x2p x2n nb nc pb pc input_stage

* first integrator, chopped
Xdac1 vdd vss bit bitn xp xn nb nc pb pc dac units=3
Xint1 vdd vss xp xn chop chopb v1p v1n nb nc pb pc integrator cw=74.5 cl=74.5 i0w=6 ilw=14

* first state into the second integrator's input, 0.2 of each state
* The second integrator takes D1 as a difference, so the first one's common mode never reaches it.
XMs1 s1p v1p vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4.2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ W/L 0.1, a fifth of the state transistor
XMs2 s1p s1p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 1 uA, 1:1 mirror
XMs3 x2p s1p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMs2
XMs4 x2n v1p vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4.2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs5 s1n v1n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4.2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs6 s1n s1n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs7 x2n s1n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs8 x2p v1n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4.2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* second integrator, fixed sets
Xdac2 vdd vss bit bitn x2p x2n nb nc pb pc dac units=1
Xint2 vdd vss x2p x2n vss vdd v2p v2n nb nc pb pc integrator cw=60 cl=60 i0w=4 ilw=11

* quantizer
XMq1 qp v2p vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ state transistor of the second integrator
XMq2 qn v2n vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcmp vdd vss qp qn cmp nb nc pb pc comparator
Xclk clk vss vss vdd vdd clkb sky130_fd_sc_hd__clkbuf_4
Xff clkb cmp vss vss vdd vdd bit bitn sky130_fd_sc_hd__dfxbp_1
Xbs bit vss vss vdd vdd bs sky130_fd_sc_hd__buf_2

* chop divider, a ripple count that toggles chop every 8 clocks (N = 8)
Xd1 clkb q1n vss vss vdd vdd q1 q1n sky130_fd_sc_hd__dfxbp_1
Xd2 q1n q2n vss vss vdd vdd q2 q2n sky130_fd_sc_hd__dfxbp_1
Xd3 q2n q3n vss vss vdd vdd q3 q3n sky130_fd_sc_hd__dfxbp_1
Xd4 q3n chopb vss vss vdd vdd chop chopb sky130_fd_sc_hd__dfxbp_1

* wire loads
Cw_nb nb vss 20f
Cw_nc nc vss 20f
Cw_pb pb vss 20f
Cw_pc pc vss 20f
Cw_xp xp vss 10f
Cw_xn xn vss 10f
Cw_x2p x2p vss 10f
Cw_x2n x2n vss 10f
Cw_s1p s1p vss 3f
Cw_s1n s1n vss 3f
Cw_qp qp vss 5f
Cw_qn qn vss 5f
Cw_cmp cmp vss 3f
Cw_clkb clkb vss 10f
Cw_bit bit vss 10f
Cw_bitn bitn vss 10f
Cw_chop chop vss 20f
Cw_chopb chopb vss 20f
Cw_q1 q1 vss 1f
Cw_q1n q1n vss 3f
Cw_q2 q2 vss 1f
Cw_q2n q2n vss 3f
Cw_q3 q3 vss 1f
Cw_q3n q3n vss 3f
.ends modulator
