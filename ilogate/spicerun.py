"""Runs a bench deck of the project under signoff's corner header and cells' netlist (command benches).

A command bench (the noise bench) runs its own ngspice deck: this module writes
$SIGNOFF_DIR/NAME_run.sp = the deck's title, `.include $SIGNOFF_HEADER`, `.include $SIGNOFF_NETLIST`,
the deck's circuit lines (its .include paths made absolute) and its .control block, runs ngspice on
it in $SIGNOFF_DIR and returns the log. Any ngspice error, a non-zero exit or a time-out is a
failure, never a skip; the deck's `name = number` lines are its figures.

The whole core has a DC operating point from scratch at every corner (doc/failures.md F11), so the
deck starts from `op` like any plain deck.
"""

import os
import re
import subprocess
from pathlib import Path

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal)\b|error:)|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open|failed!|DC solution failed", re.M)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


class BenchError(Exception):
    pass


def split_deck(body_path):
    """(title, circuit lines with absolute includes, control lines) of a bench deck."""
    body_path = Path(body_path).resolve()
    if not body_path.is_file():
        raise BenchError(f"no bench deck at {body_path}")
    lines = body_path.read_text().splitlines()
    title = lines[0] if lines and lines[0].startswith("*") else "* bench"
    circuit, control, inside = [], [], False
    for line in lines[1:]:
        low = line.strip().lower()
        if low == ".control":
            inside = True
            continue
        if low == ".endc":
            inside = False
            continue
        if low == ".end":
            continue
        if inside:
            control.append(line)
            continue
        match = re.match(r"(?i)^(\.include)\s+(\S+)", line)
        if match:
            target = (body_path.parent / match[2].strip("\"'")).resolve()
            line = f'{match[1]} "{target}"'
        circuit.append(line)
    if not control:
        raise BenchError(f"{body_path} has no .control block")
    return title, circuit, control


# ngspice's batch mode ends a deck whose analyses all sit in .control with this note; it is not a failure.
BATCH_NOTE = re.compile(r'^Error: incomplete or empty netlist\n\s*or no "\.plot", "\.print", or "\.fourier" lines in batch mode;\n'
                        r'no simulations run!\n?', re.M)


def run(body_path, folder, header, netlist, name, timeout=600):
    """Write and run the deck under the header and netlist; returns the ngspice log."""
    folder = Path(folder)
    title, circuit, control = split_deck(body_path)
    deck = folder / f"{name}_run.sp"
    deck.write_text("\n".join([title, f'.include "{header}"', f'.include "{netlist}"', *circuit,
                               ".control", *control, ".endc", ".end", ""]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, timeout=timeout)
    log = done.stdout
    (folder / f"{name}_run.log").write_text(log)
    if done.returncode != 0 or ERROR.search(BATCH_NOTE.sub("", log)):
        raise BenchError(f"ngspice failed on {deck.name} (exit {done.returncode}); see {folder / (name + '_run.log')}")
    return log


def figures(text):
    """{name: last value} of the 'name = number' lines of a log."""
    found = {}
    for key, value in FIGURE.findall(text):
        found[key.lower()] = float(value)
    return found


def environment():
    try:
        return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise BenchError(f"{missing} is not set (the bench runs under signoff)") from None
