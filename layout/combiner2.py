import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(__file__))
from drawing import TM1_SPACE, Drawing, plate, snap, save  # noqa: E402

NAME = "combiner2"
OUTPUT_DIR = "build/layout"

# SIZES (um)
SHUNT = 6.95                            # xcc
ISOLATION_CAP = 6.95                    # xci
ISOLATION_W, ISOLATION_L = 3.75, 0.5    # xri

# FLOORPLAN (um)
# The isolation loop runs straight along y = 0, branch port a at the left and b at the right, with
# the common shunt above it on the axis x = 0. The arms land on the port tabs from outside.
STRAP = 3.0                             # TopMetal1 straps and via landings of the loop
CLEAR = 0.6                             # landing to the rppd's implants and to the MIM's Metal5 plate
TAB = 14.0                              # outer end of each branch port's TopMetal1
PORT = 12.5
TAP = (4.8, 7.8)                        # vss landing between the loop and the shunt


def draw():
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    d = Drawing(layout, NAME)
    half = STRAP / 2

    # ISOLATION ELEMENT, centred on the axis: landing, rppd, landing, MIM, landing
    rppd = layout.create_cell("rppd", "SG13_dev", {"w": f"{ISOLATION_W}u", "l": f"{ISOLATION_L}u"})
    implant = rppd.dbbox()
    a_landing = -CLEAR + implant.left - STRAP
    rppd_x = 0.0
    iso_landing = rppd_x + implant.right + CLEAR
    cap_x = iso_landing + STRAP + CLEAR + 0.6             # the MIM's Metal5 plate reaches 0.6 out
    b_landing = snap(cap_x + ISOLATION_CAP - 0.325 + TM1_SPACE + 0.1)
    shift = snap(-(a_landing + b_landing + STRAP) / 2)
    a_landing, rppd_x, iso_landing, cap_x, b_landing = (
        snap(x + shift) for x in (a_landing, rppd_x, iso_landing, cap_x, b_landing))
    rppd_y = snap(-ISOLATION_L / 2)

    # a down to the rppd's upper contact
    d.place("xri", "rppd", {"w": ISOLATION_W, "l": ISOLATION_L}, rppd_x, rppd_y)
    d.stack("m1", "tm1", a_landing, -half, a_landing + STRAP, half)
    d.box("m1", a_landing, rppd_y + ISOLATION_L + 0.07, rppd_x + ISOLATION_W - 0.02, half - 0.25)

    # the lower contact up to the MIM's top plate (iso)
    d.box("m1", rppd_x + 0.02, -half + 0.25, iso_landing + STRAP, rppd_y - 0.07)
    d.stack("m1", "tm1", iso_landing, -half, iso_landing + STRAP, half)
    cap_y = snap(-ISOLATION_CAP / 2)
    d.place("xci", "cmim", {"w": ISOLATION_CAP, "l": ISOLATION_CAP}, cap_x, cap_y)
    d.box("tm1", iso_landing, -half, cap_x + 1.0, half)

    # the bottom plate out to b
    d.box("m5", cap_x + ISOLATION_CAP, -half, b_landing + STRAP, half)
    d.stack("m5", "tm1", b_landing, -half, b_landing + STRAP, half)

    # PORT TABS, mirror images about the axis
    d.box("tm1", -TAB, -half, a_landing + STRAP, half)
    d.box("tm1", b_landing, -half, TAB, half)

    # SUBSTRATE TAP for the rppd's body, up to the shunt's bottom plate
    tap = layout.create_cell("ptap1", "SG13_dev", {"w": f"{STRAP}u", "l": "1u"})
    d.cell.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(db.DVector(-half, TAP[0] + 1.0))))
    d.stack("m1", "m5", -half, TAP[0], half, TAP[1])

    # COMMON SHUNT on the axis
    shunt_y = snap(TAP[1] - 0.2)
    top = plate(d.place("xcc", "cmim", {"w": SHUNT, "l": SHUNT}, -SHUNT / 2, shunt_y), layout, -SHUNT / 2, shunt_y)

    # PORTS
    d.label("a", "tm1", -PORT, 0)
    d.label("b", "tm1", PORT, 0)
    d.label("common", "tm1", 0, snap(top.center().y))
    d.label("iso", "tm1", snap(iso_landing + STRAP / 2), 0)     # for the loop's length test
    d.label("vss", "m5", 0, snap(sum(TAP) / 2))
    return layout, d


layout, drawing = draw()
save(layout, drawing, OUTPUT_DIR, "layout/combiner2.py", globals().get("png"))
