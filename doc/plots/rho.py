"""Period-ratio plot of the datasheet from a curvature bench run: python3 doc/plots/rho.py COMMAND_LOG PNG

COMMAND_LOG is the bench's command.log at tt, for example
build/signoff/thermosensor.sim.curvature/spec/curvature/tt/command.log after
signoff sim signoff/thermosensor.toml curvature --corner tt.
"""

import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

text = open(sys.argv[1]).read()
points = sorted((float(temp.replace("m", "-")), float(value))
                for temp, value in re.findall(r"\brho_(m?\d+)\s*=\s*([-+0-9.eE]+)", text))
if len(points) < 3:
    sys.exit(f"{sys.argv[1]}: fewer than three rho figures")
temps, rhos = zip(*points)

figure, axis = plt.subplots(figsize=(7, 3.5), dpi=100)
axis.plot(temps, rhos, marker="o")
axis.set_xlabel("temperature (C)")
axis.set_ylabel("rho = T_H / T_G")
axis.grid(alpha=0.3)
axis.set_title("Period ratio of the typical die (tt, 1.8 V), extracted core")
figure.tight_layout()
figure.savefig(sys.argv[2])
