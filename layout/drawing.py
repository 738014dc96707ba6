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

