import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
SCRIPT = ROOT / "layout" / "latchup.py"
GENERATOR = ROOT / "tests" / "cases" / "make_gds.py"


@pytest.fixture(scope="module", autouse=True)
def klayout_python():
    # the failure cases would pass on an interpreter that cannot even import klayout
    found = subprocess.run([PYTHON, "-c", "import klayout.db"], capture_output=True, text=True)
    if found.returncode != 0:
        pytest.fail(f"{PYTHON} cannot import klayout: {found.stderr.strip()}")


def gds(tmp_path, case):
    path = tmp_path / f"{case}.gds"
    subprocess.run([PYTHON, str(GENERATOR), case, str(path)], check=True)
    return path


def run(*paths):
    return subprocess.run([PYTHON, str(SCRIPT), *map(str, paths)], capture_output=True, text=True)


def reading(result, cell):
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == f"{cell}_um"
    return float(value)


def failure(result, path):
    assert result.returncode != 0
    assert result.stdout == ""
    reason = result.stderr.strip().splitlines()
    assert len(reason) == 1 and str(path) in reason[0]


@pytest.mark.parametrize("case, distance", [
    ("far_25", 25.0),
    ("far_15", 15.0),
    ("touching_57", 57.0),
    ("corner_25", 25.0),
])
def test_far_end(tmp_path, case, distance):
    assert reading(run(gds(tmp_path, case)), case) == pytest.approx(distance, abs=0.1)


def test_n_active_in_nwell_is_not_counted(tmp_path):
    assert reading(run(gds(tmp_path, "in_nwell")), "in_nwell") == pytest.approx(5.0, abs=0.1)


def test_cell_without_n_active_reads_zero(tmp_path):
    result = run(gds(tmp_path, "ties_only"))
    assert reading(result, "ties_only") == 0.0
    assert "no N+" in result.stderr


def test_missing_file(tmp_path):
    path = tmp_path / "missing.gds"
    failure(run(path), path)


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a GDS stream\n")
    failure(run(path), path)


def test_n_active_without_tie(tmp_path):
    path = gds(tmp_path, "no_tie")
    failure(run(path), path)


def test_two_top_cells(tmp_path):
    path = gds(tmp_path, "far_25_twice")
    failure(run(path), path)


def test_good_cell_still_reads_next_to_a_failure(tmp_path):
    good = gds(tmp_path, "far_15")
    result = run(tmp_path / "missing.gds", good)
    assert result.returncode != 0
    assert result.stdout.strip() == "far_15_um = 15.00"


def test_cell_of_the_extracted_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted\n.subckt far_15 vdd vss\n.ends\n")
    assert reading(run("--netlist", netlist, gds(tmp_path, "far_15")), "far_15") == pytest.approx(15.0, abs=0.1)


def test_cell_missing_from_the_extracted_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted\n.subckt other vdd vss\n.ends\n")
    path = gds(tmp_path, "far_15")
    failure(run("--netlist", netlist, path), path)


def test_unreadable_netlist(tmp_path):
    path = gds(tmp_path, "far_15")
    failure(run("--netlist", tmp_path / "missing.spice", path), path)
