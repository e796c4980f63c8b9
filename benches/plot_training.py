"""Generates doc/training_tt.png from a lane run folder (default build/lane/tt), with the
name of the run that made the folder in its title when one is given.

python3 benches/plot_training.py LANE_FOLDER OUTPUT.png "RUN NAME"
"""
import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

work = Path(sys.argv[1] if len(sys.argv) > 1 else "build/lane/tt")
output = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/training_tt.png")
run = f"\n{sys.argv[3]}" if len(sys.argv) > 3 else ""
trace = json.loads((work / "training_trace.json").read_text())
codes = json.loads((work / "codes.json").read_text())

figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
axes.step([row["word_clock"] for row in trace], [row["best_worst_margin"] for row in trace], where="post")
axes.axhline(codes["exhaustive"], color="black", linestyle="--", linewidth=0.8, label="exhaustive search")
axes.set_xlabel("word clocks from reset")
axes.set_ylabel("best worst margin (DAC codes)")
axes.set_title(f"training from reset on the model at tt (reference, bit 0){run}", fontsize=9)
axes.legend(fontsize=8)
axes.grid(alpha=0.3)
figure.tight_layout()
figure.savefig(output)
print(f"wrote {output}")
