"""Whole-loop offset beside the static null of dc_offset, for one corner and sample.

Run by signoff as a command bench: python3 -m kamberloop.loopoffset
"""

import re
from pathlib import Path

import numpy as np

from . import density, measure, rawfile
from .command import deck_from_template, run_ngspice, signoff_files

NULL_DECK = Path("benches/dc_offset.sp")
LOOP_DECK = Path("benches/loop_offset.sp")
FULL_SCALE = 20e-6
SETTLE = 20
# x+ - x- = 0.15 e and tau1 = 1.8 us, so the first state moves by 0.15 T / tau1 of each clock's error
ERROR_PER_STATE = 1.8e-6 / 0.15 / 1e-6
NULL_NAMES = ("balance1", "balance2", "d1_null_mv", "offset")
INITIAL = re.compile(r"(?m)^\.ic .*$")


class LoopOffsetError(ValueError):
    pass


def printed(log, names):
    """The last value printed as 'name = number' for each name; a missing or garbled one fails."""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", log)
        if not found:
            raise LoopOffsetError(f"the null run printed no {name}")
        try:
            values[name] = float(found[-1])
        except ValueError:
            raise LoopOffsetError(f"the null run printed {name} = {found[-1]}") from None
    return values


def initial_states(null):
    """The .ic line that puts the loop's capacitors where the static null holds them."""
    half = null["d1_null_mv"] * 1e-3 / 2
    first, second = null["balance1"], null["balance2"]
    return (f".ic v(xmod.v1p)={first + half:.6f} v(xmod.v1n)={first - half:.6f} "
            f"v(xmod.v2p)={second:.6f} v(xmod.v2n)={second:.6f}")


def state_at_clocks(run, vdd, plus, minus):
    """u+ - u- of one integrator at each bit's reading time, from its two state probes."""
    for name in (plus, minus, "v(clk)", "time"):
        if name not in run:
            raise rawfile.RawFileError(f"the raw file has no vector {name}")
    time = run["time"]
    falling = density.edges(time, run["v(clk)"], vdd / 2, rising=False)
    return np.interp(falling, time, run[plus] - run[minus])


def loop_offset(bits, settle=SETTLE, full_scale=FULL_SCALE):
    """Input-referred offset from the density of a 0 uA run: the input the loop reads."""
    bits = np.asarray(bits)
    if len(bits) < settle + 100:
        raise LoopOffsetError(f"{len(bits)} bits, at least {settle + 100} needed")
    return full_scale * (2 * bits[settle:].mean() - 1)


def state_correction(first_state, start=SETTLE):
    """The mean error, in amperes at the input, that the first state's change from clock start to the
    end holds and the bits do not show: the first integrator integrates every clock's error, so the
    bits alone resolve the mean only to one bit in the record."""
    first_state = np.asarray(first_state)
    count = len(first_state) - start
    if start < 1 or count < 2:
        raise LoopOffsetError("too few clocks to read the first state's change")
    return ERROR_PER_STATE * (first_state[-1] - first_state[start - 1]) / count


def main():
    folder, header, netlist = signoff_files("loop_offset")
    null_deck = deck_from_template(NULL_DECK, folder / "null.sp", [header, netlist])
    null = printed(run_ngspice(null_deck, "loop_offset"), NULL_NAMES)

    loop_deck = deck_from_template(LOOP_DECK, folder / "loop.sp", [header, netlist])
    text = loop_deck.read_text()
    if not INITIAL.search(text):
        raise SystemExit(f"loop_offset: {LOOP_DECK} has no .ic line")
    loop_deck.write_text(INITIAL.sub(initial_states(null), text, count=1))
    run_ngspice(loop_deck, "loop_offset")

    try:
        vdd = measure.supply_voltage()
        run = rawfile.read(folder / "loop_offset.raw")
        bits = density.bits(run, vdd)
        first = state_at_clocks(run, vdd, "i(vu1p)", "i(vu1n)")
        second = state_at_clocks(run, vdd, "i(vu2p)", "i(vu2n)")
        offset = loop_offset(bits)
        correction = state_correction(first[:len(bits)])
    except (OSError, TypeError, ValueError) as error:
        raise SystemExit(f"loop_offset: {error}") from None
    print(f"null_offset = {null['offset']:.2f}")
    print(f"null_d1 = {null['d1_null_mv']:.3f}")
    print(f"clocks = {len(bits)}")
    print(f"loop_offset_bits = {offset * 1e9:.2f}")
    print(f"loop_offset = {(offset + correction) * 1e9:.2f}")
    print(f"loop_d1_mean = {first[SETTLE:].mean() * 1e6:.4f}")
    print(f"loop_d2_mean = {second[SETTLE:].mean() * 1e6:.4f}")


if __name__ == "__main__":
    main()
