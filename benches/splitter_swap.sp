kamber-loop input splitter charge lost at a chop swap
.param iin=10u

vdd vdd 0 {vdd}

* sensor, 10 Megohm || 20 pF
Isig 0 sen dc {iin}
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

* clock through two kit buffers and the toggling chop flip-flop, as in the modulator
* Seven clocks, after which the chop holds and x+ - x- settles to the reference of the losses.
Vclk clkin 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u 7)
Xclk1 clkin 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_2
Xclk2 clk 0 0 vdd vdd clkb sky130_fd_sc_hd__clkbuf_4
Xchop clkb chopb 0 0 vdd vdd chop chopb sky130_fd_sc_hd__dfxbp_1

* gates of the first integrator's sixteen chop switches on each line, and their wires
Cw_chop chop 0 30f
Cw_chopb chopb 0 30f

.control
option num_threads=1

* Each input runs at reltol 1e-5, which the figures use, and at 1e-4 for their resolution.
* reset drops the save list and the options, so both are given again for every run.
foreach tolerance 5 4
  foreach input -15u -10u -5u 5u 10u 15u
    alterparam iin=$input
    reset
    option reltol=1e-$tolerance abstol=1e-14 vntol=1e-8
    save v(chop) i(vxp) i(vxn)
    tran 1n 9.5u 0 2n
    write splitter_{$input}_{$tolerance}.raw
  end
end
.endc
.end
