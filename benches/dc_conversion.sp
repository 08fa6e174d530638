kamber-loop dc conversion at -15, 0 and +10 uA
.include ../circuits/integrator.sp
.include ../circuits/modulator.sp
.param iin=-15u

vdd vdd 0 {vdd}

* sensor, 10 Megohm || 20 pF
Isig 0 sen dc {iin}
Rsig sen 0 10meg
Csig sen 0 20p

* reference, 10 uA behind 10 Megohm
Iref vdd ref dc 10u
Rref vdd ref 10meg

* clock through a kit buffer
Vclk clkin 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
Xclk clkin 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_2

Xmod vdd 0 sen ref clk bs modulator
Cbs bs 0 5f

* capacitors at balance
.ic v(xmod.v1p)=0.73 v(xmod.v1n)=0.73 v(xmod.v2p)=0.70 v(xmod.v2n)=0.70

.control
* The dc_conversion command bench runs this circuit once for each input, as separate jobs.
option num_threads=1
save v(clk) v(bs)
tran 20n 221u
write dc_m15.raw
.endc
.end
