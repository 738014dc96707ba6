import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(__file__))
from drawing import LAYERS, TM1_MIN, TM1_SPACE, Drawing, LayoutError, pins, plate, shifted, snap, save  # noqa: E402

# SIZES (um)
DRIVER_UNITS = 8
DRIVER_CI = 4.08
DRIVER_CF = 1.68
DRIVER_CO = 14.14
DRIVER_CHAIN = 8                        # ballast units in the mirror's base
OUTPUT_UNITS = 10
OUTPUT_CI = 3.45
OUTPUT_CF = 1.29
OUTPUT_CO = 16.73
OUTPUT_CHAIN = 2
BYPASS = 36.5
BALLAST_W, BALLAST_L = 0.5, 1.6
STOPPER_W, STOPPER_L = 4.6, 0.5
UNIT_NX = 2
MIRROR_NX = 1

# FLOORPLAN (um)
PITCH = 10.5                            # unit to unit
MIRROR_GAP = 19.2                       # between the two middle units, at least
CHAIN_PITCH = 1.35                      # mirror base chain, unit to unit
CHAIN_CLEARANCE = 1.0                   # from the chain to the nearest b_k metal
BUS = 3.0                               # top-metal buses and via landings
OUTPUT_DIR = "build/layout"

STAGES = [
    ("nerf_driver", DRIVER_UNITS, DRIVER_CI, DRIVER_CF, DRIVER_CO, DRIVER_CHAIN),
    ("nerf_output", OUTPUT_UNITS, OUTPUT_CI, OUTPUT_CF, OUTPUT_CO, OUTPUT_CHAIN),
]


