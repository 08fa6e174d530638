kamber-loop chop swap loss of the first integrator, chop at every clock against chop held
.include ../circuits/integrator.sp
.param chopamp=1

vdd vdd 0 {vdd}

* sensor, 10 Megohm || 20 pF
* Four blocks of 17 clocks at +15, -15, +5 and -5 uA follow 12 clocks at 0 uA. With the dac at
* +-20 uA they give previous integrands of 5, 15, 20, 25 and 35 uA in both signs. Each block's
* first clock lets the sensor settle, and the rest is balanced so that the open-loop state stays
* within the -6 dBFS span (about +-3 uA), with every dac state on even and odd clocks alike.
Isig 0 sen pwl(
+ 0 0u 12u 0u 12.001u 15u 29u 15u 29.001u -15u
+ 46u -15u 46.001u 5u 63u 5u 63.001u -5u)
Rsig sen 0 10meg
Csig sen 0 20p
Vsen sen pin 0

* reference, 10 uA behind 10 Megohm
Iref vdd ref dc 10u
Rref vdd ref 10meg

Xbias vdd 0 ref nb nc pb pc bias
Xin vdd 0 pin chop xp xn fp fn nb nc pb pc input_stage
Xdac vdd 0 bit bitn xp xn nb nc pb pc dac units=3
Xint vdd 0 xp xn chop chopb v1p v1n nb nc pb pc integrator cw=74.5 cl=74.5 i0w=6 ilw=14

* feed-forward pair into diodes standing for the second integrator's inputs
XMfp fp fp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfn fn fn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* chop toggling at every clock edge from 1 us, or held low with chopamp = 0
Vchop chopin 0 pulse(0 {chopamp*vdd} 1u 1n 1n 0.999u 2u)
Xchop1 chopin 0 0 vdd vdd chopb sky130_fd_sc_hd__inv_2
Xchop2 chopb 0 0 vdd vdd chop sky130_fd_sc_hd__inv_2

* dac bit, high for idac = +20 uA, changing at the same edges
Vbit bitin 0 pwl(
+ 0 {vdd} 1u {vdd} 1.001u 0 2u 0 2.001u {vdd} 3u {vdd} 3.001u 0 4u 0 4.001u {vdd}
+ 5u {vdd} 5.001u 0 6u 0 6.001u {vdd} 7u {vdd} 7.001u 0 9u 0 9.001u {vdd} 10u {vdd} 10.001u 0
+ 11u 0 11.001u {vdd} 12u {vdd} 12.001u 0 13u 0 13.001u {vdd} 25u {vdd} 25.001u 0 26u 0 26.001u {vdd}
+ 28u {vdd} 28.001u 0 29u 0 29.001u {vdd} 30u {vdd} 30.001u 0 33u 0 33.001u {vdd} 34u {vdd} 34.001u 0
+ 42u 0 42.001u {vdd} 43u {vdd} 43.001u 0 46u 0 46.001u {vdd} 47u {vdd} 47.001u 0 48u 0 48.001u {vdd}
+ 49u {vdd} 49.001u 0 50u 0 50.001u {vdd} 52u {vdd} 52.001u 0 53u 0 53.001u {vdd} 55u {vdd} 55.001u 0
+ 56u 0 56.001u {vdd} 58u {vdd} 58.001u 0 59u 0 59.001u {vdd} 60u {vdd} 60.001u 0 61u 0 61.001u {vdd}
+ 63u {vdd} 63.001u 0 65u 0 65.001u {vdd} 66u {vdd} 66.001u 0 67u 0 67.001u {vdd} 68u {vdd} 68.001u 0
+ 70u 0 70.001u {vdd} 71u {vdd} 71.001u 0 73u 0 73.001u {vdd} 74u {vdd} 74.001u 0 76u 0 76.001u {vdd}
+ 77u {vdd} 77.001u 0 78u 0 78.001u {vdd} 79u {vdd} 79.001u 0)
Xbit1 bitin 0 0 vdd vdd bitn sky130_fd_sc_hd__inv_2
Xbit2 bitn 0 0 vdd vdd bit sky130_fd_sc_hd__inv_2

* state probes, one state transistor on each capacitor
* The loss is read in D = u+ - u- rather than in v1p - v1n, whose slope for a given integrand goes as
* 1/gm+ + 1/gm- and so differs between the two runs once their states part.
Vu1p vdd du1p 0
Vu1n vdd du1n 0
XMu1p du1p v1p 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu1n du1n v1n 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* capacitors at balance
.ic v(v1p)=0.73 v(v1n)=0.73

.control
option num_threads=1
save v(v1p) v(v1n) i(vu1p) i(vu1n) v(chop) v(bit) i(vsen)

* A swap's loss is a tenth of a millivolt on a 0.73 V node, below the default tolerance's error.
* Against reltol 1e-5 the figures at 1e-4 moved by at most 0.05 ns, and a 5 ns step limit matched 10 ns.
option reltol=1e-4 abstol=1e-14 vntol=1e-8
tran 1n 81u 0 10n
write swap.raw

* reset drops the save list and the options
alterparam chopamp=0
reset
option reltol=1e-4 abstol=1e-14 vntol=1e-8
save v(v1p) v(v1n) i(vu1p) i(vu1n) v(chop) v(bit) i(vsen)
tran 1n 81u 0 10n
write held.raw
.endc
.end
