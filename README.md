# kamber-loop

kamber-loop is a current-input, second-order continuous-time sigma-delta modulator on SKY130. It
digitises a ±20 uA sensor current (DC inputs near ±19 uA are not converted yet, see Results) at a
1 MHz clock with an oversampling ratio of 64 (a 7.8 kHz band), and its 1-bit stream is meant for a
sinc2 decimator by 64. The loop filter,
H(s) = (1 + 1.5sT)/(sT)², works on currents in the square-root domain: each integrator is a
pseudo-differential pair of translinear loops (squarer/divider and geometric-mean cells of
nfet_01v8_lvt), so the signal is never turned into a voltage and back. Both integrators' cell
sets and the input splitter's two paths are chopped at every clock edge against mismatch and flicker
noise.

```
            +------------------------- dac (x1) <--------------+------------------+
            |                     +--- dac (feed-forward) <-----+                  |
            v                     v                             |                  |
 iin --> input_stage --x+-,f+---> integrator 1 --u1+-> integrator 2 --u2+--> comparator --> dfxbp --> bs
            |                          ^ chop             ^ chop                           ^
            |                          +------------------+-- chop toggle (kit flip-flop) <-- clk (kit buffer)
 iref --> bias --> cascode gate lines nb nc pb pc to every block
```

iref takes a 10 uA reference current into the pin, from a current source of 10 MOhm or more.

## Results

Every figure below comes from the schematic: transistor netlists with junction areas and estimated
wire loads, simulated in ngspice with the kit's models. No layout is extracted yet, and the model is
not built. "CI" is the clean-clone `.ci/run` of commit e1d7f44 (`signoff run
signoff/kamber_loop.toml`), which ended SIGNOFF OPEN. "Hand run" is a `signoff sim` of one bench or a
make target outside CI. Rows marked *missed* fail and stand in `signoff/pending` with their attempts.

| Figure | tt_027C_1v80 | ss_n40C_1v62 | ff_085C_1v98 | Limit | Run |
|---|---|---|---|---|---|
| Density at -15 / 0 / +10 uA DC, 200 clocks | 0.125 / 0.505 / 0.745 | | | error at most 0.03 | CI, dc_conversion |
| Density at +10 uA DC, 200 clocks | 0.745 | 0.745 | 0.745 | 0.72 to 0.78 | CI, dc_density |
| Offset of the whole loop, mean ± 3 sigma of 30 mismatch samples | -439 to +316 nA, *missed* | -670 to +489 nA, *missed* | -387 to +266 nA | ±400 nA (stretch ±200 nA) | CI, dc_offset |
| Geometric-mean error, 4 to 16 uA grid | 1.35 % | 2.20 % | 4.17 % | at most 5 % | CI, geometric_mean_sweep |
| Comparator delay, 1 uA step | 18.9 ns | 22.5 ns | 16.3 ns | at most 50 ns | CI, comparator_step |
| Squarer/divider phase margin, worst (Iy, Ix) pair | 60.8 deg | 62.4 deg | 60.9 deg | at least 45 deg | CI, squarer_divider_loop |
| Buffered-diode phase margin | 59.3 deg | 63.6 deg | 60.9 deg | at least 45 deg | CI, buffered_diode_loop |
| Comparator loop phase margin, worst sign | 64.0 deg | 103.2 deg | 59.0 deg | at least 45 deg | CI, comparator_loop |
| Start-up from a supply ramp, clock running from the start | 11.2 us | 12.2 us | 9.9 us | at most 100 us | CI, startup |
| Modulator supply current, 1.8 V | 563.2 uA | | | at most 600 uA with the decimator | CI, supply (modulator_current) |
| First and second integrator DC gain | 43.7 / 45.2 dB | 49.1 / 48.9 dB | 45.6 / 54.8 dB | at least 40 dB (our own rows) | CI, integrator_gain |
| First integrator gain bow over the -6 dBFS states | 0.10 % | 0.46 % | 0.32 % | at most 1.5 % (our own row) | CI, integrator_linearity |
| First integrator tilt in each chop phase, 3 sigma of 30 samples | -5.4 to +5.3 / -5.2 to +5.9 %, *missed* | -10.4 to +10.4 / -11.0 to +11.2 %, *missed* | -6.5 to +6.4 / -6.9 to +7.4 %, *missed* | ±0.7 % (our own rows) | CI, integrator_linearity short mode |
| Swap-loss growth with the integrand | 0.73 ns/uA, *missed* | 0.77 ns/uA, *missed* | 1.00 ns/uA, *missed* | ±0.15 ns/uA (our own row) | CI, chop_swap at reltol 1e-4 |
| Swap-loss difference, rising against falling chop / positive against negative integrand | 0.12 / -1.64 ns | 0.04 / -1.07 ns | -0.15 / -2.67 ns, *missed* | ±1.5 ns (our own rows) | CI, chop_swap at reltol 1e-4 |
| Swap-loss direction difference, 3 sigma of 30 samples | -2.3 to +5.5 ns, *missed* | -45.6 to +44.6 ns, *missed*, not resolved | -3.1 to +6.1 ns, *missed* | ±1.5 ns (our own row) | CI, chop_swap short mode |
| Splitter swap second harmonic at -6 dBFS | -74.5 dBc | -74.7 dBc | -73.7 dBc | at most -71 dBc (our own row) | CI, splitter_swap |
| Splitter offset in each chop phase, 3 sigma of 30 samples | -1.38 to +1.27 uA, *missed* | -1.57 to +1.46 uA, *missed* | -1.26 to +1.16 uA, *missed* | ±1 uA (our own row) | CI, splitter_offset |
| SNDR, -6 dBFS at 1953 Hz, 2,048 clocks, reltol 1e-4 | 56.2 dB, *missed* | | | 60 dB target on transistors | hand run, make spectrum RECORD=2048 CYCLES=4 on commit eb5eace |
| SNDR, -6 dBFS at 1221 Hz, 4,096 clocks, reltol 1e-4 | 44.6 dB, *missed* | | | 60 dB target on transistors | hand run, make spectrum on commit eb5eace |

