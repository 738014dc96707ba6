import numpy as np

import compression
import sparam
import trim
from gemq import netlist, rf, spicedata, stagemodel

F0 = stagemodel.F0
PERIODS = 20
# Available drive of the driver's side, dBm. The output stage's side gets OUTPUT_OFFSET more,
# about the driver's gain, so each stage is swept past the drive that it meets in the amplifier.
DRIVES = [-30, -14, -8, -4, -2, 0, 2, 4]
OUTPUT_OFFSET = 6
# Available drive of the model amplifier, dBm. The first two set its small-signal gain.
MODEL_DRIVES = [-30, -20] + list(range(-12, 15))

DESIGN = trim.ROOT / "design"
TOP = (DESIGN / "gemq_pa.sp").read_text()
LIBRARY = netlist.subckts(TOP)

# Each stage in the side decks: its side of the top, its calls there, and its nets and choke
STAGES = {
    "drv": dict(cell="nerf_driver", side="gemq_front", stage="xdrv", inductor="xlf1", model="stage_driver",
                nets=("xfront.n_in", "mid_front", "xfront.col_drv"), choke="l.xfront.xlc1.l1",
                feed="vfeed_drv", bias="bias_drv"),
    "out": dict(cell="nerf_output", side="gemq_back", stage="xout", inductor="xlf2", model="stage_output",
                nets=("mid_back", "xback.n_out", "xback.col_out"), choke="l.xback.xlc2.l1",
                feed="vfeed_out", bias="bias_out"),
}

SIDES = """
xfront rf_in mid_front vcc_drv bias_drv_stage 0 gemq_front
xback mid_back rf_out vcc_s bias_out_stage 0 gemq_back
xbias iref code4 code3 code2 code1 code0 vcc_out vcc_s bias_drv bias_out cmp bias_on vbp vdd 0 gemq_bias
vfeed_drv bias_drv bias_drv_stage 0
vfeed_out bias_out bias_out_stage 0
"""

AMPLIFIER = "xpa rf_in rf_out vcc_drv vcc_out vdd 0 iref code4 code3 code2 code1 code0 cmp bias_on gemq_pa\n"

MODEL_SUPPLIES = """
vcd vcc_drv 0 {vdd}
vco vcc_out 0 {vdd}
vdd vdd 0 {vdd}
xpa rf_in rf_out vcc_drv vcc_out vdd 0 gemq_pa_model
"""


def drawn_caps(cell):
    """Ci, Cf and Co of a stage as (size, count) per role, from its schematic."""
    stage = netlist.subckts_of_files([DESIGN / f"{cell}.sp"])[cell]
    roles = {"ci": {}, "cf": {}, "co": {}}
    for call in netlist.calls(stage):
        if call.model != "cap_cmim":
            continue
        plus, minus = call.nodes
        role = "ci" if plus == "rf_in" else "co" if (plus, minus) == ("col", "rf_out") else "cf" if minus == "col" else None
        if role:
            size = " ".join(sorted(call.params))
            roles[role][size] = roles[role].get(size, 0) + 1
    if not all(roles.values()):
        raise SystemExit(f"{cell}: no Ci, Cf or Co found among its cap_cmim")
    return roles


def quiescent(held):
    """Terminal voltages, choke and feed currents and supply currents at rest, with 50 ohm at every side port."""
    names = {}
    for key, stage in STAGES.items():
        for net, label in zip(stage["nets"], ("in", "out", "col")):
            names[f"{key}_{label}"] = f"v({net})"
        names[f"{key}_choke"] = f"i({stage['choke']})"
        names[f"{key}_feed"] = f"i({stage['feed']})"
        names[f"{key}_bias"] = f"v({stage['bias']})"
    names.update(sense_drop="v(vcc_out)-v(vcc_s)", i_vcd="-i(vcd)", i_vco="-i(vco)", i_vdd="-i(vdd)")
    lines = "".join(f"let {name} = {expression}\nprint {name}\n" for name, expression in names.items())
    terminations = "".join(f"rterm_{net} {net} 0 50\n" for net in ("rf_in", "mid_front", "mid_back", "rf_out"))
    log = trim.simulate("quiescent", held + SIDES + terminations + f".control\nop\n{lines}.endc\n")
    return spicedata.pick(log, list(names))


