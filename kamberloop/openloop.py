"""Loop gains of the cells' local feedback loops, each opened in a copy of the cell made from the run's netlist.

Run by signoff as command benches: no argument for the geometric-mean cell's first buffered diode,
"comparator" for the comparator's inverter feedback.
"""

import math
import re
import sys
from pathlib import Path

from .command import deck_from_template, run_ngspice, signoff_files

TEMPLATE = Path("benches/buffered_diode_loop.sp")
CELL = "geometric_mean"
OPEN_CELL = "geometric_mean_open"
OPEN_GATE = "fg1"
FIGURES = ("phase_margin", "phase_margin_4u", "phase_margin_16u", "ugf_4u", "ugf_16u", "loop_gain_db", "copy_error_pct")

COMPARATOR_TEMPLATE = Path("benches/comparator_loop.sp")
COMPARATOR = "comparator"
COMPARATOR_OPEN = "comparator_open"
COMPARATOR_GATE = "fg"
COMPARATOR_CASES = ("phase_margin_pos", "phase_margin_neg")
COMPARATOR_FIGURES = (*COMPARATOR_CASES, "ugf_pos", "ugf_neg", "loop_gain_pos_db", "loop_gain_neg_db")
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


def opened_copy(body, name, ports, gated, gate):
    """The cell's body as a subcircuit called name with the given ports, every device in gated having
    its gate moved to the node gate."""
    lines = [f".subckt {name} {' '.join(ports)}"]
    for line in body[1:]:
        if line.split()[:1] and line.split()[0] in gated:
            device, pins, rest = nodes(line)
            pins[1] = gate
            line = " ".join([device, *pins, *rest])
        if line.strip():
            lines.append(line)
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def open_cell(text):
    """A copy of the cell named geometric_mean_open whose follower gate is the extra port fg1."""
    body = cell_body(text)
    ports = body[0].split()[2:]
    return opened_copy(body, OPEN_CELL, [*ports, OPEN_GATE], {follower(body)}, OPEN_GATE)


def comparator_followers(body):
    """The two followers of the comparator's feedback (drain on a supply, the same gate and source),
    the amplifier output on their gates, and the sense node on their sources, which must be the gate
    of a device that drives that output."""
    supplies = set(body[0].split()[2:4])
    devices = transistors(body)
    pairs = {}
    for name, pins in devices:
        if pins[0] in supplies and pins[2] not in supplies and pins[1] not in supplies:
            pairs.setdefault((pins[1], pins[2]), []).append(name)
    found = [(gate, source, names) for (gate, source), names in pairs.items() if len(names) == 2]
    if len(found) != 1:
        raise OpenLoopError(f"found {len(found)} follower pairs in {COMPARATOR}, expected one")
    gate, source, names = found[0]
    if not any(pins[0] == gate and pins[1] == source for _, pins in devices):
        raise OpenLoopError(f"no amplifier drives {gate} from {source}, so the followers close no loop")
    return names, gate, source


def open_comparator(text):
    """A copy of the comparator named comparator_open, with the amplifier output as an extra port and
    the followers' gates on a second one, fg."""
    body = cell_body(text, COMPARATOR)
    names, gate, _ = comparator_followers(body)
    if gate == COMPARATOR_GATE or COMPARATOR_GATE in body[0].split():
        raise OpenLoopError(f"{COMPARATOR} already uses the name {COMPARATOR_GATE}")
    ports = body[0].split()[2:]
    if gate in ports:
        raise OpenLoopError(f"the amplifier output {gate} is already a port of {COMPARATOR}")
    return opened_copy(body, COMPARATOR_OPEN, [*ports, gate, COMPARATOR_GATE], set(names), COMPARATOR_GATE)


def write_deck(folder, header, netlist, comparator=False):
    """The loop's deck from its template, with a copy of the cell opened at the follower gates."""
    if comparator:
        name, opener, template, deck = COMPARATOR_OPEN, open_comparator, COMPARATOR_TEMPLATE, "comparator_loop_run.sp"
    else:
        name, opener, template, deck = OPEN_CELL, open_cell, TEMPLATE, "buffered_diode_loop_run.sp"
    opened = folder / f"{name}.sp"
    opened.write_text(opener(Path(netlist).read_text()))
    return deck_from_template(template, folder / deck, [header, netlist, opened])


def read_figures(output, names=FIGURES, required=("phase_margin",)):
    """The figures printed as name = number; every required one must be among them."""
    figures = {}
    for line in output.splitlines():
        match = NUMBER.match(line.strip())
        if match and match.group(1) in names:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise OpenLoopError(f"unreadable {match.group(1)}: {match.group(2)}") from None
    for name in required:
        if name not in figures or not math.isfinite(figures[name]):
            raise OpenLoopError(f"the run printed no {name}")
    return figures


def comparator_margin(figures):
    """The worse of the two followers' phase margins."""
    return min(figures[name] for name in COMPARATOR_CASES)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv not in ([], [COMPARATOR]):
        raise SystemExit(f"openloop: unknown loop {' '.join(argv)}; give none or {COMPARATOR}")
    comparator = argv == [COMPARATOR]
    bench = "comparator_loop" if comparator else "openloop"
    folder, header, netlist = signoff_files(bench)
    try:
        deck = write_deck(folder, header, netlist, comparator)
    except OpenLoopError as error:
        raise SystemExit(f"{bench}: {error}") from None
    output = run_ngspice(deck, bench)
    try:
        if comparator:
            figures = read_figures(output, COMPARATOR_FIGURES, COMPARATOR_CASES)
            figures = {"phase_margin": comparator_margin(figures), **figures}
        else:
            figures = read_figures(output)
    except OpenLoopError as error:
        raise SystemExit(f"{bench}: {error}") from None
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
