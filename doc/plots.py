#!/usr/bin/env python3
"""Makes the plots in doc/ from the logs of the ring bench and the records of the loop bench.

    python3 doc/plots.py tuning RING_LOG_TT RING_LOG_SS RING_LOG_FF
    python3 doc/plots.py lock LOOP_RUN_FOLDER CAPTION
"""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

HERE = Path(__file__).resolve().parent
FIGURE = re.compile(r"^\s*([a-z0-9_]+)\s*=\s*([-+0-9.eE]+)\s*$")


def figures(log):
    found = {}
    for line in Path(log).read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    if not found:
        raise SystemExit(f"plots: no figures in {log}")
    return found


def tuning(logs):
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for (corner, log), colour in zip(logs.items(), ["tab:blue", "tab:red", "tab:green"]):
        values = figures(log)
        vmid = values["vmid_v"]
        for band in range(8):
            low, high = values[f"f_b{band}_lo_mhz"], values[f"f_b{band}_hi_mhz"]
            axis.plot([-0.25, 0.25], [low, high], color=colour, label=corner if band == 0 else None)
        axis.annotate(f"vmid {vmid:.2f} V", (0.26, values["f_b7_hi_mhz"]), fontsize=7, color=colour)
    for target in (600, 700, 800):
        axis.axhline(target, color="grey", linewidth=0.5, linestyle=":")
    axis.set_xlabel("vi - vmid (V)")
    axis.set_ylabel("ring frequency (MHz)")
    axis.set_title("Bands 0 to 7 between the ends of the control window (schematic, ring bench)", fontsize=9)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(HERE / "tuning.png")


def lock(folder, caption):
    """The settling run's phase error a reference cycle, and the transistor run's response to the
    50 ps step beside the model's, from the records that the loop bench writes in its run folder."""
    folder = Path(folder)
    settling = np.loadtxt(folder / "settling_errors.txt", ndmin=1)
    step = np.loadtxt(folder / "step_response.txt", ndmin=2)
    if settling.size < 2 or step.shape[1] != 4 or not (np.all(np.isfinite(settling)) and np.all(np.isfinite(step))):
        raise SystemExit(f"plots: {folder} holds no settling record or step response")

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100)
    top.plot(np.arange(1, settling.size + 1), settling, marker=".")
    for level in (25, -25):
        top.axhline(level, color="grey", linewidth=0.5, linestyle=":")
    top.set_ylabel("phase error (ps)")
    top.set_xlabel("reference cycle of the settling run (fitted ring and dividers)")
    top.set_title(caption, fontsize=9)
    bottom.plot(step[:, 0], step[:, 1], marker=".", label="transistor run")
    bottom.plot(step[:, 0], step[:, 2], marker="x", label="model")
    bottom.plot(step[:, 0], step[:, 3], linestyle=":", color="grey", label="model, reference unmoved")
    bottom.set_ylabel("phase error (ps)")
    bottom.set_xlabel("cycle of the transistor run, the reference 50 ps late from the first shown")
    bottom.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(HERE / "lock_transient.png")


if __name__ == "__main__":
    if len(sys.argv) == 5 and sys.argv[1] == "tuning":
        tuning(dict(zip(["tt", "ss", "ff"], sys.argv[2:])))
    elif len(sys.argv) == 4 and sys.argv[1] == "lock":
        lock(sys.argv[2], sys.argv[3])
    else:
        raise SystemExit(__doc__)
