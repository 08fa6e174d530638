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
* The copy mirrors through pfets whose sources are fed by identical pb limit sources. Below ilim both
* limit sources sit in triode at the same current, so the degenerated mirror stays matched and the
* copy reads the state like the iy copy does. Above ilim the input's source saturates and the output's
* source holds the same current. The earlier clamp took a stacked half copy and subtracted its surplus
* from a second limit source. The stack's shape and the surplus mirror, whose drain sat on the GM input
* at 0.25 V at ff, bent the copy by up to 4 % across the states. This one also draws only the copy.
* It clamps near 12 uA (ilw = 14) and 9.5 uA (ilw = 11), still a third of the divider's largest output.
XMc1 dc gd vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ state transistor
XMc2 dc dc sc vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMy2
XMc3a sc pb vdd vdd sky130_fd_pr__pfet_01v8 w={ilw} l=2 ad={0.29*ilw} as={0.29*ilw} pd={2*ilw+0.58} ps={2*ilw+0.58} $ ilim/2, ilim = ilw uA nominal
XMc3b sc pb vdd vdd sky130_fd_pr__pfet_01v8 w={ilw} l=2 ad={0.29*ilw} as={0.29*ilw} pd={2*ilw+0.58} ps={2*ilw+0.58}
XMc4 oc dc so vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMc2
XMc4c id pc oc vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt leaves XMc4 0.5 V at ss
XMc5a so pb vdd vdd sky130_fd_pr__pfet_01v8 w={ilw} l=2 ad={0.29*ilw} as={0.29*ilw} pd={2*ilw+0.58} ps={2*ilw+0.58} $ matches XMc3a
XMc5b so pb vdd vdd sky130_fd_pr__pfet_01v8 w={ilw} l=2 ad={0.29*ilw} as={0.29*ilw} pd={2*ilw+0.58} ps={2*ilw+0.58} $ matches XMc3a

* cells
Xsd vdd vss ix iy sdo fb fb nb nc pb pc squarer_divider
Xgc vdd vss i0c sdo out nb nc pb pc geometric_mean
Xgd vdd vss i0d id dis nb nc pb pc geometric_mean

* discharge mirror
* Both sides are cascoded at nc, so the output does not follow the state node, which moves by 0.1 V
* across the states. Uncascoded, this mirror alone held the DC gain near 38 dB.
XMm1 m1 dis vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit density at 4 uA
XMm1c dis nc m1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds m1 at the bias master's 0.2 V
XMm2 m2 dis vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMm1
XMm2c out nc m2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ saturated down to a 0.4 V state node

Cw_r1 r1 vss 2f
Cw_r2 r2 vss 2f
Cw_i0c i0c vss 3f
Cw_i0d i0d vss 3f
Cw_dy dy vss 3f
Cw_iy iy vss 3f
Cw_dc dc vss 3f
Cw_sc sc vss 2f
Cw_so so vss 2f
Cw_oc oc vss 1f
Cw_id id vss 3f
Cw_sdo sdo vss 3f
Cw_fb fb vss 2f
Cw_dis dis vss 3f
Cw_m1 m1 vss 1f
Cw_m2 m2 vss 1f
.ends cellset