def block_runs(held, rest):
    """3-port Y of each stage alone (rf_in, rf_out, col) with its terminals held at their resting voltages.

    Lone copies of each stage's capacitors give the drawn values at the corner.
    """
    lines = ["xbias iref code4 code3 code2 code1 code0 vcc_out vcc_s bias_drv bias_out cmp bias_on vbp vdd 0 gemq_bias"]
    sources = {}
    for key, stage in STAGES.items():
        terminals = [f"{key}_{label}" for label in ("in", "out", "col")]
        lines.append(f"x{key} {' '.join(terminals)} {stage['bias']} 0 {stage['cell']}")
        for terminal, label in zip(terminals, ("in", "out", "col")):
            lines.append(f"v{terminal} {terminal} 0 dc {rest[f'{key}_{label}']:.9g} ac 0")
        sources[key] = [f"v{terminal}" for terminal in terminals]

    references = {}
    for key, stage in STAGES.items():
        for role, sizes in drawn_caps(stage["cell"]).items():
            for index, (size, count) in enumerate(sizes.items()):
                node = f"cref_{key}_{role}{index}"
                lines += [f"v{node} {node} 0 dc 0 ac 1", f"x{node} {node} 0 cap_cmim {size}"]
                references[node] = (key, role, count)

    control = ["set wr_singlescale", "set wr_vecnames"]
    currents = [f"i({source})" for key in STAGES for source in sources[key]]
    for column in range(3):
        on = [sources[key][column] for key in STAGES]
        control += [f"alter @{source}[acmag]=1" for source in on]
        control += [f"ac lin 61 10g 70g", f"wrdata y{column + 1}.txt {' '.join(currents)}"]
        control += [f"alter @{source}[acmag]=0" for source in on]
    control += ["ac lin 1 40g 40g", "let omega = 2*pi*40e9"]
    control += [f"let c_{node} = imag(i(v{node}))/omega\nprint c_{node}" for node in references]
    log = trim.simulate("blocks", held + "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n")

    y = {key: None for key in STAGES}
    freq = None
    for column in range(3):
        data = spicedata.read_wrdata(trim.FOLDER / f"y{column + 1}.txt", currents)
        freq = data["frequency"]
        for key in STAGES:
            if y[key] is None:
                y[key] = np.zeros((freq.size, 3, 3), complex)
            for row, source in enumerate(sources[key]):
                # ngspice gives a source's current into its positive node, out of the block
                y[key][:, row, column] = -data[f"i({source})"]

    drawn = {key: {"ci": 0.0, "cf": 0.0, "co": 0.0} for key in STAGES}
    values = spicedata.pick(log, [f"c_{node}" for node in references])
    for node, (key, role, count) in references.items():
        # a source's current flows out of the capacitor, so the reading is negative
        drawn[key][role] += -values[f"c_{node}"] * count
    return freq, y, drawn


def side_drive(held, pin_dbm):
    """Both sides driven at 40 GHz from 50 ohm into 50 ohm; each stage's terminal phasors and DC choke current."""
    name = f"sides_{pin_dbm:+.0f}dbm".replace("+", "p").replace("-", "m")
    vectors = []
    for stage in STAGES.values():
        vectors += [f"v({net})" for net in stage["nets"]] + [f"i({stage['choke']})"]
    vectors += ["v(source_drv)", "v(source_out)"]
    circuit = held + SIDES + (
        f"vsource_drv source_drv 0 sin(0 {rf.source_emf(pin_dbm):.6g} {F0:g})\nrsource_drv source_drv rf_in 50\n"
        f"vsource_out source_out 0 sin(0 {rf.source_emf(pin_dbm + OUTPUT_OFFSET):.6g} {F0:g})\nrsource_out source_out mid_back 50\n"
        "rload_drv mid_front 0 50\nrload_out rf_out 0 50\n"
        f".control\ntran 0.2p {compression.STOP:g} 0 {compression.STEP_LIMIT:g}\nset wr_singlescale\nset wr_vecnames\nwrdata {name}.txt {' '.join(vectors)}\n.endc\n")
    trim.simulate(name, circuit)
    data = spicedata.read_wrdata(trim.FOLDER / f"{name}.txt", vectors)
    t = data["time"]
    result = {}
    for key, stage in STAGES.items():
        v_in, v_out, v_col = (rf.fundamental(t, data[f"v({net})"], F0, PERIODS) for net in stage["nets"])
        choke = data[f"i({stage['choke']})"]
        # The choke's current runs from col to the supply, so the block's col terminal takes -i.
        result[key] = dict(v_in=v_in, v_out=v_out, v_col=v_col, i_col=-rf.fundamental(t, choke, F0, PERIODS),
                           i_dc=-rf.mean_over_periods(t, choke, F0, PERIODS))
    return result


