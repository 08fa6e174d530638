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
# A clamp's limit sources leave triode, and their drop grows past their saturation voltage, only once
# the state they copy reaches the limit.
CLAMP_DROP = 0.25
CLAMP_NODES = {1: ("v(xmod.xint1.xa.sc)", "v(xmod.xint1.xb.sc)"), 2: ("v(xmod.xint2.xa.sc)", "v(xmod.xint2.xb.sc)")}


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


def largest_drop(run, names, vdd):
    """The largest drop from the supply of any of the named nodes over the run."""
    for name in names:
        if name not in run:
            raise rawfile.RawFileError(f"the raw file has no vector {name}")
    return max(float(np.max(vdd - run[name])) for name in names)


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
        drops = {number: largest_drop(run, names, vdd) for number, names in CLAMP_NODES.items()}
    except (OSError, KeyError, ValueError) as error:
        raise SystemExit(f"sinefit: {error}") from None
    print(f"dc_term = {constant * 1e9:.1f}")
    print(f"gain = {amplitude / AMPLITUDE:.4f}")
    print(f"d1_mean = {first.mean() * 1e6:.3f}")
    for number in (1, 2):
        both = np.concatenate([states[f"{number}p"], states[f"{number}n"]])
        print(f"state_{number}_min = {both.min() * 1e6:.3f}")
        print(f"state_{number}_max = {both.max() * 1e6:.3f}")
        print(f"clamp_drop_{number} = {drops[number] * 1e3:.1f}")
        print(f"clamp_engaged_{number} = {int(drops[number] > CLAMP_DROP)}")


if __name__ == "__main__":
    main()
