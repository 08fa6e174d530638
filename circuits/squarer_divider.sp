* squarer/divider cell, out = ix^2/iy
.subckt squarer_divider vdd vss ix iy out fb fbin nb nc pb pc

* core
XM1 d1 g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W/L 0.67, Vgs 1.12 V at 30 uA at ss
XM2 d2 fbin vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XM1
XM3a d3 mid vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 1 of 4
XM3b d3 mid vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 2 of 4
XM3c d3 mid vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 3 of 4
XM3d d3 mid vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 4 of 4

* drain levels
* Every core drain sits one native Vgs below its own node (iy pin or n3), so the drain-induced shift
* of the lvt devices tracks across corners. Without it the gain error spread from -9% at ss to +11% at ff.
XD1 iy iy d1 vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same device and current as XC1
XD3a n3 n3 d3 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit 1 of 4, XC2's density at ix = iy
XD3b n3 n3 d3 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit 2 of 4
XD3c n3 n3 d3 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit 3 of 4
XD3d n3 n3 d3 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit 4 of 4
XC2 p2 n3 d2 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gate on n3, d2 follows d3

* averaging divider
* The midpoint sits at 0.5084 g1 + 0.4916 fbin. The lean is set for the integrators' own states (iy
* from 0.6 to 1.5 times ix), where it cancels the drain-induced shift of the core devices and leaves
* the output flat against iy. The earlier lean of 0.5225 flattened the corners of the 2 to 8 uA grid
* instead and tilted the output by 8 % across those states, the largest part of the integrators' leak.
XRa g1 mid vss sky130_fd_pr__res_high_po w=0.35 l=97.85 $ 98.3 kohm
XRb fbin mid vss sky130_fd_pr__res_high_po w=0.35 l=101.24 $ 101.7 kohm, 2.4 uA at the widest gate spread
XCa mid g1 sky130_fd_pr__cap_mim_m3_1 w=32.12 l=32.12 $ 2.08 pF, the same 0.5084 share as XRb
XCb mid fbin sky130_fd_pr__cap_mim_m3_1 w=31.58 l=31.58 $ 2.02 pF, the pair is 100 times the 41 fF on mid

* buffered diode for iy
XF1 vdd iy g1 vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ native, Vgs within 0.2 V of 0 V
XS1 s1 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4.4 uA, above the 4.2 uA the divider gives g1 at iy = 0 at tt
XS1c g1 nc s1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink cascode
XCi iy vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 34 fF, 59 deg or more in the follower loop

* loop output to fb
XF2 vdd n3 fb vss sky130_fd_pr__nfet_03v3_nvt w=12 l=0.6 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ wide native, n3 within 0.25 V of fb at ss
XS2 s2 nb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 5.6 uA follower sink, slews the 1 pF on fbin
XS2c fb nc s2 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ sink cascode
XCc n3 vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13 $ 0.35 pF dominant pole, below the follower's pole at the 5.6 uA sink

* iy copy into the sum
XM1c c1 g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XM1
XC1 sum iy c1 vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds c1 at d1

* ix input, copied twice into the sum
XX1c ix nc x1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide-swing cascode
XX1 x1 ix vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit density at 8 uA
XX2c sum nc x2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XX1c
XX2 x2 ix vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XX1
XX3c sum nc x3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XX1c
XX3 x3 ix vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XX1

* sum iy + 2 ix into n3
XPS1 ps1 sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ lvt, holds sum near 0.83 V at ss
XPS1c sum pc ps1 vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 $ twice the main's width, for the main's VDS
XPS2 ps2 sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ matches XPS1
XPS2c n3 pc ps2 vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 $ matches XPS1c

* cascode gate for the output mirror
* The mains run in weak inversion with a VSG of only 0.36 V at ff. On the shared pc line the input
* cascode starved, XP1 sat at VSD = VSG while XP2 and XP3 sat near 0.8 V, and at ff the output tilted
* by another 1 % across the integrators' states. A local lvt diode at three times XP1's current
* density keeps every main at 0.16 V or more over those outputs. At ff the input cascode keeps only
* 40 mV at the smallest of them, and that residue is part of what the lean is trimmed against.
XPK pk pk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSK pk nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1 uA

* output mirror on M2's drain
XP1 pp1 p2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=45 l=2 ad=13.05 as=13.05 pd=90.58 ps=90.58 $ VDSAT 0.18 V at 30 uA at ss
XP1c p2 pk pp1 vdd sky130_fd_pr__pfet_01v8_lvt w=90 l=0.5 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ lvt, so its source clears p2
XP2 pp2 p2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=45 l=2 ad=13.05 as=13.05 pd=90.58 ps=90.58 $ iout into n3
XP2c n3 pk pp2 vdd sky130_fd_pr__pfet_01v8_lvt w=90 l=0.5 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ matches XP1c
XP3 pp3 p2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=45 l=2 ad=13.05 as=13.05 pd=90.58 ps=90.58 $ iout out of the cell
XP3c out pk pp3 vdd sky130_fd_pr__pfet_01v8_lvt w=90 l=0.5 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ matches XP1c

* wire loads, with the MIM bottom plates on g1 and fbin
Cw_g1 g1 vss 20f
Cw_fbin fbin vss 20f
Cw_mid mid vss 2f
Cw_n3 n3 vss 3f
Cw_d1 d1 vss 1f
Cw_d2 d2 vss 2f
Cw_d3 d3 vss 2f
Cw_p2 p2 vss 5f
Cw_sum sum vss 5f
Cw_c1 c1 vss 1f
Cw_x1 x1 vss 1f
Cw_x2 x2 vss 1f
Cw_x3 x3 vss 1f
Cw_s1 s1 vss 1f
Cw_s2 s2 vss 1f
Cw_ps1 ps1 vss 1f
Cw_ps2 ps2 vss 1f
Cw_pp1 pp1 vss 1f
Cw_pp2 pp2 vss 1f
Cw_pp3 pp3 vss 1f
Cw_pk pk vss 2f
.ends squarer_divider
