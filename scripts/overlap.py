#!/usr/bin/env python3
"""Each code's worst phase margin with the extracted devices' overlap capacitance left out and put back (make overlap)."""
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
from blocks import BlockError, transistor_margins  # noqa: E402

RUN = ROOT / "build" / "overlap"
RECORD = ROOT / "doc" / "overlap.txt"
# each code's lowest phase margin in the sign-off run lies at fast_hot, 110 C and its lightest load
CORNER, TEMP = "fast_hot", "110"
CASES = [(3, "0.001"), (2, "0.0005"), (1, "0.0002"), (0, "0.0001")]


class CompareError(Exception):
    pass


def figures(log):
    try:
        ugf_hz, pm_deg = transistor_margins(log.read_text() if log.is_file() else "")
    except BlockError as error:
        raise CompareError(f"{log.relative_to(ROOT)}: {error}") from None
    return {"ugf_hz": ugf_hz, "pm_deg": pm_deg}


def compare(code, load):
    """loop_gain at one code and load as extracted, then with pre_layout=1 on every device."""
    run = RUN / f"code_{code}"
    command = ["signoff", "sim", "signoff/ldo.toml", "loop_gain", "--corner", CORNER,
               "--at", f"iload={load}", "--at", f"temp={TEMP}", "--at", f"code={code}",
               "--out", str(run.relative_to(ROOT)), "-j", "1"]
    if subprocess.run(command, cwd=ROOT).returncode != 0:
        raise CompareError(f"{' '.join(command)} failed")
    runs = [path.parent for path in (run / "spec" / "loop_gain").glob("*/run.sp")]
    if len(runs) != 1:
        raise CompareError(f"expected one loop_gain run in {run.relative_to(ROOT)}, found {len(runs)}")
    extracted = runs[0]

    # Magic writes pre_layout=0 on every device, which drops the HV model's gate overlap terms.
    # The copy puts them back on every extracted device and changes nothing else.
    restored = run / "pre_layout_1"
    if restored.exists():
        shutil.rmtree(restored)
    shutil.copytree(extracted, restored)
    # the kit's OSDI models come from signoff's .spiceinit, which ngspice reads from its folder
    shutil.copy(run / "spice" / ".spiceinit", restored / ".spiceinit")
    cells = (restored / "cells.spice").read_text()
    count = cells.count("pre_layout=0")
    if count == 0:
        raise CompareError("the extracted netlist has no pre_layout=0")
    (restored / "cells.spice").write_text(cells.replace("pre_layout=0", "pre_layout=1"))
    deck = (restored / "run.sp").read_text().replace(str(extracted), str(restored))
    (restored / "run.sp").write_text(deck)
    with open(restored / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=restored, stdout=log, stderr=subprocess.STDOUT)
    if status.returncode != 0:
        raise CompareError(f"ngspice failed on {restored.relative_to(ROOT)}/run.sp")
    return count, figures(extracted / "run.log"), figures(restored / "run.log")


def main():
    rows = []
    try:
        for code, load in CASES:
            count, before, after = compare(code, load)
            for pre_layout, values in ((0, before), (1, after)):
                rows.append(f"{code:<6}{float(load) * 1e3:<9g}{pre_layout:<12}{values['pm_deg']:<9.2f}"
                            f"{values['ugf_hz'] / 1e6:.3f}")
    except (CompareError, OSError) as error:
        print(f"overlap.py: {error}", file=sys.stderr)
        return 1

    commit = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()
    where = (commit.stdout.strip() or "an unknown commit") + (" with uncommitted changes" if changed else "")
    lines = [
        "# written by make overlap (scripts/overlap.py), do not edit by hand",
        f"# loop_gain at {CORNER} and {TEMP} C, each code at the lightest load of its range, on {where}",
        f"# {count} extracted devices, pre_layout=0 as Magic writes them, against the same netlist with pre_layout=1",
        "code  load_ma  pre_layout  pm_deg   ugf_mhz",
    ] + rows
    RECORD.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
