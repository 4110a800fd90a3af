"""Auto-zero residue of the low comparator alone after an overdriven comparison (bench cmp_overdrive)."""

import argparse
import math
import re
import sys
from pathlib import Path

from twiga.model import run_deck, run_under_signoff

REPO = Path(__file__).resolve().parent.parent
STIMULUS = REPO / "benches" / "cmp_overdrive.spice"
T_STEP1 = 110.1e-9
PROBE = 0.3e-3
LEVEL = 0.3
TAIL_TAU = 15e-9        # DET's return after a code-0 comparison at ss_hot
MEASURE = re.compile(r"^(\w+)\s+=\s+(\S+)", re.MULTILINE)


def det_source(od, x2, tail, retrack, step2):
    """DET from the overdrive back to the level, within a nanosecond or with a tail left of it."""
    points = [(0, LEVEL), (T_STEP1, LEVEL), (T_STEP1 + 50e-12, LEVEL + od), (retrack, LEVEL + od)]
    if tail:
        points += [(retrack + 1e-9, LEVEL + tail)]
        points += [(retrack + 1e-9 + k * 1e-9, LEVEL + tail * math.exp(-k * 1e-9 / TAIL_TAU))
                   for k in range(1, round((step2 - retrack) / 1e-9))]
    else:
        points += [(retrack + 1e-9, LEVEL)]
    end = points[-1][1]
    points += [(step2, end), (step2 + 50e-12, end + x2)]
    return "Vdet det 0 pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def simulate(header, netlist, work, name, od=0.0, x2=0.0, tail=0.0, w1=3, w2=3, naz=3):
    retrack = T_STEP1 + w1 * 10e-9 + 20e-9
    az_end = retrack + naz * 10e-9
    step2 = az_end + 20e-9
    strobe2 = step2 + w2 * 10e-9
    control = "\n".join([
        "save v(xcmplo.gp) v(xcmplo.gn) v(det)",
        f"tran 50p {strobe2 + 12e-9:.6g} 0 50p",
        f"meas tran gp find v(xcmplo.gp) at={strobe2 - 0.1e-9:.6g}",
        f"meas tran gn find v(xcmplo.gn) at={strobe2 - 0.1e-9:.6g}",
        f"meas tran xaz find v(det) at={az_end:.6g}",
        f"meas tran xs find v(det) at={strobe2 - 0.1e-9:.6g}",
    ])
    text = "\n".join([f"TWIGA cmp_overdrive {name}", f".include {header}", f".include {netlist}",
                      f".param level={LEVEL} w1={w1} w2={w2} naz={naz}", STIMULUS.read_text(),
                      det_source(od, x2, tail, retrack, step2),
                      ".control", "set num_threads=1", control, ".endc", ".end", ""])
    log = run_deck(text, work, name)
    values = {key: float(value) for key, value in MEASURE.findall(log)}
    return values["gp"] - values["gn"], values["xaz"] - LEVEL, values["xs"] - LEVEL


def idle_current(header, netlist, work):
    """The comparator's own supply current with TEST, AZ and CLK low, after VDD ramps up from 0."""
    text = "\n".join([
        "TWIGA cmp_overdrive idle", f".include {header}", f".include {netlist}",
        "VDD vdd 0 pwl(0 0 100n {vdd})", "VDDC vddc 0 pwl(0 0 100n {vdd})",
        "Xbias vb1 vcas vbd vdd 0 twiga_bias",
        f"Vdet det 0 {LEVEL}", f"Vhlo hlo 0 {LEVEL}",
        "Xcmplo det hlo 0 0 clo clon 0 vbd vddc 0 twiga_cmp",
        ".control", "set num_threads=1", "save i(VDDC)", "tran 1n 2u 0 5n",
        "meas tran idle avg i(VDDC) from=1.8u to=2u", ".endc", ".end", ""])
    values = {key: float(value) for key, value in MEASURE.findall(run_deck(text, work, "idle"))}
    return -values["idle"]


def bench(header, netlist, work, overdrive, naz, tail):
    sim = lambda name, **kw: simulate(header, netlist, work, name, naz=naz, **kw)
    rest, _, _ = sim("rest")
    probe, _, _ = sim("probe", x2=PROBE)
    gain = (probe - rest) / PROBE
    figures = {"gain": gain, "idle_ua": idle_current(header, netlist, work) * 1e6}

    # the residue is the shift of the decision threshold, referred to the comparator inputs
    for label, od in (("pos", overdrive), ("neg", -overdrive)):
        after, _, _ = sim(label, od=od)
        figures[f"residue_{label}_mv"] = -(after - rest) / gain * 1e3
    figures["residue_max_mv"] = max(abs(figures["residue_pos_mv"]), abs(figures["residue_neg_mv"]))

    # With a tail, the threshold should move by DET's change over the auto-zero alone. What it
    # moves beyond that is the lag of the stored level behind a moving input.
    after, x_az, x_strobe = sim("tail", od=overdrive, tail=tail)
    shift = x_strobe - (after - rest) / gain
    figures["tail_slope_mv_ns"] = -x_az / TAIL_TAU * 1e-6
    figures["tail_residue_mv"] = (shift - x_az) * 1e3
    figures["lag_ns"] = (shift - x_az) / (x_az / TAIL_TAU) * 1e9
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--overdrive", type=float, default=60e-3, help="comparison 1 overdrive, volts")
    parser.add_argument("--naz", type=int, default=3, help="auto-zero cycles before comparison 2")
    parser.add_argument("--tail", type=float, default=10e-3,
                        help="DET's tail a nanosecond after TRK rises, volts (6 mV left at the end of the auto-zero)")
    args = parser.parse_args(argv)
    return run_under_signoff(bench, args.overdrive, args.naz, args.tail)


if __name__ == "__main__":
    sys.exit(main())
