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

HEADER = "trial amp_v step_mv clo chi hlo_mv aim_mv regen_ps\n"
A0 = 0.0398                                    # the held tone, code 0's amplitude
HEALTHY = (A0, 12.0, 1, 0, 4.3, 350.0, 860.0)  # the code-0 step strobed before the search

# the search settings, read from the deck's own lets so that this copy of the search follows it
DECK_LETS = dict(resolution="resolution_mv", strobes_max="strobes_max", margin="margin_mv",
                 confidence="confidence_mv", reach="reach_mv", lag="lag", healthy_ratio="healthy_ratio",
                 aim_gain="aim_gain", aim_prior="aim_prior_mv", aim_spread="aim_spread_mv",
                 regen_tau="regen_tau_ps", regen_near="regen_near_mv", amp_large="amp_large")


def deck_settings():
    text = (ROOT / "benches" / "detmc.sp").read_text()
    settings = {}
    for key, name in DECK_LETS.items():
        found = re.findall(rf"^let {name} = (-?[0-9.]+)$", text, re.MULTILINE)
        assert len(found) == 1, name
        settings[key] = int(found[0]) if key == "strobes_max" else float(found[0])
    return settings


DECK = deck_settings()


def row(kind, values):
    return f"{kind} {' '.join(str(v) for v in values)}\n"


def trial(amp, step, clo, hlo=1.9, aim=0.0, regen=1500.0):
    return (amp, step, clo, 0, hlo, aim, regen)


def write(path, trials, noise=0.1, healthy=HEALTHY):
    text = HEADER + (row("healthy", healthy) if healthy is not None else "")
    text += "".join(row("trial", trial) for trial in trials)
    if noise is not None:
        text += f"preamp_noise_mv {noise}\n"
    path.write_text(text)
    return path


class Sample:
    """DET, the low comparator's latch input and its regeneration time for a given threshold. DET follows
    gain * (amp^2 - A0^2) and lags by lag of its latest move; AIM is linear in the step; the regeneration
    time falls with the log of the distance from the latch threshold latch_mv."""

    def __init__(self, threshold_mv, gain=8.0, lag=0.05, aim_gain=33.0, latch_mv=-4.0, regen_t0=1480.0,
                 regen_tau=95.0, zero_step=0.17, regen=None):
        self.__dict__.update(threshold=threshold_mv, gain=gain, lag=lag, aim_gain=aim_gain, latch=latch_mv,
                             regen_t0=regen_t0, regen_tau=regen_tau, zero=zero_step, regen=regen)
        self.settled = zero_step

    def strobe(self, square):
        settled = self.zero + self.gain * (square - A0 ** 2) * 1e3
        step = settled - self.lag * (settled - self.settled)
        self.settled = settled
        aim = self.aim_gain * (step - self.threshold) + self.latch
        distance = max(abs(aim - self.latch), 1e-3)
        regen = self.regen(aim) if self.regen else self.regen_t0 - self.regen_tau * math.log(distance)
        clo = int(step > self.threshold)
        return trial(math.sqrt(square), step, clo, 2.6 + 0.12 * step, aim, regen)


