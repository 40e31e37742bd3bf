import pytest

from layout_cases import ROOT, failure, gds, klayout_python, run_script  # noqa: F401

SCRIPTS = [ROOT / "layout" / "latchup.py", ROOT / "layout" / "wide_metal.py"]

# a cell each script reads, and what it prints for it
GOOD = {
    "latchup.py": ("far_15", ["far_15_um = 15.00"]),
    "wide_metal.py": ("metal1_gap_250", ["metal1_gap_250_violations = 0", "metal1_gap_250_wide_edges = 4"]),
}


@pytest.fixture(params=SCRIPTS, ids=lambda script: script.name)
def script(request):
    return request.param


def test_missing_file(tmp_path, script):
    path = tmp_path / "missing.gds"
    failure(run_script(script, path), path)


def test_garbled_file(tmp_path, script):
    path = tmp_path / "garbled.gds"
    path.write_text("not a GDS stream\n")
    failure(run_script(script, path), path)


def test_two_top_cells(tmp_path, script):
    path = gds(tmp_path, "far_25_twice")
    failure(run_script(script, path), path)


def test_cell_missing_from_the_extracted_netlist(tmp_path, script):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted\n.subckt other vdd vss\n.ends\n")
    path = gds(tmp_path, "far_15")
    failure(run_script(script, "--netlist", netlist, path), path)


def test_unreadable_netlist(tmp_path, script):
    path = gds(tmp_path, "far_15")
    failure(run_script(script, "--netlist", tmp_path / "missing.spice", path), path)


def test_good_cell_still_reads_next_to_a_failure(tmp_path, script):
    case, printed = GOOD[script.name]
    result = run_script(script, tmp_path / "missing.gds", gds(tmp_path, case))
    assert result.returncode != 0
    assert result.stdout.splitlines() == printed
