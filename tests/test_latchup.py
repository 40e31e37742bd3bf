import pytest

from layout_cases import ROOT, failure, gds, klayout_python, run_script  # noqa: F401

SCRIPT = ROOT / "layout" / "latchup.py"


def run(*paths):
    return run_script(SCRIPT, *paths)


def reading(result, cell):
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == f"{cell}_um"
    return float(value)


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


def test_n_active_without_tie(tmp_path):
    path = gds(tmp_path, "no_tie")
    failure(run(path), path)


def test_cell_of_the_extracted_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted\n.subckt far_15 vdd vss\n.ends\n")
    assert reading(run("--netlist", netlist, gds(tmp_path, "far_15")), "far_15") == pytest.approx(15.0, abs=0.1)
