"""Clocks that the modulator takes to return to the right density after an overload or an interruption.

Run in the recovery bench's run folder: python3 -m kamberloop.recovery [raw file]

A clock k after the event counts as recovered when, from k to the end of the run, every 32-clock
window of the bitstream lies within 3/32 of (1 + iin/20 uA)/2, no run of equal bits is longer than
twice the ideal spacing of the rarer bit (at least 8 clocks), and both integrators' common modes
sqrt(u+ u-) stay at 1 uA or more. Near full scale a stuck stream and a right one differ by less than
the tolerance, so the run length and the common mode are what tell them apart there.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import density, rawfile
from .measure import supply_voltage

WINDOW = 32
TOLERANCE = 3 / 32
SHORTEST_RUN_LIMIT = 8
COMMON_MODE_FLOOR = 1e-6
HOLD = 64
STATES = ("u1p", "u1n", "u2p", "u2n")


def longest_run_allowed(ideal):
    rarer = min(ideal, 1 - ideal)
    if rarer <= 0:
        raise ValueError(f"a density of {ideal} has no rarer bit, so recovery can't be judged")
    return max(SHORTEST_RUN_LIMIT, int(np.ceil(2 / rarer)))


def recovery_clock(stream, ideal, common_modes, window=WINDOW, tolerance=TOLERANCE, hold=HOLD):
    """First index k of the stream from which every check holds to the end, or None.

    common_modes holds one sequence an integrator, sampled with the bits. The checks must hold for at
    least hold bits after k, and for longer than the longest run allowed, so that a stream stuck for
    its last clocks can't pass.
    """
    stream = np.asarray(stream, dtype=int)
    count = len(stream)
    limit = longest_run_allowed(ideal)
    hold = max(hold, limit + 1)
    if count < hold:
        raise ValueError(f"{count} bits after the event, at least {hold} needed")
    if not np.all((stream == 0) | (stream == 1)):
        raise ValueError("the stream holds values other than 0 and 1")
    after = 0

    # windows off the ideal density
    sums = np.convolve(stream, np.ones(window, dtype=int), mode="valid")
    off = np.nonzero(np.abs(sums / window - ideal) > tolerance + 1e-12)[0]
    if len(off):
        after = max(after, off[-1] + 1)

    # runs of equal bits too long; a run ending at index last is still too long from last - limit on
    changes = np.nonzero(np.diff(stream))[0]
    starts = np.concatenate(([0], changes + 1))
    ends = np.concatenate((changes, [count - 1]))
    for start, last in zip(starts, ends):
        if last - start + 1 > limit:
            after = max(after, last - limit + 1)

    # a collapsed half
    for common in common_modes:
        common = np.asarray(common, dtype=float)
        if len(common) != count:
            raise ValueError("one common-mode value for each bit is needed")
        low = np.nonzero(common < COMMON_MODE_FLOOR)[0]
        if len(low):
            after = max(after, low[-1] + 1)

    if count - after < hold:
        return None
    return int(after)


def read_times(run, vdd):
    """Times at which the bits are read: each falling clock edge after the first rising one."""
    time = run["time"]
    falling = density.edges(time, run["v(clk)"], vdd / 2, rising=False)
    rising = density.edges(time, run["v(clk)"], vdd / 2, rising=True)
    if len(rising) == 0:
        raise rawfile.RawFileError("the clock never rises")
    return falling[falling > rising[0]]


def measure(path, vdd):
    run = rawfile.read(path)
    for name in ["time", "v(clk)", "v(bs)", "v(event)", "v(target)"] + [f"i(v{state})" for state in STATES]:
        if name not in run:
            raise rawfile.RawFileError(f"{path}: the raw file has no vector {name}")
    time = run["time"]
    event = float(run["v(event)"][0])
    target = float(run["v(target)"][0])
    ideal = density.ideal_density(target)

    reads = read_times(run, vdd)
    stream = (np.interp(reads, time, run["v(bs)"]) > vdd / 2).astype(int)
    first = int(np.searchsorted(reads, event))
    states = {state: np.interp(reads, time, run[f"i(v{state})"]) for state in STATES}
    commons = [np.sqrt(np.clip(states[f"{stage}p"] * states[f"{stage}n"], 0.0, None))[first:]
               for stage in ("u1", "u2")]
    clock = recovery_clock(stream[first:], ideal, commons)

    lines = [
        f"event_clock = {first}",
        f"clocks_after = {len(stream) - first}",
        f"density_target = {ideal:.4f}",
        f"density_end = {stream[-WINDOW:].mean():.4f}",
        f"recovered = {0 if clock is None else 1}",
    ]
    if clock is not None:
        lines.append(f"recovery_clocks = {clock}")
    peaks = {state: run[f"i(v{state})"].max() * 1e6 for state in STATES}
    lines.append(f"u1_max = {max(peaks['u1p'], peaks['u1n']):.3f}")
    lines.append(f"u2_max = {max(peaks['u2p'], peaks['u2n']):.3f}")
    lines.append(f"state_max = {max(peaks.values()):.3f}")
    lines.append(f"common_mode_1_end = {commons[0][-1] * 1e6:.3f}")
    lines.append(f"common_mode_2_end = {commons[1][-1] * 1e6:.3f}")
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", ".")) / "recovery.raw"
    try:
        lines = measure(path, supply_voltage())
    except (OSError, ValueError) as error:
        raise SystemExit(f"recovery: {error}") from None
    print("\n".join(lines))


if __name__ == "__main__":
    main()
