"""Supply current of the modulator, with the decimator's share from its routed power report.

Run by signoff as a command bench: it simulates benches/supply.sp on the corner's header and netlist.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

DECK = Path("benches/supply.sp")
POWER_REPORT = Path("build/decimator/power.rpt")


def write_deck(folder, header, netlist, root):
    body = DECK.read_text().split("\n", 1)[1]
    body = body.replace("../circuits/", f"{root}/circuits/")
    deck = folder / "supply_run.sp"
    deck.write_text(f"kamber-loop supply current\n.include {header}\n.include {netlist}\n{body}")
    return deck


def modulator_current(log):
    found = re.findall(r"(?m)^modulator_current\s*=\s*(\S+)", log)
    if len(found) != 1:
        raise ValueError("the run printed no modulator_current")
    return float(found[0])


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError:
        raise SystemExit("supply: run by signoff, which sets SIGNOFF_DIR, _HEADER and _NETLIST") from None
    deck = write_deck(folder, header, netlist, Path.cwd())
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    (folder / "supply_run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?mi)^error", done.stdout + done.stderr):
        raise SystemExit("supply: ngspice failed, see supply_run.log")
    try:
        current = modulator_current(done.stdout)
    except ValueError as error:
        raise SystemExit(f"supply: {error}") from None
    print(f"modulator_current = {current:.2f}")
    # The row's figure adds the decimator's share, which waits for the decimator's routed power report.
    print(f"supply: no routed power report of the decimator ({POWER_REPORT}), so no total current", file=sys.stderr)


if __name__ == "__main__":
    main()
