"""Bitstream density of a transistor-level modulator run.

The bench writes v(clk) and v(bs) to a raw file. Each bit is read at the falling clock edge that
follows a rising one, half a period after the flip-flop was clocked, so bs is settled.
"""

import numpy as np

from . import rawfile


def edges(time, signal, threshold, rising=True):
    """Times at which the signal crosses the threshold in the given direction, interpolated."""
    above = signal > threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def bits(run, vdd, clock="v(clk)", stream="v(bs)"):
    """The bits of a run, one a clock, read at each falling clock edge."""
    for name in (clock, stream, "time"):
        if name not in run:
            raise rawfile.RawFileError(f"the raw file has no vector {name}")
    time = run["time"]
    falling = edges(time, run[clock], vdd / 2, rising=False)
    rising = edges(time, run[clock], vdd / 2, rising=True)
    if len(rising) == 0:
        raise rawfile.RawFileError("the clock never rises")
    falling = falling[falling > rising[0]]
    return (np.interp(falling, time, run[stream]) > vdd / 2).astype(int)


def density(stream, settle=20, count=200):
    """Share of ones in count bits after the first settle bits."""
    stream = np.asarray(stream)
    if len(stream) < settle + count:
        raise ValueError(f"{len(stream)} bits, {settle + count} needed")
    return float(stream[settle:settle + count].mean())


def ideal_density(iin, full_scale=20e-6):
    """Density that an exact modulator gives for a DC input current."""
    return (1 + iin / full_scale) / 2


def worst_error(measured, inputs, full_scale=20e-6):
    """The density error of largest magnitude, with its sign, over pairs of (density, input current)."""
    errors = [value - ideal_density(current, full_scale) for value, current in zip(measured, inputs)]
    if not errors or len(errors) != len(inputs):
        raise ValueError("one density for each input is needed")
    return max(errors, key=abs)
