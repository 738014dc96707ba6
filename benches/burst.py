import numpy as np

import trim
from gemq import burst, rf, spicedata

F0 = 40e9
PERIODS = 16
EMF = rf.source_emf(-15)

# TIMING (s)
# rst_n follows the datasheet's reset rule, 1 us after the supplies settle, and calibration ends
# near 2.76 us. Each tone burst lasts 32 cycles and is read over its last 16,
# after the ring of the matching network (about 120 ps) has died away. A burst costs about as
# many time points as 3 us of the bias settling, so they are spaced 10 ns apart where the gain
# crossed into its band on the first runs (20 to 40 ns) and sparsely elsewhere. The step limit's
# corners are 2.5 ps apart: against corners 0.1 ps apart the bursts read 0.12 dB lower, every one
# alike, with the same turn-on and turn-off times, in half the run time.
RESET = 1.1e-6
TX_LOW = 2.94e-6
TX_ON = 3.44e-6
TX_OFF = 3.79e-6
BURST = 0.8e-9
ON_DELAYS = [20e-9, 30e-9, 40e-9, 50e-9, 60e-9, 80e-9, 100e-9, 120e-9, 200e-9, 300e-9]
FINAL_DELAYS = ON_DELAYS[-2:]
OFF_DELAYS = [0, 1e-9, 2e-9, 4e-9, 8e-9, 16e-9]
TOLERANCE_DB = 1.0
OFF_DROP_DB = 20.0


def bursts(starts):
    """Tone bursts in series with the source, each stopped by a sine of opposite sign, and the step limit inside them."""
    lines = []
    node = "rf_source"
    for k, start in enumerate(starts):
        lines += [f"vrf{k}_on {node} rf{k}_a sin(0 {EMF:.6g} {F0:g} {start:.6g})",
                  f"vrf{k}_off rf{k}_a rf{k}_b sin(0 {-EMF:.6g} {F0:g} {start + BURST:.6g})",
                  f"vtick{k} tick{k} 0 pulse(0 1 {start:.6g} 2.5p 2.5p 0 5p {round(BURST / 5e-12)})",
                  f"rtick{k} tick{k} 0 1k"]
        node = f"rf{k}_b"
    lines.append(f"vrf_end {node} 0 0")
    return "\n".join(lines) + "\n"


def deck(starts):
    tx = (f"vtx tx_source 0 pwl(0 0 120n 0 120.05n {{vdd}} {TX_LOW:g} {{vdd}} {TX_LOW + 50e-12:g} 0 {TX_ON:g} 0 "
          f"{TX_ON + 50e-12:g} {{vdd}} {TX_OFF:g} {{vdd}} {TX_OFF + 50e-12:g} 0)\nrtx tx_source tx_pin 50\n")
    return (trim.body("benches/amplifier.sp", deck=False) + "\n" + trim.body("benches/harness.sp", deck=False)
            + f"\n.param trst={RESET:g}\n" + tx + bursts(starts)
            + "rsource rf_source rf_in 50\nrload rf_out 0 50\n.option method=gear\n"
            + f".tran 0.2n {starts[-1] + BURST:.6g} 0 1n\n"
            + ".meas tran t_done when v(cal_done)='vdd/2' rise=1\n.meas tran cal_done_ns param='t_done*1e9'\n"
            + ".control\nset numdgt=12\nrun\nset wr_singlescale\nset wr_vecnames\nwrdata burst.txt v(tx_pin) v(rf_source) v(rf_out)\n"
            + "quit\n.endc\n")


def gains(data, starts):
    ends = np.array(starts) + BURST
    _, measured = burst.window_gains(data["time"], data["v(rf_source)"], data["v(rf_out)"], F0, ends, PERIODS)
    return ends, measured


def edge(data, after):
    """Time where tx_pin crosses half the supply after the given time."""
    t, v = data["time"], data["v(tx_pin)"]
    k = np.flatnonzero((t > after) & (np.diff(np.sign(v - trim.VDD / 2), prepend=0) != 0))
    if k.size == 0:
        raise SystemExit(f"tx_pin never crosses {trim.VDD / 2:g} V after {after:g} s")
    i = k[0]
    return float(np.interp(trim.VDD / 2, sorted([v[i - 1], v[i]]), [t[i - 1], t[i]] if v[i] > v[i - 1] else [t[i], t[i - 1]]))


def main():
    starts = [TX_ON + delay for delay in ON_DELAYS] + [TX_OFF + delay for delay in OFF_DELAYS]
    log = trim.simulate("burst", deck(starts))
    figures = spicedata.pick(log, ["cal_done_ns"])
    if not 0 < figures["cal_done_ns"] < TX_LOW * 1e9:
        raise SystemExit(f"cal_done rose at {figures['cal_done_ns']} ns, not before tx_en first falls")
    data = spicedata.read_wrdata(trim.FOLDER / "burst.txt", ["v(tx_pin)", "v(rf_source)", "v(rf_out)"])
    ends, measured = gains(data, starts)
    on = ends < TX_OFF
    rise, fall = edge(data, TX_ON - 1e-9), edge(data, TX_OFF - 1e-9)
    final = burst.mean_gain(ends[on], measured[on], TX_ON + FINAL_DELAYS[0], TX_OFF)

    figures.update({
        "gain_on_db": final,
        "gain_off_db": float(measured[-1]),
        "turn_on_ns": burst.settle_time(ends[on], measured[on], rise, final, TOLERANCE_DB) * 1e9,
        "turn_off_ns": burst.fall_time(ends[~on], measured[~on], fall, final, OFF_DROP_DB) * 1e9,
    })
    for delay, end, gain in zip(ON_DELAYS + OFF_DELAYS, ends, measured):
        print(f"# {'on' if end < TX_OFF else 'off'} +{delay * 1e9:.1f} ns: {gain:.3f} dB")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
