import pytest

from layout_cases import ROOT, failure, gds, klayout_python, run_script  # noqa: F401

SCRIPTS = [ROOT / "layout" / "latchup.py", ROOT / "layout" / "wide_metal.py"]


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
