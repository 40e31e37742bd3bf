import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import results_table  # noqa: E402

MARGIN = {"name": "phase_margin", "figure": "loop_gain.pm_deg", "min": 45, "unit": "deg"}
DROOP = {"name": "droop", "figure": "load_step.droop_mv", "max": 100, "unit": "mV"}
ERROR = {"name": "output_error", "figure": "dc_error.error_mv", "min": -25, "max": 25, "unit": "mV"}


def write_values(path, records):
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{row},{where},{value},mV,schematic" for row, where, value in records]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_lower_limit_is_the_smallest(order):
    entries = [("tt iload=0.001", 57.6, "schematic"), ("tt iload=0.01", 76.4, "schematic")][::order]
    assert results_table.worst(MARGIN, entries)[1] == 57.6


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_an_upper_limit_is_the_largest(order):
    entries = [("tt", 30.9, "schematic"), ("slow_cold", 32.3, "schematic")][::order]
    assert results_table.worst(DROOP, entries)[1] == 32.3


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_band_is_the_farthest_out(order):
    entries = [("tt", 1.1, "schematic"), ("tt", -2.6, "schematic")][::order]
    assert results_table.worst(ERROR, entries)[1] == -2.6


def test_status_and_columns(tmp_path):
    values = results_table.read_values(write_values(tmp_path / "values.csv", [
        ("droop", "tt", 30.9), ("droop", "slow_cold", 132.3), ("droop", "fast_hot", 32.5)]))
    line = results_table.table([DROOP, MARGIN], values).splitlines()
    assert line[2].startswith("| droop | at most 100 mV | 30.9 | 132.3 | 32.5 | missed | load_step, slow_cold")
    assert "| phase_margin | at least 45 deg |  |  |  | not measured |" in line[3]


def test_missing_values_fail(tmp_path):
    with pytest.raises(results_table.TableError):
        results_table.read_values(tmp_path / "values.csv")


def test_garbled_value_fails(tmp_path):
    with pytest.raises(results_table.TableError):
        results_table.read_values(write_values(tmp_path / "values.csv", [("droop", "tt", "thirty")]))


def test_netlist_column_names_each_netlist_of_the_row(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "droop,tt,30.9,mV,layout\n"
                    "droop,fast_hot,32.5,mV,layout\n")
    line = results_table.table([DROOP], results_table.read_values(path)).splitlines()[2]
    assert line.endswith("| met | load_step, fast_hot | extracted |")


def test_block_is_replaced_between_its_own_markers():
    begin, end = results_table.BLOCKS[1][2:]
    other_begin, other_end = results_table.BLOCKS[0][2:]
    content = f"top\n{other_begin}\nold ldo\n{other_end}\n{begin}\nold core\n{end}\nbottom\n"
    updated = results_table.replace_block(content, begin, end, "new core")
    assert "old ldo" in updated and "new core" in updated and "old core" not in updated


def test_missing_block_fails():
    begin, end = results_table.BLOCKS[1][2:]
    with pytest.raises(results_table.TableError):
        results_table.replace_block("no blocks here\n", begin, end, "table")


@pytest.mark.parametrize("label, drawn, on_gds, text", [
    ("layout", [], False, "extracted"),
    ("layout", [], True, "drawn GDS"),
    ("schematic", ["error_amp", "ptat_bias"], False, "extracted (error_amp, ptat_bias)"),
    ("schematic", [], False, "schematic"),
    ("configured", ["error_amp", "pass_stage"], False, "extracted (error_amp, pass_stage)"),
])
def test_netlist_text(label, drawn, on_gds, text):
    assert results_table.netlist_text(label, drawn, on_gds) == text


def test_only_benches_without_corners_read_the_gds(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[bench]]\nname = "latchup"\ncommand = "python3 latchup.py"\n'
                      'no_corners = "a drawn distance"\n\n'
                      '[[bench]]\nname = "model"\ncommand = "python3 model/bench.py"\n\n'
                      '[[bench]]\nname = "noise"\ndeck = "benches/noise.sp"\n')
    assert results_table.layout_commands(config) == {"latchup"}


def test_a_command_on_the_extracted_netlist_alone_is_no_gds_measure(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[library]\nparasitics = "rc"\n\n'
                      '[[bench]]\nname = "latchup"\ncommand = "latchup.py --netlist $SIGNOFF_NETLIST ldo.gds"\n'
                      'no_corners = "a drawn distance"\n\n'
                      '[[bench]]\nname = "path"\ncommand = "path_resistance.py $SIGNOFF_NETLIST"\n'
                      'no_corners = "one extraction"\n')
    assert results_table.layout_commands(config) == {"latchup"}
    assert results_table.with_resistance(config)


def test_rc_rows_name_the_flat_extraction():
    spec_rows = [{"name": "droop", "figure": "load_step.droop_mv", "max": 100, "unit": "mV"}]
    values = {"droop": [("tt", 28.7, "layout")]}
    text = results_table.table(spec_rows, values, ["ldo"], set(), rc=True)
    assert text.splitlines()[-1].endswith("| flat rc extraction |")


def test_drawn_cells_from_the_library_and_from_single_cells(tmp_path):
    library = tmp_path / "library.toml"
    library.write_text('[library]\ncells = ["ptat_bias", "pass_stage"]\nlayout = "build/gds/{cell}.gds"\n')
    assert results_table.drawn_cells(library) == ["ptat_bias", "pass_stage"]
    single = tmp_path / "single.toml"
    single.write_text('[library]\ncells = ["ptat_bias", "pass_stage"]\n\n'
                      '[[cell]]\nname = "pass_stage"\nlayout = "build/gds/pass_stage.gds"\n')
    assert results_table.drawn_cells(single) == ["pass_stage"]


def test_a_row_open_in_pending_says_so(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("psrr_stretch   a row of the project's own\n"
                       "ldo:spec:phase_margin   the bench is not built yet\n"
                       "top:spec:droop   another configuration's row\n")
    assert results_table.pending_rows("ldo", pending) == {"phase_margin"}
    line = results_table.table([DROOP, MARGIN], {}, pending={"phase_margin"}).splitlines()
    assert "| droop | at most 100 mV |  |  |  | not measured |" in line[2]
    assert "| phase_margin | at least 45 deg |  |  |  | open, in signoff/pending |" in line[3]


def test_rows_follow_a_list_of_included_files(tmp_path):
    (tmp_path / "a.toml").write_text('[[spec]]\nname = "first"\n')
    (tmp_path / "b.toml").write_text('[[spec]]\nname = "second"\n')
    config = tmp_path / "config.toml"
    config.write_text(f'include = ["{tmp_path / "a.toml"}", "{tmp_path / "b.toml"}"]\n[[spec]]\nname = "own"\n')
    assert [row["name"] for row in results_table.rows(config)] == ["first", "second", "own"]


def test_logic_rows_name_what_they_run(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "ctrl_bench_failures,tt,0,,configured\n"
                    "modes_function,tt,31.5,mV,configured\n")
    logic = {"name": "ctrl_bench_failures", "figure": "ctrl_bench.failures", "max": 0}
    whole = {"name": "modes_function", "figure": "modes_function.excursion_mv", "max": 100, "unit": "mV"}
    lines = results_table.table([logic, whole], results_table.read_values(path), drawn=["error_amp"],
                                commands={"ctrl_bench"}).splitlines()
    assert lines[2].endswith("| met | ctrl_bench, tt | RTL in Icarus |")
    assert lines[3].endswith("| met | modes_function, tt | extracted (error_amp) with ldo_ctrl's RTL in d_cosim |")