The whole-loop offset holds both integrators, the D1 stage and both dac pairs at the loop's own null
with each sample's mismatch. About half of it at ss follows the unchopped D1 stage, and the rest is
the share of the first integrator's per-phase offsets (about 21 uA at 3 sigma) that chopping leaves.
Three attempts did not bring it inside ±400 nA at tt and ss (doc/design_notes.rst). DC inputs near
full scale are not converted yet. -19 uA at tt and ±19 uA at slow, hot and 1.62 V fail, and so does
+19 uA at tt when the loop starts from a supply ramp with the input applied. After such an input the
loop does not return to a correct stream within the run (make recovery). A clock that starts after
the supply fails as the clock-stop case of make recovery does. The supply row
waits for the decimator's share, and the model, the decimator and its flow, the layout and the
datasheet are not built yet. doc/results.rst holds the long runs (spectra, whole-loop offset and
mismatch sine, crossings, recovery, clamps), the offset budget and each bench's run time. CI took
88.7 minutes on a shared machine, far over the 30 minutes we allow.

## Use

Tools the project needs: `ngspice`, Python 3 with its venv module, GNU make and `signoff`, the
machine's sign-off command. Only a `signoff` run whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which `make test`
prints. Every make target installs the Python packages it imports (NumPy, pytest) into a virtual
environment under build/venv and puts it first on PATH, so it works where the distribution's own
python3 refuses a system-wide install.

The main job, the whole modulator converting +10 uA DC at typical and printing its density:

    make convert

The tests (the Python tests, then `signoff run` on each configuration in signoff/):

    make test

One bench at one corner while working: `make sim BENCH=dc_offset CORNER=ss_n40C_1v62`.

Runs too long for CI, recorded in doc/results.rst:

| Target | What it runs |
|---|---|
| `make spectrum` | The whole modulator on a -6 dBFS sine, 4,150 clocks at reltol 1e-4 (more than four hours on one thread). `RECORD=2048 CYCLES=4` gives the shorter attempt, `SAMPLES=2` two mismatch samples instead of the nominal circuit. |
| `make loop_offset` | The whole loop at 0 uA for 1,500 clocks, started from the states of dc_offset's null of the same sample, beside that null (`SAMPLES=3` for mismatch). |
| `make mismatch_sine` | A -6 dBFS 5 kHz sine for two periods with five mismatch samples at ss_n40C_1v62: each sample's fitted DC term and gain, mean D1, the smallest and largest state of each integrator, and whether a clamp engaged. |
| `make crossings` | Each block's shortest bench at slow and cold, fast and hot at 1.62 V, slow and hot at 1.62 V, and fast and cold at 1.98 V. |
| `make recovery` | +19 and -19 uA DC, a 20 us clock stop, a +25 uA step back to zero and a 20 us loss of the reference, at tt and at slow, hot and 1.62 V, and +19 uA with three mismatch samples. |
| `make clamps` | Each clamp's limit against the squarer/divider's largest output over every process corner, -40 and 85 C, 1.62 and 1.98 V. |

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
| Clamp i_lim over the three corners (make clamps) | 11.5 to 12.2 uA | 9.2 to 9.7 uA |
| States at +10 uA DC over the three corners (schematic, signoff run, dc_density) | 3.2 to 5.9 uA | 2.4 to 4.6 uA |

