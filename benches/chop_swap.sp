kamber-loop chop swap loss of the first integrator, chop at every clock against chop held
.include ../circuits/integrator.sp
.param chopamp=1 short=0 probe=1 null0=0 null1=0 vic=0.73 rhold=1m
.param full={1-short} fullhigh={vdd*(1-short)*(1-probe)} shorthigh={vdd*short*(1-probe)} probehigh={vdd*probe}

vdd vdd 0 {vdd}

* sensor, 10 Megohm || 20 pF
* Four blocks of 17 clocks at +15, -15, +5 and -5 uA follow 12 clocks at 0 uA. With the dac at
* +-20 uA they give previous integrands of 5, 15, 20, 25 and 35 uA in both signs. Each block's
* first clock lets the sensor settle, and the rest is balanced so that the open-loop state stays
* within the -6 dBFS span (about +-3 uA), with every dac state on even and odd clocks alike.
* The short stimulus (short = 1) holds the sensor at 0 uA.
Isig 0 sen dc 0 pwl(
+ 0 0u 12u 0u 12.001u {15u*full} 29u {15u*full} 29.001u {-15u*full}
+ 46u {-15u*full} 46.001u {5u*full} 63u {5u*full} 63.001u {-5u*full})
Rsig sen 0 10meg
Csig sen 0 20p
Vsen sen pin 0

* each phase's null, switched with the chop in the swap run, the held phase's alone in the held run
Inull 0 pin dc {null0} pulse({null0} {null1} 1u 1n 1n 0.999u 2u)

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
Vchop chopin 0 dc 0 pulse(0 {chopamp*vdd} 1u 1n 1n 0.999u 2u)
Xchop1 chopin 0 0 vdd vdd chopb sky130_fd_sc_hd__inv_2
Xchop2 chopb 0 0 vdd vdd chop sky130_fd_sc_hd__inv_2

* dac bit, high for idac = +20 uA, changing at the same edges
* The short stimulus's 13 clocks, 0011110010010, give three swaps in each direction after each sign
* of integrand, with the state at the swaps uncorrelated with the direction terms and with the next
* clock's integrand, so that neither the swap's state share nor a gain that differs between the
* phases reads as a direction loss.
Vbitshort bitmid bitprobe dc 0 pwl(
+ 0 0 2u 0 2.001u {shorthigh} 6u {shorthigh} 6.001u 0 8u 0 8.001u {shorthigh} 9u {shorthigh} 9.001u 0
+ 11u 0 11.001u {shorthigh} 12u {shorthigh} 12.001u 0)
Vbitprobe bitprobe 0 dc 0 pwl(0 0 2u 0 2.001u {probehigh})
Vbit bitin bitmid dc 0 pwl(
+ 0 {fullhigh} 1u {fullhigh} 1.001u 0 2u 0 2.001u {fullhigh} 3u {fullhigh} 3.001u 0 4u 0 4.001u {fullhigh}
+ 5u {fullhigh} 5.001u 0 6u 0 6.001u {fullhigh} 7u {fullhigh} 7.001u 0 9u 0 9.001u {fullhigh} 10u {fullhigh} 10.001u 0
+ 11u 0 11.001u {fullhigh} 12u {fullhigh} 12.001u 0 13u 0 13.001u {fullhigh} 25u {fullhigh} 25.001u 0 26u 0 26.001u {fullhigh}
+ 28u {fullhigh} 28.001u 0 29u 0 29.001u {fullhigh} 30u {fullhigh} 30.001u 0 33u 0 33.001u {fullhigh} 34u {fullhigh} 34.001u 0
+ 42u 0 42.001u {fullhigh} 43u {fullhigh} 43.001u 0 46u 0 46.001u {fullhigh} 47u {fullhigh} 47.001u 0 48u 0 48.001u {fullhigh}
+ 49u {fullhigh} 49.001u 0 50u 0 50.001u {fullhigh} 52u {fullhigh} 52.001u 0 53u 0 53.001u {fullhigh} 55u {fullhigh} 55.001u 0
+ 56u 0 56.001u {fullhigh} 58u {fullhigh} 58.001u 0 59u 0 59.001u {fullhigh} 60u {fullhigh} 60.001u 0 61u 0 61.001u {fullhigh}
+ 63u {fullhigh} 63.001u 0 65u 0 65.001u {fullhigh} 66u {fullhigh} 66.001u 0 67u 0 67.001u {fullhigh} 68u {fullhigh} 68.001u 0
+ 70u 0 70.001u {fullhigh} 71u {fullhigh} 71.001u 0 73u 0 73.001u {fullhigh} 74u {fullhigh} 74.001u 0 76u 0 76.001u {fullhigh}
+ 77u {fullhigh} 77.001u 0 78u 0 78.001u {fullhigh} 79u {fullhigh} 79.001u 0)
Xbit1 bitin 0 0 vdd vdd bitn sky130_fd_sc_hd__inv_2
Xbit2 bitn 0 0 vdd vdd bit sky130_fd_sc_hd__inv_2

