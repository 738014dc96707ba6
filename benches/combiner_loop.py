from pathlib import Path

import trim
from gemq import loop, spicedata

FIGURES = ["loss_db", "isolation_db", "rl_common_db", "rl_branch_db", "loss_band_db", "isolation_band_db",
           "rl_band_db"]


def main():
    # the inductance of the longest loop that the layout test lets through, in series with the rppd
    inductance = loop.limit_inductance()
    netlist = trim.FOLDER / "combiner2_loop.spice"
    netlist.write_text(loop.with_loop(Path(trim.NETLIST).read_text(), "combiner2", inductance))
    log = trim.simulate("combiner_loop", trim.body("benches/combiner.sp"), netlist)
    figures = spicedata.pick(log, FIGURES)

    print(f"loop_limit_um = {loop.LIMIT_UM:g}")
    print(f"loop_ph = {inductance * 1e12:.4g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
