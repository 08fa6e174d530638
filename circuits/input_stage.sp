* two-path input current splitter, written by tools/write_input_stage.py
.subckt input_stage vdd vss iin chop xp xn fp fn nb nc pb pc
* Matched units are one kit device each, with m for the current and mult for the mismatch. The kit
* divides the draw by sqrt(l w mult), so the group matches the same units drawn one by one. A wide
* device with nf fingers would not, since the kit scales its narrow-width mismatch by the whole width.

* chop complement
* drives ten switch pairs
XMI1 chopb chop vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI2 chopb chop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* swap timing
* For about 5 ns after each chop edge the pin rests on the sensor's 20 pF and the two diode lines
* are shorted. The path going idle then drops its gate charge into both diodes at once, which
* moves xp and xn alike, and only the path taking the pin draws its step from the input.
* l=1.5 for about 1 ns a stage at tt
XMT1p delay1 chop vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT1n delay1 chop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT2p delay2 delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT2n delay2 delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT3p delay3 delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT3n delay3 delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT4p delay4 delay3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT4n delay4 delay3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTD1p delayedb delay4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMTD1n delayedb delay4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTD2p delayed delayedb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMTD2n delayed delayedb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* share = chop xor delayed
XMTX1n delayed chopb sharex vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTX1p delayed chop sharex vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTX2n delayedb chop sharex vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTX2p delayedb chopb sharex vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTSBp shareb sharex vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMTSBn shareb sharex vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTSp share shareb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMTSn share shareb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pin switch gates
* They follow delayed rather than chop, and share holds both low, so the pin breaks before it makes.
XMTPpa mtp_mid delayed vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMTPpb pinp share mtp_mid vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMTPna pinp delayed vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMTPnb pinp share vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMTPBp pinpb pinp vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMTPBn pinpb pinp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMTQpa mtq_mid delayedb vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMTQpb pinq share mtq_mid vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMTQna pinq delayedb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMTQnb pinq share vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMTQBp pinqb pinq vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMTQBn pinqb pinq vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* The active path draws its x sink copy from xn and the idle path from xp, so the signal reaches
* xp - xn through the sink copies alone. The paths trade roles at every chop edge, so a mismatch
* between them changes sign and averages out.

* path P, which takes the pin while chop is low
* I_B of 23.7 uA, 40 strings of two for four times the first build's area
XMBP_1 mbp_1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2.02 mult=40 m=40 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBP_2 mbp_2 pb mbp_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=2.02 mult=40 m=40 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBP_c dp pc mbp_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 mult=40 m=40 ad=0.58 as=0.58 pd=4.58 ps=4.58

* diode, 40 units, so 6 units copy 0.15 and 1 unit 0.025
* The kit draws VT mismatch alone, so w/l=1/4 buys overdrive, and 4 um2 a unit holds the
* per-phase offset near 0.6 uA at 1 sigma with a swap charge of 2.4 ns of input.
XMDP mdp_tail dp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 mult=40 m=40 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDPc dp nc mdp_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=40 m=40 ad=0.58 as=0.58 pd=4.58 ps=4.58

* x sink copy, 6 of 40
XMYP myp_tail dp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 mult=6 m=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMYPc snkp nc myp_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=6 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58

* shared flip's input, 1 of 40
XMZP mzp_tail dp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMZPc flip nc mzp_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* f sink copy, 1 of 40
XMWP mwp_tail dp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWPc fn nc mwp_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pin and x switches of path P
XMSP1n iin pinp dp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSP1p iin pinpb dp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSP4n snkp delayedb xn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSP4p snkp delayed xn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSP5n snkp delayed xp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSP5p snkp delayedb xp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* path Q, which takes the pin while chop is high
* I_B of 23.7 uA, 40 strings of two for four times the first build's area
XMBQ_1 mbq_1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2.02 mult=40 m=40 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBQ_2 mbq_2 pb mbq_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=2.02 mult=40 m=40 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBQ_c dq pc mbq_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 mult=40 m=40 ad=0.58 as=0.58 pd=4.58 ps=4.58

