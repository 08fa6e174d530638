geometric_mean_sweep: out against sqrt(i1*i2) over a 4 to 16 uA grid

Vdd vdd 0 {vdd}

* bias lines
Iref vdd iref dc 10u
Rref vdd iref 10Meg
xbias vdd 0 iref nb nc pb pc bias

* inputs behind 10 Megohm
Ii1 vdd i1s dc 8u
Ri1 vdd i1s 10Meg
Vi1 i1s i1 0
Ii2 vdd i2s dc 8u
Ri2 vdd i2s 10Meg
Vi2 i2s i2 0

Vcell vdd vddc 0
xdut vddc 0 i1 i2 out nb nc pb pc geometric_mean

* integrator load
Vout out outl 0
XL outl outl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
option num_threads=1

op
let supply_current = i(vcell)*1e6
print supply_current

dc Ii1 4u 16u 2u Ii2 4u 16u 2u
let gmean = sqrt(i(vi1)*i(vi2))
let error = abs(i(vout)/gmean - 1)*100
let error_pct = vecmax(error)
print error_pct
.endc

.end
