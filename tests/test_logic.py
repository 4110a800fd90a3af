"""Known answers for twiga/logic.py, its two Icarus benches on the RTL with and without planted bugs, and the bench's levels against the testmode records."""

import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from twiga import logic  # noqa: E402

FINISH = "benches/twiga_ctrl_tb.sv:208: $finish called at 242466000 (1ps)\n"


# bench and reset output
def test_bench_failures_are_counted_and_listed():
    text = ("FAIL tt dead detector: FAIL_CODE is 3, expected 0\n"
            "FAIL ss_hot S0 stuck low: PASS is 1, expected 0\n"
            "checks = 436\nfailures = 2\n" + FINISH)
    assert logic.read_bench(text) == 2


@pytest.mark.parametrize("text", [
    "checks = 436\nfailures = 0\n",                                # cut short before $finish
    "checks = 400\nfailures = 0\n" + FINISH,                       # cases left out
    "checks = 436\nfailures = 1\n" + FINISH,                       # count without its line
    "FAIL tt healthy: PASS is 0, expected 1\nchecks = 436\nfailures = 0\n" + FINISH,
    "checks = 436\nfailures = zero\n" + FINISH,
    "checks = 436\nfailures = 0\nfailures = 0\n" + FINISH,
    "",
])
def test_bench_output_that_gives_no_figure(text):
    with pytest.raises(logic.LogicError):
        logic.read_bench(text)


def test_reset_unknowns_are_counted():
    text = ("UNKNOWN TEST high, reset just released: pass is x at 61000\n"
            "checks = 66\nunknown_outputs = 1\n" + FINISH)
    assert logic.read_reset(text) == 1
    assert logic.read_reset("checks = 66\nunknown_outputs = 0\n" + FINISH) == 0


@pytest.mark.parametrize("text", [
    "checks = 66\nunknown_outputs = 2\n" + FINISH,
    "UNKNOWN TEST low, in reset: s[2] is z at 30000\nchecks = 66\nunknown_outputs = 0\n" + FINISH,
    "checks = 66\n" + FINISH,
    "checks = 66\nunknown_outputs = 0\n",
])
def test_reset_output_that_gives_no_figure(text):
    with pytest.raises(logic.LogicError):
        logic.read_reset(text)


# timing logs
def test_slack_keeps_its_sign():
    text = "corner = fast\nsetup_slack_ns = 7.4741\nhold_slack_ns = -0.0823\n"
    assert logic.read_slack(text) == (7.4741, -0.0823)


@pytest.mark.parametrize("text", [
    "setup_slack_ns = 7.4741\n",
    "setup_slack_ns = 7.4741\nhold_slack_ns = INF\n",
    "setup_slack_ns = 1.0\nsetup_slack_ns = 2.0\nhold_slack_ns = 0.1\n",
    "Error: read_db failed\n",
])
def test_timing_log_that_gives_no_slack(text):
    with pytest.raises(logic.LogicError):
        logic.read_slack(text)


# route metrics
def test_route_violations_add_up():
    metrics = {"detailedroute__route__drc_errors": 2, "detailedroute__antenna__violating__nets": 1,
               "detailedroute__antenna__violating__pins": 4, "detailedroute__route__drc_errors__iter:0": 82}
    assert logic.read_route_metrics(json.dumps(metrics)) == 7


