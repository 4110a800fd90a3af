import hashlib
import json
import math
import shutil
from pathlib import Path

import pytest

from twiga import datasheet, plots
from twiga.datasheet import DatasheetError

CASES = Path(__file__).parent / "cases" / "datasheet"


@pytest.fixture
def cases(tmp_path):
    shutil.copytree(CASES, tmp_path / "cases")
    return tmp_path / "cases"


def build(cases):
    return datasheet.build(cases / "run", cases / "model", cases / "testmode", cases / "coverage" / "coverage.md",
                           pending_path=cases / "pending")


# whole page from the samples

def test_page_shows_sample_values(cases):
    text = build(cases)
    lines = text.splitlines()

    assert lines[0] == datasheet.GENERATED
    assert ("| Voltage gain at 7 GHz, top setting (dB) | at least 10 | 13.11 | 12.35 | 9.88 | 13.54 "
            "| extracted core | 1 | missed on the schematic |") in lines
    assert ("| Voltage gain at 7 GHz, top setting, typical (dB) | at least 13 at tt | 13.11 |  |  |  "
            "| extracted core | 1 | met on the schematic |") in lines
    assert ("| Share of mismatch samples meeting gain_top and nf at ss_hot | at least 0.95 at ss_hot |  | 0.98 |  |  "
            "| schematic core | 1 | met on the schematic |") in lines
    assert any(line.startswith("| Core voltage gain OUT/G") and "| 5.01 | 4.12 | 3.21 | 5.43 | extracted core | 2 | met |"
               in line for line in lines)
    assert "| tt | 0 | 4.00 | 4.40 | -10.00 | -12.5 |" in lines
    assert "| ff_cold | 3 | 13.50 | 3.00 | -13.50 | -20.0 |" in lines
    assert "| ss_hot | 0.300 | 0.330 | 11.0 | 7.0 | 30.0 | 1 |" in lines
    assert any("| load cascode of segment 2 open, schematic core | testmode | 1 | 0 | 4.41 | escape |" in line
               for line in lines)


def test_open_rows_carry_pending_reasons(cases):
    text = build(cases)

    assert ("- Model against transistors, top-setting gain at 7 GHz (model_gain), not measured: "
            "the Python model of gain, noise and compression and its command bench are not built yet.") in text
    assert "(gain_top), missed on the schematic: no reason is listed in signoff/pending." in text
    assert "(nf)" not in text


def test_row_notes_are_marked_and_listed_once(cases):
    lines = build(cases).splitlines()

    marked = [line for line in lines if line.startswith("| Effective low threshold") and "(mV) (c) |" in line]
    assert len(marked) == 2
    assert any(line.startswith("| Bias start-up time after the supply ramp (us) (a) |") for line in lines)
    notes = [line for line in lines if line.startswith("- (")]
    assert [note[:6] for note in notes] == ["- (a) ", "- (b) ", "- (c) "]
    assert lines.index(notes[0]) < lines.index("Runs:")


def test_note_without_its_row_fails(cases, monkeypatch):
    monkeypatch.setattr(datasheet, "ROW_NOTES", datasheet.ROW_NOTES + ((("nokit_row",), "A note."),))
    with pytest.raises(DatasheetError, match="a note names no row .*: nokit_row"):
        build(cases)


