"""Known answers for twiga/detmc.py, the reduction of the detmc bench's trials."""

import math
import re
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from twiga import detmc  # noqa: E402

HEADER = "trial amp_v step_mv clo chi hlo_mv\n"
A0 = 0.0398                            # the held tone, code 0's amplitude
HEALTHY = (A0, 12.0, 1, 0, 4.3)        # the code-0 step strobed before the search


def row(kind, values):
    return f"{kind} {' '.join(str(v) for v in values)}\n"


def write(path, trials, noise=0.1, healthy=HEALTHY):
    text = HEADER + (row("healthy", healthy) if healthy is not None else "")
    text += "".join(row("trial", trial) for trial in trials)
    if noise is not None:
        text += f"preamp_noise_mv {noise}\n"
    path.write_text(text)
    return path


def search(threshold_mv, gain=3.7, center=4.3, offset=-1.0, width=0.4, large=0.06, resolution=0.1, strobes=12):
    """Trials as the deck makes them, for a DET step of gain * (amp^2 - A0^2) volts against the held
    code-0 level, and a given threshold."""
    zero_step = -0.05
    trials = [(A0, zero_step, 0, 0, center)]
    lo_step, hi_step, square, last, reach = zero_step, 1e3, A0 ** 2, False, width
    for j in range(strobes):
        if j:
            step = zero_step + gain * (square - A0 ** 2) * 1e3
            clo = int(step > threshold_mv)
            trials.append((math.sqrt(square), step, clo, 0, center + 0.1 * step / threshold_mv))
            if last:
                break
            if clo:
                hi_step = min(hi_step, step)
            else:
                lo_step = max(lo_step, step)
        last = hi_step - lo_step <= resolution or j == strobes - 2
        if last:
            square = large ** 2
            continue
        if j == 0:
            target = center + offset
        elif hi_step > 100:
            target = lo_step + reach
            reach *= 2
        elif lo_step == zero_step:
            target = max(0.5 * (lo_step + hi_step), hi_step - reach)
            reach *= 2
        else:
            target = 0.5 * (lo_step + hi_step)
        square = A0 ** 2 + (target - zero_step) / (gain * 1e3)
    return trials


def test_known_threshold(tmp_path):
    healthy, trials, noise = detmc.read_record(write(tmp_path / "r.txt", search(2.0)))
    assert healthy == HEALTHY
    thr, resolution = detmc.threshold(trials)
    assert resolution <= 0.1
    assert abs(thr - 2.0) <= resolution / 2
    assert len(trials) <= 10
    assert len(search(3.1)) <= 7  # a threshold near HLO's step less 1 mV
    assert noise == 0.1


def test_threshold_outside_the_window_is_still_found():
    for threshold_mv in (0.4, 3.1, 6.5):
        thr, resolution = detmc.threshold(search(threshold_mv))
        assert resolution <= 0.1
        assert abs(thr - threshold_mv) <= resolution / 2


def test_order_of_trials_does_not_matter():
    trials = search(3.1)
    forward = detmc.threshold(trials)
    backward = detmc.threshold([trials[0]] + trials[:0:-1])
    assert forward == backward
    assert abs(forward[0] - 3.1) < 0.1


def test_threshold_takes_the_largest_low_and_smallest_high():
    trials = [(A0, 0.0, 0, 0, 1.9), (0.03, 18.0, 1, 0, 1.9), (0.01, 2.0, 0, 0, 1.9), (0.02, 8.0, 1, 0, 1.9), (0.015, 4.5, 1, 0, 1.9), (0.012, 2.9, 0, 0, 1.9)]
    assert detmc.threshold(trials) == pytest.approx((3.7, 1.6))
    swapped = [trials[0], trials[1], trials[5], trials[4], trials[3], trials[2]]
    assert detmc.threshold(swapped) == pytest.approx((3.7, 1.6))


def test_noise_counts_the_preamplifier_twice_and_ktc():
    ktc_only = detmc.noise_sigma(0.0, 1e-12, 27.0)
    assert ktc_only == pytest.approx(math.sqrt(1.380649e-23 * 300.15 / 1e-12) * 1e3)
    assert detmc.noise_sigma(0.3, 1e9, 27.0) == pytest.approx(0.3 * math.sqrt(2), rel=1e-6)
    figures = detmc.figures(HEALTHY, search(2.0), 0.05, 1e-12, 85.0)
    assert figures["thr_lo_low_mv"] == pytest.approx(figures["thr_lo_mv"] - 3 * figures["noise_mv"])
    assert figures["thr_lo_high_mv"] == pytest.approx(figures["thr_lo_mv"] + 3 * figures["noise_mv"])
    assert figures["zero_step_clo"] == 0 and figures["large_step_clo"] == 1


