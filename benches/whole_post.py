import os
from pathlib import Path

import numpy as np

from gemq import rf, spicedata

F0 = 40e9
PERIODS = 20


def gain_figures(folder):
    """Available gain of the RF window that the deck names by window_end."""
    end = spicedata.pick((folder / "run.log").read_text(), ["window_end"])["window_end"]
    data = spicedata.read_wrdata(folder / "whole.txt", ["v(rf_source)", "v(rf_out)"])
    # the simulator's last point may fall a rounding error short of a window that ends the run
    window = data["time"] <= end + 1e-3 / F0
    if not 0 < end <= data["time"][-1] + 1e-3 / F0 or np.count_nonzero(window) < 2:
        raise SystemExit(f"the RF window ending at {end:g} s is not inside the record")
    source = rf.fundamental(data["time"][window], data["v(rf_source)"][window], F0, PERIODS)
    output = rf.fundamental(data["time"][window], data["v(rf_out)"][window], F0, PERIODS)
    pin = rf.available_dbm(source)
    pout = rf.power_dbm(output)
    return {"pin_dbm": pin, "pout_dbm": pout, "gain_db": rf.gain_db(pin, pout)}


if __name__ == "__main__":
    for name, value in gain_figures(Path(os.environ["SIGNOFF_DIR"])).items():
        print(f"{name} = {value:.4f}")
