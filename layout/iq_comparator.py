import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(__file__))
from drawing import LAYERS, Drawing, LayoutError, snap, save  # noqa: E402

NAME = "iq_comparator"
OUTPUT_DIR = "build/layout"

# RESISTOR ARRAY (um)
UNIT_W, UNIT_L = 2.0, 2.86
ARRAY_ROWS = 4
ARRAY_COLUMNS = 37
REFERENCE_COLUMNS = [2, 6, 10, 14, 18, 22, 26, 30, 34]   # one Rr section each, symmetric about column 18
LINK_JUNCTION = 2
PITCH_X = 3.0
GAP = 4.0                               # body to body between rows, room for the junction landings
STRIPES = 12                            # TopMetal2 comb over the array, vcc_out and vcc_s in turn
BAR = 8.0
TM2_SPACE = 2.1

# ROW ROUTING (um)
STRAP = 0.3
TRACK = 0.4
SUPPLY_TRACK = 1.2
TRACK_SPACE = 0.3
TAP_MARGIN = 3.0                        # tap and gate contact left of every device
LOWER_START = 1.4                       # active edge to the first lower track
UPPER_START = 0.9
ROW_SPACE = 0.6
TRUNK = 0.4
SUPPLY_TRUNK = 1.5
TRUNK_SPACE = 0.4
SUPPLIES = ("vdd", "vss")
PORTS = ["vcc_out", "vcc_s", "ref", "tail", "cmp", "on", "vdd", "vss"]


def mos(name, kind, w, l, ng, d, g, s):
    return {"name": name, "pcell": kind, "params": {"w": w, "l": l, "ng": ng}, "nets": (d, g, s)}