def fit(held):
    """Each stage's model parameters at this corner, with the figures of the fit."""
    rest = quiescent(held)
    freq, y, drawn = block_runs(held, rest)
    drives = [side_drive(held, level) for level in DRIVES]

    stages, report = {}, {}
    for key, stage in STAGES.items():
        start = dict(ci=drawn[key]["ci"], co=drawn[key]["co"], cmu=1.5 * drawn[key]["cf"])
        params, error = stagemodel.fit_small_signal(freq, y[key], start)
        runs = [run[key] for run in drives]
        amplitude, current = stagemodel.device_drive(params, F0, *(np.array([run[name] for run in runs])
                                                                   for name in ("v_in", "v_out", "v_col", "i_col")))
        params["gm3"] = stagemodel.fit_cubic(amplitude, current, params["gm1"])
        i_dc = np.array([run["i_dc"] for run in runs])
        params["gm2"] = stagemodel.fit_square(amplitude, i_dc, i_dc[0])
        params["i0"] = -rest[f"{key}_choke"]
        params["rbias"] = rest[f"{key}_bias"] / rest[f"{key}_feed"]
        params["dc1"], params["dc2"] = stagemodel.fit_dc_rise(amplitude, i_dc, params)
        params["lf"] = stagemodel.series_inductance(LIBRARY[stage["side"]], stage["inductor"])
        stages[key] = params
        report[key] = dict(fit_error=error, drawn=drawn[key], amplitude=amplitude)

    sense_ohm = rest["sense_drop"] / -rest["out_choke"]
    # The bias network's own draw, which the model amplifier adds to its supplies' power
    overhead = trim.VDD * (rest["i_vdd"] + rest["i_vco"] + rest["out_choke"] + rest["i_vcd"] + rest["drv_choke"])
    return stages, sense_ohm, overhead, report


def model_circuit(stages, sense_ohm):
    cards = "\n".join(stagemodel.card(STAGES[key]["model"], params) for key, params in stages.items())
    top = stagemodel.model_top(TOP, {stage["side"]: (stage["stage"], stage["inductor"], stage["model"])
                                     for stage in STAGES.values()}, sense_ohm)
    return f"{top}\n{cards}\n" + MODEL_SUPPLIES


def s_parameters(name, circuit):
    return sparam.analyse(name, circuit + sparam.PORTS, 2)


def model_drive(circuit, pin_dbm, freq=F0):
    """The model amplifier at one drive: available input, output and DC power."""
    name = f"model_{freq / 1e9:.0f}g_{pin_dbm:+.0f}dbm".replace("+", "p").replace("-", "m")
    vectors = ["v(rf_source)", "v(rf_out)", "i(vcd)", "i(vco)", "i(vdd)"]
    trim.simulate(name, circuit + (
        f"vrf rf_source 0 sin(0 {rf.source_emf(pin_dbm):.6g} {freq:g})\nrsource rf_source rf_in 50\nrload rf_out 0 50\n"
        f".control\ntran {0.008 / freq:.4g} {60 / freq:.4g} 0 {0.02 / freq:.4g}\nset wr_singlescale\nset wr_vecnames\n"
        f"wrdata {name}.txt {' '.join(vectors)}\n.endc\n"))
    data = spicedata.read_wrdata(trim.FOLDER / f"{name}.txt", vectors)
    t = data["time"]
    supplies = [-rf.mean_over_periods(t, data[vector], freq, PERIODS) for vector in vectors[2:]]
    return (rf.available_dbm(rf.fundamental(t, data["v(rf_source)"], freq, PERIODS)),
            rf.power_dbm(rf.fundamental(t, data["v(rf_out)"], freq, PERIODS)),
            rf.dc_power_w(supplies, trim.VDD))


def power_sweep(circuit, overhead, freq=F0, drives=MODEL_DRIVES):
    """(OP1dB, PAE there in percent, small-signal gain) of the model amplifier."""
    runs = np.array([model_drive(circuit, level, freq) for level in drives])
    pin, pout, pdc = runs.T
    op1db = rf.op1db(pin, pout)
    pin_1db = float(np.interp(op1db, pout, pin))
    pdc_1db = float(np.interp(op1db, pout, pdc)) + overhead
    return op1db, rf.pae_pct(op1db, pin_1db, pdc_1db), float(np.mean(pout[:2] - pin[:2])), runs