def test_hlo_step_comes_from_the_bracketing_trials():
    trials = [(A0, -0.05, 0, 0, 1.6), (0.021, 1.6, 0, 0, 1.7), (0.022, 1.8, 1, 0, 1.9), (0.0215, 1.7, 0, 0, 1.8),
              (0.06, 13.0, 1, 0, 2.6)]
    figures = detmc.figures(HEALTHY, trials, 0.0, 1e9, 85.0)
    assert figures["thr_lo_mv"] == pytest.approx(1.75)
    assert figures["hlo_step_mv"] == pytest.approx(1.85)
    assert figures["cmp_offset_mv"] == pytest.approx(-0.1)
    assert figures["large_step_mv"] == 13.0 and figures["trials"] == 5
    reordered = [trials[0], trials[2], trials[3], trials[1], trials[4]]
    assert detmc.figures(HEALTHY, reordered, 0.0, 1e9, 85.0)["hlo_step_mv"] == pytest.approx(1.85)


@pytest.mark.parametrize("trials", [
    [(A0, 0.0, 1, 0, 1.6), (0.021, 1.6, 0, 0, 1.7), (0.022, 1.7, 1, 0, 1.9), (0.06, 13.0, 1, 0, 2.6)],  # zero step high
    [(A0, 0.0, 0, 0, 1.6), (0.021, 1.6, 0, 0, 1.7), (0.022, 1.7, 1, 0, 1.9), (0.06, 13.0, 0, 0, 2.6)],  # large step low
    [(0.01, 0.4, 0, 0, 1.6), (0.021, 1.6, 0, 0, 1.7), (0.022, 1.7, 1, 0, 1.9), (0.06, 13.0, 1, 0, 2.6)],  # no zero trial
    [(A0, 0.0, 0, 0, 1.6), (0.021, 1.6, 0, 0, 1.7), (0.022, 1.8, 1, 0, 1.9), (0.06, 13.0, 1, 0, 2.6)],  # gap of 0.2 mV
])
def test_undecided_sample_fails(trials):
    with pytest.raises(detmc.DetmcError):
        detmc.figures(HEALTHY, trials, 0.05, 1e-12, 85.0)


@pytest.mark.parametrize("healthy", [(A0, 2.0, 0, 0, 4.3), (A0, 130.0, 1, 1, 4.3)])
def test_a_healthy_step_that_fails_the_comparison_fails(healthy):
    with pytest.raises(detmc.DetmcError, match="healthy step"):
        detmc.figures(healthy, search(3.1), 0.05, 1e-12, 85.0)


def test_a_search_off_the_held_tone_fails():
    trials = search(3.1)
    moved = [(A0 * 1.1,) + trials[0][1:]] + trials[1:]
    with pytest.raises(detmc.DetmcError, match="held"):
        detmc.figures(HEALTHY, moved, 0.05, 1e-12, 85.0)


def test_hold_capacitance_from_params(tmp_path):
    params = tmp_path / "p.spice"
    params.write_text(".param det_ch=1e-05\n.param det_ct=2.58e-05  $ 1000 fF\n")
    assert detmc.hold_capacitance(params) == pytest.approx(1.5e-3 * 2.58e-5 ** 2)
    params.write_text(".param det_ch=1e-05\n")
    with pytest.raises(detmc.DetmcError):
        detmc.hold_capacitance(params)


@pytest.mark.parametrize("trials", [
    [(0, 0.0, 1, 0, 1.9), (0.03, 18.0, 1, 0, 1.9), (0.01, 2.0, 1, 0, 1.9)],      # high at the zero step
    [(A0, 0.0, 0, 0, 1.9), (0.03, 18.0, 0, 0, 1.9), (0.01, 2.0, 0, 0, 1.9)],      # low at the large step
    [(A0, 0.0, 0, 0, 1.9), (0.03, 18.0, 1, 0, 1.9), (0.01, 2.0, 1, 0, 1.9), (0.012, 3.0, 0, 0, 1.9)],  # not monotonic
])
def test_unusable_decisions_fail(trials):
    with pytest.raises(detmc.DetmcError):
        detmc.threshold(trials)