* diode, 40 units, so 6 units copy 0.15 and 1 unit 0.025
* The kit draws VT mismatch alone, so w/l=1/4 buys overdrive, and 4 um2 a unit holds the
* per-phase offset near 0.6 uA at 1 sigma with a swap charge of 2.4 ns of input.
XMDQ mdq_tail dq vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 mult=40 m=40 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDQc dq nc mdq_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=40 m=40 ad=0.58 as=0.58 pd=4.58 ps=4.58

* x sink copy, 6 of 40
XMYQ myq_tail dq vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 mult=6 m=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMYQc snkq nc myq_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=6 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58

* shared flip's input, 1 of 40
XMZQ mzq_tail dq vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMZQc flip nc mzq_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* f sink copy, 1 of 40
XMWQ mwq_tail dq vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWQc fn nc mwq_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pin and x switches of path Q
XMSQ1n iin pinq dq vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSQ1p iin pinqb dq vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSQ4n snkq delayed xn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSQ4p snkq delayedb xn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSQ5n snkq delayedb xp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSQ5p snkq delayed xp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* diode lines shorted while share is high
* lvt nfet for the same reason as the pin switch, 2 um so that the lines meet within 2 ns
XMSDn dp share dq vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSDp dp shareb dq vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* shared flip
* Its input carries both paths' copies, 0.025 (2 I_B + iin) in all, which a swap leaves in place,
* so its gate does not move at the chop edges. Each x half gives 0.075 (2 I_B + iin), which cancels
* the bias share of the sink copies, and the halves trade xp and xn with the chop.
* about 1.2 uA at w/l=3, which keeps the input copies' cascodes saturated at ss
XMFF1 mff_tail flip vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
* low-voltage cascode diode
XMFF2 flip pc mff_tail vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
* f output, 1:1
XMFF3 mff3_tail flip vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMFF3c fp pc mff3_tail vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* x half a, 3:1
XMHA mha_tail flip vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 mult=3 m=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMHAc halfa pc mha_tail vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 mult=3 m=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
* x half b, the same
XMHB mhb_tail flip vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 mult=3 m=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMHBc halfb pc mhb_tail vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 mult=3 m=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSH1n halfa chopb xp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSH1p halfa chop xp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSH2n halfa chop xn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSH2p halfa chopb xn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSH3n halfb chopb xn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSH3p halfb chop xn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSH4n halfb chop xp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSH4p halfb chopb xp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* common-mode sources a and b, a to xp and b to xn while chop is low
* Their mismatch weighs 1/0.15 at the input in each chop phase, so each has 32 units.
* 4 uA in 8 strings of four
XMAA_1 maa_1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=4.3 l=2 mult=8 m=8 ad=1.247 as=1.247 pd=9.18 ps=9.18
XMAA_2 maa_2 pb maa_1 vdd sky130_fd_pr__pfet_01v8 w=4.3 l=2 mult=8 m=8 ad=1.247 as=1.247 pd=9.18 ps=9.18
XMAA_3 maa_3 pb maa_2 vdd sky130_fd_pr__pfet_01v8 w=4.3 l=2 mult=8 m=8 ad=1.247 as=1.247 pd=9.18 ps=9.18
XMAA_4 maa_4 pb maa_3 vdd sky130_fd_pr__pfet_01v8 w=4.3 l=2 mult=8 m=8 ad=1.247 as=1.247 pd=9.18 ps=9.18
XMAA_c srca pc maa_4 vdd sky130_fd_pr__pfet_01v8 w=4.3 l=0.5 mult=8 m=8 ad=1.247 as=1.247 pd=9.18 ps=9.18
* same as a
XMAB_1 mab_1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=4.3 l=2 mult=8 m=8 ad=1.247 as=1.247 pd=9.18 ps=9.18
XMAB_2 mab_2 pb mab_1 vdd sky130_fd_pr__pfet_01v8 w=4.3 l=2 mult=8 m=8 ad=1.247 as=1.247 pd=9.18 ps=9.18
XMAB_3 mab_3 pb mab_2 vdd sky130_fd_pr__pfet_01v8 w=4.3 l=2 mult=8 m=8 ad=1.247 as=1.247 pd=9.18 ps=9.18
XMAB_4 mab_4 pb mab_3 vdd sky130_fd_pr__pfet_01v8 w=4.3 l=2 mult=8 m=8 ad=1.247 as=1.247 pd=9.18 ps=9.18
XMAB_c srcb pc mab_4 vdd sky130_fd_pr__pfet_01v8 w=4.3 l=0.5 mult=8 m=8 ad=1.247 as=1.247 pd=9.18 ps=9.18
XMSA1n srca chopb xp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSA1p srca chop xp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSA2n srcb chopb xn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSA2p srcb chop xn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSA3n srcb chop xp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSA3p srcb chopb xp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSA4n srca chop xn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSA4p srca chopb xn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* f pair, unchopped
* fp gets 0.025 (2 I_B + iin) from the shared flip, and fn takes the same back
* bias share return, 0.1 of I_B
XMRF_1 mrf_1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2.02 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRF_2 mrf_2 pb mrf_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=2.02 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRF_c fn pc mrf_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 1.8 uA, 3 uA less the bias share of the f copies
XMCF1 srcf_tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=2 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMCF2 fp pc srcf_tail vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
* same
XMCF3 srcg_tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=2 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMCF4 fn pc srcg_tail vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58

