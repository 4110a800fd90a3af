"""Auto-zero recovery and decision of the low comparator in the test sequence (bench cmp_recovery).

Each run is a deck of its own, because a loop of alterparam and reset in one ngspice process
corrupted its heap after a few transients (munmap_chunk, corrupted size).
"""

import argparse
import re
import sys
from pathlib import Path

from twiga.model import run_deck, run_under_signoff

REPO = Path(__file__).resolve().parent.parent
STIMULUS = REPO / "benches" / "cmp_recovery.spice"

T_AZ1 = 90.1e-9
T_STEP1 = 110.1e-9
READS = (20e-9, 30e-9, 40e-9, 100e-9)   # after the step, before a strobe could come
SETTLED = 100e-9
LANDING = 0.3e-3                         # either side of a threshold, in the linear range
MARGIN = 0.1e-3
MEASURE = re.compile(r"^(\w+)\s+=\s+(\S+)", re.MULTILINE)


def times(w1, w2, naz):
    strobe1 = T_STEP1 + w1 * 10e-9
    retrack = strobe1 + 20e-9
    az2 = retrack + naz * 10e-9
    step2 = az2 + 20e-9
    strobe2 = step2 + w2 * 10e-9
    share = strobe2 + 20e-9
    return dict(strobe1=strobe1, az2=az2, step2=step2, strobe2=strobe2, share=share, stop=share + 12e-9)


def control(t, reads2):
    """Measures of one run: x = DET - HLO and the latch-gate difference g at each reading."""
    lines = ["save v(det) v(hlo) v(clo) v(xcmplo.gp) v(xcmplo.gn) v(xdet.bl)",
             f"tran 50p {t['stop']:.6g} 0 50p"]

    def level(name, at, nodes=("det", "hlo")):
        for node in nodes:
            lines.append(f"meas tran {name}_{node.split('.')[-1]} find v({node}) at={at:.6g}")

    level("az1", T_AZ1 - 0.1e-9)
    level("pre1", T_STEP1 - 1e-9)
    for k, read in enumerate(READS):
        if T_STEP1 + read - 0.1e-9 < t["strobe1"]:
            level(f"r1_{k}", T_STEP1 + read - 0.1e-9, ("det", "hlo", "xcmplo.gp", "xcmplo.gn"))
    lines.append(f"meas tran clo1 find v(clo) at={t['strobe1'] + 10.85e-9:.6g}")
    level("az2", t["az2"] - 0.1e-9)
    level("pre2", t["step2"] - 1e-9)
    for k, read in enumerate(reads2):
        level(f"r2_{k}", t["step2"] + read - 0.1e-9, ("det", "hlo", "xcmplo.gp", "xcmplo.gn"))
    lines.append(f"meas tran clo2 find v(clo) at={t['strobe2'] + 10.85e-9:.6g}")
    level("share0", t["share"] - 0.1e-9, ("hlo", "xdet.bl"))
    level("share1", t["share"] + 10e-9, ("hlo", "xdet.bl"))
    return "\n".join(lines)


class Run:
    """One transient of the stimulus with its readings."""

    def __init__(self, values, t, reads2):
        self.v = values
        self.t = t
        x = lambda name: values[f"{name}_det"] - values[f"{name}_hlo"]
        self.xaz1, self.xpre1, self.xaz2, self.xpre2 = x("az1"), x("pre1"), x("az2"), x("pre2")
        self.x1 = [x(f"r1_{k}") if f"r1_{k}_det" in values else None for k in range(len(READS))]
        self.g1 = [values[f"r1_{k}_gp"] - values[f"r1_{k}_gn"] if f"r1_{k}_gp" in values else None
                   for k in range(len(READS))]
        self.x2 = [x(f"r2_{k}") for k in range(len(reads2))]
        self.g2 = [values[f"r2_{k}_gp"] - values[f"r2_{k}_gn"] for k in range(len(reads2))]
        self.clo1 = values["clo1"] > 0.5
        self.clo2 = values["clo2"] > 0.5
        self.share = (values["share1_hlo"] - values["share0_hlo"]) / (values["share1_bl"] - values["share0_bl"])


def simulate(header, netlist, work, name, rest=1, w1=10, w2=3, naz=3, i1=0.0, i2=0.0):
    reads2 = tuple(read for read in READS if read - 0.1e-9 < w2 * 10e-9)
    t = times(w1, w2, naz)
    body = "\n".join([f".param rest={rest} w1={w1} w2={w2} naz={naz}", f".param i1={i1:.6g} i2={i2:.6g}",
                      STIMULUS.read_text()])
    text = "\n".join([f"TWIGA cmp_recovery {name}", f".include {header}", f".include {netlist}", body,
                      ".control", "set num_threads=1", control(t, reads2), ".endc", ".end", ""])
    log = run_deck(text, work, name)
    values = {key: float(value) for key, value in MEASURE.findall(log)}
    return Run(values, t, reads2)


def crossing(xa, ga, xb, gb):
    """The x at which the latch gates would be equal, on the line through two readings."""
    return xa - ga * (xb - xa) / (gb - ga)


