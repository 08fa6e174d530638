kamber-loop recovery from overload and interruptions
.include ../circuits/integrator.sp
.include ../circuits/modulator.sp

* case 1: +19 uA DC, 2: -19 uA DC, 3: clock stopped for 20 us, 4: +25 uA stepped back to zero,
* 5: reference removed for 20 us
.param case=1
.param ibefore={case == 1 ? 19u : case == 2 ? -19u : case == 4 ? 25u : 10u}
.param iafter={case == 1 ? 19u : case == 2 ? -19u : case == 4 ? 0 : 10u}
.param clockstop={case == 3 ? 1 : 0}
.param refstop={case == 5 ? 1 : 0}

* The events start and end while the clock is low (it rises at 0.5 us into each period), so the
* gated clock has no partial pulse.
.param tbegin=40.2u
.param tresume={case <= 2 ? 0 : case == 4 ? tbegin : tbegin + 20u}
.csparam tstop={tresume + 160u}

vdd vdd 0 {vdd}

* sensor, 10 Megohm || 20 pF
Isig 0 sen pwl(0 {ibefore} {tbegin} {ibefore} {tbegin + 1n} {iafter})
Rsig sen 0 10meg
Csig sen 0 20p

* reference, 10 uA behind 10 Megohm
Iref vdd ref pwl(0 10u {tbegin} 10u {tbegin + 1n} {10u - 10u * refstop} {tbegin + 20u} {10u - 10u * refstop}
+ {tbegin + 20u + 1n} 10u)
Rref vdd ref 10meg

* clock through a kit buffer, held low from tbegin to tresume in case 3
Vclk clkfree 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
Bclk clkin 0 v=(({clockstop} > 0.5) && (time > {tbegin}) && (time < {tbegin + 20u})) ? 0 : v(clkfree)
Xclk clkin 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_2

Xmod vdd 0 sen ref clk bs modulator
Cbs bs 0 5f

* state probes, one state transistor on each capacitor
Vu1p vdd du1p 0
Vu1n vdd du1n 0
Vu2p vdd du2p 0
Vu2n vdd du2n 0
XMu1p du1p xmod.v1p 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu1n du1n xmod.v1n 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu2p du2p xmod.v2p 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu2n du2n xmod.v2n 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* the case for the post script: the time from which recovery is counted (s) and the input after it (A)
Vevent event 0 {tresume}
Vtarget target 0 {iafter}

* capacitors at balance
.ic v(xmod.v1p)=0.73 v(xmod.v1n)=0.73 v(xmod.v2p)=0.70 v(xmod.v2n)=0.70

.control
option num_threads=1
save v(clk) v(bs) i(vu1p) i(vu1n) i(vu2p) i(vu2n) v(event) v(target) v(ref)
tran 20n $&tstop
write recovery.raw
.endc
.end
