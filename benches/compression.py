from dataclasses import dataclass

import numpy as np

import trim
from gemq import ballast, netlist, rf, spicedata
from gemq.sweep import Sweep

F0 = 40e9
PERIODS = 20
# Transient length and step limit of each drive
STOP = 1.0e-9
STEP_LIMIT = 0.5e-12
# Available input power, dBm. The lowest two set the small-signal gain and the calibration drive limit.
DRIVES = [-30, -20, -12, -8, -6, -4, -2, 0, 2]
# The output stage's DC current may rise this much under drive while the controller searches.
CAL_DRIVE_RISE = 0.01

LOAD_50 = "rload rf_out 0 50\n"
# Each ballast size gets a lone rppd with this current in every deck, which gives its resistance at the run's corner.
REFERENCE_AMPS = 10e-6


@dataclass(frozen=True)
class Amplifier:
    top: str              # the deck's call of the top
    files: tuple          # design files that define the top and its macros
    stages: tuple         # (name, input node, output node) of each stage whose gain is read
    collectors: tuple     # output collector nodes, for the peak
    chokes: tuple         # current vectors of the output chokes, which sum to the output stages' DC current
    arrays: tuple         # instance paths of the output arrays, whose unit base currents are read


TWO_STAGE = Amplifier(
    top="xpa rf_in rf_out vcc_drv vcc_out vdd 0 iref code4 code3 code2 code1 code0 cmp bias_on gemq_pa",
    files=("gemq_pa.sp", "nerf_output.sp"),
    stages=(("driver", "rf_in", "xpa.mid"), ("output", "xpa.mid", "rf_out")),
    collectors=("xpa.xback.col_out",),
    chokes=("l.xpa.xback.xlc2.l1",),
    arrays=("xpa.xback.xout",),
)


def ballast_lines(amplifier):
    """Reference devices, and the drop across each output unit's ballast as a vector of its own."""
    library = netlist.subckts_of_files([trim.ROOT / "design" / name for name in amplifier.files])
    units = ballast.units(library)
    sizes = sorted({unit.params for unit in units})
    devices = "".join(f"iballast_ref{index} 0 ballast_ref{index} {REFERENCE_AMPS:g}\n"
                      f"xballast_ref{index} ballast_ref{index} 0 0 rppd {size}\n" for index, size in enumerate(sizes))
    drops = {}
    for number, array in enumerate(amplifier.arrays):
        def node(net):
            return netlist.flat_net(library, amplifier.top, array, net)
        # A port of the stage, such as its bias feed, carries the name of the net outside it.
        for unit in units:
            label = unit.base if len(amplifier.arrays) == 1 else f"{array}.{unit.base}"
            drops[label] = (f"drop{number}_{unit.base}", f"v({node('bias')}) - v({node(unit.base)})", unit.params)
    lets = "".join(f"let {vector} = {expression}\n" for vector, expression, _ in drops.values())
    references = {size: f"v(ballast_ref{index})" for index, size in enumerate(sizes)}
    return devices, lets, drops, references


def drive(held, pin_dbm, load=LOAD_50, name=None, amplifier=TWO_STAGE):
    """One 40 GHz transient at the available drive, into load (SPICE lines at rf_out)."""
    emf = rf.source_emf(pin_dbm)
    name = name or f"drive_{pin_dbm:+.0f}dbm".replace("+", "p").replace("-", "m")
    devices, lets, drops, references = ballast_lines(amplifier)
    nodes = ["rf_source", "rf_in", "rf_out"] + [node for _, *ends in amplifier.stages for node in ends]
    nodes = [f"v({node})" for node in dict.fromkeys(nodes)]
    collectors = [f"v({node})" for node in amplifier.collectors]
    supplies = ["i(vcd)", "i(vco)", "i(vdd)"]
    chokes = [f"i({choke})" for choke in amplifier.chokes]
    vectors = nodes + collectors + supplies + chokes + [vector for vector, _, _ in drops.values()] + list(references.values())
    circuit = held + (
        f"{amplifier.top}\n"
        f"vrf rf_source 0 sin(0 {emf:.6g} {F0:g})\n"
        "rsource rf_source rf_in 50\n"
        f"{load}{devices}"
        f".control\ntran 0.2p {STOP:g} 0 {STEP_LIMIT:g}\n{lets}set wr_singlescale\nset wr_vecnames\n"
        f"wrdata {name}.txt {' '.join(vectors)}\n.endc\n")
    trim.simulate(name, circuit)
    data = spicedata.read_wrdata(trim.FOLDER / f"{name}.txt", vectors)
    t = data["time"]
    resistance = {size: ballast.resistance_ohm(data[vector], REFERENCE_AMPS) for size, vector in references.items()}
    base_currents = {label: ballast.mean_current(t, data[vector], resistance[size], F0, PERIODS)
                     for label, (vector, _, size) in drops.items()}
    phasor = {node: rf.fundamental(t, data[node], F0, PERIODS) for node in nodes}
    # ngspice gives a source's current into its positive node, so a supply delivers -i.
    supply_amps = [-rf.mean_over_periods(t, data[vector], F0, PERIODS) for vector in supplies]
    window = t >= t[-1] - PERIODS / F0
    run = {
        "pin": rf.available_dbm(phasor["v(rf_source)"]),
        "pout": rf.power_dbm(phasor["v(rf_out)"]),
        "supplies": supply_amps,
        "pdc": rf.dc_power_w(supply_amps, trim.VDD),
        "iq": sum(-rf.mean_over_periods(t, data[choke], F0, PERIODS) for choke in chokes),
        "vce_peak": max(float(np.max(data[node][window])) for node in collectors),
        "vce_peaks": {node: float(np.max(data[f"v({node})"][window])) for node in amplifier.collectors},
        "v_out": phasor["v(rf_out)"],
        "base_currents": base_currents,
    }
    for stage, start, end in amplifier.stages:
        run[f"{stage}_gain"] = 20 * np.log10(abs(phasor[f"v({end})"] / phasor[f"v({start})"]))
    return run


