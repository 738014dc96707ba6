import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(__file__))
from drawing import Drawing, LayoutError, Mos, Row, draw_row, label_trunks, snap, save  # noqa: E402

NAME = "bias_ref"
OUTPUT_DIR = "build/layout"
PORTS = ["iref", "feed_drv", "feed_out", "ref_leg", "tail", "vbp", "on", "vdd", "vss"]

# WIRES (um)
TRUNK = 0.6                             # vertical trunk on Metal3
TRUNK_SPACE = 0.8
# The two feeds carry about 0.5 mA each, and vdd both of them and the bias legs.
TRACK_WIDTH = {"vdd": 1.0, "vss": 0.8, "feed_drv": 0.8, "feed_out": 0.8}
TRUNK_WIDTH = {"vdd": 3.0, "vss": 2.0, "feed_drv": 2.0, "feed_out": 2.0}

# FLOORPLAN (um)
ROW_SPACE = 1.0
CAP_SIDE = 25.8


# MATCHED NMOS
# Common-centroid order of the thirteen input-gate fingers (unit, input, reference), dummies at the ends.
COPY_ORDER = "UIRURIUIRURIU"
COPY = {"U": ("xn_unit", "unit_src", "vbp", "xn_unit_casc"),
        "I": ("xn_in", "in_src", "iref", "xn_in_casc"),
        "R": ("xn_ref", "ref_src", "ref_mid", "xn_ref_casc")}


def copy_row():
    # xn_in, xn_ref and xn_unit are drawn finger by finger, pieces named DEVICE.k
    elements = [Mos("dummy_copy.0", "nmos", 7, 7, 1, "vss", "vss", "vss")]
    count = {}
    for key in COPY_ORDER:
        device, source_net, _, _ = COPY[key]
        k = count[device] = count.get(device, -1) + 1
        elements.append(Mos(f"{device}.{k}", "nmos", 7, 7, 1, source_net, "iref", "vss"))
    elements.append(Mos("dummy_copy.1", "nmos", 7, 7, 1, "vss", "vss", "vss"))
    return Row("copy", elements, False)


def cascode_rows():
    # the three cascodes are drawn as pieces of two fingers (w=10u), DEVICE.k, over two rows
    rows, count = [], {}
    for half in range(2):
        elements = [Mos(f"dummy_cascode.{2 * half}", "nmos", 10, 2, 2, "vss", "vss", "vss")]
        for key in COPY_ORDER:
            _, source_net, drain_net, device = COPY[key]
            k = count[device] = count.get(device, -1) + 1
            elements.append(Mos(f"{device}.{k}", "nmos", 10, 2, 2, drain_net, "vcasc_low", source_net))
        elements.append(Mos(f"dummy_cascode.{2 * half + 1}", "nmos", 10, 2, 2, "vss", "vss", "vss"))
        rows.append(Row(f"cascode{half}", elements, False))
    return rows


# PMOS ARRAY
# 64 units of w=30u ng=5 sharing vbp: xp_feed_drv 32 units and xp_feed_out 27 (pieces DEVICE.k),
# the four diodes and the tail one unit each. Four rows of sixteen, point-symmetric about the middle.
ARRAY_ROWS, ARRAY_COLUMNS = 4, 16


def array_plan():
    plan = {}
    centre = ((ARRAY_ROWS - 1) / 2, (ARRAY_COLUMNS - 1) / 2)

    def mirror(place):
        return (ARRAY_ROWS - 1 - place[0], ARRAY_COLUMNS - 1 - place[1])

    plan[(1, 7)] = "tail"
    plan[mirror((1, 7))] = "feed_out"
    for place in [(2, 7), (1, 6)]:
        plan[place] = "diode"
        plan[mirror(place)] = "diode"
    pairs = sorted({min(p, mirror(p)) for p in
                    [(r, c) for r in range(ARRAY_ROWS) for c in range(ARRAY_COLUMNS)] if p not in plan},
                   key=lambda p: ((p[0] - centre[0]) ** 2 + (p[1] - centre[1]) ** 2, p))
    # Bresenham spread of the sixteen feed_drv pairs over the rings about the middle
    for k, place in enumerate(pairs):
        net = "feed_drv" if round((k + 1) * 16 / len(pairs)) > round(k * 16 / len(pairs)) else "feed_out"
        plan[place] = net
        plan[mirror(place)] = net
    return plan


