import json
from pathlib import Path

import klayout.db as db
import pytest

from gemq import loop, netlist

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "layout"
BODIES = {"cap_cmim": (36, 0), "rppd": (128, 0)}    # MIM and PolyRes


def microns(text):
    assert text.endswith("u"), f"size {text} not in um"
    return float(text[:-1])


def schematic_sizes(stage):
    body = netlist.subckts_of_files([ROOT / "design" / f"{stage}.sp"])[stage].body
    sizes = {}
    for call in map(netlist.instance, (line for line in body if line.startswith("x"))):
        if call.model in BODIES:
            params = dict(word.split("=") for word in call.params)
            sizes[call.name] = (call.model, microns(params["w"]), microns(params["l"]))
    return sizes


def drawn_bodies(stage):
    gds = BUILD / f"{stage}.gds"
    assert gds.is_file(), f"{gds} is missing (make layout)"
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(stage)
    assert top is not None, f"no cell {stage} in {gds}"
    bodies = {}
    for device, (layer, datatype) in BODIES.items():
        region = db.Region(top.begin_shapes_rec(layout.layer(layer, datatype)))
        bodies[device] = [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each_merged()]
    return bodies


@pytest.mark.parametrize("stage", ["nerf_driver", "nerf_output", "bias_ref", "cal_dac", "combiner2"])
def test_drawn_sizes_match_schematic(stage):
    sizes = schematic_sizes(stage)
    bodies = drawn_bodies(stage)
    record = json.loads((BUILD / f"{stage}.json").read_text())
    placed = {device["name"]: device for device in record["devices"] if device["device"] in BODIES}
    assert sorted(placed) == sorted(sizes)

    for name, (device, width, length) in sizes.items():
        box = db.DBox(*placed[name]["box"])
        matches = [body for body in bodies[device] if body == box]
        assert matches, f"{name}: no {device} body drawn at {box}"
        assert matches[0].width() == pytest.approx(width, abs=1e-3), f"{name}: w"
        assert matches[0].height() == pytest.approx(length, abs=1e-3), f"{name}: l"

    for device in BODIES:
        expected = sum(1 for kind, _, _ in sizes.values() if kind == device)
        assert len(bodies[device]) == expected, f"{device} bodies drawn"


def schematic_mos(cell):
    body = netlist.subckts_of_files([ROOT / "design" / f"{cell}.sp"])[cell].body
    sizes = {}
    for call in map(netlist.instance, (line for line in body if line.startswith("x"))):
        if call.model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            params = dict(word.split("=") for word in call.params)
            sizes[call.name] = (call.model, microns(params["w"]), microns(params["l"]), int(params["ng"]))
    return sizes


@pytest.mark.parametrize("cell", ["bias_ref", "cal_dac", "pre_feed"])
def test_drawn_mos_match_schematic(cell):
    """Every schematic MOS is drawn at its size, whole or as pieces named DEVICE.k; dummies are extra."""
    path = BUILD / f"{cell}.json"
    assert path.is_file(), f"{path} is missing (make layout)"
    drawn = {}
    for device in json.loads(path.read_text())["devices"]:
        if device["device"] not in ("sg13_lv_nmos", "sg13_lv_pmos") or device["name"].startswith("dummy"):
            continue
        name = device["name"].split(".")[0]
        model, width, length, fingers = drawn.get(name, (device["device"], 0.0, device["l"], 0))
        assert model == device["device"] and length == pytest.approx(device["l"]), f"{device['name']}: pieces differ"
        drawn[name] = (model, width + device["w"], length, fingers + device["ng"])
    sizes = schematic_mos(cell)
    assert sorted(drawn) == sorted(sizes)
    for name, (model, width, length, fingers) in sizes.items():
        assert drawn[name][0] == model, f"{name}: drawn as {drawn[name][0]}"
        assert drawn[name][1] == pytest.approx(width, abs=1e-3), f"{name}: w"
        assert drawn[name][2] == pytest.approx(length, abs=1e-3), f"{name}: l"
        assert drawn[name][3] == fingers, f"{name}: ng"


def test_combiner_loop_under_its_limit():
    """The extraction holds no inductance, so the drawn isolation loop must stay within the length
    whose inductance the combiner_loop rows simulate."""
    gds = BUILD / "combiner2.gds"
    assert gds.is_file(), f"{gds} is missing (make layout)"
    length, pieces = loop.loop_length(gds, "combiner2")
    assert set(pieces) == {"a", "iso", "b", "rppd0", "mim0"}, "the loop passes one rppd and one MIM"
    assert length <= loop.LIMIT_UM, f"isolation loop {length:.1f} um: {pieces}"