@pytest.mark.parametrize("text", [
    "",
    "trial 0 0 0 0 0\n",
    HEADER + "trial 0 0.0 0 0 1.9\ntrial 0.03 18 1 0 1.9\n",                      # cut short, no noise
    HEADER + "trial 0 0.0 0 0 1.9\ntrial 0.03 18 1 0 1.9\ntrial 0.01 2 0 0 1.9\n",   # no noise row
    HEADER + "trial 0 0.0 0 0 1.9\ntrial 0.03 nan 1 0 1.9\ntrial 0.01 2 0 0 1.9\npreamp_noise_mv 0.1\n",
    HEADER + "trial 0 0.0 0 0 1.9\ntrial 0.03 18 2 0 1.9\ntrial 0.01 2 0 0 1.9\npreamp_noise_mv 0.1\n",
    HEADER + "trial 0 0.0 0 0\ntrial 0.03 18 1 0\ntrial 0.01 2 0 0\npreamp_noise_mv 0.1\n",          # old record, no HLO
    HEADER + "trial 0 0.0 0 0 1.9\ntrial 0.03 18 1 0 1.9\nError: timestep too small\npreamp_noise_mv 0.1\n",
    HEADER + "healthy 0.0184 12 1 0 4.3\ntrial 0.0184 0.0 0 0 1.9\ntrial 0.03 18 1 0 1.9\ntrial 0.02 2 0 0 1.9\n"
    "healthy 0.0184 12 1 0 4.3\npreamp_noise_mv 0.1\n",                                             # healthy row twice
    HEADER + "trial 0.0184 0.0 0 0 1.9\ntrial 0.03 18 1 0 1.9\ntrial 0.02 2 0 0 1.9\npreamp_noise_mv 0.1\n",  # none
])
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "r.txt"
    path.write_text(text)
    with pytest.raises(detmc.DetmcError):
        detmc.read_record(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(detmc.DetmcError):
        detmc.read_record(tmp_path / "absent.txt")


def run_main(folder, temp="85"):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    env.pop("SIGNOFF_TEMP", None)
    if temp is not None:
        env["SIGNOFF_TEMP"] = temp
    return subprocess.run([sys.executable, "-m", "twiga.detmc"], cwd=ROOT, env=env, capture_output=True, text=True)


def test_main_prints_figures(tmp_path):
    write(tmp_path / detmc.RECORD, search(2.0), noise=0.05)
    result = run_main(tmp_path)
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert abs(float(values["thr_lo_mv"]) - 2.0) < 0.2
    assert float(values["thr_lo_low_mv"]) < float(values["thr_lo_mv"]) < float(values["thr_lo_high_mv"])
    assert "estimate" in result.stdout


def test_main_fails_without_record_or_temperature(tmp_path):
    assert run_main(tmp_path).returncode != 0
    write(tmp_path / detmc.RECORD, search(2.0))
    assert run_main(tmp_path, temp=None).returncode != 0


# each deck's own spelling of a sequencer wait, as a pattern with the cycle count in its group
WAIT_PATTERNS = {
    "detmc.sp": {name: rf"^let {name.lower()} = (\d+)$"
                 for name in ("START_CYCLES", "TRACK_CYCLES", "ZERO_WAIT_CYCLES", "WAIT_CYCLES")},
    "det_settle.sp": {"START_CYCLES": r"w_start=\{(\d+)\*scale\}", "TRACK_CYCLES": r"w_track=\{(\d+)\*scale\}",
                      "ZERO_WAIT_CYCLES": r"w_zero=\{(\d+)\*scale\}", "WAIT_CYCLES": r"w_step=\{(\d+)\*scale\}",
                      "TOP_WAIT_CYCLES": r"w_top=\{(\d+)\*scale\}", "LEVEL_WAIT_CYCLES": r"w_level=\{(\d+)\*scale\}"},
}


@pytest.mark.parametrize("deck_name", sorted(WAIT_PATTERNS))
def test_deck_waits_follow_the_sequencer(deck_name):
    rtl = (ROOT / "rtl" / "twiga_ctrl.sv").read_text()
    deck = (ROOT / "benches" / deck_name).read_text()
    for name, pattern in WAIT_PATTERNS[deck_name].items():
        default = re.search(rf"parameter int {name}\s*=\s*(\d+)", rtl)
        used = re.search(pattern, deck, re.MULTILINE)
        assert default and used, name
        assert int(used.group(1)) == int(default.group(1)), name
