import os
from pathlib import Path

from gemq import spicedata, startup
from whole_post import gain_figures

# The collector currents of the pre-driver and of both output stages after tx_en rises again.
# Within 2% of its final current a stage's gain is within about 0.2 dB of its own.
CURRENTS = ["i(l.xpa.xpre.xlc.l1)", "i(l.xpa.xbranch_a.xback.xlc2.l1)", "i(l.xpa.xbranch_b.xback.xlc2.l1)"]
BAND = 0.02

folder = Path(os.environ["SIGNOFF_DIR"])
figures = gain_figures(folder)
t_on = spicedata.pick((folder / "run.log").read_text(), ["t_on"])["t_on"]
data = spicedata.read_wrdata(folder / "turn_on.txt", CURRENTS)
_, slowest, _ = startup.slowest(data["time"], {current: data[current] for current in CURRENTS}, t_on, BAND)
figures["turn_on_bias_ns"] = slowest * 1e9
for name, value in figures.items():
    print(f"{name} = {value:.4f}")