def search(sample, deck=DECK, healthy=HEALTHY):
    """The deck's search on a Sample, as the rows that the deck writes."""
    if isinstance(sample, (int, float)):
        sample = Sample(sample)
    resolution, margin, lag = deck["resolution"], deck["margin"], deck["lag"]
    trials, square, last = [], A0 ** 2, False
    for j in range(deck["strobes_max"]):
        trials.append(sample.strobe(square))
        if last:
            break
        step, clo, aim = trials[-1][1], trials[-1][2], trials[-1][5]
        if j == 0:
            zero, zero_aim = step, aim
            lo_step, hi_step, lo_aim, hi_aim = step, 1e3, aim, 1e3
            regen_t0 = trials[0][6] + deck["regen_tau"] * math.log(max(abs(aim - deck["aim_prior"]), 1))
        if clo:
            hi_step, hi_aim = min(hi_step, step), min(hi_aim, aim)
        else:
            lo_step, lo_aim = max(lo_step, step), max(lo_aim, aim)
        last = hi_step - lo_step <= resolution or (j > 0 and step - zero < 0.01) or j == deck["strobes_max"] - 2
        if last:
            square = deck["amp_large"] ** 2
            continue

        num, den = deck["aim_prior"] / deck["aim_spread"] ** 2, 1 / deck["aim_spread"] ** 2
        for _, _, decided, _, _, aimed, regen in trials[1:]:
            distance = math.exp((regen_t0 - regen) / deck["regen_tau"])
            if distance < deck["regen_near"]:
                weight = 1 / (0.25 * distance + 0.3) ** 2
                num += weight * (aimed - distance if decided else aimed + distance)
                den += weight
        latch = num / den
        if hi_aim - lo_aim > 0.6:
            latch = min(max(latch, lo_aim + 0.3), hi_aim - 0.3)
        else:
            latch = 0.5 * (lo_aim + hi_aim)
        slope = deck["aim_gain"] if j == 0 else (aim - zero_aim) / (step - zero)
        nearest = min(range(len(trials)), key=lambda index: (abs(trials[index][5] - latch), index))
        estimate = trials[nearest][1] + (latch - trials[nearest][5]) / slope
        if slope < deck["aim_gain"] / 4:
            estimate = lo_step + 1 if hi_step > 100 else 0.5 * (lo_step + hi_step)

        if hi_step - lo_step <= 2 * (resolution - margin):
            target = 0.5 * (lo_step + hi_step)
        else:
            target = min(min(max(estimate, lo_step + margin), hi_step - margin), lo_step + deck["reach"])
            if lo_step < estimate < lo_step + resolution - margin - deck["confidence"]:
                target = lo_step + resolution - margin
            if hi_step - resolution + margin + deck["confidence"] < estimate < hi_step:
                target = hi_step - resolution + margin

        if j == 0:
            square = A0 ** 2 * (1 + (target - zero) / ((1 - lag) * deck["healthy_ratio"] * healthy[1]))
        else:
            before = trials[-2][0] ** 2 - A0 ** 2
            gain = (step - zero) / ((1 - lag) * (square - A0 ** 2) + lag * before)
            square = A0 ** 2 + ((target - zero) / gain - lag * (square - A0 ** 2)) / (1 - lag)
    return trials


def test_known_threshold(tmp_path):
    healthy, trials, noise = detmc.read_record(write(tmp_path / "r.txt", search(2.0)))
    assert healthy == HEALTHY
    thr, resolution = detmc.threshold(trials)
    assert resolution <= 0.1
    assert abs(thr - 2.0) <= resolution / 2
    assert len(trials) <= 7
    assert noise == 0.1


@pytest.mark.parametrize("sample", [Sample(3.9), Sample(3.6, gain=6.0), Sample(4.3, latch_mv=8.0, aim_gain=36.7),
                                    Sample(3.7, latch_mv=-4.7, regen_t0=1466.0, regen_tau=101.5)])
def test_a_typical_sample_takes_at_most_six_trials(sample):
    trials = search(sample)
    thr, resolution = detmc.threshold(trials)
    assert resolution <= 0.1
    assert abs(thr - sample.threshold) <= resolution / 2
    assert len(trials) <= 6


def test_threshold_outside_the_window_is_still_found():
    for threshold_mv in (0.4, 3.1, 6.5, 9.0):
        thr, resolution = detmc.threshold(search(threshold_mv))
        assert resolution <= 0.1
        assert abs(thr - threshold_mv) <= resolution / 2


@pytest.mark.parametrize("sample", [
    Sample(3.9, latch_mv=25.0),                                             # latch far from the prior
    Sample(3.9, aim_gain=12.0, regen_t0=900.0, regen_tau=60.0),             # another corner's comparator
    Sample(3.9, regen=lambda aim: 1700.0),                                  # every regeneration reads near
    Sample(3.9, regen=lambda aim: 1450.0 if aim < 0 else 900.0),            # regeneration on the wrong side
    Sample(3.9, aim_gain=-30.0),                                            # AIM falls with the step
])
def test_a_misleading_aim_still_ends_with_a_true_bracket(sample):
    trials = search(sample)
    below, above = detmc.bounds(trials)
    assert below[1] < sample.threshold < above[1]
    assert trials[0][0] == A0 and trials[-1][0] == DECK["amp_large"]
    if above[1] - below[1] > 0.1:
        with pytest.raises(detmc.DetmcError, match="not decided"):
            detmc.figures(HEALTHY, trials, 0.05, 1e-12, 85.0)


