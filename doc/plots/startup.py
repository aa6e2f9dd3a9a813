"""Start-up plot of the datasheet from a startup bench run: python3 doc/plots/startup.py RUN_FOLDER PNG

RUN_FOLDER is the bench's corner folder (it holds startup_h.txt), for example
build/signoff/thermosensor/spec/startup/tt after signoff run.
"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

folder, png = Path(sys.argv[1]), sys.argv[2]
data = np.loadtxt(folder / "startup_h.txt", skiprows=1)
time_us, comp, zn, vcm = data[:, 0] * 1e6, data[:, 1], data[:, 2], data[:, 4]

figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4), dpi=100)
top.plot(time_us, 1e3 * (zn - vcm), linewidth=0.6)
top.set_ylabel("zn - vcm (mV)")
top.grid(alpha=0.3)
bottom.plot(time_us, comp, linewidth=0.6, color="tab:orange")
bottom.set_ylabel("comp (V)")
bottom.set_xlabel("time (us)")
bottom.grid(alpha=0.3)
bottom.set_xlim(0, 12)
figure.suptitle("Start-up of the H network at tt, 1.8 V, 27 C")
figure.tight_layout()
figure.savefig(png)
