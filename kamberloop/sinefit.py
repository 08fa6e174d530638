"""DC term and gain of a bitstream fitted with its sine, and the states it visited.

Run in the mismatch_sine bench's run folder: python3 -m kamberloop.sinefit
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import density, loopoffset, measure, rawfile

FULL_SCALE = 20e-6
AMPLITUDE = 10e-6
TONE = 5e3
CLOCK = 1e6
WARMUP = 10
# A clamp is taken as engaged once its copy's slope over the largest states falls this far below its
# slope over the smaller ones. With no mismatch at ss the slope falls by half between 10 and 12 uA.
CLAMP_BEND = 0.3
COPY = "i(@m.xmod.xint{number}.x{cell_set}.xmc4c.msky130_fd_pr__pfet_01v8_lvt[id])"


def fit(bits, start, tone=TONE, clock=CLOCK, full_scale=FULL_SCALE):
    """Least-squares sine at the tone plus a constant through the bits from clock start on.
    Returns (constant, amplitude) in amperes at the input."""
    bits = np.asarray(bits, dtype=float)
    if len(bits) < start + 2 * clock / tone:
        raise ValueError(f"{len(bits)} bits hold less than two periods after clock {start}")
    clocks = np.arange(start, len(bits))
    phase = 2 * np.pi * tone * clocks / clock
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase)])
    values = full_scale * (2 * bits[start:] - 1)
    (sine, cosine, constant), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(constant), float(np.hypot(sine, cosine))


def copies(run, vdd, number, skip=0):
    """The state that each clamped copy of one integrator copies and the copy, at every bit's reading
    time, a pair of arrays for each cell set.

    Set a copies the - state while chop is high and the + state while it is low, set b the opposite."""
    names = [COPY.format(number=number, cell_set=cell_set) for cell_set in "ab"]
    for name in names + ["v(xmod.chop)", "v(clk)", "time"]:
        if name not in run:
            raise rawfile.RawFileError(f"the raw file has no vector {name}")
    time = run["time"]
    falling = density.edges(time, run["v(clk)"], vdd / 2, rising=False)
    chop = np.interp(falling, time, run["v(xmod.chop)"]) > vdd / 2
    plus = np.interp(falling, time, run[f"i(vu{number}p)"])
    minus = np.interp(falling, time, run[f"i(vu{number}n)"])
    copied = {"a": np.where(chop, minus, plus), "b": np.where(chop, plus, minus)}
    return [(copied[cell_set][skip:], np.abs(np.interp(falling, time, run[name]))[skip:])
            for cell_set, name in zip("ab", names)]


def slope(states, copy):
    if np.ptp(states) <= 0:
        raise ValueError("the states do not move")
    return np.polyfit(states, copy, 1)[0]


def clamp_bend(sets):
    """How far a cell set's copy flattens over its largest fifth of states against its slope over the
    lower half, the worse of the sets. A clamp flattens the copy at the top; the mismatch between the
    copy and the state probe only bends it gently."""
    bends = []
    for states, copy in sets:
        states, copy = np.asarray(states), np.asarray(copy)
        if len(copy) < 20 or len(states) != len(copy) or not np.all(np.isfinite(copy)):
            raise ValueError("no usable copies")
        lower = states <= np.median(states)
        upper = states >= np.quantile(states, 0.8)
        bends.append(float(1 - slope(states[upper], copy[upper]) / slope(states[lower], copy[lower])))
    if not bends:
        raise ValueError("no cell sets")
    return max(bends)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = measure.supply_voltage()
        run = rawfile.read(folder / (argv[0] if argv else "mismatch_sine.raw"))
        bits = density.bits(run, vdd)
        constant, amplitude = fit(bits, WARMUP)
        first_all = loopoffset.state_at_clocks(run, vdd, "i(vu1p)", "i(vu1n)")[:len(bits)]
        first = first_all[WARMUP:]
        corrected = constant + loopoffset.state_correction(first_all, WARMUP)
        states = {name: run[f"i(vu{name})"][run["time"] > WARMUP / CLOCK]
                  for name in ("1p", "1n", "2p", "2n")}
        bends = {number: clamp_bend(copies(run, vdd, number, WARMUP)) for number in (1, 2)}
    except (OSError, KeyError, ValueError) as error:
        raise SystemExit(f"sinefit: {error}") from None
    print(f"dc_term_bits = {constant * 1e9:.1f}")
    print(f"dc_term = {corrected * 1e9:.1f}")
    print(f"gain = {amplitude / AMPLITUDE:.4f}")
    print(f"d1_mean = {first.mean() * 1e6:.3f}")
    for number in (1, 2):
        both = np.concatenate([states[f"{number}p"], states[f"{number}n"]])
        print(f"state_{number}_min = {both.min() * 1e6:.3f}")
        print(f"state_{number}_max = {both.max() * 1e6:.3f}")
        print(f"clamp_bend_{number} = {bends[number]:.4f}")
        print(f"clamp_engaged_{number} = {int(bends[number] > CLAMP_BEND)}")


if __name__ == "__main__":
    main()
