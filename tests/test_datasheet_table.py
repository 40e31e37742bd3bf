import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import datasheet_table  # noqa: E402
import results_table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CONFIG = CASES / "datasheet.toml"
RUN = "`signoff run --release signoff/ldo.toml` on a219141"


def write_records(root, names=("ldo", "top", "core")):
    for name in names:
        folder = root / "build" / "signoff" / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "record.toml").write_text(f'command = "signoff run --release signoff/{name}.toml"\n'
                                            f'commit = "a219141"\nverdict = "SIGNOFF PASS"\nwall_s = 20\n')


def table(values_file="datasheet_values.csv"):
    path = CASES / values_file
    lines = datasheet_table.characteristics(results_table.rows(CONFIG), results_table.read_values(path), RUN,
                                            results_table.drawn_cells(CONFIG), results_table.layout_commands(CONFIG),
                                            path)
    return {cells[0]: dict(zip(datasheet_table.HEADINGS, cells)) for cells in lines}


def test_min_typical_max_over_the_corners():
    droop = table()["droop"]
    assert (droop["Min"], droop["Typ (tt)"], droop["Max"]) == ("30.98", "30.98", "132.6")
    assert droop["Status"] == "missed"
    assert droop["Run"] == RUN


def test_typical_is_the_worst_condition_at_tt():
    margin = table()["phase_margin"]
    assert (margin["Min"], margin["Typ (tt)"], margin["Max"]) == ("57.7", "62.6", "80.7")
    assert margin["Status"] == "met"


@pytest.mark.parametrize("row, source", [
    ("droop", "extracted (error_amp)"),
    ("noise", "extracted (error_amp), estimate from .noise"),
    ("lu_b_error_amp", "drawn GDS"),
    ("model_pm", "model"),
])
def test_source(row, source):
    assert table()[row]["Source"] == source


@pytest.mark.parametrize("row", ["recovery", "model_pm"])
def test_missing_row_prints_not_measured(row):
    cells = table()[row]
    for heading in ["Min", "Typ (tt)", "Max", "Status", "Run"]:
        assert cells[heading] == "not measured"


def test_row_without_tt_says_so():
    assert table()["pass_headroom"]["Typ (tt)"] == "not measured at tt"


@pytest.mark.parametrize("values_file", ["datasheet_garbled_value.csv", "datasheet_truncated.csv",
                                         "datasheet_wrong_columns.csv", "datasheet_unknown_corner.csv"])
def test_garbled_values_fail(values_file):
    with pytest.raises(results_table.TableError):
        table(values_file)


def test_missing_values_file_fails(tmp_path, monkeypatch, capsys):
    write_records(tmp_path)
    monkeypatch.setattr(datasheet_table, "ROOT", tmp_path)
    assert datasheet_table.main(["datasheet_table.py"]) == 1
    assert "values.csv: no values" in capsys.readouterr().err


def test_garbled_values_file_fails(tmp_path, monkeypatch, capsys):
    values = tmp_path / "build" / "signoff" / "ldo" / "spec" / "values.csv"
    values.parent.mkdir(parents=True)
    values.write_text((CASES / "datasheet_garbled_value.csv").read_text())
    write_records(tmp_path)
    monkeypatch.setattr(datasheet_table, "ROOT", tmp_path)
    assert datasheet_table.main(["datasheet_table.py"]) == 1
    assert "unreadable value 'thirty-two' for droop" in capsys.readouterr().err


def test_run_record_is_required(tmp_path, monkeypatch, capsys):
    write_records(tmp_path, ["top", "core"])
    monkeypatch.setattr(datasheet_table, "ROOT", tmp_path)
    assert datasheet_table.main(["datasheet_table.py"]) == 1
    assert "build/signoff/ldo/record.toml is missing" in capsys.readouterr().err


def test_table_is_valid_simple_table():
    lines = datasheet_table.simple_table([["droop", "at most 100 mV", "30.98", "30.98", "32.6", "mV", "met",
                                           "extracted (error_amp)", RUN]]).splitlines()
    assert lines[0] == lines[2] == lines[-1]
    assert all(not line.startswith(" ") for line in lines)


def test_block_is_replaced_between_the_markers():
    content = f"top\n{datasheet_table.BEGIN}\n\nold\n\n{datasheet_table.END}\nbottom\n"
    updated = datasheet_table.replace_block(content, "new")
    assert "new" in updated and "old" not in updated and updated.endswith("bottom\n")


def test_datasheet_holds_the_markers_once():
    content = datasheet_table.DATASHEET.read_text()
    assert content.count(datasheet_table.BEGIN) == 1 and content.count(datasheet_table.END) == 1


@pytest.mark.parametrize("row, simulated, source", [
    ("droop", "flat rc-extracted top", "flat rc-extracted top"),
    ("noise", "five extracted blocks", "five extracted blocks, estimate from .noise"),
    ("lu_b_error_amp", "extracted block", "drawn GDS"),
    ("model_pm", "five extracted blocks", "model"),
])
def test_source_names_what_the_configuration_simulates(row, simulated, source):
    path = CASES / "datasheet_values.csv"
    lines = datasheet_table.characteristics(results_table.rows(CONFIG), results_table.read_values(path), RUN,
                                            results_table.drawn_cells(CONFIG), results_table.layout_commands(CONFIG),
                                            path, simulated)
    assert {cells[0]: cells[7] for cells in lines}[row] == source


def write_reports(root, figures):
    for name in ("core", "top"):
        folder = root / "build" / "signoff" / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "report.json").write_text(json.dumps({"figures": figures}))


def test_areas_name_their_run(tmp_path):
    write_records(tmp_path)
    write_reports(tmp_path, {"error_amp.area_um2": 22287.4, "ptat_bias.area_um2": 13867, "bias_startup.area_um2": 1523.5,
                             "pass_stage.area_um2": 27391, "ldo.area_um2": 94689.405})
    lines = datasheet_table.areas(tmp_path).splitlines()
    assert lines[3].split()[:2] == ["error_amp", "22287"]
    assert lines[7].split()[:2] == ["ldo", "94689"]
    assert lines[7].endswith("`signoff run --release signoff/top.toml` on a219141")


def test_area_missing_from_the_report_fails(tmp_path):
    write_records(tmp_path)
    write_reports(tmp_path, {"error_amp.area_um2": 22287.4})
    with pytest.raises(results_table.TableError, match="no figure ptat_bias.area_um2"):
        datasheet_table.areas(tmp_path)


def test_garbled_lef_fails():
    with pytest.raises(results_table.TableError, match="not a number"):
        datasheet_table.pins(CASES / "lef" / "garbled_number.lef")


def test_row_open_in_pending_has_no_source_yet():
    path = CASES / "datasheet_values.csv"
    lines = datasheet_table.characteristics(results_table.rows(CONFIG), results_table.read_values(path), RUN,
                                            results_table.drawn_cells(CONFIG), results_table.layout_commands(CONFIG),
                                            path, pending={"recovery"})
    cells = {line[0]: dict(zip(datasheet_table.HEADINGS, line)) for line in lines}
    assert (cells["recovery"]["Status"], cells["recovery"]["Source"]) == ("open, in signoff/pending", "none yet")
    assert cells["model_pm"]["Status"] == "not measured"
