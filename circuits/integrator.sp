* square-root-domain integrator
.subckt integrator vdd vss xp xn chop chopb vcp vcn nb nc pb pc params: cw=80 cl=80 i0w=8 ilw=16

* state capacitors, top plate on the state node
* four units a side, 44 pF at cw = cl = 74.5 for tau = 1.8 us with i0 = 3 uA
XC1 vcp vss sky130_fd_pr__cap_mim_m3_1 w={cw} l={cl}
XC2 vcp vss sky130_fd_pr__cap_mim_m3_1 w={cw} l={cl}
XC3 vcp vss sky130_fd_pr__cap_mim_m3_1 w={cw} l={cl}
XC4 vcp vss sky130_fd_pr__cap_mim_m3_1 w={cw} l={cl}
XC5 vcn vss sky130_fd_pr__cap_mim_m3_1 w={cw} l={cl}
XC6 vcn vss sky130_fd_pr__cap_mim_m3_1 w={cw} l={cl}
XC7 vcn vss sky130_fd_pr__cap_mim_m3_1 w={cw} l={cl}
XC8 vcn vss sky130_fd_pr__cap_mim_m3_1 w={cw} l={cl}

* cell set A
* Set A serves the + capacitor while chop is high and the - capacitor while it is low, set B the
* opposite. Inputs, state copies and the net output swap together, so each set's mismatch changes sign.
XTa1 xp ixa chop chopb vdd vss tgate
XTa2 xn ixa chopb chop vdd vss tgate
XTa3 vcp gya chop chopb vdd vss tgate
XTa4 vcn gya chopb chop vdd vss tgate
XTa5 vcn gda chop chopb vdd vss tgate
XTa6 vcp gda chopb chop vdd vss tgate
XTa7 neta vcp chop chopb vdd vss tgate
XTa8 neta vcn chopb chop vdd vss tgate
Xa vdd vss ixa gya gda neta nb nc pb pc cellset i0w={i0w} ilw={ilw}

* cell set B
XTb1 xn ixb chop chopb vdd vss tgate
XTb2 xp ixb chopb chop vdd vss tgate
XTb3 vcn gyb chop chopb vdd vss tgate
XTb4 vcp gyb chopb chop vdd vss tgate
XTb5 vcp gdb chop chopb vdd vss tgate
XTb6 vcn gdb chopb chop vdd vss tgate
XTb7 netb vcn chop chopb vdd vss tgate
XTb8 netb vcp chopb chop vdd vss tgate
Xb vdd vss ixb gyb gdb netb nb nc pb pc cellset i0w={i0w} ilw={ilw}

Cw_vcp vcp vss 20f
Cw_vcn vcn vss 20f
Cw_ixa ixa vss 5f
Cw_ixb ixb vss 5f
Cw_gya gya vss 5f
Cw_gyb gyb vss 5f
Cw_gda gda vss 5f
Cw_gdb gdb vss 5f
Cw_neta neta vss 5f
Cw_netb netb vss 5f
.ends integrator

* transmission gate, conducting while on is high
.subckt tgate a b on off vdd vss
XMn a on b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, a few fC of injection
XMp a off b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ conducts where the nfet fades near 1 V
.ends tgate

* one half's cells with the copies they consume
.subckt cellset vdd vss ix gy gd out nb nc pb pc params: i0w=8 ilw=16

* reference currents
XMr1 r1 pb vdd vdd sky130_fd_pr__pfet_01v8 w={i0w} l=2 ad={0.29*i0w} as={0.29*i0w} pd={2*i0w+0.58} ps={2*i0w+0.58} $ i0 = i0w/2 uA in bias units
XMr2 i0c pc r1 vdd sky130_fd_pr__pfet_01v8 w={i0w} l=0.5 ad={0.29*i0w} as={0.29*i0w} pd={2*i0w+0.58} ps={2*i0w+0.58}
XMr3 r2 pb vdd vdd sky130_fd_pr__pfet_01v8 w={i0w} l=2 ad={0.29*i0w} as={0.29*i0w} pd={2*i0w+0.58} ps={2*i0w+0.58}
XMr4 i0d pc r2 vdd sky130_fd_pr__pfet_01v8 w={i0w} l=0.5 ad={0.29*i0w} as={0.29*i0w} pd={2*i0w+0.58} ps={2*i0w+0.58}

* own state copy to the divider
XMy1 dy gy vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ state transistor, beta 100 uA/V2, Vov 0.2 to 0.4 V
XMy2 dy dy vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ VSG near the divider input's headroom
XMy3 iy dy vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* other state copy to the discharge cell, clamped to min(u, ilim)
* The copy takes what it can from one limit source and a diode takes the rest, which a mirror then
* removes from a second limit source. The output is ilim - max(0, ilim - u). We form the surplus at
* half scale and mirror it back doubled, which saves half a limit source. Both limit sources are built
* from one unit, because a pfet's current per width rises at small widths.
XMl1 lim1 pb vdd vdd sky130_fd_pr__pfet_01v8 w={ilw/2} l=2 ad={0.145*ilw} as={0.145*ilw} pd={ilw+0.58} ps={ilw+0.58} $ ilim/2, ilim = ilw/2 uA nominal
XMl2 dd pc lim1 vdd sky130_fd_pr__pfet_01v8 w={ilw/2} l=0.5 ad={0.145*ilw} as={0.145*ilw} pd={ilw+0.58} ps={ilw+0.58}
XMd1a dd gd dm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pair of state transistors, u/2
XMd1b dm gd vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 % below a single copy at every corner, where an l=4 copy moved by 3 to 16 %
XMd2 dd dd vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds dd near 0.7 V, copy saturated
XMl3a lim2a pb vdd vdd sky130_fd_pr__pfet_01v8 w={ilw/2} l=2 ad={0.145*ilw} as={0.145*ilw} pd={ilw+0.58} ps={ilw+0.58} $ two units of XMl1
XMl4a id pc lim2a vdd sky130_fd_pr__pfet_01v8 w={ilw/2} l=0.5 ad={0.145*ilw} as={0.145*ilw} pd={ilw+0.58} ps={ilw+0.58}
XMl3b lim2b pb vdd vdd sky130_fd_pr__pfet_01v8 w={ilw/2} l=2 ad={0.145*ilw} as={0.145*ilw} pd={ilw+0.58} ps={ilw+0.58}
XMl4b id pc lim2b vdd sky130_fd_pr__pfet_01v8 w={ilw/2} l=0.5 ad={0.145*ilw} as={0.145*ilw} pd={ilw+0.58} ps={ilw+0.58}
XMd3a id dd vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice XMd2
XMd3b id dd vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cells
Xsd vdd vss ix iy sdo fb fb nb nc pb pc squarer_divider
Xgc vdd vss i0c sdo out nb nc pb pc geometric_mean
Xgd vdd vss i0d id dis nb nc pb pc geometric_mean

* discharge mirror
XMm1 dis dis vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Vov near 0.2 V at 4 uA
XMm2 out dis vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ saturated down to a 0.25 V state node

Cw_r1 r1 vss 2f
Cw_r2 r2 vss 2f
Cw_i0c i0c vss 3f
Cw_i0d i0d vss 3f
Cw_dy dy vss 3f
Cw_iy iy vss 3f
Cw_lim1 lim1 vss 2f
Cw_lim2a lim2a vss 2f
Cw_lim2b lim2b vss 2f
Cw_dm dm vss 1f
Cw_dd dd vss 3f
Cw_id id vss 3f
Cw_sdo sdo vss 3f
Cw_fb fb vss 2f
Cw_dis dis vss 3f
.ends cellset
