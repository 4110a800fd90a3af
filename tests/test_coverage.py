"""Known answers for twiga/coverage.py, the summary of the test-mode fault runs."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from twiga import coverage  # noqa: E402

FAULT = {fault.name: fault for fault in coverage.FAULTS}
REFERENCE = FAULT["none"]
SCHEMATIC_REFERENCE = FAULT["none_schematic"]
STUCK = FAULT["stuck_steering"]
OPEN = FAULT["open_segment"]

# a record as run_fault writes it, with signoff's own lines that must not be read as figures
RECORD = """{generated}
fault: steering line S0 stuck high; bench testmode_stuck at ss_hot; tree abc123
testmode_stuck ss_hot: done_time=1.5412e-06, seq_pass=1 and 40 more
row stuck_segment_fails, missed on the schematic: 1 (at most 0) at ss_hot
run log, from the levels on:
held1               =  2.613655e-01
judged steering steps codes 0 to 3 mV: 8.5 4.1 5.7 6.8
judged_step_min_mv = {low}
judged_step_max_mv = {high}
fail_code = {code}
seq_pass = {passed}
"""


def write(tmp_path, name="record.txt", low=4.1, high=6.8, code=0, passed=1):
    path = tmp_path / name
    path.write_text(RECORD.format(generated=coverage.GENERATED, low=low, high=high, code=code, passed=passed))
    return path


def test_reads_the_figures_of_the_run_log(tmp_path):
    figures = coverage.read_figures(write(tmp_path, low=4.1, high=36.4, code=3, passed=0))
    assert figures["seq_pass"] == 0
    assert figures["fail_code"] == 3
    assert figures["judged_step_min_mv"] == pytest.approx(4.1)
    assert figures["judged_step_max_mv"] == pytest.approx(36.4)
    assert figures["held1"] == pytest.approx(0.2613655)


def test_negative_steps_keep_their_sign(tmp_path):
    figures = coverage.read_figures(write(tmp_path, low=-0.0422, high=-0.01))
    assert figures["judged_step_min_mv"] == pytest.approx(-0.0422)
    assert figures["judged_step_max_mv"] == pytest.approx(-0.01)


def test_outcomes():
    passing, failing = {"seq_pass": 1}, {"seq_pass": 0}
    assert coverage.outcome(REFERENCE, passing, True) == "passes"
    assert coverage.outcome(REFERENCE, failing, False) == "fails"
    assert coverage.outcome(STUCK, failing, True) == "caught"
    assert coverage.outcome(STUCK, passing, True) == "escape"
    assert coverage.outcome(OPEN, passing, False) == "escape"
    assert coverage.outcome(OPEN, failing, False).startswith("fails, void")
    assert coverage.outcome(OPEN, failing, None) == "fails, void (no fault-free result)"


def test_summary_rows(tmp_path):
    results = [(REFERENCE, coverage.read_figures(write(tmp_path, "a.txt", passed=1))),
               (STUCK, coverage.read_figures(write(tmp_path, "b.txt", low=-0.04, code=3, passed=0))),
               (OPEN, coverage.read_figures(write(tmp_path, "c.txt", low=2.5, passed=1)))]
    table = coverage.summary("ss_hot", results, "abc123")
    assert table.splitlines()[0] == coverage.GENERATED
    rows = [line for line in table.splitlines() if line.startswith("| ") and "Fault" not in line]
    assert rows[0].endswith("| passes |")
    assert "| testmode_stuck | 0 | 3 | -0.04 |" in rows[1] and rows[1].endswith("| caught |")
    assert rows[2].endswith("| escape |")


def test_a_schematic_fault_is_judged_against_the_schematic_run(tmp_path):
    assert OPEN.schematic and SCHEMATIC_REFERENCE.schematic and not REFERENCE.schematic
    passed, failed = (coverage.read_figures(write(tmp_path, f"{n}.txt", passed=n)) for n in (1, 0))
    table = coverage.summary("ss_hot", [(REFERENCE, failed), (SCHEMATIC_REFERENCE, passed), (OPEN, failed)], "abc")
    assert table.splitlines()[-1].endswith("| caught |")
    table = coverage.summary("ss_hot", [(REFERENCE, passed), (SCHEMATIC_REFERENCE, failed), (OPEN, failed)], "abc")
    assert "void" in table.splitlines()[-1]


def test_summary_voids_catches_when_the_reference_fails(tmp_path):
    results = [(REFERENCE, coverage.read_figures(write(tmp_path, "a.txt", passed=0))),
               (STUCK, coverage.read_figures(write(tmp_path, "b.txt", passed=0)))]
    table = coverage.summary("ss_hot", results, "abc123")
    assert "| fails |" in table
    assert "void" in table.splitlines()[-1]


def test_a_run_without_result_is_listed(tmp_path):
    table = coverage.summary("ss_hot", [(REFERENCE, "no seq_pass")], "abc123")
    assert "no result: no seq_pass" in table


def test_missing_record_fails(tmp_path):
    with pytest.raises(coverage.CoverageError):
        coverage.read_figures(tmp_path / "absent.txt")


def test_empty_record_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(coverage.CoverageError):
        coverage.read_figures(path)


def test_garbled_seq_pass_fails(tmp_path):
    path = write(tmp_path)
    path.write_text(path.read_text().replace("seq_pass = 1", "seq_pass = yes"))
    with pytest.raises(coverage.CoverageError, match="seq_pass"):
        coverage.read_figures(path)


def test_out_of_range_figures_fail(tmp_path):
    with pytest.raises(coverage.CoverageError, match="seq_pass"):
        coverage.read_figures(write(tmp_path, passed=0.5))
    with pytest.raises(coverage.CoverageError, match="fail_code"):
        coverage.read_figures(write(tmp_path, code=4))


def test_every_patch_exists_and_says_it_is_a_test_bug():
    for fault in coverage.FAULTS:
        if fault.patch:
            text = (ROOT / coverage.PATCHES / fault.patch).read_text()
            assert text.lower().startswith("deliberate test bug"), fault.patch


def test_every_bench_is_configured():
    config = (ROOT / coverage.CONFIG).read_text()
    for fault in coverage.FAULTS:
        assert f'name = "{fault.bench}"' in config, fault.bench
