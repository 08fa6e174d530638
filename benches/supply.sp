kamber-loop supply current at zero input
.include ../circuits/integrator.sp
.include ../circuits/modulator.sp
.param iin=0

vdd vdd 0 {vdd}

* sensor, 10 Megohm || 20 pF
Isig 0 sen dc {iin}
Rsig sen 0 10meg
Csig sen 0 20p

* reference, 10 uA behind 10 Megohm, fed from its own supply
vref vref 0 {vdd}
Iref vref ref dc 10u
Rref vref ref 10meg

* clock through a kit buffer on its own supply
vclkdd clkdd 0 {vdd}
Vclk clkin 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
Xclk clkin 0 0 clkdd clkdd clk sky130_fd_sc_hd__clkbuf_2

Xmod vdd 0 sen ref clk bs modulator
Cbs bs 0 5f

* capacitors at balance
.ic v(xmod.v1p)=0.73 v(xmod.v1n)=0.73 v(xmod.v2p)=0.70 v(xmod.v2n)=0.70

.control
option num_threads=1
save i(vdd)
tran 20n 60u
meas tran supply_avg avg i(vdd) from=20u to=60u
let modulator_current = -supply_avg * 1e6
print modulator_current
.endc
.end
