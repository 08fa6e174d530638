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

Figures from the schematic (transistor netlists with junction areas and estimated wire loads), at
tt_027C_1v80 unless stated. Each names the run that made it.

RESULTS_TABLE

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

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | One block a file, hand-written SPICE subcircuits. Leaf cells are listed in signoff/kamber_loop.toml; integrator and modulator are parents that the decks include. |
| benches/ | ngspice decks, one for each row of the specification that is built |
| kamberloop/ | Python: raw-file reader, density and start-up measurements, the supply bench |
| signoff/ | The sign-off configuration, the locked limits (an exact copy) and the pending list |
| doc/ | Design review table and design notes |
| tests/ | Tests of the Python measurements; tests/faults/ holds planted faults |
