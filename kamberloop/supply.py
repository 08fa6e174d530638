"""Supply current of the modulator, with the decimator's share from its routed power report.

Run by signoff as a command bench: it simulates benches/supply.sp on the corner's header and netlist.
"""

import re
import sys
from pathlib import Path

from .command import deck_from_template, run_ngspice, signoff_files

TEMPLATE = Path("benches/supply.sp")
POWER_REPORT = Path("build/decimator/power.rpt")


BLOCKS = ("bias", "input_stage", "dac", "integrator1", "integrator2", "d1_stage", "comparator", "kit_cells")


def modulator_current(log):
    found = re.findall(r"(?m)^modulator_current\s*=\s*(\S+)", log)
    if len(found) != 1:
        raise ValueError("the run printed no modulator_current")
    return float(found[0])


def block_currents(log):
    """Each block's own supply current, in uA, as the deck prints them."""
    currents = {}
    for block in BLOCKS:
        found = re.findall(rf"(?m)^current_{block}\s*=\s*(\S+)", log)
        if len(found) != 1:
            raise ValueError(f"the run printed no current for {block}")
        currents[block] = float(found[0])
    return currents


def main():
    folder, header, netlist = signoff_files("supply")
    deck = deck_from_template(TEMPLATE, folder / "supply_run.sp", [header, netlist])
    try:
        log = run_ngspice(deck, "supply")
        current = modulator_current(log)
        blocks = block_currents(log)
    except ValueError as error:
        raise SystemExit(f"supply: {error}") from None
    print(f"modulator_current = {current:.2f}")
    for block, value in blocks.items():
        print(f"{block}_current = {value:.2f}")
    # The row's figure adds the decimator's share, which waits for the decimator's routed power report.
    print(f"supply: no routed power report of the decimator ({POWER_REPORT}), so no total current", file=sys.stderr)


if __name__ == "__main__":
    main()
