kamber-loop discharge clamp limits against the squarer/divider's largest output
.include ../circuits/integrator.sp

vdd vdd 0 {vdd}

* reference, 10 uA behind 10 Megohm
Iref vdd ref dc 10u
Rref vdd ref 10meg
Xbias vdd 0 ref nb nc pb pc bias

* one cell set of each integrator with its own state off (iy = 0), where the divider gives its most
* x at its largest: 4 + 0.075 x 40 uA in the first, 3 + 0.2 x 12 + 0.025 x 40 uA in the second
Ix1 vdd ix1 dc 7u
Ix2 vdd ix2 dc 6.4u
Vgy gy 0 dc 0
Vgd gd 0 dc 0.5
Vout1 out1 0 dc 0.73
Vout2 out2 0 dc 0.70
Xcs1 vdd 0 ix1 gy gd out1 nb nc pb pc cellset i0w=6 ilw=14
Xcs2 vdd 0 ix2 gy gd out2 nb nc pb pc cellset i0w=4 ilw=11

* both states, read by state transistors at the copies' drain level
Vdrain drain 0 dc {vdd-0.75}
Vstate drain dstate 0
XMstate dstate gd 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vown drain down 0
XMown down gy 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
option num_threads=1
* divider output (XP3) and clamped copy (XMc4c) of each cell set
save i(vstate) i(vown) @m.xcs1.xsd.xp3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcs2.xsd.xp3.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xcs1.xmc4c.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcs2.xmc4c.msky130_fd_pr__pfet_01v8_lvt[id]
dc Vgd 0.3 1.5 0.05
let state = i(vstate) * 1e6
let divider_1 = abs(@m.xcs1.xsd.xp3.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
let divider_2 = abs(@m.xcs2.xsd.xp3.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
let copy_1 = abs(@m.xcs1.xmc4c.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
let copy_2 = abs(@m.xcs2.xmc4c.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6

* the divider does not see the other state, so its output is the same at every point
let sd_max_1 = mean(divider_1)
let sd_max_2 = mean(divider_2)
let sd_spread_1 = vecmax(divider_1) - vecmin(divider_1)
let sd_spread_2 = vecmax(divider_2) - vecmin(divider_2)
let clamp_1 = vecmax(copy_1)
let clamp_2 = vecmax(copy_2)
meas dc clamp_1_at_40 find copy_1 when state=40
meas dc clamp_2_at_40 find copy_2 when state=40
let state_top = state[length(state) - 1]
let margin_1 = sd_max_1 - clamp_1
let margin_2 = sd_max_2 - clamp_2
print sd_max_1 sd_max_2 sd_spread_1 sd_spread_2 clamp_1 clamp_2 clamp_1_at_40 clamp_2_at_40 state_top margin_1 margin_2

* divider output against its own state, the other state near balance
alter Vgd dc=0.75
dc Vgy 0.3 1.5 0.05
let own = i(vown) * 1e6
let own_divider_1 = abs(@m.xcs1.xsd.xp3.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
let own_divider_2 = abs(@m.xcs2.xsd.xp3.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
meas dc sd_1_at_own_4 find own_divider_1 when own=4
meas dc sd_1_at_own_16 find own_divider_1 when own=16
meas dc sd_1_at_own_40 find own_divider_1 when own=40
meas dc sd_2_at_own_4 find own_divider_2 when own=4
meas dc sd_2_at_own_16 find own_divider_2 when own=16
meas dc sd_2_at_own_40 find own_divider_2 when own=40
let own_top = own[length(own) - 1]
let sd_1_at_own_top = own_divider_1[length(own) - 1]
let sd_2_at_own_top = own_divider_2[length(own) - 1]
print own_top sd_1_at_own_top sd_2_at_own_top
.endc
.end
