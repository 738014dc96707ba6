"""The combiner's isolation loop: its drawn length, an inductance for it, and a netlist that carries it."""
import math
import re

MU0_OVER_2PI = 2e-7                     # H/m
TM1_THICKNESS = 2.0                     # um, the kit's TopMetal1
STRAP_WIDTH = 3.0                       # um, the loop's TopMetal1 straps in layout/combiner2.py
# The rows hold at this length's inductance (the combiner_loop rows of signoff/combiner2.toml),
# and tests/test_layout.py holds the drawn loop under it.
LIMIT_UM = 80.0

METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)]   # Metal1 to Metal5, TopMetal1
CUTS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0)]              # Via1 to Via4, TopVia1
LABELS = (126, 2)
BODIES = {"rppd": (128, 0), "mim": (36, 0)}
LOOP_NETS = ("a", "iso", "b")


def partial_inductance(length_um, width_um, thickness_um):
    """Partial self-inductance in H of a straight bar, after Grover's formula for a rectangular conductor.

    L = mu0 l / 2 pi * (ln(2 l / (w + t)) + 1/2 + 0.2235 (w + t) / l)
    """
    if min(length_um, width_um, thickness_um) <= 0:
        raise ValueError(f"bar of {length_um} x {width_um} x {thickness_um} um")
    side = width_um + thickness_um
    shape = math.log(2 * length_um / side) + 0.5 + 0.2235 * side / length_um
    return MU0_OVER_2PI * length_um * 1e-6 * shape


def limit_inductance():
    return partial_inductance(LIMIT_UM, STRAP_WIDTH, TM1_THICKNESS)


def half_perimeter(box):
    return box.width() + box.height()


def loop_length(gds, cell_name):
    """Drawn length of the isolation loop in um, and its pieces.

    Each of the nets a, iso and b counts the half-perimeter of the bounding box of its own wiring
    (the cell's shapes on Metal1 to TopMetal1, found from the labels), and each device body that
    the loop passes (every rppd, and each MIM that a loop net touches) counts its half-perimeter.
    A route that never doubles back is no longer than that sum.
    """
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(cell_name)
    if cell is None:
        raise ValueError(f"no cell {cell_name} in {gds}")

    # the cell's own wiring, without the devices' shapes
    iterator = db.RecursiveShapeIterator(layout, cell, [])
    iterator.max_depth = 0
    l2n = db.LayoutToNetlist(iterator)
    metals = [l2n.make_layer(layout.layer(*info), f"metal{k}") for k, info in enumerate(METALS)]
    cuts = [l2n.make_layer(layout.layer(*info), f"cut{k}") for k, info in enumerate(CUTS)]
    labels = l2n.make_text_layer(layout.layer(*LABELS), "labels")
    for metal in metals:
        l2n.connect(metal)
    for lower, cut, upper in zip(metals, cuts, metals[1:]):
        l2n.connect(lower, cut)
        l2n.connect(cut, upper)
    l2n.connect(metals[-1], labels)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(cell_name)

    pieces, shapes = {}, db.Region()
    for name in LOOP_NETS:
        net = circuit.net_by_name(name) if circuit else None
        if net is None:
            raise ValueError(f"{gds}: no net labelled {name} on TopMetal1")
        region = db.Region()
        for metal in metals:
            region += l2n.shapes_of_net(net, metal, True)
        pieces[name] = half_perimeter(region.bbox()) * layout.dbu
        shapes += region

    # device bodies, with their cells
    rppd = db.Region(cell.begin_shapes_rec(layout.layer(*BODIES["rppd"]))).merged()
    mims = db.Region(cell.begin_shapes_rec(layout.layer(*BODIES["mim"]))).merged()
    if rppd.is_empty():
        raise ValueError(f"{gds}: no rppd body in the loop")
    touched = mims.interacting(shapes)
    if touched.is_empty():
        raise ValueError(f"{gds}: no MIM on the loop")
    for kind, bodies in (("rppd", rppd), ("mim", touched)):
        for k, polygon in enumerate(bodies.each()):
            pieces[f"{kind}{k}"] = half_perimeter(polygon.bbox()) * layout.dbu
    return sum(pieces.values()), pieces


def with_loop(text, cell_name, inductance):
    """The netlist with the inductance in series between port a and the isolation rppd of the cell."""
    lines = text.split("\n")
    start = next((k for k, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{cell_name}\s", line, re.I)), None)
    if start is None:
        raise ValueError(f"no subcircuit {cell_name}")
    end = next((k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends")), None)
    if end is None:
        raise ValueError(f"subcircuit {cell_name} has no .ends")
    ports = lines[start].split()[2:]
    if "a" not in ports:
        raise ValueError(f"{cell_name} has no port a")
    found = []
    for k in range(start + 1, end):
        words = lines[k].split()
        if len(words) > 4 and words[0][:1].lower() == "x" and words[4].lower() == "rppd" and "a" in words[1:3]:
            found.append(k)
    if len(found) != 1:
        raise ValueError(f"{len(found)} rppd on port a of {cell_name}, not one")
    words = lines[found[0]].split()
    words[words.index("a", 1)] = "a_loop"
    lines[found[0]] = " ".join(words)
    lines.insert(end, f"Lloop a a_loop {inductance:.6g}")
    return "\n".join(lines)
