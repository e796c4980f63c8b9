"""Generates doc/margin_CORNER.png from a lane bench folder: the worst sub-eye
height against the sampling instant, from the transistor lane's eye scan and
from the model at every DLY code of the trained boost.

python3 benches/plot_margin.py LANE_FOLDER OUTPUT.png "RUN NAME"
"""
import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.link import UI, LinkModel
from model.measure import subeye_heights

work = Path(sys.argv[1])
output = Path(sys.argv[2])
run = sys.argv[3]
codes = json.loads((work / "codes.json").read_text())
scan = np.loadtxt(work / "eye_scan.txt")
if scan.ndim != 2 or scan.shape[1] != 4:
    sys.exit(f"{work}/eye_scan.txt: expected four columns")

# model at every DLY code, referred to the trained code's instant
link = LinkModel.from_folder(work)
boost, trained = codes["boost"], codes["delay"]
shifts = (link.clock_delay_s - link.clock_delay_s[trained]) / UI
model = np.array([subeye_heights(link.sample(boost, delay), link.symbols_at(delay)) for delay in range(link.delay_codes)])

figure, axes = plt.subplots(figsize=(6, 4), dpi=80)
names = ("lower", "mid", "upper")
for level, colour in zip(range(3), ("tab:blue", "tab:orange", "tab:green")):
    axes.plot(scan[:, 0], scan[:, level + 1], color=colour, label=f"{names[level]}, transistors")
    axes.plot(shifts, model[:, level], color=colour, linestyle="--", marker=".", markersize=3,
              label=f"{names[level]}, model (DLY codes)")
axes.axvline(0, color="black", linewidth=0.8, linestyle=":")
axes.axhline(0, color="grey", linewidth=0.6)
axes.set_xlim(scan[0, 0], scan[-1, 0])
axes.set_xlabel("sampling instant from the trained one (UI)")
axes.set_ylabel("sub-eye height (mV)")
axes.set_title(f"{work.name}: boost {boost}, DLY {trained}; {run}", fontsize=8)
axes.legend(fontsize=7, ncol=2)
axes.grid(alpha=0.3)
figure.tight_layout()
figure.savefig(output)
print(f"wrote {output}")