idac is ±20 uA, so the density is (1 + iin/20 uA)/2. The first integrator's dac pair steers 1.5 uA
a side and the feed-forward pair 0.5 uA, which puts the loop filter's zero at 1.5 T.

Both integrators' cell sets swap at every clock edge (N = 1), driven by one kit flip-flop that
toggles on the buffered clock. Until a set settles at its new operating point it keeps delivering the
current of the half it has just left, so every swap of the first integrator loses about 140 ns of the
previous clock's integrand. With a swap at every edge that loss is nearly the same at every clock and
acts as a fixed filter on the integrand, where a swap every eighth clock modulated the integrator's
gain and cost about 10 dB of SNDR (doc/results.rst). The second integrator was first left unchopped,
and the loop then held D1 wherever it nulled that integrator's offset, up to 2 uA off centre with
mismatch, where the first integrator's finite gain passed it on to the input. Errors of the second
integrator's own swap are shaped by the first integrator.

Mismatch between the two cell sets is the design's main open problem. Each chop phase of the first
integrator is offset by several microamps at the input, which the loop absorbs as a square wave at
half the clock, and the two sets differ in their swap loss and in how their gain tilts with the state,
which is a gain alternating at half the clock (doc/design_notes.rst).

The input splitter has two identical paths, P and Q. Each is a cascoded nfet diode on its own pfet
bias source (I_B = 23.7 uA, above the 20 uA full scale) with a sink copy of 6/40. The chop switches the
sensor pin into one path, whose sink copy draws from x-, while the idle path's sink copy draws from
x+. One shared pfet flip takes 1/40 of both diodes, 0.025 (2 I_B + iin) in all, and gives two x halves
of three times that, which cancel the sink copies' bias share and trade x+ and x- with the chop. At
each swap the paths trade roles, so a mismatch between them changes sign with the chop while the
signal keeps its sign. The swap is timed: for about 5 ns after each chop edge the pin rests on the
sensor's capacitance and the two diode lines are shorted, so the path going idle drops its gate charge
into both lines at once, and the shared flip's gate does not move. The two 4 uA common-mode sources
swap between x+ and x- with the chop, and the feed-forward pair f± is fed from the shared flip and
fixed 1/40 sink copies and is never chopped.

Each clamp mirrors the other half's state through pfets whose sources sit on matched limit sources.
Below the limit both sources run in triode at the same current, so the copy follows the state, and
above it the output source holds the limit. They sit at 11.35 to 12.36 uA in the first integrator and
9.09 to 9.81 uA in the second over every process corner, -40 to 85 C and 1.62 to 1.98 V, at least
23.7 uA below the squarer/divider's largest output (make clamps). After an overload, though, D1 can
run past the second integrator's input common mode through the D1 stage, which no clamp covers, and
a 20 us clock stop latches the modulator at slow, hot and 1.62 V (make recovery, doc/results.rst).
The squarer/divider's averaging divider leans toward g1 by 0.5084, which leaves its output flat
against iy over the states that the integrators use, and its output cascodes have their own gate
line.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | One block a file, SPICE subcircuits. Leaf cells are listed in signoff/kamber_loop.toml; integrator and modulator are parents that the decks include. input_stage.sp, whose groups of matched units are kit devices with m and mult, is written by tools/write_input_stage.py. |
| benches/ | ngspice decks, one for each row of the specification that is built, the integrator and splitter block benches, and the decks of the long runs (spectrum, loop offset, mismatch sine, recovery, clamp limits) |
| kamberloop/ | Python: raw-file reader, density, start-up, SNDR, swap-loss and splitter swap-charge measurements, sine fit, recovery, the clock-by-clock tolerance comparison, and the command benches (dc conversion, supply, headroom, loop offset, the buffered-diode and comparator loops) |
| tools/ | The input stage's netlist writer |
| signoff/ | The sign-off configuration, the locked limits (an exact copy), the pending list, and in long/ the configuration of runs too long for CI |
| doc/ | Design review table, design notes, and the results of the long runs (results.rst) |
| tests/ | Tests of the Python measurements; tests/faults/ holds planted faults |
