import numpy as np

import trim
from gemq import sparam, spicedata

PORTS = """
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
vp2 p2 0 dc 0 ac 1 portnum 2 z0 50
rp1 p1 rf_in 1m
rp2 p2 rf_out 1m
"""

# Each side of mid between its own ports, biased as in the amplifier, for the stage checks.
SIDES = """
xfront rf_in mid_front vcc_drv bias_drv 0 gemq_front
xback mid_back rf_out vcc_s bias_out 0 gemq_back
xbias iref code4 code3 code2 code1 code0 vcc_out vcc_s bias_drv bias_out cmp bias_on vbp vdd 0 gemq_bias
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
vp2 p2 0 dc 0 ac 1 portnum 2 z0 50
vp3 p3 0 dc 0 ac 1 portnum 3 z0 50
vp4 p4 0 dc 0 ac 1 portnum 4 z0 50
rp1 p1 rf_in 1m
rp2 p2 mid_front 1m
rp3 p3 mid_back 1m
rp4 p4 rf_out 1m
"""

SWEEP = "sp lin 199 1g 100g"
BAND = (37e9, 43e9)


def analyse(name, circuit, ports):
    # Operating point and S-parameters on Sparse 1.3: under the KLU that the variant's configuration
    # sets for its transients, the operating point of its combiner side failed at fast_hot.
    circuit += ".option sparse\n"
    names = [f"s_{row}_{column}" for row in range(1, ports + 1) for column in range(1, ports + 1)]
    control = f".control\n{SWEEP}\nset wr_singlescale\nset wr_vecnames\nwrdata {name}.txt {' '.join(names)}\n.endc\n"
    trim.simulate(name, circuit + control)
    data = spicedata.read_wrdata(trim.FOLDER / f"{name}.txt", names)
    s = np.array([[data[f"s_{row}_{column}"] for column in range(1, ports + 1)] for row in range(1, ports + 1)])
    return data["frequency"], np.moveaxis(s, -1, 0)


def main():
    # The controller's own search sets the code here, and the DC search that the drive benches use
    # is held against it once at each corner.
    code, calibration = trim.calibrate()
    code_trim = trim.trim_search()
    held = trim.held(code)

    freq, s = analyse("cascade", held + "xpa rf_in rf_out vcc_drv vcc_out vdd 0 iref code4 code3 code2 code1 code0 cmp bias_on gemq_pa\n" + PORTS, 2)
    mu = sparam.mu_factor(s)
    mu_min, mu_min_frequency = sparam.worst(freq, mu)
    s40 = sparam.at_frequency(freq, s, 40e9)
    s21_db = 20 * np.log10(abs(s[:, 1, 0]))
    # A parabola through the three highest samples of the 0.5 GHz grid found the peak within 10 MHz
    # of a 10 MHz sweep, so no finer sweep is run.
    _, peak_frequency = sparam.peak(freq, s21_db)
    band_min, _ = sparam.band_worst(freq, s21_db, *BAND)

    freq_sides, sides = analyse("sides", held + SIDES, 4)
    front, back = sides[:, :2, :2], sides[:, 2:, 2:]
    mu_front, _ = sparam.worst(freq_sides, sparam.mu_factor(front))
    mu_back, _ = sparam.worst(freq_sides, sparam.mu_factor(back))
    loop = sparam.loop_check(freq_sides, front[:, 1, 1], back[:, 0, 0])

    figures = {
        "code_found": code,
        "code_trim": code_trim,
        "trim_code_difference": abs(code - code_trim),
        "s21_40g_db": 20 * np.log10(abs(s40[1, 0])),
        "s11_40g_db": 20 * np.log10(abs(s40[0, 0])),
        "s22_40g_db": 20 * np.log10(abs(s40[1, 1])),
        "s12_40g_db": 20 * np.log10(abs(s40[0, 1])),
        "s21_peak_ghz": peak_frequency / 1e9,
        "s21_band_min_db": band_min,
        "mu_min": mu_min,
        "mu_min_ghz": mu_min_frequency / 1e9,
        "mu_1g": sparam.at_frequency(freq, mu, 1e9),
        "mu_front_min": mu_front,
        "mu_back_min": mu_back,
        "mid_loop_gain": loop["zero_phase_gain"],
        "mid_loop_encirclements": loop["encirclements"],
        "mid_loop_distance": loop["min_distance"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
