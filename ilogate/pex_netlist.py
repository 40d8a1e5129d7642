"""Prepares a drawn block's extracted netlist (signoff extract, Magic) for the channel's benches.

Two changes, both to device lines only; every net, capacitor and resistor is kept as extracted:

1. selft=0 on every npn13G2 line, as in the schematics: Magic writes only the size, and the kit's
   self-heating node then stops some operating points (doc/failures.md F13, F26).
2. Parallel MOS fingers in one device: Magic writes each finger of a multi-finger transistor as
   an instance of its own (376 in the integrator against 46 drawn devices), and each PSP instance
   brings its own internal nodes, which made every bench three to six times slower (F25). Fingers
   with the same model, gate, bulk, length and the same two diffusion nets (in either order) are
   written as one device with nf = their count, W the sum of their widths and AS, AD, PS, PD the
   sums of their own (each finger's drain and source sides put the same way round first); the
   kit's subcircuit passes them to PSP as it does for the schematic's ng. This is the reduction
   that LVS makes before it compares (parallel devices merge).

    python3 -m ilogate.pex_netlist EXTRACTED.spice OUT.spice --source "how EXTRACTED was made"

A line that it does not read (a continuation line, a MOS line without its W, L or four
diffusion values, a value without a number) is an error, never passed on unchanged.
"""

import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
NPN_MODELS = ("npn13g2",)
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
MOS_SUMMED = ("w", "ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def number(text):
    """A SPICE number with an optional scale suffix ('4.5u' -> 4.5e-06); anything else is an error."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match[1]) * SUFFIX.get(match[2] or "", 1.0)


def spice_value(value):
    return f"{value:.6g}"


def split_device(line):
    """(name, nodes, model, [(key, value text)]) of an X line: nodes up to the model name."""
    words = line.split()
    params = [word for word in words[1:] if "=" in word]
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 2 or any("=" not in word for word in words[1 + len(plain):]):
        raise NetlistError(f"cannot read the device line: {line!r}")
    pairs = []
    for word in params:
        key, _, value = word.partition("=")
        pairs.append((key.lower(), value))
    return words[0], plain[:-1], plain[-1], pairs


def add_selft(line, model, pairs):
    if any(key == "selft" for key, _ in pairs):
        return line
    return f"{line} selft=0"


def merge_key(nodes, model, pairs):
    values = dict(pairs)
    drain, gate, source, bulk = nodes
    extra = tuple(sorted((key, value) for key, value in pairs if key not in MOS_SUMMED + ("ng", "nf", "m")))
    if values.get("m", "1") not in ("1", "1.0"):
        raise NetlistError(f"a MOS line with m={values['m']} is not read")
    return (model.lower(), gate, bulk, tuple(sorted((drain, source))), extra)


def merge_mos(devices):
    """devices: [(name, nodes, model, pairs)] of one group -> one device line."""
    name, nodes, model, pairs = devices[0]
    low, high = sorted((nodes[0], nodes[2]))
    total = dict.fromkeys(MOS_SUMMED, 0.0)
    fingers = 0
    for _, dev_nodes, _, dev_pairs in devices:
        values = dict(dev_pairs)
        for key in MOS_SUMMED:
            if key not in values:
                raise NetlistError(f"a MOS line without {key}: {devices[0][0]}")
        swapped = dev_nodes[0] != low
        total["w"] += number(values["w"])
        total["ad"] += number(values["as" if swapped else "ad"])
        total["as"] += number(values["ad" if swapped else "as"])
        total["pd"] += number(values["ps" if swapped else "pd"])
        total["ps"] += number(values["pd" if swapped else "ps"])
        fingers += int(number(values.get("ng", values.get("nf", "1"))))
    keep = [(key, value) for key, value in pairs if key not in MOS_SUMMED + ("ng", "nf")]
    fields = [f"{key}={spice_value(total[key])}" for key in ("ad", "pd", "as", "ps", "w")]
    fields += [f"{key}={value}" for key, value in keep if key == "l"]
    fields.append(f"ng={fingers}")
    fields += [f"{key}={value}" for key, value in keep if key != "l"]
    return " ".join([name, low, nodes[1], high, nodes[3], model] + fields)


def prepare(text):
    """The netlist text with selft=0 on npns and parallel MOS fingers merged; (text, fingers, devices)."""
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise NetlistError("continuation lines are not read")
    out = []
    groups = {}
    slots = {}
    fingers = 0
    for line in lines:
        if not line[:1].upper() == "X":
            out.append(line)
            continue
        name, nodes, model, pairs = split_device(line)
        if model.lower() in NPN_MODELS:
            out.append(add_selft(line, model, pairs))
        elif model.lower() in MOS_MODELS:
            if len(nodes) != 4:
                raise NetlistError(f"a MOS line without four nodes: {line!r}")
            for key in ("w", "l"):
                if key not in dict(pairs):
                    raise NetlistError(f"a MOS line without {key}: {line!r}")
            key = merge_key(nodes, model, pairs)
            fingers += 1
            if key not in groups:
                groups[key] = []
                slots[key] = len(out)
                out.append(None)
            groups[key].append((name, nodes, model, pairs))
        else:
            out.append(line)
    for key, devices in groups.items():
        out[slots[key]] = merge_mos(devices)
    return "\n".join(out) + "\n", fingers, len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted")
    parser.add_argument("out")
    parser.add_argument("--source", default="", help="how the extracted netlist was made (written in the header)")
    args = parser.parse_args(argv)
    try:
        text, fingers, devices = prepare(Path(args.extracted).read_text())
    except (OSError, NetlistError) as error:
        print(f"pex_netlist: {error}", file=sys.stderr)
        return 1
    header = (f"* Generated by ilogate/pex_netlist.py from {args.extracted} {args.source}: selft=0 on every npn,\n"
              f"* {fingers} MOS finger lines written as {devices} devices (parallel fingers merged); nets, R and C as extracted\n")
    Path(args.out).write_text(header + text)
    print(f"{args.out}: {fingers} MOS fingers -> {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