def at(pin, values, pin_target):
    return float(np.interp(pin_target, pin, values))


def sweep_of(held, grid=DRIVES, amplifier=TWO_STAGE):
    return Sweep(lambda level: drive(held, level, amplifier=amplifier), grid)


def main():
    code = trim.trim_search()
    held = trim.held(code)

    # Small-signal drives, the largest, the two that bracket 6 dBm output and the two that bracket the
    # search's drive limit: the figures read only these, and the grid is that of a full sweep.
    sweep = sweep_of(held)
    for level in DRIVES[:2] + DRIVES[-1:]:
        sweep.run(level)
    gain_ss = sweep.gain(DRIVES[:2])
    sweep.bracket(lambda run: run["pout"], 6.0, sweep.start_for(6.0, gain_ss))
    iq_small = sweep.runs[DRIVES[0]]["iq"]
    sweep.bracket(lambda run: run["iq"] / iq_small - 1, CAL_DRIVE_RISE)
    runs = sweep.ordered()
    _, base_current_min = ballast.least(runs[-1]["base_currents"])
    pin = np.array([run["pin"] for run in runs])
    pout = np.array([run["pout"] for run in runs])

    compression, pin_6dbm = rf.compression_at_pout(pin, pout, 6.0)
    pdc = at(pin, [run["pdc"] for run in runs], pin_6dbm)
    stage = {}
    for key in ("driver_gain", "output_gain"):
        gains = [run[key] for run in runs]
        stage[key] = float(np.mean(gains[:2]) - at(pin, gains, pin_6dbm))

    # Drive allowed during the search: where the output stage's DC current has risen by CAL_DRIVE_RISE.
    rise = np.array([run["iq"] for run in runs]) / runs[0]["iq"] - 1
    above = np.flatnonzero(rise >= CAL_DRIVE_RISE)
    if above.size == 0 or above[0] == 0:
        raise SystemExit(f"the DC current rise never crosses {CAL_DRIVE_RISE:.0%} inside the sweep")
    k = above[0]
    limit = pin[k - 1] + (pin[k] - pin[k - 1]) * (CAL_DRIVE_RISE - rise[k - 1]) / (rise[k] - rise[k - 1])

    figures = {
        "code_found": code,
        "gain_ss_db": float(np.mean(pout[:2] - pin[:2])),
        "gain_comp_db": compression,
        "pin_6dbm_dbm": pin_6dbm,
        "pae_pct": rf.pae_pct(6.0, pin_6dbm, pdc),
        "pdc_6dbm_mw": pdc * 1e3,
        "idrv_6dbm_ma": at(pin, [run["supplies"][0] for run in runs], pin_6dbm) * 1e3,
        "iout_6dbm_ma": at(pin, [run["supplies"][1] for run in runs], pin_6dbm) * 1e3,
        "ibias_6dbm_ma": at(pin, [run["supplies"][2] for run in runs], pin_6dbm) * 1e3,
        "driver_comp_db": stage["driver_gain"],
        "output_comp_db": stage["output_gain"],
        "vce_peak_v": runs[-1]["vce_peak"],
        "base_current_min_ua": base_current_min * 1e6,
        "pout_max_dbm": float(pout[-1]),
        "cal_drive_limit_dbm": limit,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
