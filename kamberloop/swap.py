"""Loss of the first integrator's chop swap, from the chop_swap deck's runs.

The deck runs the same stimulus twice, once with the chop toggling at every clock edge (swap.raw) and
once with it held (held.raw), and reads the states u+ and u- through a state transistor on v1p and
v1n. Over each clock the difference of the two runs' D = u+ - u- changes by what the swap at the
clock's starting edge cost, since the dac transitions are the same in both runs. In ns of the held
run's slope at the end of the previous clock, the part that follows the integrand is the loss.
The held run is fed its own phase's null, so that a mismatch sample's offset does not drive it away.

The deck's short stimulus (v(short) high) gives 13 clocks at a 20 uA integrand, enough for the loss
and its direction difference only. Its swaps are used from the first edge on, since the sensor holds
one level throughout.

Run in the bench's run folder: python3 -m kamberloop.swap
"""

import csv
import os
import sys
from pathlib import Path

import numpy as np

from . import rawfile

FULL_SCALE = 20e-6
LEAD = 10e-9
SLOPE_WINDOW = 400e-9
SETTLE = 300e-9
LEVEL_TOLERANCE = 0.5e-6
MEAN_SIZE = 20.0
SIZE_RANGE = 30.0
SHORT_EDGES = 12
SHORT_CELL = 3
SPAN = 6e-6


class SwapError(ValueError):
    pass


def vector(run, name):
    if name not in run:
        raise SwapError(f"the raw file has no vector {name}")
    return run[name]


def crossings(time, signal, level):
    """Times at which signal crosses level, and +1 for a rising crossing, -1 for a falling one."""
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    return times, np.where(above[index + 1], 1, -1)


def clock_mean(time, signal, start, stop, points=200):
    grid = np.linspace(start, stop, points)
    return float(np.interp(grid, time, signal).mean())


def edges(swap, held, vdd, first=2):
    """One record per usable swap from chop edge number first on: time, sensor current and integrand
    of the previous clock (A), direction (+1 for a rising chop), D = u+ - u- at the swap (A), the held
    run's slope of D at the end of the previous clock (A/s), D_swap - D_held at the swap and its change
    over the clock that the swap starts (A), and the held run's slope at the end of that clock (A/s)."""
    time = vector(swap, "time")
    chop_times, directions = crossings(time, vector(swap, "v(chop)"), vdd / 2)
    if len(chop_times) < 4:
        raise SwapError(f"the chop toggled {len(chop_times)} times in the swap run")
    held_time = vector(held, "time")
    if len(crossings(held_time, vector(held, "v(chop)"), vdd / 2)[0]):
        raise SwapError("the chop toggles in the held run")
    if held_time[-1] < chop_times[-1] or time[-1] < chop_times[-1]:
        raise SwapError("the runs end before the last edge")

    samples = chop_times - LEAD
    swap_state = vector(swap, "i(vu1p)") - vector(swap, "i(vu1n)")
    held_state = vector(held, "i(vu1p)") - vector(held, "i(vu1n)")
    difference = np.interp(samples, time, swap_state) - np.interp(samples, held_time, held_state)
    bits = np.interp(samples, held_time, vector(held, "v(bit)")) > vdd / 2
    current = vector(held, "i(vsen)")
    bounds = np.concatenate([[held_time[0]], chop_times])
    inputs = [clock_mean(held_time, current, start + SETTLE, stop - LEAD)
              for start, stop in zip(bounds[:-1], bounds[1:])]

    def held_slope(at):
        return (np.interp(at, held_time, held_state)
                - np.interp(at - SLOPE_WINDOW, held_time, held_state)) / SLOPE_WINDOW

    records = []
    for edge in range(first, len(chop_times) - 1):
        previous, after = inputs[edge], inputs[edge + 1]
        before = inputs[edge - 1] if edge > 0 else previous
        if abs(previous - before) > LEVEL_TOLERANCE or abs(after - previous) > LEVEL_TOLERANCE:
            continue
        slope = held_slope(samples[edge])
        integrand = previous - (FULL_SCALE if bits[edge] else -FULL_SCALE)
        if slope == 0 or np.sign(slope) != np.sign(integrand):
            raise SwapError(f"the held run's slope before {chop_times[edge] * 1e6:.3f} us "
                            f"does not follow the integrand {integrand * 1e6:+.1f} uA")
        state = float(np.interp(samples[edge], time, swap_state))
        records.append((chop_times[edge], previous, integrand, int(directions[edge]), state, slope,
                        difference[edge], difference[edge + 1] - difference[edge],
                        held_slope(samples[edge + 1])))
    return records


