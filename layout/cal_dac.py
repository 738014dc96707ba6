import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(__file__))
from drawing import LAYERS, Drawing, LayoutError, snap, save  # noqa: E402

# SIZES (um)
UNIT = {"w": 30, "l": 0.3, "ng": 5}
SWITCHES = [                            # name, PCell, size, x in the bit's row
    ("xn_inv", "nmos", {"w": 0.5, "l": 0.13, "ng": 1}, 1.5),
    ("xn_pass", "nmos", {"w": 4, "l": 0.13, "ng": 1}, 3.0),
    ("xp_inv", "pmos", {"w": 1, "l": 0.13, "ng": 1}, 7.0),
    ("xp_off", "pmos", {"w": 1, "l": 0.13, "ng": 1}, 8.6),
    ("xp_pass", "pmos", {"w": 10, "l": 0.13, "ng": 2}, 10.2),
]

# UNIT FLOORPLAN
# Bits by row and column, bottom row first, common centroid about the middle of the array.
# Every bit but the LSB comes in pairs that mirror each other through the centre, and the
# LSB pairs with the one inner dummy (d).
FLOORPLAN = [
    "44433444",
    "4321d234",
    "43201234",
    "44433444",
]
BITS = 5

# ARRAY GEOMETRY (um)
COLUMN_PITCH = 4.4
TAP_GAP = 2.4                           # middle tap column, for the 20 um latch-up reach
ROW_GAP = 0.8                           # between rows that face each other with their vdd bars
TRACK = 0.4                             # gate tracks, Metal2
TRACK_PITCH = 0.7
CHANNEL_START = 0.3                     # gate bar to the first track
GATE_BAR = (0.18, 0.48)                 # poly bar above the active, from the active's edge
GATE_CONTACT = (0.25, 0.41)
GATE_METAL = (0.2, 0.5)
VDD_BAR = (0.3, 2.7)                    # from the unit's source end
OUT_BAR = (3.3, 5.7)
TRUNK = 0.6                             # gate trunks, Metal3
WIDE = 2.0                              # out, vdd, vss and vbp trunks; out carries up to 0.5 mA

# SWITCH ROW GEOMETRY (um), tracks below the devices and gate lines above them
BOTTOM_TRACKS = ["vss", "vbp", "gate", "bit_n", "vdd"]
DEVICE_Y = 3.7
TOP_TRACKS = {"bit": 9.5, "bit_n": 10.2}
ROW_PITCH = 11.2
NWELL_X = (4.8, 12.5)
PTAP_X = 0.0
NTAP_X = 5.4
LINK_X = 12.0                           # bit_n from its bottom track to its top track, Metal3
EXIT_X = 13.0                           # gate line out of the row, Metal3 and Metal4
OUTPUT_DIR = "build/layout"


def shapes_of(cell, layout, layer):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer])))
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each_merged()), key=lambda box: box.left)


def terminals(cell, layout):
    """Active, source/drain strips and gate fingers of a placed MOS PCell, in its own coordinates."""
    active = cell.dbbox_per_layer(layout.layer(*LAYERS["active"]))
    strips = [box for box in shapes_of(cell, layout, "m1") if box.height() >= active.height() - 1e-3]
    fingers = shapes_of(cell, layout, "poly")
    return active, strips, fingers


def contacts(d, x1, y1, x2, y2):
    """Cont array inside an Activ box, 0.16 cuts at 0.34 pitch with 0.07 enclosure."""
    def starts(low, high):
        count = int((high - low - 0.14 - 0.16) / 0.34 + 1 + 1e-9)
        first = snap((low + high - count * 0.16 - (count - 1) * 0.18) / 2)
        return [first + i * 0.34 for i in range(count)]

    for x in starts(x1, x2):
        for y in starts(y1, y2):
            d.box("cont", x, y, x + 0.16, y + 0.16)


