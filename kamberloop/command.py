"""Shared steps of the command benches: the corner's files from signoff, a deck from a template, one ngspice run."""

import os
import re
import subprocess
from pathlib import Path


def signoff_files(bench):
    """The run folder, the corner's header and the cells' netlist that signoff hands to a command bench."""
    try:
        return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError:
        raise SystemExit(f"{bench}: run by signoff, which sets SIGNOFF_DIR, _HEADER and _NETLIST") from None


def deck_from_template(template, deck, includes):
    """Write deck: the template's title line, an .include for each file, then the template's body.

    The template's own includes of ../circuits/ are made absolute, since the deck runs in another folder.
    """
    title, body = Path(template).read_text().split("\n", 1)
    body = body.replace("../circuits/", f"{Path.cwd()}/circuits/")
    deck = Path(deck)
    deck.write_text("\n".join([title, *(f".include {name}" for name in includes), body]))
    return deck


def template_head(template, deck, includes, bench):
    """The deck written from the template as deck_from_template does, cut before its control block,
    for a command bench that writes control blocks of its own."""
    text = deck_from_template(template, deck, includes).read_text()
    if ".control" not in text:
        raise SystemExit(f"{bench}: {template} has no control block to replace")
    return text[:text.index(".control")]


def run_ngspice(deck, bench):
    """Run ngspice in the deck's folder, keep its log beside the deck, and return its standard output."""
    deck = Path(deck)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, capture_output=True, text=True,
                          env={**os.environ, "OMP_NUM_THREADS": "1"})
    log = done.stdout + done.stderr
    deck.with_suffix(".log").write_text(log)
    if done.returncode != 0 or re.search(r"(?mi)^\s*error", log):
        raise SystemExit(f"{bench}: ngspice failed, see {deck.with_suffix('.log')}")
    return done.stdout
