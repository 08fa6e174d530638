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
# A clamp is taken as engaged once its copy falls this far below its own ratio to the state it copies,
# whose median over the run stands for the ratio below the limit (about 0.94 at ss, 0.99 at tt).
CLAMP_BEND = 0.05
COPY = "@m.xmod.xint{number}.x{cell_set}.xmc4c.msky130_fd_pr__pfet_01v8_lvt[id]"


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


def copy_ratios(run, vdd, number, skip=0):
    """Each clamped copy of one integrator over the state it copies, at every bit's reading time.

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
    return np.concatenate([(np.abs(np.interp(falling, time, run[name])) / copied[cell_set])[skip:]
                           for cell_set, name in zip("ab", names)])


def clamp_bend(ratios):
    """How far the lowest ratio falls below the median one."""
    ratios = np.asarray(ratios)
    if len(ratios) == 0 or not np.all(np.isfinite(ratios)):
        raise ValueError("no usable copy ratios")
    return float(np.median(ratios) - ratios.min())


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = measure.supply_voltage()
        run = rawfile.read(folder / (argv[0] if argv else "mismatch_sine.raw"))
        bits = density.bits(run, vdd)
        constant, amplitude = fit(bits, WARMUP)
        first = loopoffset.state_at_clocks(run, vdd, "i(vu1p)", "i(vu1n)")[WARMUP:len(bits)]
        states = {name: run[f"i(vu{name})"][run["time"] > WARMUP / CLOCK]
                  for name in ("1p", "1n", "2p", "2n")}
        bends = {number: clamp_bend(copy_ratios(run, vdd, number, WARMUP)) for number in (1, 2)}
    except (OSError, KeyError, ValueError) as error:
        raise SystemExit(f"sinefit: {error}") from None
    print(f"dc_term = {constant * 1e9:.1f}")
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
