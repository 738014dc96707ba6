import klayout.db as db
import pytest

from gemq import loop

NETLIST = """* combiner2, extracted
.subckt combiner2 common a b vss
X0 a iso vss rppd l=0.5u w=3.75u b=0
X1 common vss cap_cmim l=6.95u w=6.95u
X2 iso b cap_cmim l=6.95u w=6.95u
Cw0 a vss 3e-15
.ends combiner2
"""


# INDUCTANCE
def test_bar_of_one_millimetre():
    # Grover: 0.2 nH/mm x (ln(2000 / 5) + 0.5 + 0.2235 x 5 / 1000) = 1.2987 nH
    assert loop.partial_inductance(1000, 3, 2) * 1e12 == pytest.approx(1298.7, rel=1e-3)


def test_short_bar_has_less_per_length():
    short = loop.partial_inductance(50, 3, 2) / 50
    long = loop.partial_inductance(500, 3, 2) / 500
    assert short < long
    # 0.2 nH/mm x 0.05 mm x (ln(20) + 0.5 + 0.02235) = 35.2 pH
    assert loop.partial_inductance(50, 3, 2) * 1e12 == pytest.approx(35.2, rel=1e-2)


@pytest.mark.parametrize("size", [(0, 3, 2), (50, -3, 2), (50, 3, 0)])
def test_bar_without_size_fails(size):
    with pytest.raises(ValueError):
        loop.partial_inductance(*size)


def test_limit_stays_under_the_aims():
    # 160 pH takes the odd mode to the 15 dB aims (design review R44); 80 um gives 63.7 pH
    assert loop.limit_inductance() * 1e12 == pytest.approx(63.7, rel=1e-2)


# DRAWN LENGTH
def drawn(tmp_path, labels=("a", "iso", "b"), rppd=True):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("combiner2")
    tm1 = layout.layer(126, 0)
    for x1, x2 in [(0, 10), (12, 20), (22, 30)]:
        cell.shapes(tm1).insert(db.DBox(x1, 0, x2, 3))
    for name, x in zip(labels, (5, 16, 26)):
        cell.shapes(layout.layer(126, 2)).insert(db.DText(name, db.DTrans(db.DVector(x, 1.5))))
    cell.shapes(layout.layer(36, 0)).insert(db.DBox(19, -2, 23, 5))       # touches iso and b
    cell.shapes(layout.layer(36, 0)).insert(db.DBox(0, 20, 7, 27))        # off the loop
    if rppd:
        cell.shapes(layout.layer(128, 0)).insert(db.DBox(10, 0, 12, 0.5))
    path = tmp_path / "combiner2.gds"
    layout.write(str(path))
    return path


def test_length_of_a_known_loop(tmp_path):
    length, pieces = loop.loop_length(drawn(tmp_path), "combiner2")
    assert pieces == pytest.approx({"a": 13, "iso": 11, "b": 11, "rppd0": 2.5, "mim0": 11})
    assert length == pytest.approx(48.5)


def test_unlabelled_loop_fails(tmp_path):
    with pytest.raises(ValueError, match="iso"):
        loop.loop_length(drawn(tmp_path, labels=("a", "x", "b")), "combiner2")


def test_loop_without_rppd_fails(tmp_path):
    with pytest.raises(ValueError, match="rppd"):
        loop.loop_length(drawn(tmp_path, rppd=False), "combiner2")


def test_missing_cell_fails(tmp_path):
    with pytest.raises(ValueError, match="no cell"):
        loop.loop_length(drawn(tmp_path), "other")


# NETLIST WITH THE LOOP
def test_inductance_goes_between_port_and_rppd():
    lines = loop.with_loop(NETLIST, "combiner2", 64e-12).split("\n")
    assert "X0 a_loop iso vss rppd l=0.5u w=3.75u b=0" in lines
    assert lines[lines.index(".ends combiner2") - 1] == "Lloop a a_loop 6.4e-11"
    assert "X2 iso b cap_cmim l=6.95u w=6.95u" in lines


def test_netlist_without_the_cell_fails():
    with pytest.raises(ValueError, match="no subcircuit"):
        loop.with_loop(NETLIST, "combiner3", 64e-12)


def test_netlist_without_rppd_on_a_fails():
    with pytest.raises(ValueError, match="0 rppd"):
        loop.with_loop(NETLIST.replace("X0 a iso", "X0 b iso"), "combiner2", 64e-12)
