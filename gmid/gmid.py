#!/usr/bin/env python3
"""gm/ID tables of the sg13_hv devices at the three sign-off corners, from sweep.sp."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
LENGTHS = ["0.45u", "1u", "2u", "4u"]
CORNERS = {"tt": ("mos_tt", 27), "slow_cold": ("mos_ss", -20), "fast_hot": ("mos_ff", 110)}
KT_Q_300K = 0.025852 / 300.15
WIDTH_UM = 10.0


def run_corner(corner, outdir):
    library, temp = CORNERS[corner]
    outdir.mkdir(parents=True, exist_ok=True)
    deck = (ROOT / "gmid" / "sweep.sp").read_text()
    deck = deck.replace("@MOSLIB@", str(MODELS / "cornerMOShv.lib")).replace("@CORNER@", library)
    deck = deck.replace("@TEMP@", str(temp)).replace("@LENGTHS@", " ".join(LENGTHS))
    (outdir / "sweep.sp").write_text(deck)
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", outdir / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent))
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=outdir, env=env,
                            capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or "rror" in result.stdout + result.stderr:
        sys.exit(f"gmid: ngspice failed at {corner}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return temp


def table(raw, temp):
    """Columns: gate drive, ID, gm, gds, Cgg. Adds gm/ID, ID/W, gm/gds, fT, n and IC."""
    data = np.loadtxt(raw, skiprows=1)
    drive, current, gm, gds, cgg = (data[:, k] for k in range(1, 6))
    keep = current > 1e-12
    drive, current, gm, gds, cgg = drive[keep], current[keep], gm[keep], gds[keep], cgg[keep]
    gm_id = gm / current
    # drop the leakage-dominated points below the weak-inversion plateau
    above = np.arange(gm_id.size) >= np.argmax(gm_id)
    drive, current, gm, gds, cgg, gm_id = (column[above] for column in (drive, current, gm, gds, cgg, gm_id))
    thermal = KT_Q_300K * (temp + 273.15)
    # slope factor from the weak-inversion plateau, then EKV's gm/ID = 2/(n UT (1 + sqrt(1 + 4 IC)))
    slope = 1.0 / (thermal * gm_id.max())
    ratio = np.clip(gm_id * slope * thermal, 1e-6, 0.999999)
    inversion = ((2.0 / ratio - 1.0) ** 2 - 1.0) / 4.0
    return {
        "drive_v": drive, "id_a": current, "gm_id": gm_id, "id_w": current / WIDTH_UM,
        "gm_gds": gm / np.maximum(gds, 1e-30), "ft_hz": gm / (2 * np.pi * np.maximum(cgg, 1e-30)),
        "cgg_f_per_um": cgg / WIDTH_UM, "slope": np.full_like(gm, slope), "ic": inversion,
    }


def main():
    outroot = ROOT / "build" / "gmid"
    tables = {}
    for corner in CORNERS:
        outdir = outroot / corner
        temp = run_corner(corner, outdir)
        for device in ("nmos", "pmos"):
            for length in LENGTHS:
                columns = table(outdir / f"{device}_l{length}.txt", temp)
                tables[corner, device, length] = columns
                names = list(columns)
                np.savetxt(outdir / f"{device}_l{length}.csv", np.column_stack([columns[k] for k in names]),
                           delimiter=",", header=",".join(names), comments="", fmt="%.6g")
    print(f"gmid: tables in {outroot.relative_to(ROOT)} (columns drive_v id_a gm_id id_w gm_gds ft_hz cgg_f_per_um slope ic)")
    for (corner, device, length), columns in tables.items():
        print(f"{corner:9s} {device} L={length:5s} n={columns['slope'][0]:.3f} gm/ID max={columns['gm_id'].max():.1f} S/A")
    plot(tables)


def plot(tables):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(9, 3.6), sharey=True)
    for axis, device in zip(axes, ("nmos", "pmos")):
        for length in LENGTHS:
            columns = tables["tt", device, length]
            axis.semilogx(columns["id_w"] * 1e6, columns["gm_id"], label=f"L = {length}m")
        axis.set_title(f"sg13_hv_{device}, tt, 27 C, |Vds| 0.6 V")
        axis.set_xlabel("ID/W (uA/um)")
        axis.grid(True, which="both", alpha=0.3)
        axis.set_xlim(1e-4, 1e2)
    axes[0].set_ylabel("gm/ID (S/A)")
    axes[1].legend()
    figure.tight_layout()
    figure.savefig(ROOT / "build" / "gmid" / "gmid_current_density.png", dpi=90)


def lookup(corner, device, length, key, value):
    """One row of a table, nearest to KEY=VALUE (for example ic=0.1 or gm_id=20)."""
    path = ROOT / "build" / "gmid" / corner / f"{device}_l{length}.csv"
    columns = np.genfromtxt(path, delimiter=",", names=True)
    row = columns[np.argmin(np.abs(columns[key] - float(value)))]
    print(" ".join(f"{name}={row[name]:.4g}" for name in columns.dtype.names))


if __name__ == "__main__":
    if len(sys.argv) == 7 and sys.argv[1] == "lookup":
        lookup(*sys.argv[2:])
    elif len(sys.argv) == 1:
        main()
    else:
        sys.exit("usage: gmid.py [lookup CORNER nmos|pmos LENGTH COLUMN VALUE]")
