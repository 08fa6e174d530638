"""DC conversion at -15, 0 and +10 uA, one ngspice job for each input, run side by side.

Run by signoff as a command bench on the circuit of the dc_conversion deck, less its control block.
"""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import measure
from .command import run_ngspice, signoff_files, template_head

TEMPLATE = Path("benches/dc_conversion.sp")
CURRENTS = {"m15": "-15u", "0": "0", "p10": "10u"}


def control(label):
    return "\n".join([
        ".control",
        "option num_threads=1",
        f"alterparam iin={CURRENTS[label]}",
        "reset",
        "save v(clk) v(bs)",
        "tran 20n 221u",
        f"write dc_{label}.raw",
        ".endc",
        ".end",
        "",
    ])


def main():
    folder, header, netlist = signoff_files("dc_conversion")
    text = template_head(TEMPLATE, folder / "dc_conversion_base.sp", [header, netlist], "dc_conversion")
    decks = []
    for label, _ in measure.CONVERSION_RUNS:
        deck = folder / f"dc_{label}.sp"
        deck.write_text(text + control(label))
        decks.append(deck)
    with ThreadPoolExecutor(len(decks)) as pool:
        list(pool.map(lambda deck: run_ngspice(deck, "dc_conversion"), decks))
    try:
        lines = measure.conversion(folder, measure.supply_voltage())
    except (OSError, ValueError) as error:
        raise SystemExit(f"dc_conversion: {error}") from None
    print("\n".join(lines))


if __name__ == "__main__":
    main()
