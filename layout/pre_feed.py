import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(__file__))
from drawing import Drawing, Mos, Row, draw_row, label_trunks, snap, save  # noqa: E402

# vbp is branch a's PMOS gate voltage, referred to vdd. The cell must be placed beside branch a's
# bias_ref on the same vdd strap, because each mV of vdd between the two moves the pre-driver's
# current by about 1.5%.

NAME = "pre_feed"
OUTPUT_DIR = "build/layout"
PORTS = ["vbp", "on", "feed", "vdd", "vss"]
ORDER = ["vdd", "vss", "feed", "vbp", "on", "on_n"]
UNITS = 32

# WIRES (um)
TRUNK = 0.6
TRUNK_SPACE = 0.8
# the feed carries about 0.5 mA
TRACK_WIDTH = {"vdd": 1.0, "vss": 0.8, "feed": 0.8}
TRUNK_WIDTH = {"vdd": 3.0, "vss": 2.0, "feed": 2.0}
ROW_SPACE = 1.0


def switch_row():
    return Row("switch", [
        Mos("xn_on_inv", "nmos", 0.5, 0.13, 1, "on_n", "on", "vss"),
        Mos("xn_feed_off", "nmos", 2, 0.13, 1, "feed", "on_n", "vss"),
    ], False)


def feed_row():
    # bias_ref's unit, so that the units copy its vbp diodes; xp_feed is drawn as pieces xp_feed.k
    units = [Mos(f"xp_feed.{k}", "pmos", 30, 0.3, 5, "feed", "vbp", "vdd") for k in range(UNITS)]
    return Row("feed", [
        Mos("xp_on_inv", "pmos", 1, 0.13, 1, "on_n", "on", "vdd"),
        Mos("dummy_feed.0", "pmos", 6, 0.3, 1, "vdd", "vdd", "vdd"),
        *units,
        Mos("dummy_feed.1", "pmos", 6, 0.3, 1, "vdd", "vdd", "vdd"),
    ], True)


def draw():
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    d = Drawing(layout, NAME)

    # TRUNKS on Metal3, left of the rows
    trunks, x = {}, 0.0
    for net in ORDER:
        width = TRUNK_WIDTH.get(net, TRUNK)
        trunks[net] = (x, snap(x + width))
        x = snap(x + width + TRUNK_SPACE)
    x0 = snap(x + 1.0)

    # ROWS, the standby switch and inverter at the left end
    y = 0.0
    for row in (switch_row(), feed_row()):
        top, _ = draw_row(d, row, x0, y, trunks, ORDER, TRACK_WIDTH)
        y = snap(top + ROW_SPACE)
    height = y - ROW_SPACE
    for x1, x2 in trunks.values():
        d.box("m3", x1, 0, x2, height)

    # PORTS on their trunks
    label_trunks(d, trunks, PORTS, height)
    return layout, d


layout, drawing = draw()
save(layout, drawing, OUTPUT_DIR, "layout/pre_feed.py", globals().get("png"))
