# kamber-loop

kamber-loop is a current-input, second-order continuous-time sigma-delta modulator on SKY130. It
digitises a ±20 uA sensor current at a 1 MHz clock with an oversampling ratio of 64 (a 7.8 kHz band),
and its 1-bit stream is meant for a sinc2 decimator by 64. The loop filter,
H(s) = (1 + 1.5sT)/(sT)², works on currents in the square-root domain: each integrator is a
pseudo-differential pair of translinear loops (squarer/divider and geometric-mean cells of
nfet_01v8_lvt), so the signal is never turned into a voltage and back. The first integrator's cell
sets are chopped against mismatch and flicker noise.

```
            +------------------------- dac (x1) <--------------+------------------+
            |                     +--- dac (feed-forward) <-----+                  |
            v                     v                             |                  |
 iin --> input_stage --x+-,f+---> integrator 1 --u1+-> integrator 2 --u2+--> comparator --> dfxbp --> bs
            |                          ^ chop                                              ^
            |                          +---- chop divider (kit flip-flops) <----------- clk (kit buffer)
 iref --> bias --> cascode gate lines nb nc pb pc to every block
```

## Results

All figures below come from the schematic: transistor netlists with junction areas and
estimated wire loads, simulated in ngspice with the kit's models. Each names the run that made it:
"signoff run" is `signoff run signoff/kamber_loop.toml` on this commit's circuits, and "hand run" is a
`signoff sim` of one bench, or a scratch bench, run outside CI.

| Figure | tt_027C_1v80 | ss_n40C_1v62 | ff_085C_1v98 | Limit | Run |
|---|---|---|---|---|---|
| Density at -15 / 0 / +10 uA DC, 200 clocks | 0.125 / 0.505 / 0.750 | | | error at most 0.03 | signoff run, dc_conversion |
| Density at +10 uA DC, 200 clocks | 0.750 | 0.750 | 0.745 | 0.72 to 0.78 | signoff run, dc_density |
| Geometric-mean error, 4 to 16 uA grid | 1.34 % | 2.19 % | 3.88 % | at most 5 % | signoff run, geometric_mean_sweep |
| Comparator delay, 1 uA step | 10.7 ns | 12.0 ns | 10.5 ns | at most 50 ns | signoff run, comparator_step |
| Squarer/divider phase margin, worst (Iy, Ix) pair | 62.5 deg | 63.7 deg | 62.6 deg | at least 45 deg | signoff run, squarer_divider_loop |
| Buffered-diode phase margin | 60.3 deg | 65.0 deg | 60.5 deg | at least 45 deg (our own row) | signoff run, buffered_diode_loop |
| Start-up from a supply ramp | 10.2 us | 11.6 us | 10.5 us | at most 100 us | signoff run, startup |
| Offset, mean ± 3 sigma of 30 mismatch samples | -2.34 to +1.96 uA | -2.62 to +2.28 uA | -2.27 to +1.62 uA | ±400 nA | signoff run, dc_offset |
| Modulator supply current, 1.8 V | 580 uA | | | at most 600 uA with the decimator | signoff run, supply (modulator_current) |
| Least VDS - VDSAT at the dc_conversion points | -29 mV | -108 mV | | at least 50 mV | hand run, headroom |

The offset, supply and headroom figures miss their limits and stand in `signoff/pending` with the
other open items: the model, the decimator and its flow, the layout and the datasheet are not built yet.

## Use

Tools the project needs: `ngspice`, Python 3 with NumPy and pytest, GNU make and `signoff`, the
machine's sign-off command. Only a `signoff` run whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which `make test`
prints.

The main job, the whole modulator converting +10 uA DC at typical and printing its density:

    make convert

The tests (the Python tests, then `signoff run` on each configuration in signoff/):

    make test

One bench at one corner while working: `make sim BENCH=dc_offset CORNER=ss_n40C_1v62`.

## Design

Each integrator half keeps its state on a MIM capacitor at the gate of nfet_01v8_lvt state
transistors (beta 100 uA/V², w = 1, l = 2), whose drain current u is the state. The half charges its
capacitor with GM(i0, SD(x, u)) and discharges it with GM(i0, u of the other half), which gives
tau du/dt = x - sqrt(u+ u-). The difference of the states integrates the input difference, and the
common mode settles where sqrt(u+ u-) equals the mean input, with no common-mode feedback. The
copies of the other half's state that feed the discharge cells pass through a min(u, i_lim) clamp, so a
runaway state cannot collapse the other half.

The loop was scaled on the square-root-domain equations rather than on the linear loop. The cells see
these currents:

| Quantity | First integrator | Second integrator |
|---|---|---|
| Input x± | 4 uA ± 0.075 (iin - idac) | 3 uA ± (0.2 D1 + 0.025 (iin - idac)) |
| Reference i0 | 3 uA | 2 uA |
| Capacitor a half | 44 pF (4 × 74.5 × 74.5 um) | 29 pF (4 × 60 × 60 um) |
| tau | 1.8 us | 1.44 us |
| Clamp i_lim | 7 uA | 5.5 uA |
| States at +10 uA DC over the three corners (schematic, signoff run, dc_density) | 3.1 to 5.9 uA | 2.4 to 4.6 uA |

idac is ±20 uA, so the density is (1 + iin/20 uA)/2. The first integrator's dac pair steers 1.5 uA
a side and the feed-forward pair 0.5 uA, which puts the loop filter's zero at 1.5 T. The first
integrator's cell sets swap every 8 clocks (N = 8), driven by a ripple divider of kit flip-flops.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | One block a file, SPICE subcircuits. Leaf cells are listed in signoff/kamber_loop.toml; integrator and modulator are parents that the decks include. input_stage.sp, whose unit devices are repeated lines, is written by tools/write_input_stage.py. |
| benches/ | ngspice decks, one for each row of the specification that is built |
| kamberloop/ | Python: raw-file reader, density and start-up measurements, and the command benches (supply, headroom, buffered-diode loop) |
| tools/ | The input stage's netlist writer |
| signoff/ | The sign-off configuration, the locked limits (an exact copy) and the pending list |
| doc/ | Design review table and design notes |
| tests/ | Tests of the Python measurements; tests/faults/ holds planted faults |
