import math

import pytest

from gemq import mismatch

F0 = 40e9


def test_reflection_on_the_circles():
    assert mismatch.reflection(2, 0) == pytest.approx(1 / 3)
    assert mismatch.reflection(3, 90) == pytest.approx(0.5j)
    assert mismatch.reflection(3, 270) == pytest.approx(-0.5j)
    assert mismatch.reflection(1, 135) == 0


def test_impedance_known_answers():
    assert mismatch.impedance(mismatch.reflection(2, 0)) == pytest.approx(100)
    assert mismatch.impedance(mismatch.reflection(2, 180)) == pytest.approx(25)
    assert mismatch.impedance(mismatch.reflection(3, 90)) == pytest.approx(30 + 40j)
    assert mismatch.impedance(mismatch.reflection(3, 270)) == pytest.approx(30 - 40j)


def test_series_load_inductive_and_capacitive():
    inductive = mismatch.series_load(30 + 40j, F0)
    assert inductive.kind == "l"
    assert inductive.resistance == pytest.approx(30)
    assert inductive.value == pytest.approx(40 / (2 * math.pi * F0))
    capacitive = mismatch.series_load(30 - 40j, F0)
    assert capacitive.kind == "c"
    assert capacitive.value == pytest.approx(1 / (2 * math.pi * F0 * 40))
    plain = mismatch.series_load(100, F0)
    assert (plain.kind, plain.resistance) == ("", pytest.approx(100))


def test_series_load_beside_its_shunt_gives_the_target():
    for vswr in (2, 3):
        for phase in range(0, 360, 45):
            z = mismatch.impedance(mismatch.reflection(vswr, phase))
            load = mismatch.series_load(z, F0, shunt_ohm=1e6)
            total = 1 / (1 / load.impedance(F0) + 1e-6)
            assert total == pytest.approx(z, rel=1e-9)


@pytest.mark.parametrize("call", [
    lambda: mismatch.reflection(0.5, 0),
    lambda: mismatch.reflection(float("nan"), 0),
    lambda: mismatch.reflection(2, float("inf")),
    lambda: mismatch.impedance(1.0),
    lambda: mismatch.series_load(-5 + 10j, F0),
    lambda: mismatch.series_load(50, 0),
    lambda: mismatch.series_load(50, F0, shunt_ohm=0),
    lambda: mismatch.series_load(50, F0, shunt_ohm=40),
])
def test_refuses_bad_input(call):
    with pytest.raises(ValueError):
        call()


def test_delivered_power():
    assert mismatch.delivered_dbm(1.0, 50) == pytest.approx(10.0, abs=1e-9)
    # only the real part of the admittance takes power: 0.5 * 1 V^2 * 30 / 2500 = 6 mW
    assert mismatch.delivered_dbm(1j, 30 + 40j) == pytest.approx(10 * math.log10(6), abs=1e-9)
    assert mismatch.delivered_dbm(2.0, 50) - mismatch.delivered_dbm(1.0, 50) == pytest.approx(6.0206, abs=1e-4)
    with pytest.raises(ValueError):
        mismatch.delivered_dbm(0.0, 50)
    with pytest.raises(ValueError):
        mismatch.delivered_dbm(float("nan"), 50)