def ntap(d, x, y, size=1.0):
    """vdd tap in NWell: bare Activ (no pSD), contacts and Metal1."""
    d.box("active", x, y, x + size, y + size)
    contacts(d, x, y, x + size, y + size)
    d.box("m1", x + 0.02, y + 0.02, x + size - 0.02, y + size - 0.02)


def ptap(d, layout, x, y):
    tap = layout.create_cell("ptap1", "SG13_dev", {})
    d.cell.insert(db.DCellInstArray(tap.cell_index(), d.trans * db.DTrans(db.DVector(x, y))))
    return tap.dbbox_per_layer(layout.layer(*LAYERS["m1"])).moved(x, y)


def gate_bar(d, fingers, top):
    """Poly across every finger above the active, a contact on each finger, Metal1 over them."""
    left = min(fingers[0].left, fingers[0].center().x - 0.15)
    right = max(fingers[-1].right, fingers[-1].center().x + 0.15)
    d.box("poly", left, top + GATE_BAR[0], right, top + GATE_BAR[1])
    for finger in fingers:
        x = finger.center().x
        d.box("cont", x - 0.08, top + GATE_CONTACT[0], x + 0.08, top + GATE_CONTACT[1])
    d.box("m1", left, top + GATE_METAL[0], right, top + GATE_METAL[1])
    return db.DBox(left, top + GATE_METAL[0], right, top + GATE_METAL[1])


