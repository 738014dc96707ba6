import pytest

from gemq import extraction as fingers

NETLIST = """* cell, extracted
.subckt cell a b y vdd vss
X0 y a vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.5u pre_layout=0
X1 vss a y vss sg13_lv_nmos ad=3p pd=8u as=1p ps=4u w=5u l=0.5u pre_layout=0
X2 y b vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.5u pre_layout=0
X3 y a vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=1u pre_layout=0
X4 y a vdd vdd sg13_lv_pmos ad=1p pd=4u as=2p ps=6u w=7u l=0.5u ng=2 pre_layout=0
X5 vdd a y vdd sg13_lv_pmos ad=2p pd=6u as=1p ps=4u w=7u l=0.5u ng=2 pre_layout=0
X6 y vss vss rppd w=0.5u l=4u b=0
Cw0 y vss 1.5e-15
.ends cell
"""


def devices(text):
    return {parsed[0]: parsed for parsed in map(fingers.device, text.split("\n")) if parsed}


def test_parallel_fingers_add_up():
    merged = devices(fingers.merge(NETLIST))
    assert sorted(merged) == ["X0", "X2", "X3", "X4"]
    name, nodes, model, params = merged["X0"]
    assert nodes == ["y", "a", "vss", "vss"] and model == "sg13_lv_nmos"
    assert fingers.value(params["w"]) == pytest.approx(10e-6)
    assert params["ng"] == "2"
    # X1 runs the other way round, so its drain area lands on the merged source
    assert fingers.value(params["ad"]) == pytest.approx(2e-12, rel=1e-4, abs=0)
    assert fingers.value(params["as"]) == pytest.approx(5e-12, rel=1e-4, abs=0)
    assert fingers.value(params["pd"]) == pytest.approx(8e-6)
    assert fingers.value(params["ps"]) == pytest.approx(14e-6)


def test_fingers_of_many_gates_count_them_all():
    _, _, _, params = devices(fingers.merge(NETLIST))["X4"]
    assert params["ng"] == "4"
    assert fingers.value(params["w"]) == pytest.approx(14e-6)
    assert fingers.value(params["ad"]) == pytest.approx(2e-12, rel=1e-4, abs=0)


def test_other_gates_lengths_and_lines_stay():
    text = fingers.merge(NETLIST)
    assert "X6 y vss vss rppd w=0.5u l=4u b=0" in text
    assert "Cw0 y vss 1.5e-15" in text
    assert text.index(".subckt") < text.index("X0") < text.index("X6") < text.index(".ends")
    assert fingers.value(devices(text)["X3"][3]["l"]) == pytest.approx(1e-6)


def test_garbled_netlists_fail():
    with pytest.raises(ValueError):
        fingers.merge(NETLIST.replace("w=5u l=0.5u pre_layout=0\nX1", "l=0.5u pre_layout=0\nX1"))
    with pytest.raises(ValueError):
        fingers.merge(NETLIST.replace("ad=3p", "ad=3q"))
    with pytest.raises(ValueError):
        fingers.merge(NETLIST.replace("pre_layout=0\nX2", "pre_layout=0\n+ m=1\nX2"))
    with pytest.raises(ValueError):
        fingers.merge(NETLIST.replace("ps=6u w=7u", "ps=6u bare w=7u"))


def test_merged_devices_take_schematic_names():
    schematic = fingers.netlist.subckts("""
.subckt cell a b y vdd vss
xn_pull y a vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xn_other y b vss vss sg13_lv_nmos w=5u l=0.5u ng=1
xp_unit0 vdd a y vdd sg13_lv_pmos w=7u l=0.5u ng=2
xp_unit1 vdd a y vdd sg13_lv_pmos w=7u l=0.5u ng=2
.ends cell
""")["cell"]
    merged = devices(fingers.merge(NETLIST, fingers.schematic_names(schematic)))
    assert sorted(merged) == ["X3", "xn_other", "xn_pull", "xp_unit0"]
    assert merged["xn_pull"][1] == ["y", "a", "vss", "vss"]


FLOATING = """.subckt cell a b vss
X0 a b vss rppd w=2u l=3u b=0
Cw0 f a 2e-15
Cw1 f b 1e-15
Cw2 f g 1e-15
Cw3 g vss 1e-15
Cw4 a b 0.5e-15
Rfloat0 f 0 1e15
Rfloat1 g 0 1e15
.ends cell
"""


def capacitors(text):
    found = {}
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].startswith("C"):
            pair = tuple(sorted(words[1:3]))
            found[pair] = found.get(pair, 0.0) + fingers.value(words[3])
    return found


def test_floating_nets_fold_into_their_neighbours():
    text, before, after = fingers.fold_floating(FLOATING)
    assert "Rfloat" not in text and " f " not in text and " g " not in text
    caps = capacitors(text)
    # f goes first: a-b gains 2*1/4, a-g 2*1/4 and b-g 1*1/4; then g (a 0.5, b 0.25, vss 1) goes
    total_g = 0.5 + 0.25 + 1.0
    assert caps[("a", "b")] == pytest.approx((0.5 + 0.5 + 0.5 * 0.25 / total_g) * 1e-15, rel=1e-4, abs=0)
    assert caps[("a", "vss")] == pytest.approx(0.5 * 1.0 / total_g * 1e-15, rel=1e-4, abs=0)
    assert caps[("b", "vss")] == pytest.approx(0.25 * 1.0 / total_g * 1e-15, rel=1e-4, abs=0)
    assert before == pytest.approx(5.5e-15, rel=1e-4, abs=0) and after == pytest.approx(sum(caps.values()))
    assert text.index("X0") < text.index("Cw") < text.index(".ends")


def test_a_floating_net_that_reaches_a_device_fails():
    with pytest.raises(ValueError):
        fingers.fold_floating(FLOATING.replace("X0 a b vss", "X0 a f vss"))
