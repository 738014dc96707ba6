import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import inductor_q  # noqa: E402


@pytest.mark.parametrize("inductance", [0.24e-9, 0.6e-9, 2e-9])
def test_q_is_15_at_40_ghz_with_its_full_inductance(inductance):
    frequency, z, resistance_dc = inductor_q.impedance(inductance)
    at = int(np.argmin(abs(frequency - 40e9)))
    assert frequency[at] == pytest.approx(40e9)
    assert z[at].imag / z[at].real == pytest.approx(15, abs=0.02)
    assert z[at].imag / (2 * np.pi * 40e9) == pytest.approx(inductance, rel=0.002)
    assert resistance_dc == pytest.approx(2.4e9 * inductance, rel=0.001)


def test_loss_falls_toward_dc_and_stays_above_the_metal():
    frequency, z, resistance_dc = inductor_q.impedance(1e-9)
    assert np.all(np.diff(z.real) > 0)
    assert z.real[0] > resistance_dc
    # a Q of 15 at 40 GHz with the loss fixed there would give 1.9 at 5 GHz
    five = int(np.argmin(abs(frequency - 5e9)))
    assert 5 < z[five].imag / z[five].real < 9