class Replay:
    """A recorded deck run, strobe by strobe, keeping the amplitudes that the search asks for."""

    def __init__(self, trials):
        self.trials, self.asked = list(trials), []

    def strobe(self, square):
        self.asked.append(math.sqrt(square))
        return self.trials[len(self.asked) - 1]


@pytest.mark.parametrize("name", ["ss_hot_seed2.txt", "ss_hot_seed6.txt", "ss_cold_hv.txt"])
def test_search_asks_for_the_amplitudes_of_a_recorded_deck_run(name):
    healthy, trials, _ = detmc.read_record(ROOT / "tests" / "cases" / "detmc" / name)
    replay = Replay(trials)
    assert len(search(replay, healthy=healthy)) == len(trials)
    assert replay.asked == pytest.approx([row[0] for row in trials], rel=2e-6)


def test_order_of_trials_does_not_matter():
    trials = search(3.1)
    forward = detmc.threshold(trials)
    backward = detmc.threshold([trials[0]] + trials[:0:-1])
    assert forward == backward
    assert abs(forward[0] - 3.1) < 0.1


def test_threshold_takes_the_largest_low_and_smallest_high():
    trials = [trial(A0, 0.0, 0), trial(0.03, 18.0, 1), trial(0.01, 2.0, 0), trial(0.02, 8.0, 1), trial(0.015, 4.5, 1),
              trial(0.012, 2.9, 0)]
    assert detmc.threshold(trials) == pytest.approx((3.7, 1.6))
    swapped = [trials[0], trials[1], trials[5], trials[4], trials[3], trials[2]]
    assert detmc.threshold(swapped) == pytest.approx((3.7, 1.6))


def test_aim_columns_do_not_move_the_threshold():
    trials = search(3.1)
    blind = [row[:5] + (0.0, 0.0) for row in trials]
    assert detmc.threshold(blind) == detmc.threshold(trials)


def test_noise_counts_the_preamplifier_twice_and_ktc():
    ktc_only = detmc.noise_sigma(0.0, 1e-12, 27.0)
    assert ktc_only == pytest.approx(math.sqrt(1.380649e-23 * 300.15 / 1e-12) * 1e3)
    assert detmc.noise_sigma(0.3, 1e9, 27.0) == pytest.approx(0.3 * math.sqrt(2), rel=1e-6)
    figures = detmc.figures(HEALTHY, search(2.0), 0.05, 1e-12, 85.0)
    assert figures["thr_lo_low_mv"] == pytest.approx(figures["thr_lo_mv"] - 3 * figures["noise_mv"])
    assert figures["thr_lo_high_mv"] == pytest.approx(figures["thr_lo_mv"] + 3 * figures["noise_mv"])
    assert figures["zero_step_clo"] == 0 and figures["large_step_clo"] == 1


def test_hlo_step_comes_from_the_bracketing_trials():
    trials = [trial(A0, -0.05, 0, 1.6), trial(0.021, 1.6, 0, 1.7), trial(0.022, 1.8, 1, 1.9), trial(0.0215, 1.7, 0, 1.8),
              trial(0.06, 13.0, 1, 2.6)]
    figures = detmc.figures(HEALTHY, trials, 0.0, 1e9, 85.0)
    assert figures["thr_lo_mv"] == pytest.approx(1.75)
    assert figures["hlo_step_mv"] == pytest.approx(1.85)
    assert figures["cmp_offset_mv"] == pytest.approx(-0.1)
    assert figures["large_step_mv"] == 13.0 and figures["trials"] == 5
    reordered = [trials[0], trials[2], trials[3], trials[1], trials[4]]
    assert detmc.figures(HEALTHY, reordered, 0.0, 1e9, 85.0)["hlo_step_mv"] == pytest.approx(1.85)


@pytest.mark.parametrize("trials", [
    [trial(A0, 0.0, 1), trial(0.021, 1.6, 0), trial(0.022, 1.7, 1), trial(0.06, 13.0, 1)],     # zero step high
    [trial(A0, 0.0, 0), trial(0.021, 1.6, 0), trial(0.022, 1.7, 1), trial(0.06, 13.0, 0)],     # large step low
    [trial(0.01, 0.4, 0), trial(0.021, 1.6, 0), trial(0.022, 1.7, 1), trial(0.06, 13.0, 1)],   # no zero trial
    [trial(A0, 0.0, 0), trial(0.021, 1.6, 0), trial(0.022, 1.8, 1), trial(0.06, 13.0, 1)],     # gap of 0.2 mV
    [trial(A0, 0.0, 0), trial(0.021, 1.6, 0), trial(0.022, 1.706, 1), trial(0.06, 13.0, 1)],   # gap of 0.106 mV
])
def test_undecided_sample_fails(trials):
    with pytest.raises(detmc.DetmcError):
        detmc.figures(HEALTHY, trials, 0.05, 1e-12, 85.0)


