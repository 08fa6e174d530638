kamber-loop input splitter offset in each chop phase

vdd vdd 0 {vdd}

* sensor, 10 Megohm || 20 pF
Isig 0 sen dc 0
Rsig sen 0 10meg
Csig sen 0 20p

* reference, 10 uA behind 10 Megohm
Iref vdd ref dc 10u
Rref vdd ref 10meg

Xbias vdd 0 ref nb nc pb pc bias
Xin vdd 0 sen chop xp xn fp fn nb nc pb pc input_stage

* x pair held at the first integrator's balance, currents sensed
Vcm cm 0 0.73
Vxp cm xp 0
Vxn cm xn 0

* feed-forward pair into diodes standing for the second integrator's inputs
XMfp fp fp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfn fn fn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* static chop level through kit inverters
Vchop chopin 0 dc 0
Xchop1 chopin 0 0 vdd vdd chopb sky130_fd_sc_hd__inv_2
Xchop2 chopb 0 0 vdd vdd chop sky130_fd_sc_hd__inv_2

.control
option num_threads=1
op
let vsup = v(vdd)

* x+ - x- at -3, 0 and +3 uA in each chop phase
dc Isig -3u 3u 3u Vchop 0 $&vsup $&vsup
let diff = i(vxn) - i(vxp)
let gain_phase0 = (diff[2] - diff[0]) / 6u
let gain_phase1 = (diff[5] - diff[3]) / 6u
let offset_phase0 = -diff[1] / gain_phase0 * 1e6
let offset_phase1 = -diff[4] / gain_phase1 * 1e6

* the square wave that the loop absorbs, and what is left after chopping
let phase_offset = (offset_phase1 - offset_phase0) / 2
let chopped_offset = (offset_phase0 + offset_phase1) / 2 * 1e3
print gain_phase0 gain_phase1 offset_phase0 offset_phase1 phase_offset chopped_offset

* headroom at full scale while path P holds the pin: pin voltage, and the least VDS - VDSAT (mV) of
* the copies' cascodes, the bias sources' cascodes and the shared flip's cascodes
set first = 1
foreach input -20u 20u
  alter isig dc = $input
  op
  let least = 1
  foreach device xmdpc xmypc xmzpc xmwpc xmdqc xmyqc xmzqc xmwqc
    let margin = abs(@m.xin.{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xin.{$device}.msky130_fd_pr__nfet_01v8[vdsat])
    if margin < least
      let least = margin
    end
  end
  foreach device xmbp_c xmbq_c xmff2 xmff3c xmhac xmhbc
    let margin = abs(@m.xin.{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xin.{$device}.msky130_fd_pr__pfet_01v8[vdsat])
    if margin < least
      let least = margin
    end
  end
  let pin = v(sen)
  let least = least * 1e3
  if $first = 1
    set pin_m20 = $&pin
    set headroom_m20 = $&least
  else
    set pin_p20 = $&pin
    set headroom_p20 = $&least
  end
  set first = 0
end
echo pin_m20 = $pin_m20
echo pin_p20 = $pin_p20
echo headroom_m20 = $headroom_m20
echo headroom_p20 = $headroom_p20
.endc
.end
