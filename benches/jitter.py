#!/usr/bin/env python3
import argparse
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np

from siclo import ngspice, noise
from siclo.isf import IsfError
from siclo.measure import MeasurementError
from siclo.model import ModelError
from siclo.noise import NoiseError
from siclo.presets import CalibrationError
from siclo.waveform import WaveformError

_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)


def revision():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown revision"
    return f"working tree on top of {commit}" if dirty else f"commit {commit}"


def plot(path, mode, corner, ratio, shaped, total, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6.5, 4))
    for name, ssb in shaped.items():
        axis.semilogx(bench.NOISE_GRID, noise.decibels(ssb), label=name)
    axis.semilogx(bench.NOISE_GRID, noise.decibels(total), "k", linewidth=2, label="total")
    axis.set_xlabel("offset from the carrier (Hz)")
    axis.set_ylabel("L(f), single sideband (dBc/Hz)")
    axis.set_title(f"estimated phase noise, {mode}, N {ratio}, {corner}", fontsize=10)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.text(0.01, 0.01, label, fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=100)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--mode", choices=("inject", "fallback"), default="inject")
    parser.add_argument("--plot", default=None, help="PNG of the phase noise by source at N 16, in the run folder")
    arguments = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "jitter")).resolve()
    corner = bench.isf_bench.Corner(os.environ.get("SIGNOFF_CORNER", "tt"), folder,
                                    bench.isf_bench.BLOCKS + ["cp_int", "cp_prop"])

    bands = bench.isf_bench.band_frequencies(corner)
    wanted = sorted({int(np.argmin(abs(bands - ratio * bench.F_REFERENCE))) for ratio in bench.RATIOS})
    deck_gains, vmid, _ = bench.gains(corner, wanted)
    band_gains, read = bench.loop_gains(corner, bands, deck_gains, vmid)
    pumps_found = bench.pumps(corner)
    measured = bench.injection(corner, bands, band_gains)
    top = int(np.argmin(abs(bands - 800e6)))
    inputs = bench.noise_inputs(corner, top, vmid, bands[top])
    middle = pumps_found[bench.PUMP_OFFSETS.index(0.0)]
    ends = (pumps_found[bench.PUMP_OFFSETS.index(-bench.WINDOW)], pumps_found[bench.PUMP_OFFSETS.index(bench.WINDOW)])

    print(f"Random jitter estimate, {arguments.mode} mode, corner {corner.name}, "
          f"band {noise.BAND[0] / 1e3:.0f} kHz to {noise.BAND[1] / 1e6:.0f} MHz, every output edge")
    print(f"Convention: {noise.CONVENTION}")
    print("These are estimates from the ring's ISF and .noise densities shaped by the loop model; "
          "ngspice has no periodic noise analysis.")
    print(f"ISF of p1: DC {inputs['gamma_dc']:.4f}, rms {inputs['gamma_rms']:.4f}; beta {measured['beta']:.3f} "
          "measured at this corner; pulse and replica paths not included")
    print(f"K_V on vp {read['core'] / 1e6:.1f} MHz/V at N 16 from the whole core's step on vp, which the tail copy "
          f"does not follow, as in lock ({read['followed'] / 1e6:.1f} with the copy following); the V-to-I's lag "
          f"{read['lag']['lag'] * 1e9:.3f} ns; C_I {middle['c_i'] * 1e12:.2f} pF and C_P {middle['c_p'] * 1e12:.3f} pF "
          "from the kit's model; the model bench's inputs")
    print("| N | window end | source | jitter (ps rms) |")
    print("|---|---|---|---|")
    worst = 0.0
    for ratio in bench.RATIOS:
        parameters, band = bench.parameters_for(ratio, bands, band_gains, middle, vmid, measured, read["lag"]["lag"])
        for end, side in ((0, "low"), (1, "high")):
            local = bench.at_end(parameters, ends[end])
            total, each, shaped = bench.estimates(local, arguments.mode, end, inputs)
            for name, value in each.items():
                print(f"| {ratio} | {side} | {name} | {value * 1e12:.3f} |")
            print(f"| {ratio} | {side} | total | {total * 1e12:.3f} |")
            worst = max(worst, total)
            if arguments.plot and ratio == 16 and end == 0:
                label = (f"make jitter MODE={arguments.mode} CORNER={corner.name}, {revision()}, "
                         "generated by benches/jitter.py")
                plot(folder / Path(arguments.plot).name, arguments.mode, corner.name, ratio, shaped, sum(shaped.values()), label)
    print(f"Worst estimate: {worst * 1e12:.3f} ps rms ({arguments.mode}, {corner.name})")
    print(f"cpu_minutes = {bench.isf_bench.cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, WaveformError, MeasurementError, IsfError, NoiseError, ModelError,
            CalibrationError) as error:
        print(f"jitter: {error}", file=sys.stderr)
        sys.exit(1)