def figures(records):
    """Loss at a 20 uA integrand, its growth with the integrand's size, its direction and sign
    differences, all in ns of the previous clock's slope, and what a swap adds that does not follow
    the integrand.

    Each edge's change is fitted as -slope * loss + share * D + leak * (D_swap - D_held) + charge.
    The loss follows the integrand's size, the direction and the sign. A swap also moves D in
    proportion to D itself, since the sets trade operating points that differ with the state as well
    as with the integrand. The integrator's own leak acts on the two runs' difference once their
    states part. The charge is fitted for each sensor level on its own: the splitter's paths trade
    gate charge that follows the sensor current, not the integrand, and the held phase's offset
    integrates in the held run alone. The charge's straight line over the levels is printed as a
    gain error (percent of the sensor current's own integral over a clock), and its largest
    deviation from that line as a bow (percent of the largest level's).
    """
    if len(records) < 12:
        raise SwapError(f"only {len(records)} usable swaps")
    _, sensor, integrand, direction, state, slope, apart, change, _ = (np.array(column, dtype=float)
                                                                       for column in zip(*records))
    size = np.abs(integrand) * 1e6
    if len(np.unique(np.round(size))) < 3:
        raise SwapError("fewer than three integrand sizes were swapped")
    for name, mask in (("rising", direction > 0), ("falling", direction < 0),
                       ("positive", integrand > 0), ("negative", integrand < 0)):
        if mask.sum() < 3:
            raise SwapError(f"fewer than three swaps with a {name} chop or integrand")
    level = np.round(sensor * 1e6)
    levels = np.unique(level)
    if len(levels) < 3:
        raise SwapError(f"only {len(levels)} sensor levels, three are needed")

    half_direction = direction / 2
    half_sign = np.sign(integrand) / 2
    design = np.column_stack([-slope, -slope * (size - MEAN_SIZE), -slope * half_direction,
                              -slope * half_sign, state, apart, half_direction]
                             + [(level == value).astype(float) for value in levels])
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise SwapError("the swaps do not separate the loss, the state terms and the charges")
    fit, *_ = np.linalg.lstsq(design, change, rcond=None)
    residual = change - design @ fit
    degrees = len(change) - design.shape[1]
    if degrees < 4:
        raise SwapError(f"only {degrees} swaps more than the fit's terms")
    covariance = np.linalg.inv(design.T @ design) * np.sum(np.square(residual)) / degrees
    error = np.sqrt(np.diag(covariance))

    period = np.median(np.diff([record[0] for record in records]))
    rate = np.mean(np.abs(slope) / np.abs(integrand))
    per_clock = rate * period
    charges = fit[7:]
    line = np.polyfit(levels, charges, 1)
    bow = np.max(np.abs(charges - np.polyval(line, levels)))
    return {
        "swap_loss": fit[0] * 1e9,
        "swap_loss_slope": fit[1] * 1e9,
        "swap_loss_direction": fit[2] * 1e9,
        "swap_loss_sign": fit[3] * 1e9,
        "swap_state": fit[4] * 100,
        "swap_leak": -fit[5] * 100,
        "swap_charge_gain": line[0] * 1e6 / per_clock * 100,
        "swap_charge_bow": bow / (per_clock * np.max(np.abs(levels)) * 1e-6) * 100,
        "swap_residual": float(np.sqrt(np.mean(np.square(residual)))) / (rate * MEAN_SIZE * 1e-6) * 1e9,
        "swap_resolution": resolution(*error[:4]) * 1e9,
        "swap_edges": len(records),
    }


