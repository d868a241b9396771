"""Missed stretch rows against the open list"""

import importlib.util
import json

import pytest

from conftest import ROOT

SCRIPT = ROOT / "tools" / "stretch_pending.py"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


stretch = load("stretch_pending", SCRIPT)

# Notes as signoff writes them for a stretch row with and without a limit
MISSED = "stretch row thd, missed on the schematic: 0.89915 % (at most 0.3) at sf; 5 values from 0.63629 to 0.89915, 5 outside"
MET = "stretch row thd, met on the schematic: 0.29 % (at most 0.3) at sf; 5 values from 0.2 to 0.29"
MEASURED = "stretch row tempco, measured on the schematic: 5270.44 ppm/K (no limit) at tt"
UNMEASURED = "stretch row linearity_25k, not measured: there is no [[bench]] named lin yet"
OTHER = "offset: mismatch is sampled at every corner"


def report(folder, notes):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text(json.dumps({"checks": {"spec": {"notes": notes}}}))
    return str(folder)


def pending(folder, *rows):
    path = folder / "pending"
    path.write_text("# Open items\n" + "".join(f"{row}\n" for row in rows))
    return str(path)


def run(tmp_path, notes_by_run, *rows):
    folders = [report(tmp_path / name, notes) for name, notes in notes_by_run.items()]
    return stretch.main(["stretch_pending.py", pending(tmp_path, *rows), *folders])


def test_missed_row_on_the_list_passes(tmp_path, capsys):
    assert run(tmp_path, {"cell": [OTHER, MISSED, MEASURED]}, "unmet:stretch:thd   0.90% at sf") == 0
    assert "cell has 2 stretch rows, missed: thd" in capsys.readouterr().out


def test_missed_row_off_the_list_fails(tmp_path, capsys):
    assert run(tmp_path, {"cell": [MISSED]}, "unbuilt:study:crossings  not made") == 1
    assert "stretch row thd is missed in cell, but the open list has no row unmet:stretch:thd" in capsys.readouterr().err


def test_listed_row_that_is_met_fails(tmp_path, capsys):
    assert run(tmp_path, {"cell": [MET]}, "unmet:stretch:thd   0.90% at sf") == 1
    assert "the open list holds unmet:stretch:thd, which no run misses" in capsys.readouterr().err


@pytest.mark.parametrize("order", [("first", "second"), ("second", "first")])
def test_row_missed_in_one_of_two_runs(tmp_path, order):
    notes = {"first": [MISSED], "second": [MET]}
    assert run(tmp_path, {name: notes[name] for name in order}, "unmet:stretch:thd   0.90% at sf") == 0


def test_unmeasured_row_stands_as_unbuilt(tmp_path, capsys):
    assert run(tmp_path, {"cell": [UNMEASURED]}, "unbuilt:stretch:linearity_25k  no bench") == 0
    assert run(tmp_path, {"cell": [UNMEASURED]}) == 1
    assert "stretch row linearity_25k is not measured in cell" in capsys.readouterr().err


def test_unbuilt_row_that_is_measured_fails(tmp_path, capsys):
    assert run(tmp_path, {"cell": [MEASURED]}, "unbuilt:stretch:tempco  no bench") == 1
    assert "the open list holds unbuilt:stretch:tempco, which a run measures" in capsys.readouterr().err


@pytest.mark.parametrize("note", [
    "stretch row thd, failed: 0.9 %",
    "stretch row thd missed: 0.9 %",
    "stretch row , missed: 0.9 %",
], ids=["unknown_word", "no_comma", "no_name"])
def test_garbled_note_fails(tmp_path, capsys, note):
    assert run(tmp_path, {"cell": [note]}, "unmet:stretch:thd   0.90% at sf") == 1
    assert "a stretch row's note is not understood" in capsys.readouterr().err


@pytest.mark.parametrize("content, message", [
    (None, "report.json is missing"),
    ("{not json", "cannot be read"),
    (json.dumps({"checks": {"lock": {}}}), "has no notes of a spec check"),
    (json.dumps({"checks": {"spec": {"items": []}}}), "has no notes of a spec check"),
], ids=["missing", "garbled", "no_spec", "no_notes"])
def test_bad_report_fails(tmp_path, capsys, content, message):
    folder = tmp_path / "cell"
    folder.mkdir()
    if content is not None:
        (folder / "report.json").write_text(content)
    assert stretch.main(["stretch_pending.py", pending(tmp_path), str(folder)]) == 1
    assert message in capsys.readouterr().err


def test_missing_open_list_fails(tmp_path, capsys):
    folder = report(tmp_path / "cell", [MISSED])
    assert stretch.main(["stretch_pending.py", str(tmp_path / "absent"), folder]) == 1
    assert "is missing" in capsys.readouterr().err


def test_no_run_given_is_a_usage_error(tmp_path):
    assert stretch.main(["stretch_pending.py", pending(tmp_path)]) == 2
