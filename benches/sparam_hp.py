import numpy as np

import sparam as two_stage
import trim
from gemq import netlist, sparam

TOP = ("xpa rf_in rf_out vcc_drv vcc_out vdd 0 iref_a iref_b code_a4 code_a3 code_a2 code_a1 code_a0 "
       "code_b4 code_b3 code_b2 code_b1 code_b0 cmp_a cmp_b bias_on gemq_pa_hp")
LIBRARY = netlist.subckts_of_files([trim.ROOT / "design" / "gemq_pa_hp.sp"])

# Each interface of the variant, opened between the calls on its input side and the rest, as the
# two-stage amplifier is opened at mid. The pairs are read in their odd and even modes.
CUTS = {
    "pre": (["pre_out"], {"xpre"}),
    "split": (["in_a", "in_b"], {"xpre", "xsplit"}),
    "combine": (["out_a", "out_b"], {"xpre", "xsplit", "xbranch_a", "xbranch_b"}),
}
TERMINATIONS = "rsource rf_in 0 50\nrload rf_out 0 50\n"


def ports(nodes):
    lines = []
    for number, node in enumerate(nodes, start=1):
        lines += [f"vp{number} p{number} 0 dc 0 ac 1 portnum {number} z0 50", f"rp{number} p{number} {node} 1m"]
    return "\n".join(lines) + "\n"


def opened(held, name):
    """S-parameters of the variant opened at one interface: the input side's ends first, then the rest's."""
    nets, side = CUTS[name]
    ends = [f"{net}_a" for net in nets] + [f"{net}_b" for net in nets]
    lines = "\n".join(netlist.split(LIBRARY, TOP, nets, side)) + "\n"
    return two_stage.analyse(name, held + lines + TERMINATIONS + ports(ends), len(ends))


def loop_figures(prefix, freq, gamma_input_side, gamma_output_side):
    loop = sparam.loop_check(freq, gamma_input_side, gamma_output_side)
    return {f"{prefix}_loop_gain": loop["zero_phase_gain"],
            f"{prefix}_loop_encirclements": loop["encirclements"],
            f"{prefix}_loop_distance": loop["min_distance"]}


def main():
    # The controllers' own searches set the codes here, and the DC search that the drive bench uses
    # is held against them once at each corner.
    codes, calibration = trim.calibrate_pair()
    codes_trim = trim.trim_search_pair()
    held = trim.held_pair(codes)

    freq, s = two_stage.analyse("cascade", held + TOP + "\n" + two_stage.PORTS, 2)
    mu = sparam.mu_factor(s)
    mu_min, mu_min_frequency = sparam.worst(freq, mu)
    s40 = sparam.at_frequency(freq, s, 40e9)
    figures = {
        "code_found_a": codes[0],
        "code_found_b": codes[1],
        "code_trim_a": codes_trim[0],
        "code_trim_b": codes_trim[1],
        "trim_code_difference": max(abs(found - trimmed) for found, trimmed in zip(codes, codes_trim)),
        "s21_40g_db": 20 * np.log10(abs(s40[1, 0])),
        "s11_40g_db": 20 * np.log10(abs(s40[0, 0])),
        "s22_40g_db": 20 * np.log10(abs(s40[1, 1])),
        "s12_40g_db": 20 * np.log10(abs(s40[0, 1])),
        "mu_min": mu_min,
        "mu_min_ghz": mu_min_frequency / 1e9,
        "mu_1g": sparam.at_frequency(freq, mu, 1e9),
    }

    freq, s = opened(held, "pre")
    figures.update(loop_figures("pre", freq, s[:, 0, 0], s[:, 1, 1]))
    for name in ("split", "combine"):
        freq, s = opened(held, name)
        input_even, input_odd = sparam.mode_reflections(s, 0, 1)
        output_even, output_odd = sparam.mode_reflections(s, 2, 3)
        figures.update(loop_figures(f"{name}_odd", freq, input_odd, output_odd))
        figures.update(loop_figures(f"{name}_even", freq, input_even, output_even))

    figures["odd_loop_gain"] = max(figures["split_odd_loop_gain"], figures["combine_odd_loop_gain"])
    figures["odd_loop_encirclements"] = max(figures["split_odd_loop_encirclements"],
                                            figures["combine_odd_loop_encirclements"], key=abs)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
