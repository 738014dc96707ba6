import json
import os
import struct
import zlib

import klayout.db as db

GRID = 0.005

LAYERS = {
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
    "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
    "tv2": (133, 0), "tm2": (134, 0), "mim": (36, 0), "polyres": (128, 0), "emitter": (33, 0),
    "active": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "psd": (14, 0), "nsd": (7, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
CUTS = {                                # cut above each metal: layer, size, space, enclosure
    "m1": ("v1", 0.19, 0.29, 0.05),
    "m2": ("v2", 0.19, 0.29, 0.05),
    "m3": ("v3", 0.19, 0.29, 0.05),
    "m4": ("v4", 0.19, 0.29, 0.05),
    "m5": ("tv1", 0.42, 0.42, 0.42),
    "tm1": ("tv2", 0.9, 1.06, 0.5),
}
TM1_MIN = 1.64
TM1_SPACE = 1.64


class LayoutError(Exception):
    """Raised instead of SystemExit, which klayout -zz swallows with exit code 0."""


def snap(value):
    return round(value / GRID) * GRID


def microns(text):
    scale = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "m": 1e-3}
    text = str(text).strip()
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


class Drawing:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.trans = db.DTrans()
        self.devices = []

    def shapes(self, layer):
        return self.cell.shapes(self.layout.layer(*LAYERS[layer]))

    def box(self, layer, x1, y1, x2, y2):
        self.shapes(layer).insert(db.DBox(x1, y1, x2, y2).transformed(self.trans))

    def cuts(self, metal, x1, y1, x2, y2):
        layer, size, space, enclosure = CUTS[metal]

        def starts(low, high):
            count = int((high - low - 2 * enclosure - GRID + space) / (size + space) + 1e-9)
            if count < 1:
                raise LayoutError(f"no room for {layer} in {high - low:.3f} um")
            first = snap((low + high - count * size - (count - 1) * space) / 2)
            return [first + i * (size + space) for i in range(count)]

        for x in starts(min(x1, x2), max(x1, x2)):
            for y in starts(min(y1, y2), max(y1, y2)):
                self.box(layer, x, y, x + size, y + size)

    def stack(self, bottom, top, x1, y1, x2, y2):
        levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
        for metal in levels:
            self.box(metal, x1, y1, x2, y2)
        for metal in levels[:-1]:
            self.cuts(metal, x1, y1, x2, y2)

    def label(self, name, layer, x, y):
        number, _ = LAYERS[layer]
        pin = self.layout.layer(number, 2)
        self.cell.shapes(pin).insert(db.DBox(x - 0.2, y - 0.2, x + 0.2, y + 0.2))
        self.cell.shapes(pin).insert(db.DText(name, db.DTrans(db.DVector(x, y))))

    def place(self, name, pcell, params, x, y):
        """Place a kit PCell at local (x, y) and stop if it was not drawn as asked."""
        counts = ("Nx", "ng")
        given = {key: int(value) if key in counts else f"{value}u" for key, value in params.items()}
        cell = self.layout.create_cell(pcell, "SG13_dev", given)
        if cell is None:
            raise LayoutError(f"{name}: no PCell {pcell}")
        read = cell.pcell_parameters_by_name()
        for key, value in given.items():
            if microns(read[key]) != microns(value):
                raise LayoutError(f"{name}: {pcell} took {key}={read[key]} for {value}")
        trans = self.trans * db.DTrans(db.DVector(x, y))
        self.cell.insert(db.DCellInstArray(cell.cell_index(), trans))
        self.record(name, pcell, params, cell, trans)
        return cell

    def record(self, name, pcell, params, cell, trans):
        # The rppd PCell raises a short length with only a printed note, so the drawn body is measured too.
        if pcell in ("nmos", "pmos"):
            self.record_mos(name, pcell, params, cell, trans)
            return
        body = {"cmim": "mim", "rppd": "polyres", "npn13G2": "emitter"}[pcell]
        boxes = [shape.dbbox() for shape in cell.each_shape(self.layout.layer(*LAYERS[body]))]
        if pcell == "npn13G2":
            if len(boxes) != params["Nx"]:
                raise LayoutError(f"{name}: {len(boxes)} emitters drawn for Nx={params['Nx']}")
            self.devices.append({"name": name, "device": pcell, "nx": len(boxes)})
            return
        if len(boxes) != 1:
            raise LayoutError(f"{name}: {pcell} drew {len(boxes)} bodies for w={params['w']} l={params['l']}")
        drawn = boxes[0]
        if abs(drawn.width() - params["w"]) > 1e-3 or abs(drawn.height() - params["l"]) > 1e-3:
            raise LayoutError(f"{name}: {pcell} drawn {drawn.width():.3f} x {drawn.height():.3f} um for "
                              f"w={params['w']} l={params['l']}")
        placed = drawn.transformed(trans)
        self.devices.append({"name": name, "device": "cap_cmim" if pcell == "cmim" else pcell,
                             "w": params["w"], "l": params["l"],
                             "box": [placed.left, placed.bottom, placed.right, placed.top]})


    def record_mos(self, name, pcell, params, cell, trans):
        gates = db.Region(cell.begin_shapes_rec(self.layout.layer(*LAYERS["poly"])))
        gates &= db.Region(cell.begin_shapes_rec(self.layout.layer(*LAYERS["active"])))
        boxes = [polygon.bbox().to_dtype(self.layout.dbu) for polygon in gates.each_merged()]
        fingers = params.get("ng", 1)
        if len(boxes) != fingers:
            raise LayoutError(f"{name}: {pcell} drew {len(boxes)} gates for ng={fingers}")
        width = sum(box.height() for box in boxes)
        if abs(width - params["w"]) > 1e-3 or any(abs(box.width() - params["l"]) > 1e-3 for box in boxes):
            raise LayoutError(f"{name}: {pcell} gates drawn {width:.3f} um wide for w={params['w']} l={params['l']}")
        placed = cell.dbbox().transformed(trans)
        self.devices.append({"name": name, "device": f"sg13_lv_{pcell}", "w": params["w"], "l": params["l"],
                             "ng": fingers, "box": [placed.left, placed.bottom, placed.right, placed.top]})


# DEVICE ROWS (um)
TRACK = 0.4                             # channel track on Metal2
TRACK_SPACE = 0.4
STRAP = 0.3                             # Metal1 from a strip or gate bar to its track
GAP = 0.6                               # device to device in a row
TAP = 0.78
CONT, CONT_SPACE = 0.16, 0.18
POLY_BAR = (-0.52, -0.18)               # below the active, joined to the PCell's gate ends
CONT_Y = -0.435


class Mos:
    def __init__(self, name, pcell, w, l, ng, drain, gate, source):
        self.name, self.pcell, self.w, self.l, self.ng = name, pcell, w, l, ng
        self.drain, self.gate, self.source = drain, gate, source
        self.pitch = l + 0.38
        self.width = snap(ng * self.pitch + 0.3)
        self.height = w / ng

    def draw(self, d, x, y):
        d.place(self.name, self.pcell, {"w": self.w, "l": self.l, "ng": self.ng}, x, y)
        strips = [(self.source if i % 2 == 0 else self.drain, x + 0.15 + i * self.pitch)
                  for i in range(self.ng + 1)]

        # gate bar under the active
        pad = max(0.0, (0.3 - self.l) / 2)
        left = snap(x + 0.34 - pad)
        right = snap(x + 0.34 + (self.ng - 1) * self.pitch + self.l + pad)
        d.box("poly", left, y + POLY_BAR[0], right, y + POLY_BAR[1])
        d.box("m1", left, y - 0.5, right, y - 0.21)
        count = int((right - left - 0.14 + CONT_SPACE) / (CONT + CONT_SPACE) + 1e-9)
        first = snap((left + right - count * CONT - (count - 1) * CONT_SPACE) / 2)
        for k in range(count):
            cx = first + k * (CONT + CONT_SPACE)
            d.box("cont", cx, y + CONT_Y, cx + CONT, y + CONT_Y + CONT)
        return strips, [(self.gate, snap((left + right) / 2))]


def tracks_for(nets, start, widths):
    """Metal2 tracks upward from start, one for each net."""
    y, placed = start, {}
    for net in nets:
        width = widths.get(net, TRACK)
        placed[net] = (y, y + width)
        y += width + TRACK_SPACE
    return placed, y - TRACK_SPACE


class Row:
    def __init__(self, name, elements, well):
        self.name, self.elements, self.well = name, elements, well


def draw_row(d, row, x0, base, trunks, order, widths):
    """One row of MOS elements with gate tracks below and strip tracks above on Metal2, and its tie."""
    # element positions
    xs, x = [], x0 + 1.0
    for element in row.elements:
        xs.append(x)
        x = snap(x + element.width + GAP)
    right = x - GAP + 1.0

    # channels
    gates = sorted({e.gate for e in row.elements}, key=order.index)
    gate_tracks, top = tracks_for(gates, base + TAP + 0.7, widths)
    active = snap(top + 0.9)
    height = max(e.height for e in row.elements)
    nets = sorted({net for e in row.elements for net in (e.drain, e.source)}, key=order.index)
    strip_tracks, top = tracks_for(nets, snap(active + height + 0.7), widths)

    # devices and their straps
    terminals = {}
    for element, x in zip(row.elements, xs):
        strips, gate_pins = element.draw(d, x, active)
        for net, sx in strips:
            low, high = strip_tracks[net]
            d.box("m1", sx - STRAP / 2, active, sx + STRAP / 2, high)
            d.cuts("m1", sx - STRAP / 2, low, sx + STRAP / 2, high)
            terminals.setdefault(("top", net), []).append(sx)
        for net, gx in gate_pins:
            low, high = gate_tracks[net]
            d.box("m1", gx - STRAP / 2, low, gx + STRAP / 2, active - 0.21)
            d.cuts("m1", gx - STRAP / 2, low, gx + STRAP / 2, high)
            terminals.setdefault(("gate", net), []).append(gx)

    # tracks, each run to its trunk when it has one
    for (side, net), places in terminals.items():
        low, high = (gate_tracks if side == "gate" else strip_tracks)[net]
        left, right_end = min(places) - 0.3, max(places) + 0.3
        if net in trunks:
            tx1, tx2 = trunks[net]
            left = tx1
            d.cuts("m2", tx1, low, tx2, high)
        d.box("m2", left, low, right_end, high)

    # substrate or well tie along the row, run to its trunk on Metal1
    tie = "vdd" if row.well else "vss"
    tx1, tx2 = trunks[tie]
    if row.well:
        d.box("active", x0, base, right, base + TAP)
        for cx in contact_row(x0 + 0.2, right - 0.2):
            d.box("cont", cx, base + 0.31, cx + CONT, base + 0.31 + CONT)
        d.box("m1", x0 + 0.1, base + 0.14, right - 0.1, base + TAP - 0.14)
        d.box("nwell", x0 - 0.5, base - 0.5, right + 0.5, active + height + 0.5)
        # One pSD over the row. The devices' own pSD leave gaps narrower than pSD.b allows.
        d.box("psd", x0 + 0.82, active - 0.3, right - 0.82, active + height + 0.3)
    else:
        tap = d.layout.create_cell("ptap1", "SG13_dev", {"w": f"{snap(right - x0)}u", "l": f"{TAP}u"})
        d.cell.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(db.DVector(x0, base))))
    d.box("m1", tx1, base + 0.14, x0 + 1.0, base + TAP - 0.14)
    d.stack("m1", "m3", tx1, base + 0.14, tx2, base + TAP - 0.14)
    return top, right