def transistor_pae(held, pout_target, model_runs):
    """PAE of the transistors where their output reaches pout_target, from drives around the model's own.

    The drives start 1.5 dB either side of the model's drive for that output and widen, three steps
    at most, until they bracket it.
    """
    pin_model, pout_model, _ = model_runs.T
    centre = float(np.interp(pout_target, pout_model, pin_model))
    runs = {}
    for spread in (1.5, 3.0, 4.5):
        for level in (centre - spread, centre, centre + spread):
            if round(level, 3) not in runs:
                runs[round(level, 3)] = compression.drive(held, level, name=f"transistors_{len(runs)}")
        ordered = [runs[key] for key in sorted(runs)]
        pout = np.array([run["pout"] for run in ordered])
        if pout[0] <= pout_target <= pout[-1] and np.all(np.diff(pout) > 0):
            pae = [rf.pae_pct(run["pout"], run["pin"], run["pdc"]) for run in ordered]
            return float(np.interp(pout_target, pout, pae)), ordered
    raise SystemExit(f"transistor drives from {min(runs):.1f} to {max(runs):.1f} dBm never bracket {pout_target:.2f} dBm out")


def at_40g(freq, s, row, column):
    k = int(np.argmin(np.abs(freq - F0)))
    if abs(freq[k] - F0) > 1:
        raise SystemExit(f"the sweep misses {F0:g} Hz")
    return 20 * np.log10(abs(s[k, row, column]))


def main():
    code = trim.trim_search()
    held = trim.held(code)
    stages, sense_ohm, overhead, report = fit(held)

    freq, s_transistors = s_parameters("cascade", held + AMPLIFIER)
    circuit = model_circuit(stages, sense_ohm)
    freq_model, s_model = s_parameters("cascade_model", circuit)
    op1db, pae, gain, model_runs = power_sweep(circuit, overhead)
    pae_transistors, _ = transistor_pae(held, op1db, model_runs)

    s21 = at_40g(freq, s_transistors, 1, 0)
    s21_model = at_40g(freq_model, s_model, 1, 0)
    figures = {
        "code_found": code,
        "s21_error_db": abs(s21_model - s21),
        "s21_transistors_db": s21,
        "s21_model_db": s21_model,
        "s11_transistors_db": at_40g(freq, s_transistors, 0, 0),
        "s11_model_db": at_40g(freq_model, s_model, 0, 0),
        "op1db_dbm": op1db,
        "pae_op1db_pct": pae,
        "pae_transistors_pct": pae_transistors,
        "pae_error_pts": abs(pae - pae_transistors),
        "gain_model_db": gain,
        "bias_overhead_mw": overhead * 1e3,
        "sense_ohm": sense_ohm,
    }
    for key, params in stages.items():
        figures.update({
            f"{key}_ci_ff": params["ci"] * 1e15,
            f"{key}_ci_drawn_ff": report[key]["drawn"]["ci"] * 1e15,
            f"{key}_cmu_ff": params["cmu"] * 1e15,
            f"{key}_cf_drawn_ff": report[key]["drawn"]["cf"] * 1e15,
            f"{key}_co_ff": params["co"] * 1e15,
            f"{key}_co_drawn_ff": report[key]["drawn"]["co"] * 1e15,
            f"{key}_cpi_ff": params["cpi"] * 1e15,
            f"{key}_rb_ohm": params["rb"],
            f"{key}_tau_ps": params["tau"] * 1e12,
            f"{key}_gm1_ms": params["gm1"] * 1e3,
            f"{key}_gm2_ma_per_v2": params["gm2"] * 1e3,
            f"{key}_gm3_ma_per_v3": params["gm3"] * 1e3,
            f"{key}_dc1_ma_per_v": params["dc1"] * 1e3,
            f"{key}_dc2_ma_per_v2": params["dc2"] * 1e3,
            f"{key}_input_gm1_ms": stagemodel.input_referred(params, 1) * 1e3,
            f"{key}_input_gm3_ma_per_v3": stagemodel.input_referred(params, 3) * 1e3,
            f"{key}_i0_ma": params["i0"] * 1e3,
            f"{key}_lf_ph": params["lf"] * 1e12,
            f"{key}_fit_error_pct": report[key]["fit_error"] * 100,
            f"{key}_vbe_max_mv": report[key]["amplitude"].max() * 1e3,
        })
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
