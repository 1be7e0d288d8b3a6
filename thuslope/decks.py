"""Bench decks run through a corner's header and cells, as signoff runs them, for the command benches."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from thuslope import spice

ROOT = Path(__file__).resolve().parent.parent


class DeckError(Exception):
    pass


def signoff_environment(*names):
    """The values of the variables that signoff sets for a command bench, in order, or None after saying on stderr
    that one of them is missing or empty."""
    values = [os.environ.get(name, "") for name in names]
    if not all(values):
        print(f"Error: {', '.join(names[:-1])} and {names[-1]} must be set", file=sys.stderr)
        return None
    return values


INCLUDE = re.compile(r"^(\.include\s+)(\S+)\s*$", re.IGNORECASE)
COSIM_IMAGE = re.compile(r'sim_args=\["\$ROOT/([^"]+)"\]')


def deck_body(deck, destination):
    """The lines of a deck after its title, with includes resolved, $ROOT filled in and .end dropped.

    An include is found beside the deck or else from the project's root. An included deck (.sp) is inlined by the
    same rules, since ngspice reads it without them."""
    deck = Path(deck)
    lines = deck.read_text().splitlines()
    if not lines:
        raise DeckError(f"{deck} is empty")
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match and not match.group(2).startswith("/"):
            beside = (deck.parent / match.group(2)).resolve()
            found = beside if beside.exists() else (ROOT / match.group(2)).resolve()
            if found.suffix == ".sp":
                body += [f"* {found.name}"] + deck_body(found, destination)
                continue
            line = match.group(1) + str(found)
        if line.strip().lower() == ".end":
            continue
        match = COSIM_IMAGE.search(line)
        if match:
            link = Path(destination).parent / "cosim.vvp"
            link.unlink(missing_ok=True)
            link.symlink_to(ROOT / match.group(1))
            line = COSIM_IMAGE.sub('sim_args=["./cosim.vvp"]', line)
        body.append(line.replace("$ROOT", str(ROOT)))
    return body


def wrap_deck(deck, header, netlist, destination, extra=()):
    """A bench deck with the corner's header and cells in front, as signoff runs it.

    The header's parameters follow the body again, so that a deck's own default (.param vdd=1.8) gives way to the
    corner. Extra lines, such as a generated stimulus, go after the body. ngspice lowers the case of a d_cosim
    image's path, so the image is linked into the run folder under a lower-case name."""
    deck = Path(deck)
    if not deck.exists():
        raise DeckError(f"{deck} is missing")
    title = deck.read_text().split("\n", 1)[0]
    if not title.strip():
        raise DeckError(f"{deck} has no title line")
    header_lines = Path(header).read_text().splitlines()
    body = [f"* {title.lstrip('* ')}", f".include {header}", f".include {netlist}"]
    body += deck_body(deck, destination)
    body += list(extra)
    body += [line for line in header_lines if line.lower().startswith(".param")]
    body.append(".end")
    Path(destination).write_text("\n".join(body) + "\n")


FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


def run_deck(deck, folder, name, header, netlist, extra=()):
    """One ngspice run in its own folder; every 'name = number' line it prints."""
    run = Path(folder) / name
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n")
    wrap_deck(ROOT / deck, header, netlist, run / "run.sp", extra)
    with open(run / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT).returncode
    text = (run / "run.log").read_text(errors="replace")
    # ngspice goes on after an error in a .control block, so any error line fails the run
    if status != 0 or spice.has_error(text):
        raise DeckError(f"{deck} failed, see {run / 'run.log'}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            value = float(match.group(2))
            if not math.isfinite(value):
                raise DeckError(f"{deck} printed {line.strip()}")
            figures[match.group(1)] = value
    return run, figures
