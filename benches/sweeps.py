import csv
import os

import numpy as np
import skrf

import compression
import model
import trim
from gemq import rf

CORNER = os.environ["SIGNOFF_CORNER"]
# Available drive at 40 GHz, from small signal into saturation, dBm
MODEL_DRIVES = [-30, -20] + list(range(-16, 17))
TRANSISTOR_DRIVES = compression.DRIVES + [4, 6]
# OP1dB across the band, 1 GHz apart
BAND_GHZ = range(37, 48)
BAND_DRIVES = [-30, -20] + list(range(-10, 13))


def write(name, header, rows):
    with open(trim.FOLDER / name, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(header)
        writer.writerows([f"{value:.6g}" for value in row] for row in rows)


def db(x):
    return 20 * np.log10(np.abs(x))


def main():
    code = trim.trim_search()
    held = trim.held(code)
    stages, sense_ohm, overhead, _ = model.fit(held)
    circuit = model.model_circuit(stages, sense_ohm)

    # S-PARAMETERS, 1 to 100 GHz
    freq, transistors = model.s_parameters("cascade", held + model.AMPLIFIER)
    freq_model, modelled = model.s_parameters("cascade_model", circuit)
    if not np.array_equal(freq, freq_model):
        raise SystemExit("the two S-parameter sweeps differ in frequency")
    network = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=transistors, z0=50,
                           name=f"gemqbandamp_{CORNER}")
    network.write_touchstone(str(trim.FOLDER / f"gemqbandamp_{CORNER}"))
    write("sparameters.csv",
          ["frequency_ghz", "s21_db", "s11_db", "s22_db", "s12_db", "model_s21_db", "model_s11_db", "model_s22_db"],
          zip(freq / 1e9, db(transistors[:, 1, 0]), db(transistors[:, 0, 0]), db(transistors[:, 1, 1]),
              db(transistors[:, 0, 1]), db(modelled[:, 1, 0]), db(modelled[:, 0, 0]), db(modelled[:, 1, 1])))

    # POWER SWEEP at 40 GHz
    op1db, pae_1db, gain, runs = model.power_sweep(circuit, overhead, drives=MODEL_DRIVES)
    pin, pout, pdc = runs.T
    pdc = pdc + overhead
    write("power_model.csv", ["pin_dbm", "pout_dbm", "gain_db", "pdc_mw", "pae_pct"],
          zip(pin, pout, pout - pin, pdc * 1e3, rf.pae_pct(pout, pin, pdc)))

    driven = [compression.drive(held, level) for level in TRANSISTOR_DRIVES]
    t_pin = np.array([run["pin"] for run in driven])
    t_pout = np.array([run["pout"] for run in driven])
    t_pdc = np.array([run["pdc"] for run in driven])
    write("power_transistors.csv", ["pin_dbm", "pout_dbm", "gain_db", "pdc_mw", "pae_pct"],
          zip(t_pin, t_pout, t_pout - t_pin, t_pdc * 1e3, rf.pae_pct(t_pout, t_pin, t_pdc)))

    # OP1DB ACROSS THE BAND
    band = []
    for ghz in BAND_GHZ:
        point = model.power_sweep(circuit, overhead, ghz * 1e9, BAND_DRIVES)
        band.append((ghz, *point[:3]))
    write("op1db_band.csv", ["frequency_ghz", "op1db_dbm", "pae_op1db_pct", "gain_db"], band)

    figures = {
        "op1db_dbm": op1db,
        "pae_op1db_pct": pae_1db,
        "gain_db": gain,
        "psat_dbm": float(pout.max()),
        "pae_max_pct": float(np.max(rf.pae_pct(pout, pin, pdc))),
        "op1db_band_min_dbm": min(row[1] for row in band),
        "op1db_band_max_dbm": max(row[1] for row in band),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
