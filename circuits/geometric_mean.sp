* geometric-mean cell, out = sqrt(i1*i2)
.subckt geometric_mean vdd vss i1 i2 out nb nc pb pc

* buffered diode 1
XM1a i1 g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ two units, Vov 0.2 V at 4 uA
XM1b i1 g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ second unit, Vov 0.42 V at 16 uA
XF1 vdd i1 g1 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ native, wide for gm at 6 uA, keeps i1 low
XS1 s1 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4.4 uA, sinks the bypass network's charge on falling steps
XS1c g1 nc s1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink cascode
XC1 i1 vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF, loop margin with the bypassed gate node at the 4.4 uA sink

* buffered diode 2
XM2a i2 g2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches M1
XM2b i2 g2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches M1
XF2 vdd i2 g2 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches XF1
XS2 s2 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XS1
XS2c g2 nc s2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink cascode
XC2 i2 vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ matches XC1

* averaging divider
* M3's gate (17 fF) and Cw_mid load the midpoint, so the bypass capacitors must exceed 50 times
* that load for the capacitive ratio to stay within 1 % of the resistive one. Bottom plates face g1 and g2.
XR1 g1 mid vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kohm, 1.3 uA at 3.5 and 35 uA
XR2 mid g2 vss sky130_fd_pr__res_high_po w=0.35 l=200 $ matches XR1
XB1 mid g1 sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3 $ 1.2 pF, ratio error 0.8 % at tt
XB2 mid g2 sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3 $ matches XB1

* M3, four times beta1 in eight units
XM3a n3a mid vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit 1 of 8
XM3b n3a mid vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit 2 of 8
XM3c n3a mid vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit 3 of 8
XM3d n3a mid vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit 4 of 8
XM3e n3b mid vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit 5 of 8
XM3f n3b mid vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit 6 of 8
XM3g n3b mid vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit 7 of 8
XM3h n3b mid vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit 8 of 8

* half copies of M1 and M2
XM4 n4 g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one unit, i1/2
XM5 n5 g2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one unit, i2/2

* cascodes
* Natives driven from the input pins hold M3 and the copies near the pins' level, so channel-length modulation cancels.
XK3a na i1 n3a vss sky130_fd_pr__nfet_03v3_nvt w=16 l=0.7 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ drain 0 to 0.3 V under i1 over corners
XK3b na i2 n3b vss sky130_fd_pr__nfet_03v3_nvt w=16 l=0.7 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XK3a
XK4 copy i1 n4 vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.7 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same density as XK3a
XK5 copy i2 n5 vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.7 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same density as XK3a

* copy sum into na at twice its value
XP1 p1 copy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ lvt keeps na high at ss
XP1c copy pc p1 vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ pc unit density at 16 uA
XP2a p2 copy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches XP1
XP2b p2 copy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches XP1
XP2ca na pc p2 vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches XP1c
XP2cb na pc p2 vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches XP1c

* difference diode, 2*sqrt(i1*i2)
XP3a p3 na vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches XP1
XP3b p3 na vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches XP1
XP3ca na pc p3 vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches XP1c
XP3cb na pc p3 vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches XP1c

* output at half the difference
XP4 p4 na vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches XP1
XP4c out pc p4 vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches XP1c

* wire loads
Cw_g1 g1 vss 65f $ bottom plate of XB1, 5 %
Cw_g2 g2 vss 65f $ bottom plate of XB2, 5 %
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
.ends geometric_mean