def test_a_gap_of_exactly_the_resolution_decides():
    trials = [trial(A0, 0.0, 0), trial(0.021, 1.60004, 0), trial(0.022, 1.70001, 1), trial(0.06, 13.0, 1)]
    assert detmc.figures(HEALTHY, trials, 0.05, 1e-12, 85.0)["resolution_mv"] == pytest.approx(0.1, abs=1e-4)


@pytest.mark.parametrize("healthy", [(A0, 2.0, 0, 0, 4.3, -60.0, 1100.0), (A0, 130.0, 1, 1, 4.3, 900.0, 700.0)])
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
    [trial(0, 0.0, 1), trial(0.03, 18.0, 1), trial(0.01, 2.0, 1)],                       # high at the zero step
    [trial(A0, 0.0, 0), trial(0.03, 18.0, 0), trial(0.01, 2.0, 0)],                      # low at the large step
    [trial(A0, 0.0, 0), trial(0.03, 18.0, 1), trial(0.01, 2.0, 1), trial(0.012, 3.0, 0)],  # not monotonic
])
def test_unusable_decisions_fail(trials):
    with pytest.raises(detmc.DetmcError):
        detmc.threshold(trials)


H = "healthy 0.0398 12 1 0 4.3 350 860\n"
T = "trial 0.0398 0.0 0 0 1.9 -130 1000\ntrial 0.045 3.9 1 0 3.0 2 1400\ntrial 0.0448 3.8 0 0 3.0 -1.5 1450\n"


@pytest.mark.parametrize("text", [
    "",
    "trial 0 0 0 0 0 0 0\n",
    HEADER + H + "trial 0.0398 0.0 0 0 1.9 -130 1000\ntrial 0.06 16 1 0 4.5 400 800\n",                 # cut short
    HEADER + H + T,                                                                                   # no noise row
    HEADER + H + T.replace("3.9 1", "nan 1") + "preamp_noise_mv 0.1\n",
    HEADER + H + T.replace("3.9 1", "3.9 2") + "preamp_noise_mv 0.1\n",
    HEADER + H + T.replace("1400", "inf") + "preamp_noise_mv 0.1\n",
    HEADER + "healthy 0.0398 12 1 0 4.3\ntrial 0.0398 0.0 0 0 1.9\ntrial 0.045 3.9 1 0 3.0\n"
    "trial 0.0448 3.8 0 0 3.0\npreamp_noise_mv 0.1\n",                                                 # no aim columns
    "trial amp_v step_mv clo chi hlo_mv\nhealthy 0.0398 12 1 0 4.3\ntrial 0.0398 0.0 0 0 1.9\n"
    "trial 0.045 3.9 1 0 3.0\ntrial 0.0448 3.8 0 0 3.0\npreamp_noise_mv 0.1\n",                          # old header
    HEADER + H + T + "Error: timestep too small\npreamp_noise_mv 0.1\n",
    HEADER + H + T + H + "preamp_noise_mv 0.1\n",                                                     # healthy row twice
    HEADER + T + "preamp_noise_mv 0.1\n",                                                             # no healthy row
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


@pytest.mark.parametrize("module", ["twiga.cmp_recovery", "twiga.cmp_overdrive"])
def test_comparator_benches_auto_zero_as_the_sequencer(module):
    # AZ falls a clock before each later hold, so the sequence gives TRACK_CYCLES - 1 cycles
    rtl = (ROOT / "rtl" / "twiga_ctrl.sv").read_text()
    track = int(re.search(r"parameter int TRACK_CYCLES\s*=\s*(\d+)", rtl).group(1))
    source = (ROOT / (module.replace(".", "/") + ".py")).read_text()
    defaults = re.findall(r'"--naz", type=int, default=(\d+)', source)
    assert defaults and all(int(naz) == track - 1 for naz in defaults)