def via_pad(d, x, y):
    """Metal1 pad and one Via1 centred on (x, y)."""
    d.box("m1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    d.cuts("m1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def strip_via(d, strip, low, high):
    """Via1 column on a source or drain strip, between low and high."""
    x = strip.center().x
    d.box("m1", x - 0.15, low, x + 0.15, high)
    d.cuts("m1", x - 0.15, low, x + 0.15, high)


def draw_unit(d, name, gate_stub, dummy):
    """One current unit at the local origin, source strips on the vdd bar, drains on the out bar."""
    cell = d.place(name, "pmos", UNIT, 0, 0)
    active, strips, fingers = terminals(cell, d.layout)
    top = active.top
    bar = gate_bar(d, fingers, top)
    if dummy:
        for strip in strips:
            strip_via(d, strip, *VDD_BAR)
        d.box("m1", strips[0].left, top, strips[-1].right, bar.bottom)
        return cell
    for index, strip in enumerate(strips):
        strip_via(d, strip, *(VDD_BAR if index % 2 == 0 else OUT_BAR))
    finger, track_y = gate_stub
    x = fingers[finger].center().x
    d.box("m1", x - 0.15, bar.bottom, x + 0.15, track_y + 0.15)
    d.cuts("m1", x - 0.15, track_y - 0.15, x + 0.15, track_y + 0.15)
    return cell


def draw_array(d, x0):
    """Unit rows with their taps and well; returns where the rows' bars and gate tracks lie."""
    columns = len(FLOORPLAN[0]) + 2
    column_x = [x0 + column * COLUMN_PITCH + (TAP_GAP if column >= columns // 2 else 0) for column in range(columns)]
    rows = [None] + FLOORPLAN + [None]          # a dummy row below and above
    unit_height = UNIT["w"] / UNIT["ng"]
    unit_width = None

    # ROW PLACEMENT
    # Rows alternate mirrored and upright, so that rows 1 and 2 and rows 3 and 4 share a
    # gate channel, and the other neighbours meet with their vdd bars.
    channel = CHANNEL_START + BITS * TRACK_PITCH - (TRACK_PITCH - TRACK) + CHANNEL_START
    bottoms, y = [], 0.0
    for row in range(len(rows)):
        bottoms.append(snap(y))
        mirrored = row % 2 == 0
        gap = ROW_GAP if mirrored else GATE_METAL[1] * 2 + channel
        y += unit_height + gap
    tracks = {}
    for row in range(1, len(rows), 2):
        first = bottoms[row] + unit_height + GATE_METAL[1] + CHANNEL_START + TRACK / 2
        tracks[row] = [snap(first + bit * TRACK_PITCH) for bit in range(BITS)]

    def row_trans(row, x):
        if row % 2 == 0:
            return db.DTrans(db.DTrans.M0, db.DVector(x, bottoms[row] + unit_height))
        return db.DTrans(db.DVector(x, bottoms[row]))

    def local_y(row, y):
        return bottoms[row] + unit_height - y if row % 2 == 0 else y - bottoms[row]

    # UNITS
    counts = [0] * BITS
    used = {row: set() for row in tracks}
    dummies = []
    for row, bits in enumerate(rows):
        channel_row = row if row % 2 else row - 1
        for column in range(columns):
            d.trans = row_trans(row, column_x[column])
            code = None if bits is None or column in (0, columns - 1) else bits[column - 1]
            if code is None or code == "d":
                cell = draw_unit(d, f"dummy_{row}_{column}", None, True)
                dummies.append(d.devices.pop())     # kept out of the schematic's device record
            else:
                bit = int(code)
                name = f"xp_unit{bit}_{counts[bit]}"
                counts[bit] += 1
                track = tracks[channel_row][bit]
                used[channel_row].add(bit)
                finger = 1 if row % 2 else 3            # stubs of the two rows of a channel never meet
                cell = draw_unit(d, name, (finger, local_y(row, track)), False)
            if unit_width is None:
                unit_width = cell.dbbox_per_layer(d.layout.layer(*LAYERS["active"])).width()
    d.trans = db.DTrans()
    if counts != [2 ** bit for bit in range(BITS)]:
        raise LayoutError(f"floorplan holds {counts} units for bits 0 to 4")

    # BARS, TAPS AND WELL
    left = x0 - 2.5
    right = column_x[-1] + unit_width + 2.5
    middle_tap = snap((column_x[columns // 2 - 1] + unit_width + column_x[columns // 2]) / 2 - 0.5)
    vdd_bars, out_bars = [], []
    for row in range(len(rows)):
        bottom, top = bottoms[row], bottoms[row] + unit_height
        if row % 2 == 0:
            vdd = (top - VDD_BAR[1], top - VDD_BAR[0])
            out = (top - OUT_BAR[1], top - OUT_BAR[0])
        else:
            vdd = (bottom + VDD_BAR[0], bottom + VDD_BAR[1])
            out = (bottom + OUT_BAR[0], bottom + OUT_BAR[1])
        vdd_bars.append(vdd)
        if rows[row] is not None:
            out_bars.append(out)
    pairs = [(vdd_bars[row][0], vdd_bars[row + 1][1]) for row in range(0, len(rows), 2)]
    for low, high in pairs:
        middle = snap((low + high) / 2)
        for x in (left + 0.5, middle_tap, right - 1.5):
            ntap(d, x, middle - 0.5)
            d.cuts("m1", x, middle - 0.5, x + 1.0, middle + 0.5)
    d.box("nwell", left - 0.5, bottoms[0] - 1.0, right + 0.5, bottoms[-1] + unit_height + 1.0)
    # one pSD over each half, as the PCells' own pSD leave gaps under 0.31 um between rows
    for low, high in ((x0, column_x[columns // 2 - 1] + unit_width), (column_x[columns // 2], right - 2.5)):
        d.box("psd", low - 0.3, bottoms[0] - 0.7, high + 0.3, bottoms[-1] + unit_height + 0.7)
    return {"bottoms": bottoms, "tracks": tracks, "used": used, "vdd": pairs, "out": out_bars,
            "left": x0, "right": right, "dummies": dummies}


def draw_switch_row(d, layout, bit, y0):
    """Inverter, transmission gate and pull-up of one bit in one row at (0, y0)."""
    track_y = {net: snap(y0 + index * TRACK_PITCH + TRACK / 2) for index, net in enumerate(BOTTOM_TRACKS)}
    top_y = {net: snap(y0 + y + TRACK / 2) for net, y in TOP_TRACKS.items()}
    wiring = {                           # strip nets left to right, then the gate's net
        "xn_inv": (["vss", "bit_n"], "bit"),
        "xn_pass": (["gate", "vbp"], "bit"),
        "xp_inv": (["vdd", "bit_n"], "bit"),
        "xp_off": (["vdd", "gate"], "bit"),
        "xp_pass": (["gate", "vbp", "gate"], "bit_n"),
    }
    reach = {net: [] for net in BOTTOM_TRACKS}
    gates = {net: [] for net in TOP_TRACKS}
    for name, pcell, size, x in SWITCHES:
        d.trans = db.DTrans(db.DVector(x, y0 + DEVICE_Y))
        cell = d.place(f"{name}{bit}", pcell, size, 0, 0)
        active, strips, fingers = terminals(cell, layout)
        nets, gate_net = wiring[name]
        if len(strips) != len(nets):
            raise LayoutError(f"{name}{bit}: {len(strips)} strips for {len(nets)} nets")
        for strip, net in zip(strips, nets):
            sx = strip.center().x
            ty = track_y[net] - y0 - DEVICE_Y
            d.box("m1", sx - 0.08, ty, sx + 0.08, active.bottom + 0.1)
            via_pad(d, sx, ty)
            reach[net].append(x + sx)
        bar = gate_bar(d, fingers, active.top)
        gx = (bar.left + bar.right) / 2
        ty = top_y[gate_net] - y0 - DEVICE_Y
        d.box("m1", gx - 0.15, bar.bottom, gx + 0.15, ty + 0.15)
        via_pad(d, gx, ty)
        gates[gate_net].append(x + gx)
    d.trans = db.DTrans()

    # TAPS
    tap = ptap(d, layout, PTAP_X, track_y["vss"] - 0.39)
    via_pad(d, tap.center().x, track_y["vss"])
    reach["vss"].append(tap.center().x)
    ntap(d, NTAP_X, track_y["vdd"] - 0.5)
    d.cuts("m1", NTAP_X, track_y["vdd"] - TRACK / 2, NTAP_X + 1.0, track_y["vdd"] + TRACK / 2)
    reach["vdd"] += [NTAP_X + 0.15, NTAP_X + 0.85]

    # bit_n from its bottom track up to the pass gate's gate line
    d.stack("m2", "m3", LINK_X - 0.3, track_y["bit_n"] - TRACK / 2, LINK_X + 0.3, track_y["bit_n"] + TRACK / 2)
    d.stack("m2", "m3", LINK_X - 0.3, top_y["bit_n"] - TRACK / 2, LINK_X + 0.3, top_y["bit_n"] + TRACK / 2)
    d.box("m3", LINK_X - 0.3, track_y["bit_n"] - TRACK / 2, LINK_X + 0.3, top_y["bit_n"] + TRACK / 2)
    reach["bit_n"].append(LINK_X + 0.3)
    gates["bit_n"].append(LINK_X + 0.3)

    # gate line out of the row on Metal4
    d.stack("m2", "m4", EXIT_X - 0.3, track_y["gate"] - TRACK / 2, EXIT_X + 0.3, track_y["gate"] + TRACK / 2)
    reach["gate"].append(EXIT_X + 0.3)
    return track_y, top_y, reach, gates


def draw_dac(layout):
    d = Drawing(layout, "cal_dac")

    # SWITCHES, one row a bit, bit 0 at the bottom
    rows = {}
    for bit in range(BITS):
        rows[bit] = draw_switch_row(d, layout, bit, bit * ROW_PITCH)
    switch_top = (BITS - 1) * ROW_PITCH + max(TOP_TRACKS.values()) + TRACK
    d.box("nwell", NWELL_X[0], -0.6, NWELL_X[1], switch_top + 0.6)

    # TRUNK POSITIONS between the switches and the array
    vdd_x = (EXIT_X + 1.5, EXIT_X + 1.5 + WIDE)
    gate_x = {bit: (vdd_x[1] + 0.8 + (BITS - 1 - bit) * 1.2, vdd_x[1] + 0.8 + (BITS - 1 - bit) * 1.2 + TRUNK)
              for bit in range(BITS)}
    vbp_x = (-2.0 - WIDE, -2.0)
    vss_x = (vbp_x[0] - 1.0 - WIDE, vbp_x[0] - 1.0)
    port_x = vss_x[0] - 1.0

    # ARRAY
    array = draw_array(d, snap(gate_x[0][1] + 4.5))

    # SWITCH ROW WIRING
    for bit, (track_y, top_y, reach, gates) in rows.items():
        for net, y in track_y.items():
            low, high = min(reach[net]), max(reach[net])
            if net == "vss":
                low = vss_x[0]
            if net == "vbp":
                low = vbp_x[0]
            if net == "vdd":
                high = vdd_x[0] + 0.5
            d.box("m2", low - 0.15, y - TRACK / 2, high + 0.15, y + TRACK / 2)
        for net, y in top_y.items():
            low, high = min(gates[net]), max(gates[net])
            if net == "bit":
                low = port_x
            d.box("m2", low - 0.15, y - TRACK / 2, high + 0.15, y + TRACK / 2)
        d.cuts("m2", vss_x[0], track_y["vss"] - TRACK / 2, vss_x[1], track_y["vss"] + TRACK / 2)
        d.cuts("m2", vbp_x[0], track_y["vbp"] - TRACK / 2, vbp_x[1], track_y["vbp"] + TRACK / 2)
        d.label(f"d{bit}", "m2", port_x + 0.3, top_y["bit"])

        # gate line to its trunk on Metal4
        y = track_y["gate"]
        d.box("m4", EXIT_X - 0.3, y - TRACK / 2, gate_x[bit][1], y + TRACK / 2)
        d.cuts("m3", gate_x[bit][0], y - TRACK / 2, gate_x[bit][1], y + TRACK / 2)

    # ARRAY WIRING
    ends = {bit: [rows[bit][0]["gate"]] for bit in range(BITS)}
    unit_right = array["right"] - 2.5
    for row, bits in array["used"].items():
        for bit in bits:
            y = array["tracks"][row][bit]
            d.box("m2", gate_x[bit][0], y - TRACK / 2, unit_right, y + TRACK / 2)
            d.cuts("m2", gate_x[bit][0], y - TRACK / 2, gate_x[bit][1], y + TRACK / 2)
            ends[bit].append(y)
    for bit, ys in ends.items():
        d.box("m3", gate_x[bit][0], min(ys) - 0.3, gate_x[bit][1], max(ys) + 0.3)
    out_x = (array["right"] + 1.0, array["right"] + 1.0 + WIDE)
    for low, high in array["vdd"]:
        d.box("m2", vdd_x[0], low, array["right"] - 0.5, high)
    for low, high in array["out"]:
        d.box("m2", array["left"], low, out_x[1], high)
        d.cuts("m2", out_x[0], low, out_x[1], high)

    # TRUNKS
    bottom = min(-0.6, array["bottoms"][0] - 1.0)
    top = max(switch_top, array["vdd"][-1][1])
    # vdd runs on Metal2 and Metal3 together, so the rows' vdd lines that end in it merge
    d.stack("m2", "m3", vdd_x[0], bottom, vdd_x[1], top)
    d.box("m3", vbp_x[0], bottom, vbp_x[1], switch_top)
    d.box("m3", vss_x[0], bottom, vss_x[1], switch_top)
    d.box("m3", out_x[0], array["out"][0][0], out_x[1], array["out"][-1][1])

    # PORTS
    d.label("vdd", "m3", sum(vdd_x) / 2, bottom + 1.0)
    d.label("vss", "m3", sum(vss_x) / 2, bottom + 1.0)
    d.label("vbp", "m3", sum(vbp_x) / 2, bottom + 1.0)
    d.label("out", "m3", sum(out_x) / 2, array["out"][0][0] + 1.0)
    return d, array["dummies"]


layout = db.Layout()
layout.technology_name = "sg13g2"
drawing, dummies = draw_dac(layout)
save(layout, drawing, OUTPUT_DIR, "layout/cal_dac.py", globals().get("png"), dummies=dummies)