* state probes, one state transistor on each capacitor
* The loss is read in D = u+ - u- rather than in v1p - v1n, whose slope for a given integrand goes as
* 1/gm+ + 1/gm- and so differs between the two runs once their states part.
Vu1p vdd du1p 0
Vu1n vdd du1n 0
XMu1p du1p v1p 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu1n du1n v1n 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* capacitors held for the nulls, released for the swap and held runs
Vcm cm 0 dc 0.73 pwl(0 0.73 4u 0.73 4.001u 0.75)
Vhp cm hp 0
Vhn cm hn 0
Rhp hp v1p {rhold}
Rhn hn v1n {rhold}

* mode flag for the post script
Vshort short 0 dc {short}

* capacitors at the common-mode balance
.ic v(v1p)={vic} v(v1n)={vic}

.control
option num_threads=1

* A mismatch sample's chop phases are offset by up to about 19 uA each, which would drive the held
* run's state away. So we find each phase's null first and feed the held run its own phase's null.
* The swap run gets each phase's null in turn. Kept, the offset would make the integrand larger in
* one phase than in the other, and the loss's growth with the integrand would then read as a
* direction difference of twice the growth times the offset, about 3 ns for a 2 uA offset at tt.
* The nulls come from a short run with the capacitors held, because each static point of this deck
* converges only through gmin stepping, at about 5 s a point. Gear integration there, because the
* trapezoidal rule rings without decay in the current of a capacitor held by a source.

* nulls: chop and bit take their four states in the first 4 us, then 20 mV more common mode
* The short mode lifts the truncation-error control here, since the nulls are read from settled
* states. That moved the nulls by less than 1 nA at nominal and took the run from 3,636 to 698
* iterations.
let isshort = @vshort[dc]
set isshort = $&isshort
option reltol=1e-4 abstol=1e-14 vntol=1e-8 method=gear
if $isshort > 0.5
  option trtol=1000
end
save i(vhp) i(vhn) v(short)
tran 1n 5u 0 50n
let diff = i(vhp) - i(vhn)
let total = i(vhp) + i(vhn)
meas tran d00 avg diff from=0.5u to=0.99u
meas tran d10 avg diff from=1.5u to=1.99u
meas tran d01 avg diff from=2.5u to=2.99u
meas tran d11 avg diff from=3.5u to=3.99u
meas tran total_low avg total from=2.5u to=2.99u
meas tran total_high avg total from=4.5u to=4.99u

* the dac's 40 uA between the bit states sets the scale
let gain = -((d01 - d00) + (d11 - d10)) / 2 / 40u
let null0 = -(d00 + d01) / 2 / gain
let null1 = -(d10 + d11) / 2 / gain
let swap_null_0 = null0 * 1e9
let swap_null_1 = null1 * 1e9
let vbal = 0.73 - total_low * 0.02 / (total_high - total_low)
let stop = 81u - 67.95u * v(short)[0]
let limit = 10n + 40n * v(short)[0]
let tolerance = 1e-4 + 1e-4 * v(short)[0]
print vbal swap_null_0 swap_null_1
set null0 = $&null0
set null1 = $&null1
set vbal = $&vbal
set stop = $&stop
set limit = $&limit
set tolerance = $&tolerance

* A swap's loss is a tenth of a millivolt on a 0.73 V node, below the default tolerance's error.
* Against reltol 1e-5 the figures at 1e-4 moved by at most 0.05 ns, and a 5 ns step limit matched 10 ns.
* With a 50 ns limit and each phase's null in the swap run, the full stimulus's sign difference read
* -1.62 ns against -2.93 ns, far more than the nulls' 70 nA can move it, so the runs keep 10 ns.
* The short stimulus's runs are mostly spent on the chop edges, and with a 50 ns limit and reltol
* 2e-4 its direction difference moved by at most 0.05 ns over the nominal circuit and six mismatch
* samples at tt, so the short mode takes those.
* reset drops the save list and the options.
alterparam probe=0
alterparam rhold=1e15
alterparam vic=$vbal
alterparam null0=$null0
alterparam null1=$null1
reset
option reltol=$tolerance abstol=1e-14 vntol=1e-8
save v(v1p) v(v1n) i(vu1p) i(vu1n) v(chop) v(bit) i(vsen) v(short)
tran 1n $stop 0 $limit
write swap.raw

alterparam chopamp=0
alterparam null1=$null0
reset
option reltol=$tolerance abstol=1e-14 vntol=1e-8
save v(v1p) v(v1n) i(vu1p) i(vu1n) v(chop) v(bit) i(vsen) v(short)
tran 1n $stop 0 $limit
write held.raw
.endc
.end
