"""Loop gain of the geometric-mean cell's first buffered diode, opened at its follower's gate.

Run by signoff as a command bench. The opened copy is made from the cell netlist of the run, so it always matches the cell.
"""

import math
import re
from pathlib import Path

from .command import deck_from_template, run_ngspice, signoff_files

TEMPLATE = Path("benches/buffered_diode_loop.sp")
CELL = "geometric_mean"
OPEN_CELL = "geometric_mean_open"
OPEN_GATE = "fg1"
FIGURES = ("phase_margin", "phase_margin_4u", "phase_margin_16u", "ugf_4u", "ugf_16u", "loop_gain_db", "copy_error_pct")
NUMBER = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class OpenLoopError(Exception):
    pass


def logical_lines(text):
    """Netlist lines with continuations joined and inline comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def cell_body(text, name=CELL):
    """The .subckt line and the instance lines of one cell."""
    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines) if re.match(rf"(?i)^\.subckt\s+{name}\s", line + " ")]
    if len(starts) != 1:
        raise OpenLoopError(f"found {len(starts)} definitions of {name}")
    for end in range(starts[0] + 1, len(lines)):
        if re.match(r"(?i)^\.ends\b", lines[end]):
            return lines[starts[0]:end]
    raise OpenLoopError(f"{name} has no .ends")


def nodes(line):
    """Instance name, nodes and the rest of a subcircuit instance line."""
    words = line.split()
    for index, word in enumerate(words[1:], 1):
        if "=" in word:
            return words[0], words[1:index - 1], words[index - 1:]
    return words[0], words[1:-1], words[-1:]


def transistors(body):
    found = []
    for line in body[1:]:
        if line[:1] in "xX":
            name, pins, rest = nodes(line)
            if len(pins) == 4 and "fet" in rest[0]:
                found.append((name, pins))
    return found


def follower(body):
    """Name of the one device whose gate is on the i1 pin and whose source drives the diode's gate."""
    ports = body[0].split()[2:]
    pin = ports[2]
    devices = transistors(body)
    diode_gates = {pins[1] for _, pins in devices if pins[0] == pin and pins[1] != pin}
    matches = [name for name, pins in devices if pins[1] == pin and pins[2] in diode_gates]
    if len(matches) != 1:
        raise OpenLoopError(f"found {len(matches)} followers with their gate on {pin}, expected one")
    return matches[0]


def open_cell(text):
    """A copy of the cell named geometric_mean_open whose follower gate is the extra port fg1."""
    body = cell_body(text)
    name = follower(body)
    ports = body[0].split()[2:]
    lines = [f".subckt {OPEN_CELL} {' '.join(ports)} {OPEN_GATE}"]
    for line in body[1:]:
        if line.split()[:1] == [name]:
            device, pins, rest = nodes(line)
            pins[1] = OPEN_GATE
            line = " ".join([device, *pins, *rest])
        if line.strip():
            lines.append(line)
    lines.append(f".ends {OPEN_CELL}")
    return "\n".join(lines) + "\n"


def write_deck(folder, header, netlist):
    opened = folder / f"{OPEN_CELL}.sp"
    opened.write_text(open_cell(Path(netlist).read_text()))
    return deck_from_template(TEMPLATE, folder / "buffered_diode_loop_run.sp", [header, netlist, opened])


def read_figures(output):
    """The figures printed as name = number; phase_margin must be among them."""
    figures = {}
    for line in output.splitlines():
        match = NUMBER.match(line.strip())
        if match and match.group(1) in FIGURES:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise OpenLoopError(f"unreadable {match.group(1)}: {match.group(2)}") from None
    if "phase_margin" not in figures or not math.isfinite(figures["phase_margin"]):
        raise OpenLoopError("the run printed no phase_margin")
    return figures


def main():
    folder, header, netlist = signoff_files("openloop")
    try:
        deck = write_deck(folder, header, netlist)
    except OpenLoopError as error:
        raise SystemExit(f"openloop: {error}") from None
    output = run_ngspice(deck, "openloop")
    try:
        figures = read_figures(output)
    except OpenLoopError as error:
        raise SystemExit(f"openloop: {error}") from None
    for name in FIGURES:
        if name in figures:
            print(f"{name} = {figures[name]:.4g}")


if __name__ == "__main__":
    main()