def array_rows():
    plan = array_plan()
    names = {"feed_drv": "xp_feed_drv", "feed_out": "xp_feed_out"}
    count, diodes, rows = {"feed_drv": 0, "feed_out": 0}, 0, []
    for r in range(ARRAY_ROWS):
        elements = [Mos(f"dummy_array.{2 * r}", "pmos", 6, 0.3, 1, "vdd", "vdd", "vdd")]
        for c in range(ARRAY_COLUMNS):
            net = plan[(r, c)]
            if net == "diode":
                diodes += 1
                elements.append(Mos(f"xp_diode{diodes}", "pmos", 30, 0.3, 5, "vbp", "vbp", "vdd"))
            elif net == "tail":
                elements.append(Mos("xp_tail", "pmos", 30, 0.3, 5, "tail", "vbp", "vdd"))
            else:
                elements.append(Mos(f"{names[net]}.{count[net]}", "pmos", 30, 0.3, 5, net, "vbp", "vdd"))
                count[net] += 1
        elements.append(Mos(f"dummy_array.{2 * r + 1}", "pmos", 6, 0.3, 1, "vdd", "vdd", "vdd"))
        rows.append(Row(f"array{r}", elements, True))
    if count != {"feed_drv": 32, "feed_out": 27} or diodes != 4:
        raise LayoutError(f"array plan gave {count} and {diodes} diodes")
    return rows


# CASCODE BIAS, START-UP AND ENABLE
def bias_row():
    return Row("bias", [
        Mos("xn_ref_top", "nmos", 40, 4, 8, "ref_leg", "vcasc", "ref_mid"),
        Mos("xn_casc_low", "nmos", 20, 2, 4, "vcasc_low", "vcasc_low", "low_rep"),
        Mos("xn_casc_top", "nmos", 10, 4, 2, "vcasc", "vcasc", "casc_mid"),
        Mos("xn_casc_bot", "nmos", 5, 5, 1, "casc_mid", "casc_mid", "vss"),
    ], False)


def switch_row():
    return Row("switch", [
        Mos("xn_sense", "nmos", 0.5, 20, 1, "start_n", "iref", "vss"),
        Mos("xn_on_inv", "nmos", 0.5, 0.13, 1, "on_n", "on", "vss"),
        Mos("xn_in_short", "nmos", 2, 0.13, 1, "iref", "on_n", "in_src"),
        Mos("xn_casc_off", "nmos", 1, 0.13, 1, "vcasc_low", "on_n", "vss"),
        Mos("xn_kick_on", "nmos", 1, 0.13, 1, "kick_drain", "on", "vss"),
        Mos("xn_drv_off", "nmos", 2, 0.13, 1, "feed_drv", "on_n", "vss"),
        Mos("xn_out_off", "nmos", 2, 0.13, 1, "feed_out", "on_n", "vss"),
    ], False)


# VBP FILTER AND CASCODE RESISTORS, upright beside the rows, ends on Metal4 to the trunks
RESISTORS = [("xr_vbp_filter", 58, ("vbp", "vbp_quiet")), ("xr_casc_low", 45.6, ("vss", "low_rep"))]
RESISTOR_W = 0.5


def draw_resistors(d, trunks, x, y):
    for k, (name, length, ends) in enumerate(RESISTORS):
        # the second one sits higher, so that no two Metal4 runs share a height
        left, bottom = snap(x + 3.0 * k), snap(y + 3.0 * k)
        d.place(name, "rppd", {"w": RESISTOR_W, "l": length}, left, bottom)
        for net, (low, high) in zip(ends, [(-1.3, -0.13), (length + 0.13, length + 1.3)]):
            landing = (low, low + 0.8) if low < 0 else (high - 0.8, high)
            d.box("m1", left + 0.02, bottom + low, left + 0.48, bottom + high)
            d.stack("m1", "m4", left + 0.02, bottom + landing[0], left + 0.48, bottom + landing[1])
            x1, x2 = trunks[net]
            d.box("m4", x1, bottom + landing[0], left + 0.48, bottom + landing[1])
            d.cuts("m3", x1, bottom + landing[0], x2, bottom + landing[1])


