kamber-loop integrator differential DC gain, both integrators, capacitors held
.include ../circuits/integrator.sp
.param chopv=0

vdd vdd 0 {vdd}

* reference, 10 uA behind 10 Megohm
Iref vdd ref dc 10u
Rref vdd ref 10meg
Xbias vdd 0 ref nb nc pb pc bias

* chop phase of the first integrator, static
Vchop chopin 0 dc {chopv*vdd}
Xchop1 chopin 0 0 vdd vdd chopb sky130_fd_sc_hd__inv_2
Xchop2 chopb 0 0 vdd vdd chop sky130_fd_sc_hd__inv_2

* inputs behind 10 Megohm, x+ - x- set by Id1 and Id2
Ix1p vdd x1p dc 4u
Rx1p vdd x1p 10meg
Ix1n vdd x1n dc 4u
Rx1n vdd x1n 10meg
Id1 x1n x1p dc 0
Ix2p vdd x2p dc 3u
Rx2p vdd x2p 10meg
Ix2n vdd x2n dc 3u
Rx2n vdd x2n 10meg
Id2 x2n x2p dc 0

Xint1 vdd 0 x1p x1n chop chopb v1p v1n nb nc pb pc integrator cw=74.5 cl=74.5 i0w=6 ilw=14
Xint2 vdd 0 x2p x2n 0 vdd v2p v2n nb nc pb pc integrator cw=60 cl=60 i0w=4 ilw=11

* operating points
* The leak is read across the states that the loop visits at -6 dBFS, D1 of +-3 uA and D2 of
* +-2 uA, with each integrator's common mode at its own balance (iC+ + iC- = 0), because a common-mode
* current left on the capacitors would turn into a differential rate wherever gm+ and gm- differ.

* holds, a common level and an offset for each capacitor, capacitor currents sensed
Vc1 c1 0 dc 0.72
Vo1p v1p c1 dc 0
Vo1n v1n c1 dc 0
Vc2 c2 0 dc 0.7
Vo2p v2p c2 dc 0
Vo2n v2n c2 dc 0

* state probes at each hold and 2 mV either side of it, drains at the cells' own drain level
Vdrain drain 0 dc {vdd-0.75}
Vg1pu g1pu v1p dc 2m
Vg1pd v1p g1pd dc 2m
Vg1nu g1nu v1n dc 2m
Vg1nd v1n g1nd dc 2m
Vg2pu g2pu v2p dc 2m
Vg2pd v2p g2pd dc 2m
Vg2nu g2nu v2n dc 2m
Vg2nd v2n g2nd dc 2m
Xq1p drain v1p stateprobe
Xq1pu drain g1pu stateprobe
Xq1pd drain g1pd stateprobe
Xq1n drain v1n stateprobe
Xq1nu drain g1nu stateprobe
Xq1nd drain g1nd stateprobe
Xq2p drain v2p stateprobe
Xq2pu drain g2pu stateprobe
Xq2pd drain g2pd stateprobe
Xq2n drain v2n stateprobe
Xq2nu drain g2nu stateprobe
Xq2nd drain g2nd stateprobe

.subckt stateprobe drain gate
Vi drain d 0
XM d gate 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends stateprobe

.control
option num_threads=1

