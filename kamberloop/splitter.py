"""Charge that the input splitter loses at each chop swap, from the splitter_swap deck's runs.

Run in the bench's run folder: python3 -m kamberloop.splitter
"""

import csv
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import rawfile

INPUTS = (-15e-6, -10e-6, -5e-6, 5e-6, 10e-6, 15e-6)
TIGHT, LOOSE = "5", "4"
WARM_UP = 1
LEAD = 10e-9
SETTLED = 50e-9
STATIC = 200e-9
DRIFT_WINDOW = 500e-9
DRIFT_LIMIT = 2e-4
PHASE_LIMIT = 0.02
AMPLITUDE = 10e-6
PERIOD = 1e-6


class SplitterError(ValueError):
    pass


def label(current):
    """The input's name in the deck's raw files, as ngspice writes the foreach value (-15u)."""
    return f"{current * 1e6:g}u"


def name(current):
    return f"{'m' if current < 0 else 'p'}{abs(current) * 1e6:g}"


def vector(run, key):
    if key not in run:
        raise SplitterError(f"the raw file has no vector {key}")
    return run[key]


def crossings(time, signal, level):
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index]), np.where(above[index + 1], 1, -1)


def window_mean(time, signal, start, stop, points=100):
    return float(np.interp(np.linspace(start, stop, points), time, signal).mean())


def integral(time, signal, start, stop):
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.concatenate([[np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]])
    return float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2))


def clocks(run, vdd):
    """One record per clock after the warm-up: chop direction at its start, x+ - x- that the clock
    settles to (A) and the charge lost against it over the clock (C). Each clock runs from just before
    one swap to just before the next, so it holds one whole swap.

    The clock stops after the last swap, and x+ - x- held in that phase at the end of the run is the
    reference, since the pin's 20 pF still returns charge late in each clock. The other phase's
    reference differs from it by the difference of the two phases' clock-end values."""
    time = vector(run, "time")
    difference = vector(run, "i(vxn)") - vector(run, "i(vxp)")
    edges, directions = crossings(time, vector(run, "v(chop)"), vdd / 2)
    if len(edges) < WARM_UP + 4:
        raise SplitterError(f"the chop toggled {len(edges)} times, {WARM_UP + 4} are needed")
    end = time[-1]
    if end < edges[-1] + 2 * DRIFT_WINDOW + STATIC:
        raise SplitterError("the run ends too soon after its last edge")
    static = window_mean(time, difference, end - STATIC, end)
    earlier = window_mean(time, difference, end - DRIFT_WINDOW - STATIC, end - DRIFT_WINDOW)
    if abs(static - earlier) > DRIFT_LIMIT * abs(static):
        raise SplitterError("x+ - x- is still moving at the end of the run")

    spans = [(edges[edge] - LEAD, edges[edge + 1] - LEAD, int(directions[edge]))
             for edge in range(WARM_UP, len(edges) - 1)]
    ends = np.array([window_mean(time, difference, stop - SETTLED, stop) for _, stop, _ in spans])
    turns = np.array([direction for _, _, direction in spans])
    if not (np.any(turns > 0) and np.any(turns < 0)):
        raise SplitterError("the run swaps in one direction only")
    held = int(directions[-1])
    shift = ends[turns != held].mean() - ends[turns == held].mean()
    records = []
    for (start, stop, direction), value in zip(spans, ends):
        reference = static + (shift if direction != held else 0.0)
        if abs(value - reference) > PHASE_LIMIT * abs(reference):
            raise SplitterError(f"x+ - x- before {(stop + LEAD) * 1e6:.3f} us is "
                                f"{value * 1e6:+.4f} uA, far from its phase's {reference * 1e6:+.4f} uA")
        lost = reference * (stop - start) - integral(time, difference, start, stop)
        records.append((start + LEAD, direction, reference, lost))
    return records


def figures(runs):
    """Loss at each input in ns of input, the fitted t0 (ns) and t1 (ns/uA) of t(i) = t0 + t1 i, the
    second harmonic they give at -6 dBFS (dBc), the offset of the charge that does not follow the
    input (nA), and the largest difference between rising and falling swaps (ns).

    runs maps each input current to its clock records. The charge referred to the input is fitted as
    q0 + t0 i + t1 i^2, so a fixed charge of the switches stays out of t0 and t1."""
    if sorted(runs) != sorted(INPUTS):
        raise SplitterError("the runs do not cover the six inputs")
    inputs = np.array(INPUTS)
    settled, lost, direction = [], [], []
    for current in INPUTS:
        _, turns, values, charges = (np.array(column, dtype=float) for column in zip(*runs[current]))
        # equal weights for both chop phases, since a run holds one more clock of one of them
        level = (values[turns > 0].mean() + values[turns < 0].mean()) / 2
        if np.sign(level) != np.sign(current):
            raise SplitterError(f"x+ - x- is {level * 1e6:+.3f} uA at an input of {label(current)}")
        rising, falling = charges[turns > 0].mean(), charges[turns < 0].mean()
        settled.append(level)
        lost.append((rising + falling) / 2)
        direction.append((rising - falling) / level)
    settled, lost = np.array(settled), np.array(lost)

    gain = np.polyfit(inputs, settled, 1)[0]
    if gain <= 0:
        raise SplitterError("x+ - x- does not follow the sensor current")
    referred = settled / gain
    design = np.column_stack([np.ones_like(referred), referred, referred**2])
    (charge, t0, t1), *_ = np.linalg.lstsq(design, lost / gain, rcond=None)
    if t1 == 0:
        raise SplitterError("the loss does not change with the input")

    values = {f"splitter_swap_loss_{name(current)}": loss * 1e9 for current, loss in zip(INPUTS, lost / settled)}
    values["splitter_swap_t0"] = t0 * 1e9
    values["splitter_swap_t1"] = t1 * 1e9 * 1e-6
    values["splitter_swap_hd2"] = 20 * math.log10(abs(t1) * AMPLITUDE / (2 * PERIOD))
    values["splitter_swap_offset"] = -charge / PERIOD * 1e9
    values["splitter_swap_direction"] = max(direction, key=abs) * 1e9
    return values


def resolution(tight, loose):
    """Change of each figure between the two tolerances, and the largest change of an input's loss."""
    changes = {f"{key}_resolution": abs(tight[key] - loose[key]) for key in tight}
    changes["splitter_swap_resolution"] = max(changes[f"splitter_swap_loss_{name(current)}_resolution"]
                                              for current in INPUTS)
    return changes


def write_table(runs, path):
    with open(path, "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["input_ua", "time_us", "direction", "settled_ua", "lost_fc"])
        for current in INPUTS:
            for time, direction, settled, lost in runs[current]:
                table.writerow([f"{current * 1e6:g}", f"{time * 1e6:.4f}", direction,
                                f"{settled * 1e6:.5f}", f"{lost * 1e15:.4f}"])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise SystemExit("SIGNOFF_VDD is not set to a number") from None
    try:
        runs = {tolerance: {current: clocks(rawfile.read(folder / f"splitter_{label(current)}_{tolerance}.raw"), vdd)
                            for current in INPUTS}
                for tolerance in (TIGHT, LOOSE)}
        tight, loose = figures(runs[TIGHT]), figures(runs[LOOSE])
    except (OSError, ValueError, np.linalg.LinAlgError) as error:
        raise SystemExit(f"splitter_swap: {error}") from None
    write_table(runs[TIGHT], folder / "splitter_swap_clocks.csv")
    for key, value in {**tight, **resolution(tight, loose)}.items():
        print(f"{key} = {value:.4g}")


if __name__ == "__main__":
    sys.exit(main())
