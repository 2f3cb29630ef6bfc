#!/usr/bin/env python3
"""Makes the plots in doc/ from the logs of the ring and loop benches.

    python3 doc/plots.py tuning RING_LOG_TT RING_LOG_SS RING_LOG_FF
    python3 doc/plots.py lock LOOP_FOLDER VDD CAPTION
"""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from siclo.measure import crossings, phase_errors
from siclo.waveform import read_wrdata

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


def lock(folder, vdd, caption):
    folder = Path(folder)
    waves = read_wrdata(folder / "loop.txt", ["v(xcore.ref_pfd)", "v(fb)", "v(xcore.vi)"])
    reference = crossings(waves["time"], waves["v(xcore.ref_pfd)"], vdd / 2, "rise")
    reference = reference[reference < waves["time"][-1] - 10e-9]
    errors = phase_errors(reference, crossings(waves["time"], waves["v(fb)"], vdd / 2, "rise"), 20e-9)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True)
    top.plot(np.arange(errors.size), errors * 1e12, marker=".")
    top.axhline(25, color="grey", linewidth=0.5, linestyle=":")
    top.axhline(-25, color="grey", linewidth=0.5, linestyle=":")
    top.set_ylabel("phase error (ps)")
    top.set_title(caption, fontsize=9)
    bottom.plot(waves["time"] / 20e-9, waves["v(xcore.vi)"] * 1e3)
    bottom.set_ylabel("vi (mV)")
    bottom.ticklabel_format(axis="y", useOffset=False)
    bottom.set_xlabel("reference cycle")
    figure.tight_layout()
    figure.savefig(HERE / "lock_transient.png")


if __name__ == "__main__":
    if len(sys.argv) == 5 and sys.argv[1] == "tuning":
        tuning(dict(zip(["tt", "ss", "ff"], sys.argv[2:])))
    elif len(sys.argv) == 5 and sys.argv[1] == "lock":
        lock(sys.argv[2], float(sys.argv[3]), sys.argv[4])
    else:
        raise SystemExit(__doc__)
