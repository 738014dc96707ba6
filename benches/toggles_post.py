import os
from pathlib import Path

from gemq import burst, rf, spicedata

F0 = 40e9
PERIODS = 20

folder = Path(os.environ["SIGNOFF_DIR"])
times = spicedata.pick((folder / "run.log").read_text(), ["window1_start", "window2_start", "window_length"])
data = spicedata.read_wrdata(folder / "toggles.txt", ["v(rf_source)", "v(rf_out)"])
gains = []
for start in (times["window1_start"], times["window2_start"]):
    window = (data["time"] >= start) & (data["time"] <= start + times["window_length"])
    source = rf.fundamental(data["time"][window], data["v(rf_source)"][window], F0, PERIODS)
    output = rf.fundamental(data["time"][window], data["v(rf_out)"][window], F0, PERIODS)
    gains.append(burst.available_gain_db(source, output))
print(f"gain_first_db = {gains[0]:.5f}")
print(f"gain_last_db = {gains[1]:.5f}")
print(f"gain_drift_db = {abs(gains[1] - gains[0]):.5f}")
