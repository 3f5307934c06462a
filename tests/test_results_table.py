"""README results table from a signoff run's values.csv, on small files with known answers."""

import importlib.util
import os
import shutil

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join("tests", "cases", "results")
CONFIG = os.path.join(CASES, "table.toml")
PENDING = os.path.join(CASES, "pending")

spec = importlib.util.spec_from_file_location("results_table", os.path.join(ROOT, "tools", "results_table.py"))
results_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results_table)


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def table(values=os.path.join(CASES, "values.csv"), **options):
    return results_table.results_table(values, "abc1234", CONFIG, PENDING, **options)


def line_of(text, name):
    found = [line for line in text.splitlines() if line.startswith(f"| {name} ") or line.startswith(f"| {name}|")]
    assert len(found) == 1, name
    return [cell.strip() for cell in found[0].strip("|").split("|")]


def copy_with(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("\n".join(["row,where,value,unit,netlist", *lines]) + "\n")
    return str(path)


# known answers

def test_names_the_run_above_the_table():
    assert table().splitlines()[0] == "The figures below come from the signoff run of abc1234."


def test_plain_row():
    assert line_of(table(), "tdc_step") == ["tdc_step", "10.5 to 14.5 ps", "11.88", "12.2", "11.81", "schematic, tdc", "met"]


def test_row_at_two_temperatures():
    assert line_of(table(), "review_r2_vref") == ["review_r2_vref (temp=-40; temp=125)", "<= 1.4 V", "1.338, 1.374",
                                                  "1.298, 1.35", "1.363, 1.398", "schematic, review_r2", "met"]


def test_sampled_row_gives_both_ends_of_its_span():
    assert line_of(table(), "tdc_mismatch") == ["tdc_mismatch", "-8 to 8 % (3sigma of 20 samples)", "-2.123 to 3.643",
                                                "-2.75 to 3.32", "-2.54 to 3.7", "schematic, tdc", "met"]


def test_model_and_rtl_sources():
    assert line_of(table(), "bandwidth")[5] == "model, model"
    assert line_of(table(), "logic_bench") == ["logic_bench", "<= 0 (tt)", "0", "", "", "RTL, logic", "met"]


def test_own_rows_come_after_the_specification():
    text = table()
    assert text.index("| ref_spur") < text.index("The project's own rows:") < text.index("| review_r2_vref")


# states

def test_missed_row_shows_its_worst():
    assert line_of(table(), "glitch_free")[3:] == ["39.5", "47.2", "schematic, buffer", "missed"]


@pytest.mark.parametrize("order", [("39.5", "47.1"), ("47.1", "39.5")])
def test_worst_is_taken_in_either_order(tmp_path, order):
    values = copy_with(tmp_path, [f"glitch_free,ss,{value},%,schematic" for value in order])
    assert line_of(table(values), "glitch_free")[3] == "39.5"


@pytest.mark.parametrize("order", [("0.49", "0.51"), ("0.51", "0.49")])
def test_worst_against_a_max_in_either_order(tmp_path, order):
    values = copy_with(tmp_path, [f"comparator_decision,tt,{value},ns,schematic" for value in order])
    assert line_of(table(values), "comparator_decision")[2] == "0.51"


def test_samples_of_a_worst_row_give_their_worst(tmp_path):
    values = copy_with(tmp_path, ["glitch_free,tt sample 10001,44.2,%,schematic", "glitch_free,tt sample 10002,41.3,%,schematic",
                                  "glitch_free,tt sample 10003,45.0,%,schematic"])
    assert line_of(table(values), "glitch_free")[2] == "41.3"


def test_pending_rows():
    assert line_of(table(), "comparator_decision")[-1] == "pending"
    assert line_of(table(), "jitter")[2:] == ["", "", "", "model, model", "pending"]


def test_pending_row_that_is_met_says_so(tmp_path):
    values = copy_with(tmp_path, [f"comparator_decision,{corner},0.45,ns,schematic" for corner in ("tt", "ss", "ff")])
    assert line_of(table(values), "comparator_decision")[-1] == "met (still on the pending list)"


def test_other_configurations_pending_rows_are_not_ours():
    assert line_of(table(), "glitch_free")[-1] == "missed"


def test_stretch_row_gates_nothing_and_names_missing_corners():
    assert line_of(table(), "ref_spur (stretch)")[-1] == "gates nothing, missed (not run at ss, ff)"


def test_window_row_at_both_ends_of_its_limit(tmp_path):
    values = copy_with(tmp_path, ["fcount_window,tt,-1.0,,schematic", "fcount_window,ss,1.0,,schematic",
                                  "fcount_window,ff,2.0,,schematic"])
    assert line_of(table(values), "fcount_window")[2:] == ["-1", "1", "2", "schematic, fcount", "missed"]


# inputs that must fail

def test_garbled_value_fails():
    with pytest.raises(results_table.TableError, match="line 3.*not a finite number"):
        table(os.path.join(CASES, "values_garbled.csv"))


@pytest.mark.parametrize("lines, message", [
    (["tdc_step,tt,nan,ps,schematic"], "not a finite number"),
    (["tdc_step,tt,,ps,schematic"], "not a finite number"),
    (["tdc_step,tt:hot,11.9,ps,schematic"], "can't read where"),
    (["tdc_step,tt,11.9,ps"], "wrong number of fields"),
    (["tdc_step,tt,11.9,ns,schematic"], "the configuration says 'ps'"),
    (["pll_gain,tt,1.0,,schematic"], "not in the configuration"),
    (["tdc_step,sf,11.9,ps,schematic"], "no column for"),
    ([], "holds no values"),
])
def test_bad_lines_fail(tmp_path, lines, message):
    with pytest.raises(results_table.TableError, match=message):
        table(copy_with(tmp_path, lines))


def test_missing_column_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit\ntdc_step,tt,11.9,ps\n")
    with pytest.raises(results_table.TableError, match="missing column netlist"):
        table(str(path))


def test_missing_file_fails(tmp_path):
    with pytest.raises(results_table.TableError, match="no values.csv"):
        table(str(tmp_path))


def test_missing_pending_list_fails():
    with pytest.raises(results_table.TableError, match="pending list"):
        results_table.results_table(os.path.join(CASES, "values.csv"), "abc1234", CONFIG, os.path.join(CASES, "nothing"))


def test_command_fails_with_a_message(tmp_path, capsys):
    assert results_table.main([os.path.join(CASES, "values_garbled.csv"), "abc1234", "--config", CONFIG,
                               "--pending", PENDING]) == 1
    assert "results_table:" in capsys.readouterr().err


# the table written into a document

def test_write_replaces_only_the_marked_part(tmp_path):
    document = tmp_path / "README.md"
    document.write_text(f"Results\n-------\n\n{results_table.BEGIN}\nold table\n{results_table.END}\n\nClosed loop\n")
    assert results_table.main([os.path.join(CASES, "values.csv"), "abc1234", "--config", CONFIG,
                               "--pending", PENDING, "--write", str(document)]) == 0
    text = document.read_text()
    assert "old table" not in text
    assert text.startswith(f"Results\n-------\n\n{results_table.BEGIN}\n\nThe figures below come from the signoff run of abc1234.")
    assert text.endswith(f"| met (not run at ff) |\n\n{results_table.END}\n\nClosed loop\n")


def test_write_without_markers_fails(tmp_path):
    document = tmp_path / "README.md"
    document.write_text("Results\n-------\n")
    with pytest.raises(results_table.TableError, match="needs one line"):
        results_table.write_between_markers(str(document), "table\n")
    assert document.read_text() == "Results\n-------\n"


# the project's own configuration

def test_sign_off_configuration_splits_its_rows():
    name, rows = results_table.load_rows("signoff/namsan_tick.toml")
    own = {row["name"]: row["own"] for row in rows}
    assert name == "namsan_tick"
    assert own["bias_startup"] is False and own["tdc_mismatch"] is False
    assert own["fcount_window"] is True and own["review_r2_vref"] is True


def test_crossings_configuration_reaches_the_same_rows():
    _, rows = results_table.load_rows("crossings/namsan_tick_crossings.toml")
    _, signoff_rows = results_table.load_rows("signoff/namsan_tick.toml")
    assert [row["name"] for row in rows] == [row["name"] for row in signoff_rows]