* With D = u+ - u- and C dD/dt = F = gm+ iC+ - gm- iC-, the DC gain is -(dF/dd) / (dF/dD), where d
* is x+ - x-, stepped by +-3 uA and +-1 uA (the parts of a 20 uA integrand). Each gain is taken at two
* tolerances, and the largest change in dB is printed as the resolution.
foreach pass 1 2
  foreach phase 0 1
    alterparam chopv=$phase
    reset
    if $pass = 1
      option reltol=1e-4 abstol=1e-13 vntol=1e-7
    else
      option reltol=1e-5 abstol=1e-14 vntol=1e-8
    end

    * common-mode balances at D = 0 and x+ = x-, coarse then fine
    dc Vc1 0.6 0.85 0.05
    let total = i(vo1p) + i(vo1n)
    meas dc balance1 when total=0
    let low = balance1 - 0.02
    let high = balance1 + 0.02
    dc Vc1 $&low $&high 0.01
    let total = i(vo1p) + i(vo1n)
    meas dc balance1 when total=0
    set balance1 = $&balance1
    if $phase = 0
      dc Vc2 0.55 0.85 0.05
      let total = i(vo2p) + i(vo2n)
      meas dc balance2 when total=0
      let low = balance2 - 0.02
      let high = balance2 + 0.02
      dc Vc2 $&low $&high 0.01
      let total = i(vo2p) + i(vo2n)
      meas dc balance2 when total=0
      set balance2 = $&balance2
    end
    alter vc1 dc = $balance1
    alter vc2 dc = $balance2

    * input gains at D = 0
    alter id1 dc = 1.5u
    alter id2 dc = 0.5u
    op
    set plus = $curplot
    alter id1 dc = -1.5u
    alter id2 dc = -0.5u
    op
    alter id1 dc = 0
    alter id2 dc = 0
    let g1 = (i(v.xq1pu.vi) - i(v.xq1pd.vi)) / 4m
    let g2 = (i(v.xq2pu.vi) - i(v.xq2pd.vi)) / 4m
    let input1 = g1 * ({$plus}.i(vo1p) - i(vo1p) - {$plus}.i(vo1n) + i(vo1n)) / 6u
    let input2 = g2 * ({$plus}.i(vo2p) - i(vo2p) - {$plus}.i(vo2n) + i(vo2n)) / 2u
    let u1 = i(v.xq1p.vi)
    let u2 = i(v.xq2p.vi)
    set inputs = $curplot
    set u1 = $&u1
    set u2 = $&u2
    set g1 = $&g1
    set g2 = $&g2

    * state gains, each end of the span at its own common-mode balance
    foreach end 1 -1
      let target = 3e-6 * ($end)
      let o1p = (sqrt(($u1)^2 + target^2/4) + target/2 - ($u1)) / ($g1)
      let o1n = (sqrt(($u1)^2 + target^2/4) - target/2 - ($u1)) / ($g1)
      let target = 2e-6 * ($end)
      let o2p = (sqrt(($u2)^2 + target^2/4) + target/2 - ($u2)) / ($g2)
      let o2n = (sqrt(($u2)^2 + target^2/4) - target/2 - ($u2)) / ($g2)
      alter vo1p dc = $&o1p
      alter vo1n dc = $&o1n
      alter vo2p dc = $&o2p
      alter vo2n dc = $&o2n

      let low = $balance1 - 0.02
      let high = $balance1 + 0.02
      dc Vc1 $&low $&high 0.01
      let total = i(vo1p) + i(vo1n)
      let rate = (i(v.xq1pu.vi) - i(v.xq1pd.vi)) * i(vo1p) / 4m - (i(v.xq1nu.vi) - i(v.xq1nd.vi)) * i(vo1n) / 4m
      let state = i(v.xq1p.vi) - i(v.xq1n.vi)
      meas dc rate1 find rate when total=0
      meas dc state1 find state when total=0
      if $end = 1
        set high1 = $curplot
      else
        set low1 = $curplot
      end
      if $phase = 0
        let low = $balance2 - 0.02
        let high = $balance2 + 0.02
        dc Vc2 $&low $&high 0.01
        let total = i(vo2p) + i(vo2n)
        let rate = (i(v.xq2pu.vi) - i(v.xq2pd.vi)) * i(vo2p) / 4m - (i(v.xq2nu.vi) - i(v.xq2nd.vi)) * i(vo2n) / 4m
        let state = i(v.xq2p.vi) - i(v.xq2n.vi)
        meas dc rate2 find rate when total=0
        meas dc state2 find state when total=0
        if $end = 1
          set high2 = $curplot
        else
          set low2 = $curplot
        end
      end
    end
    alter vo1p dc = 0
    alter vo1n dc = 0
    alter vo2p dc = 0
    alter vo2n dc = 0

    let input1 = {$inputs}.input1
    let leak1 = ({$high1}.rate1 - {$low1}.rate1) / ({$high1}.state1 - {$low1}.state1)
    if $phase = 0
      let input2 = {$inputs}.input2
      let leak2 = ({$high2}.rate2 - {$low2}.rate2) / ({$high2}.state2 - {$low2}.state2)
      set phase0 = $curplot
    end
  end

  * the first integrator over both phases, as the chop at every clock averages them
  let gain_phase0 = -{$phase0}.input1 / {$phase0}.leak1
  let gain_phase1 = -input1 / leak1
  let gain1 = -({$phase0}.input1 + input1) / ({$phase0}.leak1 + leak1)
  let gain2 = -{$phase0}.input2 / {$phase0}.leak2
  let dc_gain_1 = db(gain1)
  let dc_gain_2 = db(gain2)
  let dc_gain_1_phase0 = db(gain_phase0)
  let dc_gain_1_phase1 = db(gain_phase1)
  let leak_1 = 100 / gain1
  let leak_2 = 100 / gain2
  if $pass = 1
    set coarse = $curplot
  end
end

let changes = vector(2)
let changes[0] = abs(dc_gain_1 - {$coarse}.dc_gain_1)
let changes[1] = abs(dc_gain_2 - {$coarse}.dc_gain_2)
let dc_gain_resolution = vecmax(changes)
let balance_state_1 = $u1 * 1e6
let balance_state_2 = $u2 * 1e6
* The leaks print first and signed, because db() of a gain that has changed sign voids the run.
print leak_1 leak_2
print dc_gain_1 dc_gain_2 dc_gain_1_phase0 dc_gain_1_phase1
print balance_state_1 balance_state_2 dc_gain_resolution
.endc
.end
