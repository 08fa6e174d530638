"""Figures of the modulator benches, read from the raw files that the decks write.

Run in the bench's run folder: python3 -m kamberloop.measure conversion|density|startup
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import density, rawfile

CONVERSION_RUNS = (("m15", -15e-6), ("0", 0.0), ("p10", 10e-6))


def supply_voltage():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise SystemExit("SIGNOFF_VDD is not set to a number") from None


def conversion(folder, vdd):
    """Densities at -15, 0 and +10 uA and the worst error against (1 + iin/20 uA)/2."""
    measured, inputs, lines = [], [], []
    for label, current in CONVERSION_RUNS:
        value = density.density(density.bits(rawfile.read(folder / f"dc_{label}.raw"), vdd))
        measured.append(value)
        inputs.append(current)
        lines.append(f"density_{label} = {value:.4f}")
    lines.append(f"worst_error = {density.worst_error(measured, inputs):.4f}")
    return lines


def state_range(folder, vdd, name="dc_density.raw"):
    """Density at +10 uA and the range of the four state currents after settling."""
    run = rawfile.read(folder / name)
    lines = [f"density = {density.density(density.bits(run, vdd)):.4f}"]
    settled = run["time"] > 20e-6
    lows, highs = [], []
    for state in ("u1p", "u1n", "u2p", "u2n"):
        key = f"i(v{state})"
        if key not in run:
            raise rawfile.RawFileError(f"the raw file has no vector {key}")
        current = run[key][settled] * 1e6
        lows.append(current.min())
        highs.append(current.max())
        lines.append(f"{state}_min = {lows[-1]:.3f}")
        lines.append(f"{state}_max = {highs[-1]:.3f}")
    lines.append(f"state_min = {min(lows):.3f}")
    lines.append(f"state_max = {max(highs):.3f}")
    return lines


def settle_time(folder, vdd, name="startup.raw", band=0.1, tail=20e-6, period=1e-6):
    """Last time at which an integrator's common mode sqrt(u+ u-), averaged over a clock period,
    lies outside +-band of its mean over the last tail of the run."""
    run = rawfile.read(folder / name)
    time = run["time"]
    end = time[-1]
    if end <= tail + period:
        raise rawfile.RawFileError("the run is too short to settle")
    grid = np.arange(0.0, end, period / 50)
    last = 0.0
    lines = []
    for first, second in (("u1p", "u1n"), ("u2p", "u2n")):
        for key in (first, second):
            if f"i(v{key})" not in run:
                raise rawfile.RawFileError(f"the raw file has no vector i(v{key})")
        product = np.interp(grid, time, run[f"i(v{first})"]) * np.interp(grid, time, run[f"i(v{second})"])
        common = np.sqrt(np.clip(product, 0.0, None))
        window = 50
        averaged = np.convolve(common, np.ones(window) / window, mode="valid")
        centres = grid[window - 1:]
        final = averaged[centres >= end - tail].mean()
        if final <= 0:
            raise ValueError(f"the common mode of {first[:2]} is zero at the end")
        outside = np.nonzero(np.abs(averaged / final - 1) > band)[0]
        settled = centres[outside[-1]] if len(outside) else 0.0
        if settled >= end - tail:
            raise ValueError(f"{first[:2]} has not settled by the end of the run")
        last = max(last, settled)
        lines.append(f"{first[:2]}_common_mode = {final * 1e6:.3f}")
    lines.append(f"settle_time = {last * 1e6:.2f}")
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    jobs = {"conversion": conversion, "density": state_range, "startup": settle_time}
    if len(argv) != 1 or argv[0] not in jobs:
        raise SystemExit("usage: python3 -m kamberloop.measure conversion|density|startup")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        lines = jobs[argv[0]](folder, supply_voltage())
    except (OSError, ValueError) as error:
        raise SystemExit(f"measure {argv[0]}: {error}") from None
    print("\n".join(lines))


if __name__ == "__main__":
    main()