def pmos_row():
    return Row("pmos", [
        Mos("xp_casc_low", "pmos", 24, 0.3, 4, "vcasc_low", "vbp_quiet", "vdd"),
        Mos("xp_casc", "pmos", 24, 0.3, 4, "vcasc", "vbp_quiet", "vdd"),
        Mos("xp_sense", "pmos", 6, 0.3, 1, "start_n", "vbp", "vdd"),
        Mos("xp_start", "pmos", 2, 0.5, 1, "vcasc_low", "start_n", "start_src"),
        Mos("xp_kick", "pmos", 1, 0.5, 1, "kick_drain", "start_n", "vbp"),
        Mos("xp_on_inv", "pmos", 1, 0.13, 1, "on_n", "on", "vdd"),
        Mos("xp_vbp_off", "pmos", 2, 0.13, 1, "vbp", "on", "vdd"),
        Mos("xp_start_on", "pmos", 4, 0.13, 1, "start_src", "on_n", "vdd"),
    ], True)


ORDER = ["vdd", "vss", "feed_drv", "feed_out", "iref", "ref_leg", "tail", "vbp", "on", "on_n", "in_src",
         "ref_src", "unit_src", "ref_mid", "vcasc_low", "vcasc", "vbp_quiet", "low_rep", "casc_mid",
         "start_n", "start_src", "kick_drain"]


def trunk_nets(rows):
    places = {}
    for row in rows:
        for e in row.elements:
            places.setdefault(e.gate, set()).add((row.name, "gate"))
            for net in (e.drain, e.source):
                places.setdefault(net, set()).add((row.name, "top"))
    outside = {net for _, _, ends in RESISTORS for net in ends} | {"vbp_quiet", "vdd"}
    needed = {net for net, where in places.items() if len(where) > 1} | set(PORTS) | outside
    return [net for net in ORDER if net in needed]


def draw():
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    d = Drawing(layout, NAME)

    rows = [copy_row(), *cascode_rows(), bias_row(), switch_row(), pmos_row(), *array_rows()]

    # TRUNKS on Metal3, left of the rows
    trunks, x = {}, 0.0
    for net in trunk_nets(rows):
        width = TRUNK_WIDTH.get(net, TRUNK)
        trunks[net] = (x, snap(x + width))
        x = snap(x + width + TRUNK_SPACE)
    x0 = snap(x + 1.0)

    # ROWS
    y, rights, bands = 0.0, [], {}
    for row in rows:
        top, right = draw_row(d, row, x0, y, trunks, ORDER, TRACK_WIDTH)
        bands[row.name] = (y, top)
        rights.append(right)
        y = snap(top + ROW_SPACE)
    height = y - ROW_SPACE
    for net, (x1, x2) in trunks.items():
        d.box("m3", x1, 0, x2, height)

    # FILTER CAPACITOR right of the PMOS rows, plates to their trunks on Metal4
    low, high = bands["pmos"][0], bands[f"array{ARRAY_ROWS - 1}"][1]
    cap_x = snap(max(rights[rows.index(r)] for r in rows if r.well) + 6.0)
    cap_y = snap((low + high - CAP_SIDE) / 2)
    d.place("xc_vbp_filter", "cmim", {"w": CAP_SIDE, "l": CAP_SIDE}, cap_x, cap_y)

    # bottom plate (vdd) by a Metal5 tab at the lower left
    tab = (cap_y + 1.0, cap_y + 4.0)
    d.box("m5", cap_x - 3.0, tab[0], cap_x, tab[1])
    d.stack("m4", "m5", cap_x - 3.0, tab[0], cap_x - 1.0, tab[1])
    x1, x2 = trunks["vdd"]
    d.box("m4", x1, tab[0], cap_x - 1.0, tab[1])
    d.cuts("m3", x1, tab[0], x2, tab[1])

    # top plate (vbp_quiet) by a TopMetal1 tab at the upper left, down beside the plate
    tab = (cap_y + CAP_SIDE - 4.0, cap_y + CAP_SIDE - 1.0)
    island = (cap_x - 5.0, cap_x - 2.0)
    d.box("tm1", island[0], tab[0], cap_x + 1.0, tab[1])
    d.box("m5", island[0], tab[0], island[1], tab[1])
    d.cuts("m5", island[0], tab[0], island[1], tab[1])
    d.stack("m4", "m5", island[0], tab[0], island[1], tab[1])
    x1, x2 = trunks["vbp_quiet"]
    d.box("m4", x1, tab[0], island[1], tab[1])
    d.cuts("m3", x1, tab[0], x2, tab[1])

    draw_resistors(d, trunks, snap(max(rights + [cap_x + CAP_SIDE]) + 3.0), 2.0)

    # PORTS on their trunks
    label_trunks(d, trunks, PORTS, height)
    return layout, d


layout, drawing = draw()
save(layout, drawing, OUTPUT_DIR, "layout/bias_ref.py", globals().get("png"))
