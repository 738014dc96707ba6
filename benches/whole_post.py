import os
from pathlib import Path

from gemq import rf, spicedata

F0 = 40e9
PERIODS = 20

data = spicedata.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "whole.txt", ["v(rf_source)", "v(rf_out)"])
source = rf.fundamental(data["time"], data["v(rf_source)"], F0, PERIODS)
output = rf.fundamental(data["time"], data["v(rf_out)"], F0, PERIODS)
pin = rf.available_dbm(source)
pout = rf.power_dbm(output)
print(f"pin_dbm = {pin:.4f}")
print(f"pout_dbm = {pout:.4f}")
print(f"gain_db = {rf.gain_db(pin, pout):.4f}")
