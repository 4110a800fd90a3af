"""The tester's thresholds are written in several benches, the logic bench and the datasheet; they must agree."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECKS = ["benches/tester.spice", "benches/detmc.sp", "benches/det_levels.sp", "benches/det_settle.sp"]


def source(deck, name):
    match = re.search(rf"^V{name} {name}_s 0 ([0-9.]+)\s*$", (ROOT / deck).read_text(), re.MULTILINE)
    assert match, f"{deck}: V{name} not found"
    return float(match.group(1))


@pytest.mark.parametrize("name", ["thref", "thlo", "thhi"])
def test_every_deck_drives_the_same_threshold(name):
    values = {deck: source(deck, name) for deck in DECKS}
    assert len(set(values.values())) == 1, values


@pytest.mark.parametrize("bench_name, pin", [("LOW", "thlo"), ("HIGH", "thhi")])
def test_logic_bench_uses_the_tester_thresholds(bench_name, pin):
    bench = (ROOT / "benches" / "twiga_ctrl_tb.sv").read_text()
    value = float(re.search(rf"THRESHOLD_{bench_name}_MV\s*=\s*([0-9.]+);", bench).group(1))
    tester = "benches/tester.spice"
    assert value == pytest.approx((source(tester, pin) - source(tester, "thref")) * 1e3, abs=1e-9)


def test_datasheet_names_the_tester_thresholds():
    text = (ROOT / "twiga" / "datasheet.py").read_text()
    tester = "benches/tester.spice"
    assert f"THLO = {source(tester, 'thlo'):g} V" in text
