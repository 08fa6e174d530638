kamber-loop integrator gain against its own state, both integrators, capacitors held
.include ../circuits/integrator.sp
.param short=0 settle={4u-3u*short}

vdd vdd 0 {vdd}

* reference, 10 uA behind 10 Megohm
Iref vdd ref dc 10u
Rref vdd ref 10meg
Xbias vdd 0 ref nb nc pb pc bias

* chop phase of the first integrator, static
Vchop chopin 0 dc 0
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

* mode flag, short = 1 for the sampled rows' three-point sweep, and the length of each static step
* At 4 us a step the figures matched those at 8 us within 1e-5 %, where 0.5 us left a tilt of 0.03 %.
* The short mode takes 1 us steps with the truncation-error control lifted, since every figure is
* read from a settled step and most of the run went into the restarts after each alter. Against
* 4 us steps at the full control, the phase tilts of the nominal circuit and six mismatch samples at
* tt moved by at most 0.015 %, at about a third of the iterations.
Vshort short 0 dc {short}
Vsettle settle 0 dc {settle}

Xint1 vdd 0 x1p x1n chop chopb v1p v1n nb nc pb pc integrator cw=74.5 cl=74.5 i0w=6 ilw=14
Xint2 vdd 0 x2p x2n 0 vdd v2p v2n nb nc pb pc integrator cw=60 cl=60 i0w=4 ilw=11

* state span
* A clock of a 20 uA integrand moves D1 by 0.15 x 20 uA x 1 us / 1.8 us = 1.67 uA, and at -6 dBFS
* the first state carries about +-1.8 clocks of it, so D1 spans +-3 uA. The loop equations of the
* Scaling section (x1 = 4 uA +- 0.075 e, x2 = 3 uA +- (0.2 D1 + 0.025 e), 8192 clocks of a -6 dBFS
* sine) give D1 within +-2.9 uA and D2 within +-1.9 uA, so D2 spans +-2 uA. Each point sets
* u = sqrt(ub^2 + D^2/4) +- D/2, where ub is the state at the common-mode balance, so sqrt(u+ u-)
* stays at the balance across the span.

* holds, a common level and an offset for each capacitor, capacitor currents sensed
Vc1 c1 0 dc 0.72
Vo1p v1p c1 dc 0
Vo1n v1n c1 dc 0
Vc2 c2 0 dc 0.7
Vo2p v2p c2 dc 0
Vo2n v2n c2 dc 0

* state probes at each hold, drains at the cells' own drain level
* Each probe's gate steps 2 mV up and then down in the last 400 ns of every static step, and the
* probe's gm comes from those two readings. Separate probes 2 mV apart would differ by their own
* mismatch, several mV in a sample, which swamps the 4 mV between them.
Vdrain drain 0 dc {vdd-0.75}
Vg1p g1p v1p dc 0 pwl(0 0 {settle-400n} 0 {settle-399n} 2m {settle-300n} 2m {settle-299n} -2m
+ {settle-200n} -2m {settle-199n} 0 {settle} 0) r=0
Vg1n g1n v1n dc 0 pwl(0 0 {settle-400n} 0 {settle-399n} 2m {settle-300n} 2m {settle-299n} -2m
+ {settle-200n} -2m {settle-199n} 0 {settle} 0) r=0
Vg2p g2p v2p dc 0 pwl(0 0 {settle-400n} 0 {settle-399n} 2m {settle-300n} 2m {settle-299n} -2m
+ {settle-200n} -2m {settle-199n} 0 {settle} 0) r=0
Vg2n g2n v2n dc 0 pwl(0 0 {settle-400n} 0 {settle-399n} 2m {settle-300n} 2m {settle-299n} -2m
+ {settle-200n} -2m {settle-199n} 0 {settle} 0) r=0
Xq1p drain g1p stateprobe
Xq1n drain g1n stateprobe
Xq2p drain g2p stateprobe
Xq2n drain g2n stateprobe

.subckt stateprobe drain gate
Vi drain d 0
XM d gate 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends stateprobe

.control
option num_threads=1

