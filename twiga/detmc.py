"""Effective low threshold of one detmc sample, from the trials that the deck records."""

import math
import os
import re
import sys
from pathlib import Path

BOLTZMANN = 1.380649e-23
CMIM_AREA = 1.5e-3          # F/m2
RECORD = "detmc_trials.txt"
PARAMS = Path("spice/twiga_params.spice")
SIGMAS = 3
RESOLUTION_MV = 0.1
ROUNDING_MV = 1e-4          # the record gives each step to six digits
COLUMNS = ["trial", "amp_v", "step_mv", "clo", "chi", "hlo_mv", "aim_mv", "regen_ps"]


class DetmcError(Exception):
    """A record that gives no threshold."""


def read_row(words):
    """(amp, step_mv, clo, chi, hlo_mv, aim_mv, regen_ps) of a trial or healthy row; ValueError if it is not one."""
    amp, step, hlo, aim, regen = (float(words[index]) for index in (1, 2, 5, 6, 7))
    clo, chi = (int(float(word)) for word in words[3:5])
    if clo not in (0, 1) or chi not in (0, 1) or not all(map(math.isfinite, (amp, step, hlo, aim, regen))):
        raise ValueError
    return amp, step, clo, chi, hlo, aim, regen


def read_record(path):
    """(healthy row, [(amp, step_mv, clo, chi, hlo_mv, aim_mv, regen_ps), ...], preamp noise in mV) from the
    deck's record."""
    path = Path(path)
    if not path.is_file():
        raise DetmcError(f"{path}: no such file (did the deck's trials run?)")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or lines[0] != COLUMNS:
        raise DetmcError(f"{path}: the header line is missing")
    healthy, trials, noise = None, [], None
    for number, words in enumerate(lines[1:], 2):
        try:
            if words[0] == "healthy" and len(words) == len(COLUMNS) and healthy is None and not trials:
                healthy = read_row(words)
            elif words[0] == "trial" and len(words) == len(COLUMNS) and healthy is not None:
                trials.append(read_row(words))
            elif words[0] == "preamp_noise_mv" and len(words) == 2 and noise is None:
                noise = float(words[1])
                if not math.isfinite(noise) or noise < 0:
                    raise ValueError
            else:
                raise ValueError
        except ValueError:
            raise DetmcError(f"{path}:{number}: not a healthy, trial or noise row in its place: "
                             f"{' '.join(words)[:80]!r}") from None
    if healthy is None:
        raise DetmcError(f"{path}: the healthy strobe's row is missing")
    if len(trials) < 3:
        raise DetmcError(f"{path}: {len(trials)} trials; the record is cut short")
    if noise is None:
        raise DetmcError(f"{path}: the preamplifier noise row is missing")
    return healthy, trials, noise


def check_sanity(healthy, trials):
    """The healthy code-0 step must pass the comparison before the search. The first trial keeps the held
    tone and must leave CLO low, the last takes a large tone and must set it."""
    zero, large = trials[0], trials[-1]
    if not healthy[2] or healthy[3]:
        raise DetmcError(f"the healthy step of {healthy[1]:.4f} mV before the search did not pass "
                         f"(CLO {healthy[2]}, CHI {healthy[3]})")
    if zero[0] != healthy[0]:
        raise DetmcError(f"the first trial has a tone of {zero[0]} V, not the held {healthy[0]} V of the zero step")
    if zero[2]:
        raise DetmcError(f"CLO is high at the zero step ({zero[1]:.4f} mV): the threshold lies below it")
    if not large[2]:
        raise DetmcError(f"CLO is low at the large step ({large[1]:.4f} mV): the threshold lies above it")


def bounds(trials):
    """The trial with the largest step that left CLO low and the one with the smallest step that set it."""
    low = [trial for trial in trials if not trial[2]]
    high = [trial for trial in trials if trial[2]]
    if not low:
        raise DetmcError("CLO is high at every trial, the zero step included: the threshold lies below the zero step")
    if not high:
        raise DetmcError("CLO is low at every trial, the large step included: the threshold lies above the large step")
    below = max(low, key=lambda trial: trial[1])
    above = min(high, key=lambda trial: trial[1])
    if below[1] >= above[1]:
        raise DetmcError(f"decisions are not monotonic in the step: CLO low at {below[1]:.4f} mV, high at {above[1]:.4f} mV")
    return below, above


def threshold(trials):
    """(threshold, resolution) in mV: the middle of the gap between the largest step that
    left CLO low and the smallest step that set it. The aim columns play no part."""
    below, above = bounds(trials)
    return 0.5 * (below[1] + above[1]), above[1] - below[1]


def hold_capacitance(params_path=PARAMS):
    """Threshold hold capacitor from det_ct, the side of its square cap_cmim."""
    text = Path(params_path).read_text()
    match = re.search(r"^\.param\s+det_ct\s*=\s*([0-9.eE+-]+)", text, re.MULTILINE)
    if not match:
        raise DetmcError(f"{params_path}: det_ct not found")
    return CMIM_AREA * float(match.group(1)) ** 2


def noise_sigma(preamp_mv, hold_farads, temp_c):
    """Comparison noise in mV, one sigma. The preamplifier's noise counts twice, once stored
    at the end of the auto-zero and once at the decision, and the hold adds kT/C."""
    ktc = BOLTZMANN * (temp_c + 273.15) / hold_farads
    return math.sqrt(2 * (preamp_mv * 1e-3) ** 2 + ktc) * 1e3


def figures(healthy, trials, preamp_mv, hold_farads, temp_c):
    check_sanity(healthy, trials)
    thr, resolution = threshold(trials)
    if resolution > RESOLUTION_MV + ROUNDING_MV:
        raise DetmcError(f"the threshold is not decided: the gap between the bracketing steps is "
                         f"{resolution:.4f} mV, above {RESOLUTION_MV} mV")
    sigma = noise_sigma(preamp_mv, hold_farads, temp_c)
    below, above = bounds(trials)
    held = 0.5 * (below[4] + above[4])
    return {
        "thr_lo_mv": thr,
        "hlo_step_mv": held,
        "cmp_offset_mv": thr - held,
        "thr_lo_low_mv": thr - SIGMAS * sigma,
        "thr_lo_high_mv": thr + SIGMAS * sigma,
        "noise_mv": sigma,
        "resolution_mv": resolution,
        "healthy_step_mv": healthy[1],
        "zero_step_mv": trials[0][1],
        "zero_step_clo": trials[0][2],
        "large_step_mv": trials[-1][1],
        "large_step_clo": trials[-1][2],
        "trials": len(trials),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    try:
        if "SIGNOFF_TEMP" not in os.environ:
            raise DetmcError("SIGNOFF_TEMP is not set, so kT/C has no temperature")
        temp_c = float(os.environ["SIGNOFF_TEMP"])
        healthy, trials, preamp_mv = read_record(folder / RECORD)
        result = figures(healthy, trials, preamp_mv, hold_capacitance(), temp_c)
    except (DetmcError, OSError, ValueError) as exc:
        print(f"twiga.detmc: error: {exc}", file=sys.stderr)
        return 1
    print(f"note: noise_mv is an estimate from a .noise run of the first preamplifier stage and "
          f"kT/C of the hold, not a transient; thr_lo_low_mv and thr_lo_high_mv add {SIGMAS} sigma of it")
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
