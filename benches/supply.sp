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
save i(vdd) i(v.xmod.vsbias) i(v.xmod.vsin) i(v.xmod.vsdac) i(v.xmod.vsint1) i(v.xmod.vsint2) i(v.xmod.vsstage) i(v.xmod.vscmp) i(v.xmod.vskit)
tran 20n 60u
meas tran supply_avg avg i(vdd) from=20u to=60u
let modulator_current = -supply_avg * 1e6
print modulator_current

* each block's own supply
meas tran bias_avg avg i(v.xmod.vsbias) from=20u to=60u
meas tran input_stage_avg avg i(v.xmod.vsin) from=20u to=60u
meas tran dac_avg avg i(v.xmod.vsdac) from=20u to=60u
meas tran integrator1_avg avg i(v.xmod.vsint1) from=20u to=60u
meas tran integrator2_avg avg i(v.xmod.vsint2) from=20u to=60u
meas tran d1_stage_avg avg i(v.xmod.vsstage) from=20u to=60u
meas tran comparator_avg avg i(v.xmod.vscmp) from=20u to=60u
meas tran kit_cells_avg avg i(v.xmod.vskit) from=20u to=60u
let current_bias = bias_avg * 1e6
let current_input_stage = input_stage_avg * 1e6
let current_dac = dac_avg * 1e6
let current_integrator1 = integrator1_avg * 1e6
let current_integrator2 = integrator2_avg * 1e6
let current_d1_stage = d1_stage_avg * 1e6
let current_comparator = comparator_avg * 1e6
let current_kit_cells = kit_cells_avg * 1e6
print current_bias current_input_stage current_dac current_integrator1 current_integrator2 current_d1_stage current_comparator current_kit_cells
.endc
.end