def label_trunks(d, trunks, ports, height):
    """Each port's label on Metal3, in the middle of its trunk."""
    for net in ports:
        x1, x2 = trunks[net]
        d.label(net, "m3", snap((x1 + x2) / 2), snap(height / 2))


def contact_row(left, right):
    count = int((right - left + CONT_SPACE) / (CONT + CONT_SPACE) + 1e-9)
    first = snap((left + right - count * CONT - (count - 1) * CONT_SPACE) / 2)
    return [first + k * (CONT + CONT_SPACE) for k in range(count)]


def pins(cell, layout, layer):
    boxes = [shape.dbbox() for shape in cell.each_shape(layout.layer(layer, 2))]
    return sorted(boxes, key=lambda box: box.center().y)


def plate(cell, layout, x, y):
    return cell.dbbox_per_layer(layout.layer(*LAYERS["tm1"])).moved(x, y)


def shifted(box, dx):
    return db.DBox(box.left + dx, box.bottom, box.right + dx, box.top)


def note_png(path, text):
    """Add a tEXt comment after the PNG header chunk."""
    data = open(path, "rb").read()
    body = b"Comment\0" + text.encode()
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    open(path, "wb").write(data[:33] + chunk + data[33:])


def snapshot(gds, cell, folder, script):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(4, 4)
    view.zoom_box(box)
    width = 480
    path = os.path.join(folder, f"{cell}.png")
    view.save_image(path, width, round(width * box.height() / box.width()))
    note_png(path, f"{cell} as drawn by {script} (make layout-png), not extracted")


def save(layout, drawing, folder, script, png=None, **record):
    """Write the drawing's cell alone as GDS with its device record, and its picture into png if given."""
    os.makedirs(folder, exist_ok=True)
    for cell in [c for c in layout.each_cell() if c.cell_index() != drawing.cell.cell_index()]:
        if cell.is_top():
            layout.delete_cell(cell.cell_index())
    name = drawing.cell.name
    gds = os.path.join(folder, f"{name}.gds")
    layout.write(gds)
    with open(os.path.join(folder, f"{name}.json"), "w") as file:
        json.dump({"cell": name, "devices": drawing.devices, **record}, file, indent=1)
    if png:
        snapshot(gds, name, png, script)