def test_opening_paragraph_alone(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("# TWIGA\n\nFirst paragraph,\nwrapped.\n\nSecond paragraph.\n\n```\ndiagram\n```\n")

    assert datasheet.description(readme) == ("First paragraph, wrapped.", "```\ndiagram\n```")


def test_sim_run_says_so(cases):
    text = build(cases)
    assert "1. `signoff sim signoff/twiga.toml` of" in text
    assert "a sim keeps no record of its inputs" in text


def test_report_names_changed_inputs(cases):
    readme = datasheet.ROOT / "README.md"
    report = {"name": "twiga", "verdict": "OPEN",
              "inputs": {"README.md": hashlib.sha256(readme.read_bytes()).hexdigest(),
                         "Makefile": "0" * 64}}
    (cases / "run" / "twiga" / "report.json").write_text(json.dumps(report))

    run = datasheet.read_run(cases / "run", "twiga")

    assert run.whole
    assert "`signoff run signoff/twiga.toml`" in run.label
    assert "differs from commit" in run.label and "in Makefile, verdict OPEN" in run.label
    assert "README.md" not in run.label


def test_whole_run_needs_every_row(cases):
    (cases / "run" / "twiga" / "report.json").write_text(json.dumps({"name": "twiga", "verdict": "FAIL", "inputs": {}}))
    with pytest.raises(DatasheetError, match="no line for row"):
        build(cases)


# pieces

def make_row(low=None, high=None):
    return datasheet.Row("detmc", "twiga", "about", "detmc", "mV", low, high, False, ("ss_hot",))


@pytest.mark.parametrize("entries", [
    [(1.62, "ss_hot", "schematic"), (4.07, "ss_hot", "schematic")],
    [(4.07, "ss_hot", "schematic"), (1.62, "ss_hot", "schematic")],
])
def test_worst_of_two_values_in_both_orders(entries):
    assert datasheet.worst_at(make_row(low=1), entries, "ss_hot") == 1.62
    assert datasheet.worst_at(make_row(high=5.8), entries, "ss_hot") == 4.07
    assert datasheet.worst_at(make_row(high=5.8), entries, "tt") is None


def test_band_sample():
    band = datasheet.read_band(CASES / "model" / "tt_band.csv")

    assert (7.0, 13.0, -13.0, 3.5) in band["model"][3]
    measured = dict((point[0], point) for point in band["transistors"][0])
    assert measured[7.0][1:3] == (4.2, -10.5)
    assert math.isnan(measured[7.0][3])


def test_testmode_sample():
    record = datasheet.read_testmode(CASES / "testmode" / "testmode_ff_cold.txt")

    assert record["det"][0] == 0.6 and record["det"][6] == 0.66
    assert record["steering_steps"] == [9.0, 10.0, 11.0, 12.0]
    assert record["bank_steps"] == [30.0, 20.0, 15.0]
    assert record["judged_step_min_mv"] == 9.0


def test_mixed_netlists_fail(cases):
    (cases / "run" / "twiga" / "spec" / "rf" / "tt" / "cells.spice").write_text(".subckt twiga_core G OUT\n.ends\n")
    with pytest.raises(DatasheetError, match="different netlists"):
        build(cases)


# missing inputs

@pytest.mark.parametrize("name", [
    "run/twiga/spec/table.md",
    "run/twiga/spec/values.csv",
    "run/twiga_core/spec/values.csv",
    "model/ss_cold_band.csv",
    "model/ff_cold_figures.csv",
    "testmode/testmode_ss_hot.txt",
    "coverage/coverage.md",
    "coverage/coverage_open_segment_ss_hot.txt",
])
def test_missing_input(cases, name):
    (cases / name).unlink()
    with pytest.raises(DatasheetError, match=f"{Path(name).name}: missing"):
        build(cases)


def test_missing_run_folder(cases):
    shutil.rmtree(cases / "run" / "twiga" / "spec" / "mc")
    with pytest.raises(DatasheetError, match="no run folder"):
        build(cases)


# garbled inputs

def replace(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


@pytest.mark.parametrize("name, old, new, message", [
    ("run/twiga/spec/table.md", "| Row | Limit |", "| Row | Bound |", "not a signoff spec table"),
    ("run/twiga/spec/table.md", "| 13.111 | dB | tt |", "| 13.111 | tt |", "7 columns"),
    ("run/twiga/spec/values.csv", "row,where", "name,where", "header"),
    ("run/twiga/spec/values.csv", "gain_top,ss_hot,12.3456", "gain_top,ss_hot,12.3.456", "not a number"),
    ("run/twiga/spec/values.csv", "nf,ss_hot,4.4444,dB,schematic", "nf,ss_hot,4.4444,dB", "4 fields"),
    ("run/twiga/spec/values.csv", "nf,tt,3.4567", "nf,typical,3.4567", "names no corner"),
    ("run/twiga_core/spec/values.csv", "core_gain,tt,5.0123", "core_gain,tt,nan", "not finite"),
    ("model/tt_band.csv", "# made-up", "made-up", "first line must be a comment"),
    ("model/tt_band.csv", "model,3,7.0,13.00", "modle,3,7.0,13.00", "source 'modle'"),
    ("model/ss_hot_band.csv", "model,3,7.0,12.00,-12.00,4.20", "model,3,7.0,12.00,-12.00,", "'' is not a number"),
    ("model/ss_hot_figures.csv", "0,3.00", "1,3.00", "code 1 twice"),
    ("model/ss_hot_figures.csv", "0,3.00", "4,3.00", "code '4'"),
    ("model/ff_cold_figures.csv", "code,gain_db,nf_db", "code,gain_db,noise_db", "header"),
    ("testmode/testmode_tt.txt", "HLO at strobes 1 to 7 V: 0.3940 ", "HLO at strobes 1 to 7 V: ", "6 values"),
    ("testmode/testmode_tt.txt", "seq_pass = 1", "seq_pass = ", "no line 'seq_pass = number'"),
    ("testmode/testmode_ss_cold.txt", "DET at strobes", "DET at strobe", "no line 'DET at strobes"),
    ("coverage/coverage.md", "| steering line S0 stuck high |", "| steering line S1 stuck high |", "names no fault"),
    ("coverage/coverage.md", "| Outcome |\n", "| Result |\n", "not a coverage table"),
])
def test_garbled_input(cases, name, old, new, message):
    replace(cases / name, old, new)
    with pytest.raises(DatasheetError, match=message):
        build(cases)


def test_model_band_missing_code(cases):
    path = cases / "model" / "ss_cold_band.csv"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("model,0,")) + "\n")
    with pytest.raises(DatasheetError, match="no model points for code 0"):
        build(cases)


def test_main_fails_plainly(cases, tmp_path, capsys):
    (cases / "model" / "tt_figures.csv").unlink()
    status = datasheet.main(["--run", str(cases / "run"), "--model", str(cases / "model"),
                             "--testmode", str(cases / "testmode"), "--coverage", str(cases / "coverage" / "coverage.md"),
                             "--out", str(tmp_path / "datasheet.md")])
    assert status == 1
    assert "tt_figures.csv: missing" in capsys.readouterr().err
    assert not (tmp_path / "datasheet.md").exists()


# plots

def test_plots_are_small(cases, tmp_path):
    status = plots.main(["--model", str(cases / "model"), "--testmode", str(cases / "testmode"), "--out", str(tmp_path)])

    assert status == 0
    for name, _ in datasheet.PLOTS:
        data = (tmp_path / name).read_bytes()
        assert data[:8] == b"\x89PNG\r\n\x1a\n"
        assert len(data) < 100_000
        assert int.from_bytes(data[16:20], "big") == 600 and int.from_bytes(data[20:24], "big") == 400


def test_plots_fail_on_missing_record(cases, tmp_path, capsys):
    (cases / "testmode" / "testmode_ss_cold.txt").unlink()
    assert plots.main(["--model", str(cases / "model"), "--testmode", str(cases / "testmode"), "--out", str(tmp_path)]) == 1
    assert "testmode_ss_cold.txt: missing" in capsys.readouterr().err
