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

from .command import run_ngspice, signoff_files, template_head

TEMPLATE = Path("benches/dc_conversion.sp")
INPUTS = (("m15", "-15u"), ("0", "0"), ("p10", "10u"))
LEAST_CURRENT = 100e-9

# switches, logic and the comparator's decided stages
BY_DESIGN = re.compile(
    r"\.x\d+\.msky130"               # inside a kit standard cell
    r"|\.xt[ab]\d\.xm[np]\."          # integrator chop transmission gates
    r"|\.xin\.xm(s[a-z]?\d|sd[np]|i\d|t)"  # input stage switches, diode-line short, chop inverter, swap timing
    r"|\.xint\d\.x[ab]\.xmc[35][ab]\." # clamp limit sources, in triode below the limit
    r"|\.xdac\d\.xm(p[45]|n[56])\."   # dac steering switches
    r"|\.xcmp\.xm(a|o|f)\d"           # comparator amplifier, output and feedback followers
)
PINS = re.compile(r"(?m)^\s*\d+\s*:\s*(m\.\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s")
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


def strings(listing, names):
    """Devices to judge, as (name, units from source to drain). Transistors in series with one gate,
    whose joining node reaches no other transistor, act as one long device, so a string is judged on
    its summed VDS against the VDSAT of its drain-end unit."""
    pins = {name: (drain, gate, source) for name, drain, gate, source in PINS.findall(listing)}
    missing = [name for name in names if name not in pins]
    if missing:
        raise HeadroomError(f"the listing gives no pins of {missing[0]}")
    touches = {}
    for drain, _, source in pins.values():
        for node in (drain, source):
            touches[node] = touches.get(node, 0) + 1
    above = {}
    for lower in names:
        for upper in names:
            if upper != lower and pins[upper][1] == pins[lower][1] and pins[upper][2] == pins[lower][0] \
                    and touches[pins[lower][0]] == 2 and device_kind(upper) == device_kind(lower):
                above[lower] = upper
    below = set(above.values())
    result = []
    for name in names:
        if name in below:
            continue
        units = [name]
        while units[-1] in above:
            units.append(above[units[-1]])
        result.append((name, units))
    return result


def device_kind(name):
    return name.rsplit(".", 1)[-1]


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
        for name, units in names:
            try:
                points = [[values[(unit, kind)] for kind in ("vds", "vdsat", "id")] for unit in units]
            except KeyError:
                raise HeadroomError(f"no operating point of {name} at input {label}") from None
            if abs(points[-1][2]) < LEAST_CURRENT:
                continue
            margin = sum(abs(vds) for vds, _, _ in points) - abs(points[-1][1])
            if least is None or margin < least[0]:
                least = (margin, name)
        if least is None:
            raise HeadroomError(f"no transistor carries current at input {label}")
        results.append((label, *least))
    return results


def main():
    folder, header, netlist = signoff_files("headroom")
    base = folder / "headroom_list.sp"
    text = template_head(TEMPLATE, base, [header, netlist], "headroom")
    base.write_text(text + "\n.control\noption num_threads=1\nop\nlisting e\n.endc\n.end\n")
    try:
        listing = run_ngspice(base, "headroom")
        names = strings(listing, devices(listing))
        deck = folder / "headroom_run.sp"
        deck.write_text(text + "\n" + control([unit for _, units in names for unit in units]))
        results = margins(run_ngspice(deck, "headroom"), names)
    except HeadroomError as error:
        raise SystemExit(f"headroom: {error}") from None
    for label, margin, name in results:
        print(f"headroom_{label} = {margin * 1e3:.1f}")
        print(f"headroom: least margin at {label} on {name}", file=sys.stderr)
    print(f"headroom = {min(margin for _, margin, _ in results) * 1e3:.1f}")


if __name__ == "__main__":
    main()
