kamber-loop comparator decision time, 1 uA steps on a 3 uA common mode
.param tstep=2.2u tback=3.2u

vdd vdd 0 {vdd}

* reference, 10 uA behind 10 Megohm
Iref vdd ref dc 10u
Rref vdd ref 10meg
Xbias vdd 0 ref nb nc pb pc bias

* second-integrator state copies, gates set by diodes on the stepping currents
Ip vdd gp dc 2.5u pulse(2.5u 3.5u {tstep} 1n 1n {tback-tstep-1n} 10u)
In vdd gn dc 3.5u pulse(3.5u 2.5u {tstep} 1n 1n {tback-tstep-1n} 10u)
XDp gp gp 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDn gn gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp inp gp 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn inn gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

Xcmp vdd 0 inp inn out nb nc pb pc comparator

* flip-flop load, clocked 300 ns after each step
Vclk clkin 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
Xclk clkin 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_2
Xff clk out 0 0 vdd vdd q qn sky130_fd_sc_hd__dfxbp_1

.control
option num_threads=1
tran 0.1n 4u 0 0.1n

* delays from the middle of each 1 ns input edge to out at vdd/2
meas tran vsupply find v(vdd) at=1u
let half = vsupply / 2
let rise_at = 2.2u + 1000u
let fall_at = 3.2u + 1000u
meas tran rise_at when v(out)=$&half rise=1 td=2.2u
meas tran fall_at when v(out)=$&half fall=1 td=3.2u
let delay_rise = (rise_at - 2.2005u) * 1e9
let delay_fall = (fall_at - 3.2005u) * 1e9
let delay = max(delay_rise, delay_fall)

* the flip-flop must capture both decisions
meas tran q_high find v(q) at=3.0u
meas tran q_low find v(q) at=3.95u
let captured = (q_high gt half) * (q_low lt half)

print delay_rise delay_fall delay captured
.endc
.end