def split(name, kind, w, l, ng, d, g, s, pieces):
    """Equal parallel pieces of one schematic device, named NAME_0, NAME_1 and so on."""
    return [mos(f"{name}_{k}", kind, w / pieces, l, max(ng // pieces, 1), d, g, s) | {"part_of": name}
            for k in range(pieces)]


# TOP SOURCES AND THEIR MIRRORS
# xp_top_a and xp_top_b are split into eight pieces of 100 um each, xp_top_bias and xp_tail_bias
# into four of 80 um. The pieces of the pair sit in four rows, ABBA over BAAB over BAAB over ABBA.
top_a = split("xp_top_a", "pmos", 800, 2, 80, "fold_a", "vbtop", "vdd", 8)
top_b = split("xp_top_b", "pmos", 800, 2, 80, "fold_b", "vbtop", "vdd", 8)
top_bias = split("xp_top_bias", "pmos", 320, 2, 32, "vbtop", "vbtop", "vdd", 4)
tail_bias = split("xp_tail_bias", "pmos", 320, 2, 32, "tail_copy", "vbtop", "vdd", 4)
kick_sense = mos("xp_kick_sense", "pmos", 10, 2, 1, "kick_n", "vbtop", "vdd")
TOP_ROWS = [
    [top_bias[0], top_a[0], top_b[0], top_b[1], top_a[1], tail_bias[0]],
    [tail_bias[1], top_b[2], top_a[2], top_a[3], top_b[3], top_bias[1]],
    [top_bias[2], top_b[4], top_a[4], top_a[5], top_b[5], tail_bias[2]],
    [tail_bias[3], top_a[6], top_b[6], top_b[7], top_a[7], top_bias[3], kick_sense],
]

# SMALL PMOS
SMALL_PMOS = [
    mos("xp_cas_a", "pmos", 20, 2, 2, "out_a", "vbcp", "fold_a"),
    mos("xp_fold_bias", "pmos", 20, 2, 2, "vbcp", "vbcp", "fold_rep"),
    mos("xp_cas_b", "pmos", 20, 2, 2, "out_b", "vbcp", "fold_b"),
    mos("xp_kick", "pmos", 2, 0.5, 1, "vss", "kick_n", "vbtop"),
    mos("xp_source_sense", "pmos", 0.5, 10, 1, "source_low", "on_n", "vdd"),
    mos("xp_on_inv", "pmos", 1, 0.13, 1, "on_n", "on", "vdd"),
    mos("xp_chain", "pmos", 4, 0.13, 1, "vdd_chain", "on_n", "vdd"),
    mos("xp_vbtop_off", "pmos", 1, 0.13, 1, "vbtop", "on", "vdd"),
    mos("xp_kick_off", "pmos", 1, 0.13, 1, "kick_n", "on", "vdd"),
    mos("xp_replica", "pmos", 4, 1, 1, "trip_ref", "trip_ref", "vdd_chain"),
    mos("xp_inv", "pmos", 4, 1, 1, "cmp_n", "out_a", "vdd_chain"),
    mos("xp_out", "pmos", 4, 1, 1, "cmp", "cmp_n", "vdd_chain"),
]

# INPUT PAIR
# Each side is split into two pieces of ng=2, placed ABBA.
sense = split("xn_in_sense", "nmos", 40, 10, 4, "fold_a", "sense_gate", "source", 2)
reference = split("xn_in_ref", "nmos", 40, 10, 4, "fold_b", "ref_gate", "source", 2)
PAIR = [sense[0], reference[0], reference[1], sense[1]]

# BIAS, MIRROR AND LOGIC NMOS
# The mirror's bottom devices are split into two pieces of 4 um each, placed ABBA.
bottom_a = split("xn_bot_a", "nmos", 8, 4, 1, "low_a", "low_b", "vss", 2)
bottom_b = split("xn_bot_b", "nmos", 8, 4, 1, "low_b", "low_b", "vss", 2)
SMALL_NMOS = [
    mos("xn_tail_in", "nmos", 10, 4, 2, "tail", "tail", "vss"),
    mos("xn_top_bias", "nmos", 10, 4, 2, "vbtop", "tail", "vss"),
    mos("xn_fold_bias", "nmos", 5, 4, 1, "vbcp", "tail", "vss"),
    mos("xn_tail_copy", "nmos", 5, 4, 1, "tail_copy", "tail_copy", "vss"),
    mos("xn_tail", "nmos", 20, 4, 4, "source", "tail_copy", "vss"),
    mos("xn_cas_a", "nmos", 10, 2, 1, "out_a", "out_b", "low_a"),
    bottom_a[0], bottom_b[0], bottom_b[1], bottom_a[1],
    mos("xn_cas_b", "nmos", 10, 2, 1, "out_b", "out_b", "low_b"),
    mos("xn_kick_pull", "nmos", 0.5, 10, 1, "kick_n", "tail", "vss"),
    mos("xn_source_sense", "nmos", 0.5, 4, 1, "source_low", "source", "vss"),
    mos("xn_source_lift", "nmos", 2, 0.5, 1, "vdd", "source_low", "source"),
    mos("xn_on_inv", "nmos", 0.5, 0.13, 1, "on_n", "on", "vss"),
    mos("xn_cmp_off", "nmos", 0.5, 0.13, 1, "cmp", "on_n", "vss"),
    mos("xn_replica", "nmos", 0.5, 2, 1, "trip_ref", "trip_ref", "vss"),
    mos("xn_inv", "nmos", 0.5, 2, 1, "cmp_n", "out_a", "vss"),
    mos("xn_out", "nmos", 0.5, 2, 1, "cmp", "cmp_n", "vss"),
]

# ROWS, bottom to top: pieces, well, nets taken up to the upper channel
ROWS = [
    (SMALL_NMOS, "n", {"vss"}),
    (PAIR, "n", {"vss", "source"}),
    (SMALL_PMOS, "p", {"vdd", "vdd_chain"}),
] + [(row, "p", {"vdd"}) for row in TOP_ROWS]

# LONE RESISTORS left of the rows: name, w, l, bottom net, top net, column
RESISTORS = [
    ("xr_load", 0.5, 233, "trip_ref", "out_a", 0),
    ("xr_fold_bias", 0.5, 41, "fold_rep", "vdd", 1),
    ("xr_gate_sense", 0.5, 9.46, "sense_gate", "vcc_s", 2),
    ("xr_gate_ref", 0.5, 9.46, "ref_gate", "ref", 3),
]
RESISTOR_PITCH = 3.0


class Block:
    def __init__(self, layout):
        self.layout = layout
        self.d = Drawing(layout, NAME)
        self.joins = {}                 # net -> M3 pieces that its trunk must reach: (y1, y2, x)
        self.bands = []                 # device bands free of Metal3, for the lone resistors' feeders
        self.right = 0.0

    def join(self, net, y1, y2, x):
        self.joins.setdefault(net, []).append((y1, y2, x))

    # DEVICE GEOMETRY
    def geometry(self, piece):
        given = {key: int(value) if key == "ng" else f"{value}u" for key, value in piece["params"].items()}
        cell = self.layout.create_cell(piece["pcell"], "SG13_dev", given)
        width = piece["params"]["w"] / piece["params"]["ng"]
        strips = sorted({(box.left, box.right) for box in self.boxes(cell, "m1")
                         if abs(box.height() - width) < 1e-3})
        gates = sorted({(box.left, box.right) for box in self.boxes(cell, "poly")
                        if abs(box.height() - width - 0.36) < 1e-3})
        if len(strips) != piece["params"]["ng"] + 1 or len(gates) != piece["params"]["ng"]:
            raise LayoutError(f"{piece['name']}: {len(strips)} strips and {len(gates)} gates found")
        active = [box for box in self.boxes(cell, "active") if abs(box.height() - width) < 1e-3][0]
        return width, active.right, strips, gates

    def boxes(self, cell, layer):
        return [shape.dbbox() for shape in cell.each_shape(self.layout.layer(*LAYERS[layer]))]

    # ROWS OF DEVICES
    def row(self, pieces, well, up, x0, y):
        d = self.d
        bulk = "vdd" if well == "p" else "vss"
        up = set(up) | {bulk}
        shapes = [self.geometry(piece) for piece in pieces]
        height = max(width for width, _, _, _ in shapes)

        # channel nets
        lower, upper = [], []
        for piece in pieces:
            drain, gate, source = piece["nets"]
            for net in (gate, drain, source):
                channel = upper if net in up and net != gate else lower
                if net not in lower and net not in upper:
                    channel.append(net)
        if bulk not in upper:
            upper.append(bulk)
        for piece in pieces:
            if piece["nets"][1] in upper:
                raise LayoutError(f"{piece['name']}: gate {piece['nets'][1]} on an upper track")
        upper = sorted(upper, key=lambda net: net not in SUPPLIES)
        lower = sorted(lower, key=lambda net: net not in SUPPLIES)

        def widths(nets):
            return [SUPPLY_TRACK if net in SUPPLIES else TRACK for net in nets]

        lower_height = LOWER_START + sum(w + TRACK_SPACE for w in widths(lower))
        y_active = snap(y + lower_height)
        tracks = {}
        top = y_active - LOWER_START
        for net, w in zip(lower, widths(lower)):
            tracks[net] = (snap(top - w), snap(top))
            top -= w + TRACK_SPACE
        bottom = y_active + height + UPPER_START
        for net, w in zip(upper, widths(upper)):
            tracks[net] = (snap(bottom), snap(bottom + w))
            bottom += w + TRACK_SPACE
        row_top = snap(bottom - TRACK_SPACE)
        self.bands.append((y_active + 0.3, y_active + height - 0.3))

        reach = {net: [] for net in tracks}

        def strap(net, cx, y_from):
            y1, y2 = tracks[net]
            d.box("m2", cx - STRAP / 2, min(y1, y_from), cx + STRAP / 2, max(y2, y_from))
            d.cuts("m2", cx - STRAP / 2, y1, cx + STRAP / 2, y2)
            reach[net].append(cx)

        # An ntap1 of the default size leaves its buried layer under the 1 um minimum.
        tap_cell = self.layout.create_cell("ntap1" if well == "p" else "ptap1", "SG13_dev",
                                           {"w": "1u", "l": "1u"} if well == "p" else {})
        pad = tap_cell.dbbox_per_layer(self.layout.layer(LAYERS["m1"][0], 2))

        def tap(x):
            d.cell.insert(db.DCellInstArray(tap_cell.cell_index(), db.DTrans(db.DVector(x, y_active))))
            cx = x + pad.center().x
            d.cuts("m1", cx - STRAP / 2, y_active + pad.bottom, cx + STRAP / 2, y_active + pad.bottom + 0.4)
            strap(bulk, cx, y_active + pad.bottom)

        x = x0
        for piece, (width, length, strips, gates) in zip(pieces, shapes):
            x = snap(x + TAP_MARGIN)
            tap(x - 2.4)
            d.place(piece["name"], piece["pcell"], piece["params"], x, y_active)
            if "part_of" in piece:
                d.devices[-1]["part_of"] = piece["part_of"]
            drain, gate, source = piece["nets"]

            # source and drain strips
            for k, (left, right) in enumerate(strips):
                net = source if k % 2 == 0 else drain
                cx = x + (left + right) / 2
                if net in upper:
                    y1, y2 = y_active + width - 0.4, y_active + width
                else:
                    y1, y2 = y_active, y_active + 0.4
                d.box("m1", cx - STRAP / 2, y1, cx + STRAP / 2, y2)
                d.cuts("m1", cx - STRAP / 2, y1, cx + STRAP / 2, y2)
                strap(net, cx, y2 if net in lower else y1)

            # gate bar with its contact left of the device
            bar1, bar2 = y_active - 0.9, y_active - 0.5
            for left, right in gates:
                d.box("poly", x + left, bar1, x + right, y_active - 0.18 + 0.01)
            d.box("poly", x - 0.9, bar1, x + gates[-1][1], bar2)
            d.box("cont", x - 0.68, y_active - 0.78, x - 0.52, y_active - 0.62)
            d.box("m1", x - 0.75, bar1, x - 0.45, bar2)
            d.cuts("m1", x - 0.75, bar1, x - 0.45, bar2)
            strap(gate, x - 0.6, bar2)
            x += length
        x = snap(x + 0.6)
        tap(x)
        right = x + 1.0

        # The well reaches 1.4 um past every tap, so that the kit's generated buried layer covers
        # the taps' own and leaves no sliver under 1 um.
        if well == "p":
            d.box("nwell", x0 + TAP_MARGIN - 2.4 - 1.4, y_active - 1.4, right + 1.4, y_active + height + 0.31)

        # tracks, widened past the straps
        for net, (y1, y2) in tracks.items():
            d.box("m3", min(reach[net]) - 0.3, y1, max(reach[net]) + 0.3, y2)
            self.join(net, y1, y2, min(reach[net]) - 0.3)
        self.right = max(self.right, right)
        return row_top

    # RESISTOR ARRAY
    def array(self, x0, y0):
        """Rs and Rr units in ARRAY_ROWS rows, with a ring of dummies. (x0, y0) is unit (0, 0)."""
        d = self.d
        pitch_y = UNIT_L + GAP
        columns = range(ARRAY_COLUMNS)
        last_x = x0 + (ARRAY_COLUMNS - 1) * PITCH_X

        def origin(c, r):
            return x0 + c * PITCH_X, y0 + r * pitch_y

        def gap_bottom(j):
            return y0 + j * pitch_y - GAP

        def bus(j):
            return "vcc_out" if j % 2 == 0 else "vcc_s"

        def tap_net(k):
            return "vcc_out" if k == 0 else "ref" if k == len(REFERENCE_COLUMNS) else f"ref_tap{k}"

        # UNITS
        # Rs units alternate in direction row by row, so every junction row is one bus. Section k
        # of Rr is column REFERENCE_COLUMNS[k], tap k at the even junctions and tap k+1 at the odd.
        sense_count = 0
        for r in range(-1, ARRAY_ROWS + 1):
            for c in range(-1, ARRAY_COLUMNS + 1):
                x, y = origin(c, r)
                dummy = r in (-1, ARRAY_ROWS) or c in (-1, ARRAY_COLUMNS)
                if dummy:
                    name = f"dummy_{r + 1}_{c + 1}"
                elif c in REFERENCE_COLUMNS:
                    name = f"xr_ref{REFERENCE_COLUMNS.index(c)}_{r}"
                else:
                    name = f"xr_sense{sense_count}"
                    sense_count += 1
                d.place(name, "rppd", {"w": UNIT_W, "l": UNIT_L}, x, y)
                if dummy:
                    d.devices[-1]["dummy"] = True
                    if c not in (-1, ARRAY_COLUMNS):
                        d.box("m1", x + 0.02, y - 0.43, x + 0.32, y + UNIT_L + 0.43)
        if sense_count != 112:
            raise LayoutError(f"{sense_count} sense units")

        # DUMMY RING on Metal1, tied to vcc_out
        left, right = x0 - PITCH_X, x0 + ARRAY_COLUMNS * PITCH_X
        bottom_pad = y0 - pitch_y - 0.43
        top_pad = y0 + ARRAY_ROWS * pitch_y + UNIT_L + 0.13
        d.box("m1", left + 0.02, bottom_pad, right + 1.98, bottom_pad + 0.3)
        d.box("m1", left + 0.02, top_pad, right + 1.98, top_pad + 0.3)
        d.box("m1", left + 0.02, bottom_pad, left + 0.32, top_pad + 0.3)
        d.box("m1", right + 1.68, bottom_pad, right + 1.98, top_pad + 0.3)
        ring_x = snap(x0 + (ARRAY_COLUMNS // 2) * PITCH_X)
        d.stack("m1", "tm2", ring_x, top_pad, ring_x + 3.0, top_pad + 3.0)

        # JUNCTION LANDINGS
        for c in columns:
            x = origin(c, 0)[0]
            section = REFERENCE_COLUMNS.index(c) if c in REFERENCE_COLUMNS else None
            for j in range(ARRAY_ROWS + 1):
                g = gap_bottom(j)
                low = 1.0 if j == 0 else 0.13
                high = 3.0 if j == ARRAY_ROWS else 3.87
                d.box("m1", x + 0.02, g + low, x + 1.98, g + high)
                if section is None:
                    d.stack("m1", "m4", x + 0.3, g + 1.3, x + 1.7, g + 2.7)
                elif j % 2 == 0 and section == 0:
                    d.stack("m1", "m4", x + 0.1, g + 1.1, x + 1.1, g + 2.7)
                else:
                    lane = (0.1, 0.5) if j % 2 == 0 else (1.5, 1.9)
                    d.cuts("m1", x + lane[0], g + 1.3, x + lane[1], g + 1.7)

            # lanes joining a section's taps along its column
            if section is not None:
                if section > 0:
                    d.box("m2", x + 0.1, gap_bottom(0) + 1.3, x + 0.5, gap_bottom(ARRAY_ROWS) + 1.7)
                d.box("m2", x + 1.5, gap_bottom(1) + 1.3, x + 1.9, gap_bottom(ARRAY_ROWS - 1) + 1.7)

        # TAP LINKS between neighbouring sections, on Metal3
        g = gap_bottom(LINK_JUNCTION)
        for k, c in enumerate(REFERENCE_COLUMNS):
            x = origin(c, 0)[0]
            d.cuts("m2", x + 1.5, g + 0.5, x + 1.9, g + 0.9)
            if k + 1 < len(REFERENCE_COLUMNS):
                following = origin(REFERENCE_COLUMNS[k + 1], 0)[0]
                d.box("m3", x + 1.5, g + 0.5, following + 0.5, g + 0.9)
                d.cuts("m2", following + 0.1, g + 0.5, following + 0.5, g + 0.9)
            else:
                d.box("m3", x + 1.5, g + 0.5, right + 3.0, g + 0.9)
                self.join(tap_net(k + 1), g + 0.5, g + 0.9, x + 1.5)

        # JUNCTION BUSES on Metal4, Metal5 and TopMetal1
        for j in range(ARRAY_ROWS + 1):
            g = gap_bottom(j)
            d.stack("m4", "m5", x0 - 0.5, g - 0.8, last_x + 2.5, g + 4.8)
            d.box("tm1", x0 - 0.5, g - 0.5, last_x + 2.5, g + 4.5)
            d.cuts("m5", x0 - 0.5, g - 0.5, last_x + 2.5, g + 4.5)

        # TOPMETAL2 COMB, vcc_out from the top bar and vcc_s from the bottom bar
        span = last_x + 2.5 - (x0 - 0.5)
        width = snap((span - (STRIPES - 1) * TM2_SPACE) / STRIPES)
        bar_low = (snap(gap_bottom(0) - 0.5 - TM2_SPACE - BAR), snap(gap_bottom(0) - 0.5 - TM2_SPACE))
        bar_high = (snap(gap_bottom(ARRAY_ROWS) + 0.5), snap(top_pad + 3.0 + 1.0))
        for s in range(STRIPES):
            x1 = snap(x0 - 0.5 + s * (width + TM2_SPACE))
            net = "vcc_out" if s % 2 == 0 else "vcc_s"
            if net == "vcc_out":
                d.box("tm2", x1, gap_bottom(0) - 0.5, x1 + width, bar_high[0])
            else:
                d.box("tm2", x1, bar_low[1], x1 + width, gap_bottom(ARRAY_ROWS - 1) + 4.5)
            for j in range(ARRAY_ROWS + 1):
                if bus(j) == net:
                    g = gap_bottom(j)
                    d.cuts("tm1", x1, g - 0.5, x1 + width, g + 4.5)
        d.box("tm2", x0 - 0.5, bar_high[0], last_x + 2.5, bar_high[1])
        d.label("vcc_out", "tm2", snap((x0 + last_x) / 2), snap(bar_high[1] - 1.5))
        return bar_low, bar_high

    # LONE RESISTORS with feeders on Metal3 across a device band
    def resistors(self, x0, y0):
        d = self.d
        slots = []
        for y1, y2 in self.bands:
            y = y1
            while y + TRACK <= y2:
                slots.append(snap(y))
                y += TRACK + TRACK_SPACE
        tops, placed = {}, []
        for name, w, l, bottom_net, top_net, column in RESISTORS:
            x = snap(x0 + column * RESISTOR_PITCH)
            y = tops.get(column, y0)
            tops[column] = snap(y + l + 3.0)
            placed.append((name, w, l, x, y, [(bottom_net, y - 0.63, y - 0.13), (top_net, y + l + 0.13, y + l + 0.63)]))

        # a feeder crosses the other column, so it keeps clear of every pad
        for *_, pads in placed:
            for _, p1, p2 in pads:
                slots = [s for s in slots if s + TRACK + 0.3 < p1 or s > p2 + 0.3]

        # jogs on Metal4 share their column's x, so none may overlap another
        jogs = {}

        def clear(x, span):
            return all(span[1] + 0.5 < other[0] or other[1] + 0.5 < span[0] for other in jogs.get(x, []))

        for name, w, l, x, y, pads in placed:
            d.place(name, "rppd", {"w": w, "l": l}, x, y)
            best = None
            for low in sorted(slots, key=lambda s: abs(s - pads[0][1]))[:40]:
                for high in sorted(slots, key=lambda s: abs(s - pads[1][1]))[:40]:
                    if high == low:
                        continue
                    first = (min(low, pads[0][1]), max(low + TRACK, pads[0][2]))
                    second = (min(high, pads[1][1]), max(high + TRACK, pads[1][2]))
                    apart = first[1] + 0.5 < second[0] or second[1] + 0.5 < first[0]
                    if apart and clear(x, first) and clear(x, second):
                        cost = first[1] - first[0] + second[1] - second[0]
                        if best is None or cost < best[0]:
                            best = (cost, low, high, first, second)
            if best is None:
                raise LayoutError(f"{name}: no feeder slots")
            jogs.setdefault(x, []).extend(best[3:])
            for (net, p1, p2), slot in zip(pads, best[1:3]):
                slots.remove(slot)
                d.box("m1", x + 0.02, p1, x + 0.48, p2)
                d.stack("m1", "m4", x + 0.05, p1, x + 0.45, p2)
                d.box("m4", x + 0.05, min(p1, slot), x + 0.45, max(p2, slot + TRACK))
                d.cuts("m3", x + 0.05, slot, x + 0.45, slot + TRACK)
                d.box("m3", x + 0.05, slot, x + 0.45, slot + TRACK)
                self.join(net, slot, slot + TRACK, x + 0.05)

    # TRUNKS on Metal4, right of the rows
    def trunks(self, x0, vcc_s_bar):
        d = self.d
        nets = sorted(self.joins, key=lambda net: (net == "vcc_s", net not in SUPPLIES, net))
        x = snap(x0)
        for net in nets:
            pieces = self.joins[net]
            if len(pieces) < 2 and net not in PORTS:
                continue
            width = SUPPLY_TRUNK if net in SUPPLIES else TRUNK
            if net == "vcc_s":
                x = snap(x + 0.6)
                width = 2.2
            y1 = min(p[0] for p in pieces)
            y2 = max(p[1] for p in pieces)
            if net == "vcc_s":
                y2 = vcc_s_bar[1]
                d.stack("m4", "tm2", x, vcc_s_bar[0], x + width, vcc_s_bar[1])
            d.box("m4", x, y1, x + width, y2)
            for low, high, start in pieces:
                d.box("m3", start, low, x + width, high)
                d.cuts("m3", x, low, x + width, high)
            if net in PORTS and net != "vcc_s":
                d.label(net, "m4", snap(x + width / 2), snap((y1 + y2) / 2))
            x = snap(x + width + TRUNK_SPACE)
        return x


def draw(layout):
    block = Block(layout)
    d = block.d
    x0 = 0.0

    # ROWS
    y = 0.0
    for pieces, well, up in ROWS:
        y = block.row(pieces, well, up, x0, y) + ROW_SPACE

    # ARRAY above the rows, its vcc_s bar clear of the top row's channel
    array_x = x0 + 4.0
    array_y = snap(y + GAP + UNIT_L + 1.2)
    bar_low, bar_high = block.array(array_x, array_y)

    # LONE RESISTORS left of the rows
    block.resistors(x0 - 4 * RESISTOR_PITCH - 1.0, snap(block.bands[0][0] + 3.0))

    # TRUNKS
    trunk_x = max(block.right, array_x + (ARRAY_COLUMNS + 1) * PITCH_X + 3.5) + 1.0
    end = block.trunks(trunk_x, bar_low)
    d.box("tm2", array_x - 0.5, bar_low[0], end, bar_low[1])
    d.label("vcc_s", "tm2", snap((array_x + end) / 2), snap(sum(bar_low) / 2))
    return d


layout = db.Layout()
layout.technology_name = "sg13g2"
drawing = draw(layout)
save(layout, drawing, OUTPUT_DIR, "layout/iq_comparator.py", globals().get("png"))
