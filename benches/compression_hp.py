import numpy as np

import compression
import trim
from gemq import ballast, rf

# Available input power, dBm. The lowest two set the small-signal gain, and 2 dB steps bracket
# 8 and 10.5 dBm output at every corner. Each drive of the variant costs about a minute.
DRIVES = [-30, -20, -10, -8, -6, -4, -2]
TARGETS_DBM = {"8dbm": 8.0, "10p5dbm": 10.5}

VARIANT = compression.Amplifier(
    top=("xpa rf_in rf_out vcc_drv vcc_out vdd 0 iref_a iref_b code_a4 code_a3 code_a2 code_a1 code_a0 "
         "code_b4 code_b3 code_b2 code_b1 code_b0 cmp_a cmp_b bias_on gemq_pa_hp"),
    files=("gemq_pa_hp.sp", "gemq_pa.sp", "nerf_output.sp"),
    stages=(("pre", "rf_in", "xpa.pre_out"), ("branch_a", "xpa.in_a", "xpa.out_a"),
            ("branch_b", "xpa.in_b", "xpa.out_b"), ("combiner", "xpa.out_a", "rf_out")),
    collectors=("xpa.xbranch_a.xback.col_out", "xpa.xbranch_b.xback.col_out"),
    chokes=("l.xpa.xbranch_a.xback.xlc2.l1", "l.xpa.xbranch_b.xback.xlc2.l1"),
    arrays=("xpa.xbranch_a.xback.xout", "xpa.xbranch_b.xback.xout"),
)


def main():
    codes = trim.trim_search_pair()
    held = trim.held_pair(codes)

    # Small-signal drives, the largest, and the two that bracket each output aim within reach and OP1dB
    sweep = compression.sweep_of(held, DRIVES, VARIANT)
    for level in DRIVES[:2] + DRIVES[-1:]:
        sweep.run(level)
    gain_ss = sweep.gain(DRIVES[:2])
    for target in TARGETS_DBM.values():
        if sweep.runs[DRIVES[-1]]["pout"] >= target:
            sweep.bracket(lambda run: run["pout"], target, sweep.start_for(target, gain_ss))
    sweep.bracket(lambda run: gain_ss - run["pout"] + run["pin"], 1.0, len(DRIVES) - 2)
    runs = sweep.ordered()
    pin = np.array([run["pin"] for run in runs])
    pout = np.array([run["pout"] for run in runs])
    largest = runs[-1]
    _, base_current_min = ballast.least(largest["base_currents"])

    figures = {
        "code_found_a": codes[0],
        "code_found_b": codes[1],
        "gain_ss_db": float(np.mean(pout[:2] - pin[:2])),
        "op1db_dbm": rf.op1db(pin, pout),
    }
    for label, target in TARGETS_DBM.items():
        # 10.5 dBm is the typical corner's aim; a slow corner may saturate below it, and then its
        # figures are left out, so that only a row that asks for them there fails.
        if pout.max() < target:
            print(f"# output reaches only {pout.max():.2f} dBm, below {target} dBm")
            continue
        comp, pin_target = rf.compression_at_pout(pin, pout, target)
        pdc = compression.at(pin, [run["pdc"] for run in runs], pin_target)
        figures[f"gain_comp_{label}_db"] = comp
        figures[f"pin_{label}_dbm"] = pin_target
        figures[f"pae_{label}_pct"] = rf.pae_pct(target, pin_target, pdc)
        figures[f"pdc_{label}_mw"] = pdc * 1e3
        for stage, *_ in VARIANT.stages:
            gains = [run[f"{stage}_gain"] for run in runs]
            figures[f"{stage}_comp_{label}_db"] = float(np.mean(gains[:2]) - compression.at(pin, gains, pin_target))
    figures.update({
        "vce_peak_v": largest["vce_peak"],
        "base_current_min_ua": base_current_min * 1e6,
        "pout_max_dbm": float(pout[-1]),
    })
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
