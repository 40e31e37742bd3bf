#!/usr/bin/env python3
"""Datasheet plots from the waveforms of the last `signoff run`: load step and loop gain."""
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff" / "ldo" / "spec"
CORNERS = ["tt", "slow_cold", "fast_hot"]
LOOPS = [("tt", "0.001", "27"), ("tt", "0.01", "27"), ("fast_hot", "0.001", "110")]


def waveform(path):
    if not path.is_file():
        sys.exit(f"plots.py: {path.relative_to(ROOT)} is missing; run signoff run first")
    lines = path.read_text().splitlines()
    names = lines[0].split()
    data = np.loadtxt(lines[1:])
    return {name: data[:, index] for index, name in enumerate(names)}


def load_step():
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        wave = waveform(RUNS / "load_step" / corner / "load_step.txt")
        shown = (wave["time"] > 28e-6) & (wave["time"] < 50e-6)
        axis.plot(1e6 * wave["time"][shown], 1e3 * (wave["vout"][shown] - 1.2), label=corner)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("vout - 1.2 V (mV)")
    axis.set_title("1 to 10 mA and back, 1 us edges, 200 pF (load_step)")
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "load_step.png", dpi=80)


def loop_gain():
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for corner, load, temp in LOOPS:
        wave = waveform(RUNS / "loop_gain" / f"{corner}_iload_{load}_temp_{temp}" / "loop_gain.txt")
        label = f"{corner}, {float(load) * 1e3:g} mA, {temp} C"
        magnitude.semilogx(wave["frequency"], wave["loop_db"], label=label)
        phase.semilogx(wave["frequency"], wave["loop_phase"], label=label)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.set_title("Loop gain broken at vsense (loop_gain)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (magnitude, phase):
        axis.grid(True, which="both", alpha=0.3)
    magnitude.axhline(0, color="black", linewidth=0.8)
    phase.axhline(-180, color="black", linewidth=0.8)
    magnitude.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "loop_gain.png", dpi=80)


if __name__ == "__main__":
    load_step()
    loop_gain()
