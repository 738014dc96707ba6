"""An extracted netlist made light enough for long benches: MOS fingers merged, floating nets folded away."""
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


def fold_floating(text):
    """The netlist without the nets that only capacitors and a 1e15 ohm tie to ground hold.

    Magic leaves such a net on every rppd body and dummy piece, and ngspice then takes tiny steps
    around a node that has nothing but capacitance. Each one is removed by the star-mesh
    transform, which is exact for capacitors: every pair of its neighbours A and B gains
    C_A C_B / sum(C). Returns the text and the capacitance before and after.
    """
    lines = text.split("\n")
    floating = set()
    for line in lines:
        words = line.split()
        if len(words) == 4 and words[0].lower().startswith("rfloat") and words[2] == "0" and value(words[3]) >= 1e14:
            floating.add(words[1])
    capacitors, used, kept = {}, set(), []
    for line in lines:
        words = line.split()
        if words and words[0][:1] in "Cc" and len(words) == 4:
            pair = tuple(sorted(words[1:3]))
            capacitors[pair] = capacitors.get(pair, 0.0) + value(words[3])
            continue
        if words and words[0].lower().startswith("rfloat") and words[1] in floating:
            continue
        if words and words[0][:1] not in "*." and not words[0].lower().startswith("rfloat"):
            used.update(words[1:])
        kept.append(line)
    if floating & used:
        raise ValueError(f"nets tied off as floating also reach devices: {sorted(floating & used)[:5]}")
    before = sum(capacitors.values())

    for net in sorted(floating):
        neighbours = {}
        for pair in [pair for pair in capacitors if net in pair]:
            other = pair[0] if pair[1] == net else pair[1]
            if other != net:
                neighbours[other] = neighbours.get(other, 0.0) + capacitors[pair]
            del capacitors[pair]
        total = sum(neighbours.values())
        names = sorted(neighbours)
        for i, a in enumerate(names):
            for b in names[i + 1:]:
                pair = (a, b)
                capacitors[pair] = capacitors.get(pair, 0.0) + neighbours[a] * neighbours[b] / total

    ends = next(k for k in range(len(kept) - 1, -1, -1) if kept[k].lower().startswith(".ends"))
    cards = [f"Cw{k} {a} {b} {c:.6g}" for k, ((a, b), c) in enumerate(sorted(capacitors.items())) if a != b]
    return "\n".join(kept[:ends] + cards + kept[ends:]), before, sum(c for (a, b), c in capacitors.items() if a != b)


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
    result, before, after = fold_floating(merge(text, names))
    unnamed = [parsed[0] for parsed in map(device, result.split("\n")) if parsed and parsed[0] not in names.values()]
    args.merged.write_text(f"* {args.extracted.name} with its parallel fingers merged and floating nets folded by "
                           "gemq/extraction.py\n" + result)
    fingers = sum(device(line) is not None for line in text.split("\n"))
    devices = sum(device(line) is not None for line in result.split("\n"))
    print(f"{args.extracted}: {fingers} MOS fingers into {devices} devices, {len(unnamed)} without a schematic name "
          f"({' '.join(unnamed)}); wiring capacitance {before * 1e12:.4g} pF, {after * 1e12:.4g} pF with floating nets folded")
    return 0


if __name__ == "__main__":
    sys.exit(main())
