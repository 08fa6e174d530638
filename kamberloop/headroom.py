"""Least VDS - VDSAT of the modulator's transistors at the dc conversion operating points.

Run by signoff as a command bench on the circuit of the dc_conversion deck, less its control block.
A first ngspice run lists the flattened devices, a second one prints
their operating points at -15, 0 and +10 uA. Devices that switch or rest in triode by design are left out.
Each point is the start of a short transient, because ngspice's op command ignores .ic and would let
the integrators run away from balance.
"""

import re
import sys
from pathlib import Path

from .command import deck_from_template, run_ngspice, signoff_files

TEMPLATE = Path("benches/dc_conversion.sp")
INPUTS = (("m15", "-15u"), ("0", "0"), ("p10", "10u"))
LEAST_CURRENT = 100e-9

# switches, logic and the comparator's decided stages
BY_DESIGN = re.compile(
    r"\.x\d+\.msky130"               # inside a kit standard cell
    r"|\.xt[ab]\d\.xm[np]\."          # integrator chop transmission gates
    r"|\.xin\.xm(s\d|i\d)"            # input stage chop switches and inverter
    r"|\.xdac\d\.xm(p[45]|n[56])\."   # dac steering switches
    r"|\.xcmp\.xm(a|o|f)\d"           # comparator amplifier, output and feedback followers
)
DEVICE = re.compile(r"(?m)^\s*\d+\s*:\s*(m\.\S+)\s")
VALUE = re.compile(r"(?m)^@(m\.\S+)\[(vds|vdsat|id)\]\s*=\s*(\S+)")


class HeadroomError(Exception):
    pass


def devices(listing):
    """Flattened transistor names from ngspice's expanded listing, less those left out by design."""
    names = sorted(set(DEVICE.findall(listing)))
    if not names:
        raise HeadroomError("the listing holds no transistor")
    return [name for name in names if not BY_DESIGN.search(name)]


def control(names):
    lines = [".control", "option num_threads=1"]
    for label, current in INPUTS:
        lines += [f"alterparam iin={current}", "reset", "tran 0.1n 1n", f"echo input {label}"]
        lines += [f"print @{name}[vds] @{name}[vdsat] @{name}[id]" for name in names]
    return "\n".join(lines + [".endc", ".end", ""])


def margins(output, names):
    """The least |VDS| - |VDSAT| for each input, with the device that sets it."""
    results = []
    blocks = re.split(r"(?m)^input (\S+)\s*$", output)[1:]
    if len(blocks) != 2 * len(INPUTS):
        raise HeadroomError(f"found {len(blocks) // 2} operating points, expected {len(INPUTS)}")
    for label, text in zip(blocks[::2], blocks[1::2]):
        values = {}
        for name, kind, number in VALUE.findall(text):
            try:
                values[(name, kind)] = float(number)
            except ValueError:
                raise HeadroomError(f"unreadable {kind} of {name}: {number}") from None
        least = None
        for name in names:
            try:
                vds, vdsat, current = (values[(name, kind)] for kind in ("vds", "vdsat", "id"))
            except KeyError:
                raise HeadroomError(f"no operating point of {name} at input {label}") from None
            if abs(current) < LEAST_CURRENT:
                continue
            margin = abs(vds) - abs(vdsat)
            if least is None or margin < least[0]:
                least = (margin, name)
        if least is None:
            raise HeadroomError(f"no transistor carries current at input {label}")
        results.append((label, *least))
    return results


def main():
    folder, header, netlist = signoff_files("headroom")
    base = deck_from_template(TEMPLATE, folder / "headroom_list.sp", [header, netlist])
    text = base.read_text()
    if ".control" not in text:
        raise SystemExit(f"headroom: {TEMPLATE} has no control block to replace")
    text = text[:text.index(".control")]
    base.write_text(text + "\n.control\noption num_threads=1\nop\nlisting e\n.endc\n.end\n")
    try:
        names = devices(run_ngspice(base, "headroom"))
        deck = folder / "headroom_run.sp"
        deck.write_text(text + "\n" + control(names))
        results = margins(run_ngspice(deck, "headroom"), names)
    except HeadroomError as error:
        raise SystemExit(f"headroom: {error}") from None
    for label, margin, name in results:
        print(f"headroom_{label} = {margin * 1e3:.1f}")
        print(f"headroom: least margin at {label} on {name}", file=sys.stderr)
    print(f"headroom = {min(margin for _, margin, _ in results) * 1e3:.1f}")


if __name__ == "__main__":
    main()