def short_figures(records):
    """Loss at the short stimulus's single integrand size and its direction difference, in ns.

    Each edge's change is fitted as -slope * (loss + direction * turn / 2) + share * D + curve * D^3
    + charge + step * turn / 2 + (phase + tilt * D) * next * (1 + turn) / 2, with turn = +1 for a
    rising chop and next the held run's slope at the end of the clock that the swap starts. With one
    size the sign and growth terms fall into the charge. The short stimulus's states reach +-3.1 uA,
    beyond the full stimulus's -2.4 to +1.8 uA, where the share is no longer straight, hence the cubic
    term. The step takes what follows the chop phase and not the slope, such as a residue of the
    per-phase nulls. The phase terms take a gain that differs between the chop phases, and its own tilt
    with the state, which a mismatch sample's cell sets give each phase: after a rising chop the swap
    run integrates in the phase that the held run never uses.
    """
    if len(records) < SHORT_EDGES:
        raise SwapError(f"only {len(records)} usable swaps, {SHORT_EDGES} are needed")
    _, _, integrand, direction, state, slope, _, change, following = (np.array(column, dtype=float)
                                                                      for column in zip(*records))
    for name, mask in (("rising", direction > 0), ("falling", direction < 0)):
        for sign, label in ((1, "positive"), (-1, "negative")):
            if np.sum(mask & (np.sign(integrand) == sign)) < SHORT_CELL:
                raise SwapError(f"fewer than {SHORT_CELL} swaps with a {name} chop after a {label} integrand")

    half_direction = direction / 2
    design = np.column_stack([-slope, -slope * half_direction, state, np.ones_like(slope), half_direction,
                              following * (1 + direction) / 2, (state / FULL_SCALE) ** 3 * FULL_SCALE,
                              following * state / FULL_SCALE * (1 + direction) / 2])
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise SwapError("the swaps do not separate the loss, its direction, the state share, the phase gain, "
                        "its tilt and the charges")
    fit, *_ = np.linalg.lstsq(design, change, rcond=None)
    residual = change - design @ fit
    degrees = len(change) - design.shape[1]
    covariance = np.linalg.inv(design.T @ design) * np.sum(np.square(residual)) / degrees
    error = np.sqrt(np.diag(covariance))
    rate = np.mean(np.abs(slope) / np.abs(integrand))
    period = np.median(np.diff([record[0] for record in records]))
    return {
        "swap_loss": fit[0] * 1e9,
        "swap_loss_direction": fit[1] * 1e9,
        "swap_state": fit[2] * 100,
        "swap_phase_gain": fit[5] / period * 100,
        "swap_phase_tilt": fit[7] / period * 100 * SPAN / FULL_SCALE,
        "swap_residual": float(np.sqrt(np.mean(np.square(residual)))) / (rate * MEAN_SIZE * 1e-6) * 1e9,
        "swap_resolution": max(error[0], error[1]) * 1e9,
        "swap_edges": len(records),
    }


def is_short(swap, held):
    """True for the deck's short stimulus. Both runs must carry the same mode."""
    modes = [float(np.median(vector(run, "v(short)"))) > 0.5 for run in (swap, held)]
    if modes[0] != modes[1]:
        raise SwapError("the swap and held runs used different stimuli")
    return modes[0]


def resolution(loss, growth, direction, sign):
    """Largest standard error of the four loss figures (s), the growth's (s/uA) taken across the
    30 uA between the smallest and largest integrands."""
    return max(loss, growth * SIZE_RANGE, direction, sign)


def write_table(records, path):
    with open(path, "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["time_us", "sensor_ua", "integrand_ua", "direction", "state_ua", "slope_ua_per_us",
                        "apart_na", "change_na"])
        for time, sensor, integrand, direction, state, slope, apart, change, _ in records:
            table.writerow([f"{time * 1e6:.4f}", f"{sensor * 1e6:.3f}", f"{integrand * 1e6:.3f}", direction,
                            f"{state * 1e6:.4f}", f"{slope:.6f}", f"{apart * 1e9:.4f}", f"{change * 1e9:.4f}"])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise SystemExit("SIGNOFF_VDD is not set to a number") from None
    try:
        swap, held = rawfile.read(folder / "swap.raw"), rawfile.read(folder / "held.raw")
        if is_short(swap, held):
            records = edges(swap, held, vdd, first=0)
            values = short_figures(records)
        else:
            records = edges(swap, held, vdd)
            values = figures(records)
    except (OSError, ValueError, np.linalg.LinAlgError) as error:
        raise SystemExit(f"chop_swap: {error}") from None
    write_table(records, folder / "swap_edges.csv")
    for name, value in values.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    sys.exit(main())
