"""Reading-error plot of the datasheet from the model bench: python3 doc/plots/error.py RUN_FOLDER PNG

RUN_FOLDER is the spec folder of a sign-off run, for example build/signoff/thermosensor/spec, whose
model/CORNER/model/sweep.csv the model bench writes at tt, slow and fast.
"""

import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["tt", "slow", "fast"]

figure, axis = plt.subplots(figsize=(7, 3.5), dpi=100)
for corner in CORNERS:
    path = Path(sys.argv[1]) / "model" / corner / "model" / "sweep.csv"
    if not path.is_file():
        sys.exit(f"{path} is missing")
    rows = list(csv.DictReader(path.open()))
    try:
        temps = [float(row["temp_c"]) for row in rows]
        errors = [float(row["error_c"]) for row in rows]
    except (KeyError, ValueError) as error:
        sys.exit(f"{path}: {error}")
    if len(temps) < 3:
        sys.exit(f"{path}: fewer than three points")
    axis.plot(temps, errors, marker=".", label=corner)

for limit in (-2.5, 2.5):
    axis.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
axis.set_xlabel("temperature (C)")
axis.set_ylabel("reading error (C)")
axis.set_title("Trimmed reading error of the model, trimmed at 27 and 125 C")
axis.grid(alpha=0.3)
axis.legend()
figure.tight_layout()
figure.savefig(sys.argv[2])
