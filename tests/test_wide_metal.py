import pytest

from layout_cases import ROOT, failure, gds, klayout_python, run_script  # noqa: F401

SCRIPT = ROOT / "layout" / "wide_metal.py"


def run(*paths):
    return run_script(SCRIPT, *paths)


def reading(result, cell):
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.strip().splitlines())
    assert list(figures) == [f"{cell}_violations", f"{cell}_wide_edges"]
    return int(figures[f"{cell}_violations"]), int(figures[f"{cell}_wide_edges"])


@pytest.mark.parametrize("case, violations, wide_edges", [
    ("metal1_gap_200", 1, 4),
    ("metal1_gap_250", 0, 4),
    ("metal1_gap_200_short_run", 0, 4),
    ("metal1_gap_200_run_1", 0, 4),
    ("metal1_width_300", 0, 0),
    ("metal1_width_500", 1, 4),
    ("metal1_gap_230", 0, 4),
    ("metal2_gap_230", 1, 4),
    ("metal3_gap_230", 1, 4),
    ("metal4_gap_230", 1, 4),
    ("metal5_gap_230", 1, 4),
    ("metal2_gap_250", 0, 4),
    ("metal2_gap_230_short_run", 0, 4),
    ("metal1_width_12_run_12", 1, 16),
    ("metal1_width_12_run_8", 0, 16),
    ("metal1_width_8_run_12", 0, 8),
    ("metal1_width_12_gap_700", 0, 16),
    ("metal3_width_12_run_12", 1, 16),
    ("metal3_width_12_run_8", 0, 16),
    ("metal3_width_8_run_12", 0, 8),
    ("metal3_width_12_gap_700", 0, 16),
    ("topmetal2_run_60", 1, 4),
    ("topmetal2_run_40", 0, 4),
    ("topmetal2_gap_6", 0, 4),
    ("topmetal2_width_5", 0, 0),
])
def test_space_beside_a_wide_line(tmp_path, case, violations, wide_edges):
    assert reading(run(gds(tmp_path, case)), case) == (violations, wide_edges)


def test_slot_inside_one_polygon(tmp_path):
    assert reading(run(gds(tmp_path, "metal1_slot")), "metal1_slot") == (1, 8)


def test_narrow_continuations_are_not_flagged(tmp_path):
    assert reading(run(gds(tmp_path, "metal1_narrow_ends")), "metal1_narrow_ends") == (0, 4)


def test_place_of_a_violation(tmp_path):
    result = run(gds(tmp_path, "metal1_gap_200"))
    assert reading(result, "metal1_gap_200") == (1, 4)
    place = result.stderr.strip().splitlines()
    assert len(place) == 1 and "M1.e" in place[0] and "(2.000, 1.000) to (4.000, 1.200)" in place[0]


def test_empty_cell(tmp_path):
    path = gds(tmp_path, "empty")
    failure(run(path), path)


def test_cell_of_the_extracted_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted\n.subckt metal1_gap_200 vdd vss\n.ends\n")
    assert reading(run("--netlist", netlist, gds(tmp_path, "metal1_gap_200")), "metal1_gap_200") == (1, 4)
