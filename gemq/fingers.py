"""Merge the parallel MOS fingers of an extracted netlist into one device each."""
import argparse
import re
import sys
from pathlib import Path

from gemq import netlist

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)$", re.I)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def value(text):
    match = NUMBER.match(text.lower())
    if not match or match[2] not in SCALE:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SCALE[match[2]]


def device(line):
    """(name, [d, g, s, b], model, {param: text}) of a MOS instance line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0][:1].lower() == "x" or words[5] not in MOS:
        return None
    params = {}
    for word in words[6:]:
        key, sep, text = word.partition("=")
        if not sep:
            raise ValueError(f"unreadable parameter {word!r} in: {line}")
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise ValueError(f"no {key} in: {line}")
    return words[0], words[1:5], words[5], params


def key_of(model, drain, gate, source, bulk, length):
    return model, gate, bulk, frozenset((drain, source)), round(length, 12)


def schematic_names(subckt):
    """The first schematic device of each MOS key, in the order of the schematic."""
    names = {}
    for line in subckt.body:
        if not line.startswith("x"):
            continue
        call = netlist.instance(line)
        if call.model not in MOS:
            continue
        params = dict(word.split("=", 1) for word in call.params)
        drain, gate, source, bulk = call.nodes
        names.setdefault(key_of(call.model, drain, gate, source, bulk, value(params["l"])), call.name)
    return names


def merge(text, names=None):
    """The netlist with every group of MOS fingers that share gate, bulk, length and both channel nets as one device.

    Widths, junction areas and perimeters add up and ng counts the fingers. A finger drawn the
    other way round gives its drain area to the merged device's source and the reverse. With
    names (key to schematic device), a merged device takes the name of the schematic device on
    the same nets, so probes written for the schematic reach it.
    """
    lines = text.split("\n")
    if any(line.startswith("+") for line in lines):
        raise ValueError("continuation lines are not read; join them first")
    groups, order, kept = {}, [], []
    for index, line in enumerate(lines):
        parsed = device(line)
        if parsed is None:
            kept.append((index, line))
            continue
        name, (drain, gate, source, bulk), model, params = parsed
        key = key_of(model, drain, gate, source, bulk, value(params["l"]))
        if key not in groups:
            groups[key] = (index, name, drain, source, params, [])
            order.append(key)
        groups[key][5].append((drain, params))

    merged = []
    for key in order:
        index, name, drain, source, first, fingers = groups[key]
        model, gate, bulk, _, _ = key
        name = (names or {}).get(key, name)
        totals = dict.fromkeys(SUMMED, 0.0)
        count = 0
        for finger_drain, params in fingers:
            flipped = finger_drain != drain
            for item in SUMMED:
                taken = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(item, item) if flipped else item
                totals[item] += value(params.get(taken, "0"))
            count += int(value(params.get("ng", "1")))
        rest = {k: v for k, v in first.items() if k not in SUMMED + ("ng", "l")}
        words = [name, drain, gate, source, bulk, model, f"w={totals['w']:.6g}", f"l={first['l']}", f"ng={count}"]
        words += [f"{item}={totals[item]:.6g}" for item in SUMMED[1:]]
        words += [f"{k}={v}" for k, v in rest.items()]
        merged.append((index, " ".join(words)))

    return "\n".join(line for _, line in sorted(kept + merged))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", type=Path)
    parser.add_argument("merged", type=Path)
    parser.add_argument("--schematic", type=Path, required=True, help="the cell's schematic, for device names")
    args = parser.parse_args()
    text = args.extracted.read_text()
    cells = netlist.subckts(text)
    if len(cells) != 1:
        raise SystemExit(f"{args.extracted}: {len(cells)} subcircuits, expected one")
    (cell,) = cells
    schematic = netlist.subckts(args.schematic.read_text())
    if cell not in schematic:
        raise SystemExit(f"{args.schematic} has no subcircuit {cell}")
    names = schematic_names(schematic[cell])
    result = merge(text, names)
    unnamed = [parsed[0] for parsed in map(device, result.split("\n")) if parsed and parsed[0] not in names.values()]
    args.merged.write_text(f"* {args.extracted.name} with its parallel fingers merged by gemq/fingers.py\n" + result)
    before = sum(device(line) is not None for line in text.split("\n"))
    after = sum(device(line) is not None for line in result.split("\n"))
    print(f"{args.extracted}: {before} MOS fingers into {after} devices, {len(unnamed)} without a schematic name "
          f"({' '.join(unnamed)})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