@pytest.mark.parametrize("text", [
    json.dumps({"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}),
    json.dumps({"detailedroute__route__drc_errors": "N/A", "detailedroute__antenna__violating__nets": 0,
                "detailedroute__antenna__violating__pins": 0}),
    '{"detailedroute__route__drc_errors": 0,',
])
def test_route_metrics_that_give_no_count(text):
    with pytest.raises(logic.LogicError):
        logic.read_route_metrics(text)


# KLayout report database, trimmed from a run of the minimal deck
def drc_report(items):
    rows = "".join(f"<item><tags/><category>'{name}'</category><cell>twiga_ctrl</cell>"
                   f"<multiplicity>{count}</multiplicity><values><value>box: (0,0;1,1)</value></values></item>"
                   for name, count in items)
    return ("<?xml version=\"1.0\" encoding=\"utf-8\"?><report-database><categories>"
            "<category><name>M1.b</name><description>Min. Metal1 space or notch = 0.18</description><categories/></category>"
            "<category><name>M1.j/k</name><description>Global Metal1 density [%] = 35.0 .. 60.0</description><categories/></category>"
            "<category><name>M2Fil.h/k</name><description>Metal2 and Metal2:filler coverage ratio for any 800 x 800 "
            "chip area [%] = 25.00 .. 75.00</description><categories/></category>"
            f"</categories><cells/><items>{rows}</items></report-database>")


def test_drc_sets_density_apart():
    assert logic.read_drc(drc_report([("M1.b", 2), ("M1.b", 1), ("M1.j/k", 1), ("M2Fil.h/k", 1)])) == (3, 2)
    assert logic.read_drc(drc_report([])) == (0, 0)


@pytest.mark.parametrize("text", [
    drc_report([("M9.a", 1)]),
    drc_report([]).replace("<items></items>", ""),
    drc_report([])[:120],
    "DRC not supported on this platform\n",
])
def test_drc_report_that_gives_no_count(text):
    with pytest.raises(logic.LogicError):
        logic.read_drc(text)


def test_missing_report_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.read(tmp_path / "6_drc.lyrdb")


# the benches themselves
def run_bench(bench, rtl, folder):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the sequencer benches")
    program = folder / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / bench), str(rtl)], check=True)
    return subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, check=True).stdout


def patched(tmp_path, name):
    """A copy of the RTL with one of the deliberate bugs in tests/faults/logic/ applied."""
    if shutil.which("patch") is None:
        pytest.fail("patch is needed for the planted bugs")
    (tmp_path / "rtl").mkdir()
    shutil.copy(ROOT / logic.RTL, tmp_path / logic.RTL)
    subprocess.run(["patch", "-s", "-p1", "-i", str(ROOT / "tests" / "faults" / "logic" / f"{name}.patch")],
                   cwd=tmp_path, check=True)
    return tmp_path / logic.RTL


def test_bench_passes_the_rtl(tmp_path):
    assert logic.read_bench(run_bench(logic.BENCH, ROOT / logic.RTL, tmp_path)) == 0


def test_bench_catches_an_ignored_high_comparator(tmp_path):
    rtl = patched(tmp_path, "ignored_high_comparator")
    output = run_bench(logic.BENCH, rtl, tmp_path)
    assert logic.read_bench(output) == 8  # PASS and FAIL_CODE of the x5 case at each corner
    assert "tt segment 0 step x5: PASS is 1, expected 0" in output


def test_reset_passes_the_rtl(tmp_path):
    assert logic.read_reset(run_bench(logic.RESET, ROOT / logic.RTL, tmp_path)) == 0


def test_reset_catches_a_register_left_out(tmp_path):
    rtl = patched(tmp_path, "pass_out_of_reset")
    output = run_bench(logic.RESET, rtl, tmp_path)
    assert logic.read_reset(output) == 1
    assert "pass is x" in output


def test_bench_levels_follow_the_testmode_records():
    bench = (ROOT / logic.BENCH).read_text()
    numbers = lambda text: [float(x) for x in re.findall(r"-?\d+\.\d+", text)]
    zero = numbers(re.search(r"real zero_level_mv \[4\] = '\{([^}]*)\}", bench).group(1))
    steering = numbers(re.search(r"real steering_mv \[4\]\[4\] = '\{(.*?)\}\};", bench, re.S).group(1))
    bank = numbers(re.search(r"real bank_mv \[4\]\[3\] = '\{(.*?)\}\};", bench, re.S).group(1))
    for k, corner in enumerate(("tt", "ss_hot", "ss_cold", "ff_cold")):
        record = (ROOT / "runs" / "testmode" / "extracted" / f"testmode_{corner}.txt").read_text()
        held = float(re.search(r"held1=([-\d.e]+)", record).group(1)) * 1e3
        judged = numbers(re.search(r"judged steering steps codes 0 to 3 mV: (.*)", record).group(1))
        units = numbers(re.search(r"judged bank steps units 2 1 and 0 at codes 1 to 3 mV: (.*)", record).group(1))
        assert zero[k] == pytest.approx(held, abs=0.01), corner
        assert steering[4 * k:4 * k + 4] == pytest.approx(judged, abs=1e-4), corner
        assert bank[3 * k:3 * k + 3] == pytest.approx(units[::-1], abs=1e-4), corner
