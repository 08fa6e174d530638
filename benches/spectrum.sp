kamber-loop spectrum of a -6 dBFS sine
.include ../circuits/integrator.sp
.include ../circuits/modulator.sp
.param record=4096 cycles=5 warmup=54
.param clocks={record+warmup}
.param tone={cycles/record*1meg}
.csparam tstop={(clocks+1)*1u}

vdd vdd 0 {vdd}

* sensor, 10 uA peak (-6 dBFS) behind 10 Megohm || 20 pF
Isig 0 sen dc 0 sin(0 10u {tone})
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
option num_threads=1
* The default reltol of 1e-3 allows about 0.7 mV a step on the state nodes, more than the
* integration errors that set the floor, so the run uses the tolerance shown converged.
option reltol=1e-4
save v(clk) v(bs) v(xmod.v1p) v(xmod.v1n)
tran 20n $&tstop
write spectrum.raw
.endc
.end