def bench(header, netlist, work, naz=3, zero_wait=4):
    """Figures in mV (and plain ratios) of one corner."""
    sim = lambda name, **kw: simulate(header, netlist, work, name, naz=naz, **kw)
    base = sim("base")
    cal = sim("calibrate", i1=50e-9, i2=0.5e-6)
    k = (cal.x1[1] - base.x1[1]) / 50e-9
    k_large = (cal.x2[1] - base.x2[1]) / 0.5e-6
    land = lambda x: (x - base.x1[1]) / k
    ia, ib = land(-LANDING), land(LANDING)

    rest_a = sim("rest_a", i1=ia, i2=ia)
    rest_b = sim("rest_b", i1=ib, i2=ib)
    thr_rest = [crossing(rest_a.x1[k_], rest_a.g1[k_], rest_b.x1[k_], rest_b.g1[k_]) for k_ in range(len(READS))]
    thr_small = [crossing(rest_a.x2[k_], rest_a.g2[k_], rest_b.x2[k_], rest_b.g2[k_]) for k_ in range(2)]

    # after a large and a small decision: a probe without the second step, then two landings
    # either side of the threshold that the probe's x at the end of the auto-zero predicts
    after = {}
    for label, i_first in (("p60", min((60e-3 - base.x1[1]) / k_large, 2e-6)), ("m5", land(-5e-3))):
        probe = sim(f"{label}_probe", i1=i_first)
        predicted = thr_rest[1] + probe.xaz2 - rest_a.xaz1
        runs = [sim(f"{label}_{side}", i1=i_first, i2=(predicted + sign * LANDING - probe.x2[1]) / k)
                for side, sign in (("a", -1), ("b", 1))]
        thr = [crossing(runs[0].x2[k_], runs[0].g2[k_], runs[1].x2[k_], runs[1].g2[k_]) for k_ in range(2)]
        after[label] = dict(pre=probe.x1[1], join=probe.xaz2 - rest_a.xaz1, thr=thr)

    start_a = sim("start_a", rest=0, i1=ia)
    start_b = sim("start_b", rest=0, i1=ib)
    thr_start = [crossing(start_a.x1[k_], start_a.g1[k_], start_b.x1[k_], start_b.g1[k_]) for k_ in range(len(READS))]

    # decisions 0.1 mV either side of the settled threshold, strobed 30 ns after the step
    settled = thr_rest[READS.index(SETTLED)]
    slope = (rest_b.x1[1] - rest_a.x1[1]) / (ib - ia)
    above = sim("above", w1=3, i1=ia + (settled + MARGIN - rest_a.x1[1]) / slope)
    below = sim("below", w1=3, i1=ia + (settled - MARGIN - rest_a.x1[1]) / slope)

    mv = 1e3
    wait = min(range(len(READS)), key=lambda k_: abs(READS[k_] - zero_wait * 10e-9))
    figures = {
        "hold_step_mv": -base.xpre1 * mv,
        "share": base.share,
        "gain_30": (rest_b.g1[1] - rest_a.g1[1]) / (rest_b.x1[1] - rest_a.x1[1]),
        "gain_100": (rest_b.g1[3] - rest_a.g1[3]) / (rest_b.x1[3] - rest_a.x1[3]),
        "thr_settled_mv": settled * mv,
        "margin_20_mv": abs(thr_rest[0] - settled) * mv,
        "margin_30_mv": abs(thr_rest[1] - settled) * mv,
        "margin_40_mv": abs(thr_rest[2] - settled) * mv,
        "x_above_mv": above.x1[1] * mv,
        "x_below_mv": below.x1[1] * mv,
        "decides_above": int(above.clo1),
        "decides_below": int(not below.clo1),
        "start_shift_mv": (thr_start[wait] - thr_rest[wait]) * mv,
        "start_shift_100_mv": (thr_start[3] - thr_rest[3]) * mv,
        "small_join_mv": (rest_a.xaz2 - rest_a.xaz1) * mv,
        "small_shift_mv": (thr_small[1] - thr_rest[1]) * mv,
    }
    for label, a in after.items():
        figures[f"{label}_pre_mv"] = a["pre"] * mv
        figures[f"{label}_join_mv"] = a["join"] * mv
        figures[f"{label}_shift_mv"] = (a["thr"][1] - thr_rest[1]) * mv
        figures[f"{label}_shift_20_mv"] = (a["thr"][0] - thr_rest[0]) * mv
        figures[f"{label}_own_mv"] = figures[f"{label}_shift_mv"] - figures[f"{label}_join_mv"]
    figures["small_own_mv"] = figures["small_shift_mv"] - figures["small_join_mv"]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--naz", type=int, default=3, help="auto-zero cycles before the second comparison")
    parser.add_argument("--zero-wait", type=int, default=4, choices=(2, 3, 4),
                        help="cycles from the first step to the reading that judges the start-up")
    args = parser.parse_args(argv)
    return run_under_signoff(bench, args.naz, args.zero_wait)


if __name__ == "__main__":
    sys.exit(main())