* wire loads
Cw_chopb chopb vss 5f
Cw_delay1 delay1 vss 1f
Cw_delay2 delay2 vss 1f
Cw_delay3 delay3 vss 1f
Cw_delay4 delay4 vss 1f
Cw_delayed delayed vss 3f
Cw_delayedb delayedb vss 3f
Cw_sharex sharex vss 1f
Cw_shareb shareb vss 2f
Cw_share share vss 3f
Cw_mtp_mid mtp_mid vss 1f
Cw_mtq_mid mtq_mid vss 1f
Cw_pinp pinp vss 3f
Cw_pinpb pinpb vss 3f
Cw_pinq pinq vss 3f
Cw_pinqb pinqb vss 3f
Cw_dp dp vss 10f
Cw_mbp_1 mbp_1 vss 40f
Cw_mbp_2 mbp_2 vss 40f
Cw_mdp_tail mdp_tail vss 2f
Cw_myp_tail myp_tail vss 2f
Cw_snkp snkp vss 3f
Cw_mzp_tail mzp_tail vss 2f
Cw_mwp_tail mwp_tail vss 2f
Cw_dq dq vss 10f
Cw_mbq_1 mbq_1 vss 40f
Cw_mbq_2 mbq_2 vss 40f
Cw_mdq_tail mdq_tail vss 2f
Cw_myq_tail myq_tail vss 2f
Cw_snkq snkq vss 3f
Cw_mzq_tail mzq_tail vss 2f
Cw_mwq_tail mwq_tail vss 2f
Cw_flip flip vss 5f
Cw_mff_tail mff_tail vss 2f
Cw_mff3_tail mff3_tail vss 2f
Cw_mha_tail mha_tail vss 2f
Cw_mhb_tail mhb_tail vss 2f
Cw_halfa halfa vss 3f
Cw_halfb halfb vss 3f
Cw_maa_1 maa_1 vss 8f
Cw_maa_2 maa_2 vss 8f
Cw_maa_3 maa_3 vss 8f
Cw_maa_4 maa_4 vss 8f
Cw_mab_1 mab_1 vss 8f
Cw_mab_2 mab_2 vss 8f
Cw_mab_3 mab_3 vss 8f
Cw_mab_4 mab_4 vss 8f
Cw_srca srca vss 3f
Cw_srcb srcb vss 3f
Cw_mrf_1 mrf_1 vss 4f
Cw_mrf_2 mrf_2 vss 4f
Cw_srcf_tail srcf_tail vss 2f
Cw_srcg_tail srcg_tail vss 2f
.ends input_stage
