"""Generates doc/eye_CORNER.png from a lane bench folder named after its corner (default build/lane/tt),
with the name of the run that made the folder in its title when one is given.

python3 benches/plot_eye.py LANE_FOLDER OUTPUT.png "RUN NAME"
"""
import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import lane_check
from model.link import UI

work = Path(sys.argv[1] if len(sys.argv) > 1 else "build/lane/tt")
output = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/eye_tt.png")
run = f"\n{sys.argv[3]}" if len(sys.argv) > 3 else ""
blocks = json.loads((work / "blocks.json").read_text())

# fold two UIs around every sampling instant of every segment
runs = []
for folder in sorted(work.glob("lane/segment*")):
    segment = json.loads((folder / "segment.json").read_text())
    table = lane_check.read_lane(folder / "lane.txt")
    start = segment["start"] + segment["preamble"] * UI
    # the lane bench's own instants: the bank clock's edge plus the slicers' aperture
    runs.append(lane_check.eye_samples(table, blocks["vdd"], start, start + segment["compared"] * UI,
                                       blocks["aperture_ps"] * 1e-12))
heights, widths, _ = lane_check.lane_eye(runs)

figure, axes = plt.subplots(figsize=(6, 4), dpi=80)
span = np.linspace(-UI, UI, 81)
count = 0
for time, wave, instants, _ in runs:
    for instant in instants:
        axes.plot(span / UI, np.interp(instant + span, time, wave), color="tab:blue", alpha=0.15, linewidth=0.8)
        count += 1
axes.axvline(0, color="black", linewidth=0.8, linestyle="--")
axes.set_xlabel("time from sampling instant (UI)")
axes.set_ylabel("slicer input, differential (mV)")
axes.set_title(f"slicer input at {work.name}, transistors, {count} sampling instants: "
               f"worst sub-eye {heights.min():.1f} mV, {widths.min():.2f} UI{run}", fontsize=9)
axes.grid(alpha=0.3)
figure.tight_layout()
figure.savefig(output)
print(f"wrote {output}")
