kamber-loop -6 dBFS 5 kHz sine for two periods, states and clamps saved
.include ../circuits/integrator.sp
.include ../circuits/modulator.sp
.param clocks=410
.csparam tstop={(clocks+1)*1u}

vdd vdd 0 {vdd}

* sensor, 10 uA peak (-6 dBFS) at 5 kHz behind 10 Megohm || 20 pF
Isig 0 sen dc 0 sin(0 10u 5k)
Rsig sen 0 10meg
Csig sen 0 20p

* reference, 10 uA behind 10 Megohm
Iref vdd ref dc 10u
Rref vdd ref 10meg

Xmod vdd 0 sen ref clk bs modulator
Cbs bs 0 5f

* clock through a kit buffer
Vclk clkin 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
Xclk clkin 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_2

* state probes, one state transistor on each capacitor
Vu1p vdd du1p 0
Vu1n vdd du1n 0
Vu2p vdd du2p 0
Vu2n vdd du2n 0
XMu1p du1p xmod.v1p 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu1n du1n xmod.v1n 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu2p du2p xmod.v2p 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu2n du2n xmod.v2n 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* capacitors at balance
.ic v(xmod.v1p)=0.73 v(xmod.v1n)=0.73 v(xmod.v2p)=0.70 v(xmod.v2n)=0.70

.control
option num_threads=1
* Each cell set's clamped copy, to compare with the state it copies
save v(clk) v(bs) v(xmod.chop) i(vu1p) i(vu1n) i(vu2p) i(vu2n) @m.xmod.xint1.xa.xmc4c.msky130_fd_pr__pfet_01v8_lvt[id] @m.xmod.xint1.xb.xmc4c.msky130_fd_pr__pfet_01v8_lvt[id] @m.xmod.xint2.xa.xmc4c.msky130_fd_pr__pfet_01v8_lvt[id] @m.xmod.xint2.xb.xmc4c.msky130_fd_pr__pfet_01v8_lvt[id]
tran 20n $&tstop
write mismatch_sine.raw
.endc
.end
