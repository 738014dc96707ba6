import cmath
import math
from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class SeriesLoad:
    """A resistor in series with an inductor or a capacitor (kind "l", "c" or "" for none)."""
    resistance: float
    kind: str
    value: float

    def impedance(self, f):
        omega = 2 * math.pi * f
        if self.kind == "l":
            return complex(self.resistance, omega * self.value)
        if self.kind == "c":
            return complex(self.resistance, -1 / (omega * self.value))
        return complex(self.resistance, 0)


def reflection(vswr, phase_deg):
    if not (math.isfinite(vswr) and vswr >= 1):
        raise ValueError(f"VSWR {vswr!r} must be at least 1")
    if not math.isfinite(phase_deg):
        raise ValueError("phase must be finite")
    return (vswr - 1) / (vswr + 1) * cmath.exp(1j * math.radians(phase_deg))


def impedance(gamma, z0=50.0):
    if not abs(gamma) < 1:
        raise ValueError(f"|reflection| of {abs(gamma):g} is not below 1")
    return z0 * (1 + gamma) / (1 - gamma)


def series_load(z, f0, shunt_ohm=math.inf):
    """The series R with L or C that, beside a shunt resistor, presents z at f0."""
    z = complex(z)
    if not (cmath.isfinite(z) and z.real > 0):
        raise ValueError(f"impedance {z} must have a positive real part")
    if not (math.isfinite(f0) and f0 > 0):
        raise ValueError("frequency must be positive")
    if not shunt_ohm > 0:
        raise ValueError("shunt resistance must be positive")
    series = 1 / (1 / z - 1 / shunt_ohm)
    if series.real <= 0:
        raise ValueError(f"a {shunt_ohm:g} ohm shunt leaves no series resistance for {z}")
    omega = 2 * math.pi * f0
    if abs(series.imag) < 1e-9 * abs(series):
        return SeriesLoad(series.real, "", 0.0)
    if series.imag > 0:
        return SeriesLoad(series.real, "l", series.imag / omega)
    return SeriesLoad(series.real, "c", -1 / (omega * series.imag))


def delivered_dbm(v_phasor, z):
    """Power of the fundamental into impedance z, from the peak voltage phasor across it."""
    v, z = complex(v_phasor), complex(z)
    if not (cmath.isfinite(v) and cmath.isfinite(z) and z.real > 0):
        raise ValueError("voltage and impedance must be finite, with a positive real part")
    watts = 0.5 * abs(v) ** 2 * (1 / z).real
    if watts <= 0:
        raise ValueError("no power is delivered")
    return float(10 * np.log10(watts / 1e-3))