def draw_stage(layout, name, units, ci, cf, co, chain):
    d = Drawing(layout, name)

    # DEVICE GEOMETRY
    probe = layout.create_cell("npn13G2", "SG13_dev", {"Nx": UNIT_NX})
    dx = -pins(probe, layout, 10)[0].center().x
    emitter = shifted(pins(probe, layout, 10)[0], dx)
    base, collector = [shifted(box, dx) for box in pins(probe, layout, 8)]
    hbt = shifted(probe.dbbox(), dx)
    stopper_cell = layout.create_cell("rppd", "SG13_dev", {"w": f"{STOPPER_W}u", "l": f"{STOPPER_L}u"})
    stopper_bottom, stopper_top = pins(stopper_cell, layout, 8)
    ballast_cell = layout.create_cell("rppd", "SG13_dev", {"w": f"{BALLAST_W}u", "l": f"{BALLAST_L}u"})
    ballast_bottom, ballast_top = pins(ballast_cell, layout, 8)

    # UNIT FLOORPLAN
    strap = max(TM1_MIN, cf + 0.2)      # covers the small MIM, whose own TopMetal1 is under the minimum width
    cf_x = snap(BUS / 2 + TM1_MIN + strap / 2)
    cf_y = snap(collector.center().y)
    col_y = snap(max(collector.top + 0.5, cf_y + cf / 2 + 0.3))
    stopper_y = snap(hbt.bottom - stopper_cell.dbbox().top - 0.35)
    bk_top = stopper_y + stopper_bottom.top
    bk_bottom = snap(bk_top - 1.5)
    ballast_x = snap(-STOPPER_W / 2 - 1.3)
    ballast_y = snap(stopper_y + stopper_bottom.bottom - ballast_top.bottom)
    bias_low = ballast_y + ballast_bottom.bottom - 0.1
    bias_high = ballast_y + ballast_bottom.top + 0.2
    ci_top = snap(bk_bottom - 1.7)
    ci_mid = ci_top - ci / 2
    chain_x = [(j - (chain - 1) / 2) * CHAIN_PITCH for j in range(chain)]
    chain_reach = chain_x[-1] + BALLAST_W / 2 + 0.2
    gap = max(MIRROR_GAP, 2 * snap(chain_reach + CHAIN_CLEARANCE + cf_x + strap / 2))
    half = units // 2
    centers = [-gap / 2 - (half - 1 - k) * PITCH if k < half else gap / 2 + (k - half) * PITCH
               for k in range(units)]

    # UNITS
    for k, x in enumerate(centers):
        d.trans = db.DTrans(db.DVector(x, 0))
        if k >= half:
            d.trans = d.trans * db.DTrans(db.DTrans.M90)     # Cf and its strap face the mirror on both halves
        d.place(f"xq{k}", "npn13G2", {"Nx": UNIT_NX}, dx, 0)
        d.stack("m2", "m3", emitter.left, emitter.bottom, emitter.right, emitter.top)

        # collector to the col bus, and Cf on the collector
        d.stack("m1", "m5", collector.left, collector.bottom, collector.right, collector.top)
        d.box("m5", collector.left, collector.bottom, cf_x - strap / 2 - 0.3, col_y + BUS)  # off the strap
        d.stack("m5", "tm2", -BUS / 2, col_y, BUS / 2, col_y + BUS)
        d.place(f"xcf{k}", "cmim", {"w": cf, "l": cf}, cf_x - cf / 2, cf_y - cf / 2)

        # base stopper under the base, ballast beside it, both meeting on b_k
        d.place(f"xrs{k}", "rppd", {"w": STOPPER_W, "l": STOPPER_L}, -STOPPER_W / 2, stopper_y)
        d.box("m1", base.left, stopper_y + stopper_top.bottom, base.right, base.top)
        d.place(f"xrb{k}", "rppd", {"w": BALLAST_W, "l": BALLAST_L}, ballast_x - BALLAST_W / 2, ballast_y)
        d.box("m1", ballast_x - BALLAST_W / 2 + ballast_top.left, stopper_y + stopper_bottom.bottom,
              -STOPPER_W / 2 + stopper_bottom.left, bk_top)
        d.cuts("m1", ballast_x - BALLAST_W / 2 + ballast_bottom.left, ballast_y + ballast_bottom.bottom,
               ballast_x - BALLAST_W / 2 + ballast_bottom.right, ballast_y + ballast_bottom.top)
        pad = 1.0
        d.stack("m1", "m5", -pad, bk_bottom, pad, bk_top)

        # b_k to the top plate of Cf
        d.box("m5", -pad, bk_bottom, cf_x + strap / 2, bk_top)
        d.box("tm1", cf_x - strap / 2, bk_bottom, cf_x + strap / 2, cf_y + cf / 2 + 0.1)
        d.cuts("m5", cf_x - strap / 2, bk_bottom, cf_x + strap / 2, bk_top)

        # Ci from b_k down to the rf_in bus
        cell = d.place(f"xci{k}", "cmim", {"w": ci, "l": ci}, -ci / 2, ci_top - ci)
        d.box("m5", -pad, ci_top, pad, bk_bottom)
        top = plate(cell, layout, -ci / 2, ci_top - ci)
        d.cuts("tm1", top.left, top.bottom, top.right, top.top)
    d.trans = db.DTrans()

    # MIRROR
    mirror = d.place("xqm", "npn13G2", {"Nx": MIRROR_NX}, 0, 0)
    mirror_base, mirror_collector = pins(mirror, layout, 8)
    mirror_emitter = pins(mirror, layout, 10)[0]
    d.stack("m2", "m3", mirror_emitter.left, mirror_emitter.bottom, mirror_emitter.right, mirror_emitter.top)

    # collector down to the bias bus on Metal2, left of the emitter
    riser = snap(mirror_base.left - 0.6)
    d.box("m1", riser, mirror_collector.bottom, mirror_collector.left + 0.2, mirror_collector.top)
    d.box("m1", riser, 0.3, riser + 0.4, mirror_collector.top)
    d.cuts("m1", riser, 0.3, riser + 0.4, mirror_collector.top)
    d.box("m2", riser, bias_low, riser + 0.4, mirror_collector.top)

    # MIRROR BASE CHAIN
    # An even chain takes bias at the top of its first unit, so that its last unit also ends at the top,
    # next to the mirror's base.
    if chain % 2:
        raise LayoutError(f"{name}: a mirror base chain of {chain} units ends on the bias bus")
    bottoms, tops = [], []
    for j, x in enumerate(chain_x):
        d.place(f"xrm{j}", "rppd", {"w": BALLAST_W, "l": BALLAST_L}, x - BALLAST_W / 2, ballast_y)
        bottoms.append(shifted(ballast_bottom, x - BALLAST_W / 2).moved(0, ballast_y))
        tops.append(shifted(ballast_top, x - BALLAST_W / 2).moved(0, ballast_y))
    for j in range(chain - 1):
        ends = bottoms if j % 2 == 0 else tops
        d.box("m1", ends[j].left, ends[j].bottom, ends[j + 1].right, ends[j + 1].top)

    # bias into the first unit, the last unit up to the mirror's base
    first, last = tops[0], tops[-1]
    d.cuts("m1", first.left, first.bottom, first.right, first.top)
    d.box("m2", first.left, bias_low, first.right, first.top)
    route_y = snap(last.top + 0.6)
    d.box("m1", last.left, last.bottom, last.right, route_y + 0.4)
    d.box("m1", min(-0.25, last.left), route_y, max(0.25, last.right), route_y + 0.4)
    d.box("m1", -0.25, route_y, 0.25, mirror_base.top)

    # SUBSTRATE TAPS between the transistors and at the row ends
    edges = sorted([(x - hbt.width() / 2, x + hbt.width() / 2) for x in centers]
                   + [(mirror.dbbox().left, mirror.dbbox().right)])
    taps = [edges[0][0] - 1.2] + [(a[1] + b[0]) / 2 for a, b in zip(edges, edges[1:])] + [edges[-1][1] + 1.2]
    tap = layout.create_cell("ptap1", "SG13_dev", {})
    metal = tap.dbbox_per_layer(layout.layer(*LAYERS["m1"]))
    for x in taps:
        corner = db.DPoint(snap(x), 0) - tap.dbbox().center()
        d.cell.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(corner)))
        landing = metal.moved(corner)
        d.stack("m1", "m3", landing.left, landing.bottom, landing.right, landing.top)

    # BUSES
    left, right = taps[0] - 1.0, taps[-1] + 1.0
    d.box("m3", left - BUS - 0.5, emitter.bottom, right, emitter.top)
    d.box("m2", left - BUS - 0.5, bias_low, right, bias_high)
    d.box("tm2", centers[0] - BUS / 2, ci_mid - BUS / 2, centers[-1] + BUS / 2, ci_mid + BUS / 2)
    d.box("tm2", centers[0] - BUS / 2, col_y, centers[-1] + BUS / 2, col_y + BUS)

    # OUTPUT CAPACITOR over the col bus, rf_out above it
    co_y = snap(col_y + BUS + TM1_SPACE)    # its top plate clears the collector stacks under a wide Co
    top = plate(d.place("xco", "cmim", {"w": co, "l": co}, -co / 2, co_y), layout, -co / 2, co_y)
    d.box("tm2", top.left, col_y, top.right, top.top)
    d.cuts("tm1", top.left, top.bottom, top.right, top.top)
    out_y = snap(max(co_y + co + 1.4, top.top + 2.1))
    d.box("m5", -BUS / 2, co_y + co, BUS / 2, out_y + BUS)
    d.stack("m5", "tm2", -BUS / 2, out_y, BUS / 2, out_y + BUS)

    # BYPASS left of the row, bias on TopMetal2 to its top plate, vss on Metal5 to its bottom plate
    island = left - BUS - 0.5
    bias_mid = snap((bias_low + bias_high) / 2)
    d.stack("m2", "tm2", island, bias_mid - BUS / 2, island + BUS, bias_mid + BUS / 2)
    d.stack("m3", "m5", island, emitter.bottom, island + BUS, emitter.top)
    cb_right = snap(island - 1.9)
    cb_y = snap(bias_mid + BUS - BYPASS / 2)
    top = plate(d.place("xcb", "cmim", {"w": BYPASS, "l": BYPASS}, cb_right - BYPASS, cb_y), layout,
                cb_right - BYPASS, cb_y)
    d.box("m5", cb_right + 0.5, emitter.bottom, island + BUS, emitter.top)
    d.box("tm2", top.left, bias_mid - BUS / 2, island + BUS, bias_mid + BUS / 2)
    d.cuts("tm1", top.left, bias_mid - BUS / 2, top.right, bias_mid + BUS / 2)

    # PROBES: every base node, and unit 0's transistor base
    for k, x in enumerate(centers):
        d.label(f"b{k}", "m5", x, (bk_bottom + bk_top) / 2)
    d.label("bs0", "m1", centers[0] + (base.left + base.right) / 2, (stopper_y + stopper_top.bottom + base.top) / 2)

    # PORTS
    d.label("rf_in", "tm2", 0, ci_mid)
    d.label("col", "tm2", 0, col_y + BUS / 2)
    d.label("rf_out", "tm2", 0, out_y + BUS / 2)
    d.label("bias", "m2", 0, bias_mid)
    d.label("vss", "m3", 0, snap(emitter.center().y))
    return d


for name, units, ci, cf, co, chain in STAGES:
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    drawing = draw_stage(layout, name, units, ci, cf, co, chain)
    save(layout, drawing, OUTPUT_DIR, "layout/pa_core.py", globals().get("png"))
