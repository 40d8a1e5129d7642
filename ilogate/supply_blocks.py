"""The supply current of each block: the supply bench's transient with a sense source in each block's supply pins.

Run by signoff as a command bench (signoff/checks/ilogate_supply_blocks.toml, `make supply-blocks`),
from the project's root:

    python3 -m ilogate.supply_blocks benches/supply_blocks.sp

It copies the two upper levels (cells/ilogate.spice, cells/ilogate_core.spice) into $SIGNOFF_DIR with
every block instance's avdd and dvdd nodes taken through a 0 V source of its own (vsa_INSTANCE,
vsd_INSTANCE, in the instance's parent), copies the shared stimulus with its includes of those two
levels swapped for the copy, and runs the deck on it (ilogate.spicerun). The deck's meas lines name
each sense source; this command checks that they name every one that the rewrite made, and that the
blocks' currents add up to the supply sources' (to 0.1% or 1 uA). Anything else is a failure.
"""

import re
import sys
from pathlib import Path

from ilogate import spicerun

ROOT = Path(__file__).resolve().parents[1]
LEVELS = {"ilogate": ROOT / "cells" / "ilogate.spice", "ilogate_core": ROOT / "cells" / "ilogate_core.spice"}
SUPPLIES = {"avdd": "vsa", "dvdd": "vsd"}
# The figures that hold the blocks' currents, by supply; each must be printed.
BLOCK_FIGURES = {
    "avdd": ["avdd_bias_ma", "avdd_preamp_ma", "avdd_integrator_a_ma", "avdd_integrator_b_ma", "avdd_mux_ma",
             "avdd_comparator_ma", "avdd_levelups_ma"],
    "dvdd": ["dvdd_comparator_ma", "dvdd_levelups_ma", "dvdd_seq_ma"],
}
TOTALS = {"avdd": "iavdd_ma", "dvdd": "idvdd_ma"}


def instrument(text):
    """(text, [sense source names]) of a level's netlist with each x-instance's supply nodes sensed.

    An instance node named avdd (dvdd) becomes avdd_INSTANCE, fed from avdd by vsa_INSTANCE 0 V; the
    source is written inside the subcircuit, right after the instance. An instance of one of the
    levels (ilogate's xcore) is left as it is: its blocks are sensed inside it. Continuation lines
    are joined.
    """
    lines, senses = [], []
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    for line in joined:
        words = line.split(";")[0].split()
        if words and words[0].lower().startswith("x") and len(words) > 2:
            instance, nodes, cell = words[0], words[1:-1], words[-1]
            if cell.lower() in LEVELS:
                # A level inside a level (ilogate's xcore): its blocks are sensed in it.
                lines.append(line)
                continue
            added = []
            for supply, prefix in SUPPLIES.items():
                if supply in nodes:
                    nodes = [f"{supply}_{instance}" if n == supply else n for n in nodes]
                    source = f"{prefix}_{instance}"
                    added.append(f"{source} {supply} {supply}_{instance} 0 ; supply sense (ilogate.supply_blocks)")
                    senses.append(source)
            lines.append(" ".join([instance, *nodes, cell]))
            lines.extend(added)
        else:
            lines.append(line)
    return "\n".join(lines) + "\n", senses


def prepare(body_path, folder):
    """Writes the instrumented levels and stimulus into folder; returns (the deck to run, sense sources by level)."""
    folder = Path(folder)
    body_path = Path(body_path).resolve()
    senses, parts = {}, []
    for level, path in LEVELS.items():
        text, found = instrument(path.read_text())
        senses[level] = found
        parts.append(f"* {path.name}, each block's supply pins through a 0 V sense source (ilogate.supply_blocks)\n{text}")
    (folder / "levels_sensed.spice").write_text("\n".join(parts))
    stimulus = body_path.parent / "stimulus.inc"
    out, swapped = [], 0
    for line in stimulus.read_text().splitlines():
        match = re.match(r"(?i)^\.include\s+(\S+)", line)
        if match:
            target = (stimulus.parent / match[1].strip("\"'")).resolve()
            if target in LEVELS.values():
                swapped += 1
                if swapped == 1:
                    out.append(f'.include "{(folder / "levels_sensed.spice").resolve()}"')
                continue
            line = f'.include "{target}"'
        out.append(line)
    if swapped != len(LEVELS):
        raise spicerun.BenchError(f"{stimulus} includes {swapped} of the {len(LEVELS)} levels to instrument")
    (folder / "stimulus_sensed.inc").write_text("\n".join(out) + "\n")
    body = body_path.read_text()
    if not re.search(r"(?im)^\.include\s+stimulus\.inc\s*$", body):
        raise spicerun.BenchError(f"{body_path} does not include stimulus.inc")
    body = re.sub(r"(?im)^\.include\s+stimulus\.inc\s*$", f'.include "{(folder / "stimulus_sensed.inc").resolve()}"', body)
    deck = folder / "supply_blocks_body.sp"
    deck.write_text(body)
    return deck, senses


def check(body_text, senses, values):
    """Raises BenchError unless the deck measures every sense source and the blocks add up to the supplies."""
    paths = {"ilogate": "v.xdut.", "ilogate_core": "v.xdut.xcore."}
    for level, sources in senses.items():
        for source in sources:
            if f"i({paths[level]}{source})" not in body_text:
                raise spicerun.BenchError(f"the deck does not measure {paths[level]}{source}")
    for supply, names in BLOCK_FIGURES.items():
        missing = [n for n in names + [TOTALS[supply]] if n not in values]
        if missing:
            raise spicerun.BenchError(f"the deck printed no {', '.join(missing)}")
        blocks, total = sum(values[n] for n in names), values[TOTALS[supply]]
        if abs(blocks - total) > max(1e-3 * abs(total), 1e-3):
            raise spicerun.BenchError(f"the blocks draw {blocks:.5g} mA from {supply}, its source {total:.5g} mA")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m ilogate.supply_blocks BODY.sp", file=sys.stderr)
        return 2
    try:
        folder, header, netlist = spicerun.environment()
        deck, senses = prepare(argv[0], folder)
        log = spicerun.run(deck, folder, header, netlist, "supply_blocks")
        values = spicerun.figures(log)
        check(Path(argv[0]).read_text(), senses, values)
    except (spicerun.BenchError, OSError) as error:
        print(f"supply_blocks bench failed: {error}", file=sys.stderr)
        return 1
    for supply, names in BLOCK_FIGURES.items():
        for name in [TOTALS[supply]] + names:
            print(f"{name} = {values[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
