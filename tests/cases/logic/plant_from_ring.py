#!/usr/bin/env python3
# Writes plant_tt.json and plant_ss.json, the plant parameters of the logic bench. Band frequencies,
# K_V and vmid come from the ring bench, `signoff sim signoff/siclo.toml ring --corner tt` (and ss),
# schematic, working tree on top of 0fe5a1a, read from the run's run.log. The pumps, beta and the
# trim step are the plan's values at tt, because no run of the project measures them yet.
import json
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[2]))

from siclo.model import BANDS, LoopParameters, save_parameters

RATIO = 16
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def ring_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def plant_parameters(figures, window=0.25):
    """Band frequencies at vmid and K_V at the target, from the ring's window ends."""
    needed = ["vmid_v"] + [f"{kind}_b{band}_{end}_{unit}" for band in range(BANDS)
                           for kind, unit in (("f", "mhz"), ("kv", "mhz_per_v")) for end in ("lo", "hi")]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise ValueError(f"ring figures missing: {', '.join(missing)}")
    middles, lows, highs = [], [], []
    for band in range(BANDS):
        low, high = figures[f"kv_b{band}_lo_mhz_per_v"], figures[f"kv_b{band}_hi_mhz_per_v"]
        # K_V taken as straight between the window's ends
        middle = figures[f"f_b{band}_lo_mhz"] + window * (0.75 * low + 0.25 * high)
        middles.append(middle * 1e6)
        lows.append(low / middle)
        highs.append(high / middle)
    target = RATIO * 50e6
    return LoopParameters(ratio=RATIO, band_frequencies=tuple(middles), vmid=figures["vmid_v"], window=window,
                          kv_vi=(target * sum(lows) / BANDS, target * sum(highs) / BANDS),
                          kv_vp=(target * sum(lows) / BANDS, target * sum(highs) / BANDS))


def main(arguments):
    if len(arguments) != 2:
        print("usage: plant_from_ring.py CORNER RUN_LOG", file=sys.stderr)
        return 2
    corner, log = arguments
    parameters = plant_parameters(ring_figures(Path(log).read_text()))
    save_parameters(parameters, HERE / f"plant_{corner}.json")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