* Every point is read at the end of a static step of one transient, which is stopped, altered and
* resumed. Separate operating points of this deck each needed gmin stepping, at 2 to 4 s a point.
* Gear integration, because the trapezoidal rule rings without decay in the current of a capacitor
* held by an ideal source once that source steps.
let isshort = @vshort[dc]
set isshort = $&isshort
let supply = @vdd[dc]
set supply = $&supply
let hold = @vsettle[dc]
set hold = $&hold

* The short mode stops each step 1 ns before the probes' repeating breakpoint. With the relaxed step
* control a stop that fell on that breakpoint was missed and the run went on to its end.
let early = 1n * isshort
if $isshort > 0.5
  set passes = ( 1 )
  set points = ( 0 6 -6 )
else
  set passes = ( 1 2 )
  set points = ( 0 1 2 3 4 5 6 -1 -2 -3 -4 -5 -6 )
end
let length = (2 * (6 + 2 * $#points) + 2) * hold
let tmax = hold / 10
set length = $&length
set tmax = $&tmax
save i(vo1p) i(vo1n) i(vo2p) i(vo2n)
save i(v.xq1p.vi) i(v.xq1n.vi) i(v.xq2p.vi) i(v.xq2n.vi)

* The gain is the change of gm+ iC+ - gm- iC- (C du+/dt - C du-/dt) between x+ - x- = +d and -d,
* with d = 3 uA in the first integrator and 1 uA in the second, the parts of a 20 uA integrand.
* Each figure is taken at two tolerances, and their largest change is printed as the resolution.
foreach pass $passes
  if $pass = 1
    option reltol=1e-4 abstol=1e-13 vntol=1e-7 method=gear
    if $isshort > 0.5
      option trtol=1000
    end
  else
    option reltol=1e-5 abstol=1e-14 vntol=1e-8 method=gear
  end
  delete all
  alter vchop dc = 0
  alter vc1 dc = 0.725
  alter vc2 dc = 0.7
  alter vo1p dc = 0
  alter vo1n dc = 0
  alter vo2p dc = 0
  alter vo2n dc = 0
  alter id1 dc = 0
  alter id2 dc = 0
  let clock = hold
  let until = clock - early
  set until = $&until
  stop when time = $until
  tran 1n $length 0 $tmax
  set first = 1
  set balance1 = 0.725
  set balance2 = 0.7

  foreach phase 0 1
    if $phase = 1
      alter vchop dc = $supply
    end
    alter vo1p dc = 0
    alter vo1n dc = 0
    alter vo2p dc = 0
    alter vo2n dc = 0
    alter id1 dc = 0
    alter id2 dc = 0

    * common-mode balances, where iC+ + iC- = 0 at D = 0 and x+ = x-, by secant steps from 10 mV
    * either side of a guess
    let level1 = vector(3)
    let level2 = vector(3)
    let total1 = vector(3)
    let total2 = vector(3)
    let level1[0] = $balance1 - 0.01
    let level1[1] = $balance1 + 0.01
    let level2[0] = $balance2 - 0.01
    let level2[1] = $balance2 + 0.01
    foreach k 0 1 2
      if $k = 2
        let level1[2] = level1[1] - total1[1] * (level1[1] - level1[0]) / (total1[1] - total1[0])
        let level2[2] = level2[1] - total2[1] * (level2[1] - level2[0]) / (total2[1] - total2[0])
      end
      let value = level1[$k]
      alter vc1 dc = $&value
      if $phase = 0
        let value = level2[$k]
        alter vc2 dc = $&value
      end
      if $first = 0
        let clock = clock + hold
        let until = clock - early
        set until = $&until
        stop when time = $until
        resume
      end
      set first = 0
      let last = length(time) - 1
      let total1[$k] = i(vo1p)[last] + i(vo1n)[last]
      let total2[$k] = i(vo2p)[last] + i(vo2n)[last]
    end
    let value = level1[2] - total1[2] * (level1[2] - level1[1]) / (total1[2] - total1[1])
    set balance1 = $&value
    if $phase = 0
      let value = level2[2] - total2[2] * (level2[2] - level2[1]) / (total2[2] - total2[1])
      set balance2 = $&value
    end
    alter vc1 dc = $balance1
    alter vc2 dc = $balance2
    let clock = clock + hold
    let until = clock - early
    set until = $&until
    stop when time = $until
    resume
    let last = length(time) - 1
    let ub1 = (i(v.xq1p.vi)[last] + i(v.xq1n.vi)[last]) / 2
    let ub2 = (i(v.xq2p.vi)[last] + i(v.xq2n.vi)[last]) / 2
    set ub1 = $&ub1
    set ub2 = $&ub2

    * walk out from D = 0 in each direction, each hold set from the last point's state and gm by the
    * square law, u = k (v - vt)^2
    set negative = 0
    foreach n $points
      if $n = 0
        set o1p = 0
        set o1n = 0
        set o2p = 0
        set o2n = 0
        let u1p = i(v.xq1p.vi)[last]
        let u1n = i(v.xq1n.vi)[last]
        let u2p = i(v.xq2p.vi)[last]
        let u2n = i(v.xq2n.vi)[last]
        let upat = clock - 350n
        let downat = clock - 250n
        set upat = $&upat
        set downat = $&downat
        meas tran up1p find i(v.xq1p.vi) at=$upat
        meas tran down1p find i(v.xq1p.vi) at=$downat
        meas tran up1n find i(v.xq1n.vi) at=$upat
        meas tran down1n find i(v.xq1n.vi) at=$downat
        meas tran up2p find i(v.xq2p.vi) at=$upat
        meas tran down2p find i(v.xq2p.vi) at=$downat
        meas tran up2n find i(v.xq2n.vi) at=$upat
        meas tran down2n find i(v.xq2n.vi) at=$downat
        let g1p = (up1p - down1p) / 4m
        let g1n = (up1n - down1n) / 4m
        let g2p = (up2p - down2p) / 4m
        let g2n = (up2n - down2n) / 4m
        set u1p = $&u1p
        set u1n = $&u1n
        set u2p = $&u2p
        set u2n = $&u2n
        set g1p = $&g1p
        set g1n = $&g1n
        set g2p = $&g2p
        set g2n = $&g2n
      end
      set restart = 0
      if $n < 0
        if $negative = 0
          set restart = 1
          set negative = 1
        end
      end
      if $restart = 1
        set o1p = $zero_o1p
        set o1n = $zero_o1n
        set o2p = $zero_o2p
        set o2n = $zero_o2n
        set u1p = $zero_u1p
        set u1n = $zero_u1n
        set u2p = $zero_u2p
        set u2n = $zero_u2n
        set g1p = $zero_g1p
        set g1n = $zero_g1n
        set g2p = $zero_g2p
        set g2n = $zero_g2n
      end
      let target = 0.5e-6 * ($n)
      let want = sqrt(($ub1)^2 + target^2/4) + target/2
      let o1p = ($o1p) + 2 * ($u1p) / ($g1p) * (sqrt(want / ($u1p)) - 1)
      let want = sqrt(($ub1)^2 + target^2/4) - target/2
      let o1n = ($o1n) + 2 * ($u1n) / ($g1n) * (sqrt(want / ($u1n)) - 1)
      let target = 0.5e-6 * ($n) / 1.5
      let want = sqrt(($ub2)^2 + target^2/4) + target/2
      let o2p = ($o2p) + 2 * ($u2p) / ($g2p) * (sqrt(want / ($u2p)) - 1)
      let want = sqrt(($ub2)^2 + target^2/4) - target/2
      let o2n = ($o2n) + 2 * ($u2n) / ($g2n) * (sqrt(want / ($u2n)) - 1)
      set o1p = $&o1p
      set o1n = $&o1n
      set o2p = $&o2p
      set o2n = $&o2n
      alter vo1p dc = $o1p
      alter vo1n dc = $o1n
      alter vo2p dc = $o2p
      alter vo2n dc = $o2n

      * A mismatch sample's chop phase is offset by up to about 1.4 uA at x1, so at D = 0 we first find
      * the x1+ - x1- that nulls the gm-weighted capacitor current, and take every gain around it.
      if $n = 0
        alter id1 dc = 1.5u
        let clock = clock + hold
        let until = clock - early
        set until = $&until
        stop when time = $until
        resume
        let last = length(time) - 1
        let upat = clock - 350n
        let downat = clock - 250n
        set upat = $&upat
        set downat = $&downat
        meas tran up1p find i(v.xq1p.vi) at=$upat
        meas tran down1p find i(v.xq1p.vi) at=$downat
        meas tran up1n find i(v.xq1n.vi) at=$upat
        meas tran down1n find i(v.xq1n.vi) at=$downat
        let null_plus = (up1p - down1p) * i(vo1p)[last] - (up1n - down1n) * i(vo1n)[last]
        alter id1 dc = -1.5u
        let clock = clock + hold
        let until = clock - early
        set until = $&until
        stop when time = $until
        resume
        let last = length(time) - 1
        let upat = clock - 350n
        let downat = clock - 250n
        set upat = $&upat
        set downat = $&downat
        meas tran up1p find i(v.xq1p.vi) at=$upat
        meas tran down1p find i(v.xq1p.vi) at=$downat
        meas tran up1n find i(v.xq1n.vi) at=$upat
        meas tran down1n find i(v.xq1n.vi) at=$downat
        let null_minus = (up1p - down1p) * i(vo1p)[last] - (up1n - down1n) * i(vo1n)[last]
        let null1 = -1.5u * (null_plus + null_minus) / (null_plus - null_minus)
        let above1 = null1 + 1.5u
        let below1 = null1 - 1.5u
        set null1 = $&null1
        set above1 = $&above1
        set below1 = $&below1
      end

      alter id1 dc = $above1
      alter id2 dc = 0.5u
      let clock = clock + hold
      let until = clock - early
      set until = $&until
      stop when time = $until
      resume
      let last = length(time) - 1
      let plus1p = i(vo1p)[last]
      let plus1n = i(vo1n)[last]
      let plus2p = i(vo2p)[last]
      let plus2n = i(vo2n)[last]
      alter id1 dc = $below1
      alter id2 dc = -0.5u
      let clock = clock + hold
      let until = clock - early
      set until = $&until
      stop when time = $until
      resume
      let last = length(time) - 1

      let u1p = i(v.xq1p.vi)[last]
      let u1n = i(v.xq1n.vi)[last]
      let u2p = i(v.xq2p.vi)[last]
      let u2n = i(v.xq2n.vi)[last]
      let upat = clock - 350n
      let downat = clock - 250n
      set upat = $&upat
      set downat = $&downat
      meas tran up1p find i(v.xq1p.vi) at=$upat
      meas tran down1p find i(v.xq1p.vi) at=$downat
      meas tran up1n find i(v.xq1n.vi) at=$upat
      meas tran down1n find i(v.xq1n.vi) at=$downat
      meas tran up2p find i(v.xq2p.vi) at=$upat
      meas tran down2p find i(v.xq2p.vi) at=$downat
      meas tran up2n find i(v.xq2n.vi) at=$upat
      meas tran down2n find i(v.xq2n.vi) at=$downat
      let g1p = (up1p - down1p) / 4m
      let g1n = (up1n - down1n) / 4m
      let g2p = (up2p - down2p) / 4m
      let g2n = (up2n - down2n) / 4m
      let gain1 = g1p * (plus1p - i(vo1p)[last]) - g1n * (plus1n - i(vo1n)[last])
      let gain2 = g2p * (plus2p - i(vo2p)[last]) - g2n * (plus2n - i(vo2n)[last])
      let state1 = u1p - u1n
      let state2 = u2p - u2n
      if $n = 0
        let zero_gain1 = gain1
        let zero_gain2 = gain2
        set list1 = "(0)"
        set list2 = "(0)"
        set states1 = "($&state1)"
        set states2 = "($&state2)"
      else
        let change1 = gain1 / zero_gain1 - 1
        let change2 = gain2 / zero_gain2 - 1
        set list1 = ( $list1 "($&change1)" )
        set list2 = ( $list2 "($&change2)" )
        set states1 = ( $states1 "($&state1)" )
        set states2 = ( $states2 "($&state2)" )
      end
      set u1p = $&u1p
      set u1n = $&u1n
      set u2p = $&u2p
      set u2n = $&u2n
      set g1p = $&g1p
      set g1n = $&g1n
      set g2p = $&g2p
      set g2n = $&g2n
      if $n = 0
        set zero_o1p = $o1p
        set zero_o1n = $o1n
        set zero_o2p = $o2p
        set zero_o2n = $o2n
        set zero_u1p = $u1p
        set zero_u1n = $u1n
        set zero_u2p = $u2p
        set zero_u2n = $u2n
        set zero_g1p = $g1p
        set zero_g1n = $g1n
        set zero_g2p = $g2p
        set zero_g2n = $g2n
      end
    end

    * gains as changes from their value at D = 0, the tilt across the -6 dBFS span of D1 (6 uA)
    compose gain1_$phase values $list1
    compose gain2_$phase values $list2
    compose state1_$phase values $states1
    compose state2_$phase values $states2
    let norm = 1 + gain1_$phase
    let states = state1_$phase
    let centre = mean(states)
    let slope = mean((states - centre) * (norm - mean(norm))) / mean((states - centre)^2)
    let tilt = slope * 6e-6 * 100
    let null_input = $null1 / 0.075 * 1e9
    if $phase = 0
      set tilt_phase0 = $&tilt
      set null_phase0 = $&null_input
      set balance_phase0 = $balance1
    else
      set tilt_phase1 = $&tilt
      set null_phase1 = $&null_input
    end
  end
  set balance1 = $balance_phase0

  * best straight lines through the gains normalised at D = 0, the first over both phases, across
  * the -6 dBFS spans (6 uA of D1, 4 uA of D2)
  * With no mismatch the halves are mirror images, so the gain is even in D and its tilt reads zero.
  let norm1 = 1 + (gain1_0 + gain1_1) / 2
  let states = (state1_0 + state1_1) / 2
  let centre = mean(states)
  let slope = mean((states - centre) * (norm1 - mean(norm1))) / mean((states - centre)^2)
  let gain_tilt_1 = slope * 6e-6 * 100
  let gain_bow_1 = vecmax(abs(norm1 - mean(norm1) - slope * (states - centre))) * 100
  let states = state2_0
  let norm2 = 1 + gain2_0
  let centre = mean(states)
  let slope = mean((states - centre) * (norm2 - mean(norm2))) / mean((states - centre)^2)
  let gain_tilt_2 = slope * 4e-6 * 100
  let gain_bow_2 = vecmax(abs(norm2 - mean(norm2) - slope * (states - centre))) * 100
  if $pass = 1
    set coarse = $curplot
  end
end

* each phase's null, referred to the sensor through x1 = 4 uA +- 0.075 e
let gain_tilt_1_phase0 = $tilt_phase0
let gain_tilt_1_phase1 = $tilt_phase1
let gain_null_phase0 = $null_phase0
let gain_null_phase1 = $null_phase1
print gain_tilt_1 gain_bow_1 gain_tilt_2 gain_bow_2
print gain_tilt_1_phase0 gain_tilt_1_phase1 gain_null_phase0 gain_null_phase1
if $isshort < 0.5
  let changes = vector(4)
  let changes[0] = abs(gain_tilt_1 - {$coarse}.gain_tilt_1)
  let changes[1] = abs(gain_bow_1 - {$coarse}.gain_bow_1)
  let changes[2] = abs(gain_tilt_2 - {$coarse}.gain_tilt_2)
  let changes[3] = abs(gain_bow_2 - {$coarse}.gain_bow_2)
  let gain_resolution = vecmax(changes)
  print gain_resolution
end

* the gains against the states, in a plot of their own rather than against the transient's time
set walk = $curplot
setplot new
let state_1 = {$walk}.state1_0 * 1e6
let norm1 = {$walk}.norm1
let state_2 = {$walk}.state2_0 * 1e6
let norm2 = {$walk}.norm2
print state_1 norm1 state_2 norm2
.endc
.end
