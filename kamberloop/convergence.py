"""Clock-by-clock agreement of two runs of one deck at two tolerances.

python3 -m kamberloop.convergence COARSE.raw FINE.raw

Both runs are read at each falling clock edge: the bits up to the first one that differs, and the
first integrator's differential state v1p - v1n at each of those clocks.
"""

import sys

import numpy as np

from . import density, rawfile

STATE = ("v(xmod.v1p)", "v(xmod.v1n)")


def sampled(run, vdd):
    """Bits and v1p - v1n at each falling clock edge after the first rising one."""
    for name in STATE:
        if name not in run:
            raise rawfile.RawFileError(f"the raw file has no vector {name}")
    time = run["time"]
    falling = density.edges(time, run["v(clk)"], vdd / 2, rising=False)
    rising = density.edges(time, run["v(clk)"], vdd / 2, rising=True)
    falling = falling[falling > rising[0]]
    state = np.interp(falling, time, run[STATE[0]] - run[STATE[1]])
    return density.bits(run, vdd), state


def compare(coarse, fine, vdd):
    """The number of clocks whose bits agree and the largest state difference over them, in mV."""
    bits_a, state_a = sampled(coarse, vdd)
    bits_b, state_b = sampled(fine, vdd)
    count = min(len(bits_a), len(bits_b))
    if count == 0:
        raise ValueError("the runs share no clock")
    differ = np.nonzero(bits_a[:count] != bits_b[:count])[0]
    agree = int(differ[0]) if len(differ) else count
    if agree == 0:
        raise ValueError("the first bits already differ")
    error = np.abs(state_a[:agree] - state_b[:agree]) * 1e3
    return {"clocks": count, "agreeing_clocks": agree, "state_error_max_mv": float(error.max()),
            "state_error_rms_mv": float(np.sqrt(np.mean(error ** 2)))}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m kamberloop.convergence COARSE.raw FINE.raw [vdd 1.8]")
    try:
        result = compare(rawfile.read(argv[0]), rawfile.read(argv[1]), 1.8)
    except (OSError, ValueError) as error:
        raise SystemExit(f"convergence: {error}") from None
    for name, value in result.items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    main()
