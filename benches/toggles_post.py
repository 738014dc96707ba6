import os
from pathlib import Path

from gemq import burst, spicedata

F0 = 40e9
PERIODS = 20

folder = Path(os.environ["SIGNOFF_DIR"])
times = spicedata.pick((folder / "run.log").read_text(), ["window1_start", "window2_start", "window_length"])
data = spicedata.read_wrdata(folder / "toggles.txt", ["v(rf_source)", "v(rf_out)"])
ends = [times["window1_start"] + times["window_length"], times["window2_start"] + times["window_length"]]
_, gains = burst.window_gains(data["time"], data["v(rf_source)"], data["v(rf_out)"], F0, ends, PERIODS)
print(f"gain_first_db = {gains[0]:.5f}")
print(f"gain_last_db = {gains[1]:.5f}")
print(f"gain_drift_db = {abs(gains[1] - gains[0]):.5f}")
