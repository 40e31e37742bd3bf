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
    ("ctrl_bench_failures", "RTL in Icarus"),
    ("modes_function", "extracted (error_amp) with ldo_ctrl's RTL in d_cosim"),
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
    ("ctrl_bench_failures", "five extracted blocks", "RTL in Icarus"),
    ("modes_function", "five extracted blocks", "five extracted blocks with ldo_ctrl's RTL in d_cosim"),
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


# per-code table and the logic's flow figures

@pytest.mark.parametrize("where, text", [
    ("fast_hot code=0 iload=0.0001 temp=110", "fast_hot, 0.1 mA, 110 C"),
    ("tt iload=0.001", "tt, 1 mA"),
    ("slow_cold", "slow_cold"),
])
def test_condition(where, text):
    assert datasheet_table.condition(where) == text


CODE_SPEC = [{"name": name, "figure": "x.y", "min" if name.startswith(("pm", "phase")) else "max": 1}
             for code in datasheet_table.CODE_ROWS for name in code[2:5]]


def code_run(root, ugf_by_corner):
    spec = root / "spec"
    for code in datasheet_table.CODE_ROWS:
        for corner in results_table.CORNERS:
            folder = spec / "ugf_temp" / code[5].format(corner=corner)
            folder.mkdir(parents=True)
            low, high = ugf_by_corner[corner]
            (folder / "run.log").write_text(f"ugf at -20 C: {low:g} Hz\nugf at 110 C: {high:g} Hz\n")
    values = {}
    for code in datasheet_table.CODE_ROWS:
        for name in code[2:5]:
            values[name] = [("tt iload=0.001 temp=27", 60.0, "configured"),
                            ("fast_hot code=1 iload=0.0002 temp=110", 50.0, "configured"),
                            ("slow_cold iload=0.0002", 70.0, "configured")]
    return spec, values


def test_codes_pick_the_worst_in_either_order(tmp_path):
    spec, values = code_run(tmp_path, {"tt": (3.0e6, 2.9e6), "slow_cold": (2.4e6, 2.5e6), "fast_hot": (3.8e6, 3.7e6)})
    text = datasheet_table.codes(CODE_SPEC, values, spec)
    code1 = next(line for line in text.splitlines() if line.startswith("1 "))
    assert "2.40 (slow_cold, -20 C) to 3.80 (fast_hot, -20 C) at 0.5 mA" in code1
    # the lowest phase margin and the largest droop
    assert "50 deg (fast_hot, 0.2 mA, 110 C)" in code1
    assert "70 mV (slow_cold, 0.2 mA)" in code1
    for name in values:
        values[name].reverse()
    assert datasheet_table.codes(CODE_SPEC, values, spec) == text
    assert datasheet_table.codes(CODE_SPEC, values, spec, RUN).startswith(f"From {RUN}, five extracted blocks:")


def test_codes_without_a_row_fail(tmp_path):
    spec, values = code_run(tmp_path, {corner: (3e6, 3e6) for corner in results_table.CORNERS})
    del values["droop_code2"]
    with pytest.raises(results_table.TableError, match="droop_code2"):
        datasheet_table.codes(CODE_SPEC, values, spec)


def test_codes_without_a_unity_gain_frequency_fail(tmp_path):
    spec, values = code_run(tmp_path, {corner: (3e6, 3e6) for corner in results_table.CORNERS})
    (spec / "ugf_temp" / "tt_code_0_iload_0.0005" / "run.log").write_text("ugf_ratio = 1.02\n")
    with pytest.raises(results_table.TableError, match="no unity-gain frequency"):
        datasheet_table.codes(CODE_SPEC, values, spec)


FLOW_LOG = "".join(f"{name} = {value}\n" for name, value in [
    ("route_violations", 0), ("setup_slack_slow_ns", 14.8), ("hold_slack_slow_ns", 0.31),
    ("setup_slack_fast_ns", 15.38), ("hold_slack_fast_ns", 0.1), ("cell_count", 258), ("cell_count_all", 1664),
    ("area_um2", 17515.2), ("core_area_um2", 9162.7), ("utilisation_pct", 45.8)])


def test_logic_table(tmp_path):
    folder = tmp_path / "ctrl_flow" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(FLOW_LOG)
    text = datasheet_table.logic(tmp_path, RUN)
    assert "standard cells, clock and port buffers included, fill excluded  258" in text
    assert "worst hold slack, fast corner, 5% derate (ns)" in text and "0.10" in text


def test_logic_table_missing_figure_fails(tmp_path):
    folder = tmp_path / "ctrl_flow" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(FLOW_LOG.replace("hold_slack_fast_ns = 0.1\n", ""))
    with pytest.raises(results_table.TableError, match="hold_slack_fast_ns"):
        datasheet_table.logic(tmp_path, RUN)


def test_logic_table_without_a_run_fails(tmp_path):
    with pytest.raises(results_table.TableError, match="0 runs"):
        datasheet_table.logic(tmp_path, RUN)
