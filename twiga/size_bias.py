"""Sizes of twiga_bias, written as .param lines with the prefix bias_."""

import argparse
import re
import sys
from pathlib import Path

# Sheet resistance of rppd at tt (ohm/sq) and its head resistance per contact (ohm um), from the kit.
RPPD_SHEET = 260.0
RPPD_HEAD = 35.0

DESIGN = {
    # reference
    "iref": 20e-6,      # reference branch current at tt (A)
    "k": 4,             # MN2 / MN1 width ratio
    "nw": 16e-6, "nl": 2e-6, "nng": 2,      # MN1 (unit NMOS); MN2 is k of them
    "pwf": 1.6e-6, "pl": 2e-6, "png": 20,   # MP1 / MP2: png fingers of pwf x pl carry iref; every PMOS output is
                                            # a whole number of the same fingers (VBD's 1 uA is one finger)
    "rs_w": 1e-6, "rs_l": 15.5e-6,           # RS, rppd
    # start-up
    "su_pw": 0.15e-6, "su_pl": 10e-6,       # MS2, weak pull-up of SX (sub-uA)
    "su_k": 0.25,                           # MS3 = su_k x MN1, pulls SX down once running
    "su_nw": 1e-6, "su_nl": 0.5e-6,         # MS1, pulls PG down while SX is high
    # VB1 replica
    "irep_max": 200e-6,                     # most current that the replica may take (A)
    "rep_ng_max": 4,                        # and at most this many fingers of m1_wf x m1_l
    # VCAS
    "cd_ng": 2,                             # fingers (of cas_wf) in the VCAS diode
    "rv_w": 1e-6,                           # RV, rppd, whose length follows from bias_vdr and bias_ic
    "vdr": 0.26,                            # bias_ic * RV: M1's drain voltage at tt (V)
    # VBD
    "ibd": 8e-6,        # eight 1 uA units, a stiff VBD against the edges that the sinks and comparator bias couple in
    # decoupling, cap_cmim (about 1.5 fF/um2): VB1 and VCAS about 2.4 pF each (VCAS recharges the core's
    # cascode gate capacitors, about 0.5 pF a segment, at each code change)
    "cvb_w": 40e-6, "cvc_w": 40e-6,
}


def rppd_ohm(w, l):
    """Estimate of an rppd resistor at tt (one body, two heads)."""
    return RPPD_SHEET * l / (w + 6e-9) + 2 * RPPD_HEAD * 1e-6 / w


REASONS = {
    "bias_iref": "reference branch current at tt",
    "bias_k": "beta-multiplier ratio",
    "bias_rs_l": "rppd RS, sets bias_iref (constant gm)",
    "bias_su_pl": "weak start-up pull-up, under 1 uA once running",
    "bias_rep_ng": "M1 replica fingers within the 0.3 mA bias budget",
    "bias_irep": "replica current: m1_id scaled by fingers",
    "bias_cas_w": "core cascode width that carries m1_id",
    "bias_ic": "VCAS diode current at the core cascode density",
    "bias_vdr": "M1 drain voltage at tt, bias_ic * RV",
    "bias_rv_l": "rppd RV from bias_vdr",
    "bias_ibd": "detector sink bias, units of w=1u l=2u",
    "bias_bd_ng": "VBD diode, one finger of w=1u l=2u a unit",
    "bias_cvb_w": "cap_cmim on VB1, about 2.4 pF",
    "bias_cvc_w": "cap_cmim on VCAS, about 2.4 pF",
}


def params(design=None):
    """The bias_ parameters as (name, value, reason) in order; values are numbers or brace expressions."""
    d = dict(DESIGN, **(design or {}))
    out = [
        ("bias_iref", f"{d['iref']:g}"),
        ("bias_k", f"{d['k']:g}"),
        ("bias_nw", f"{d['nw']:g}"), ("bias_nl", f"{d['nl']:g}"), ("bias_nng", f"{d['nng']:d}"),
        ("bias_pwf", f"{d['pwf']:g}"), ("bias_pl", f"{d['pl']:g}"), ("bias_png", f"{d['png']:d}"),
        ("bias_rs_w", f"{d['rs_w']:g}"), ("bias_rs_l", f"{d['rs_l']:g}"),
        ("bias_su_pw", f"{d['su_pw']:g}"), ("bias_su_pl", f"{d['su_pl']:g}"), ("bias_su_k", f"{d['su_k']:g}"),
        ("bias_su_nw", f"{d['su_nw']:g}"), ("bias_su_nl", f"{d['su_nl']:g}"),
        ("bias_irep_max", f"{d['irep_max']:g}"),
        # as many fingers as the budget allows, one at least
        ("bias_rep_ng", f"{{max(1, min({d['rep_ng_max']:d}, floor(bias_irep_max*m1_ng/m1_id+1e-6)))}}"),
        ("bias_irep", "{m1_id*bias_rep_ng/m1_ng}"),
        # PMOS fingers of the replica feed: one finger per unit-finger current, at least one
        ("bias_png_rep", "{max(1, floor(bias_png*bias_irep/bias_iref+0.5))}"),
        ("bias_png_d", "{max(1, floor(bias_png*bias_ibd/bias_iref+0.5))}"),
        # the core's cascodes: the width that carries m1_id (the always-on segment and one side of each
        # steered segment), their finger width and length, as twiga_core names them
        ("bias_cas_w", "{cason_w+cas0_w+cas1_w+cas2_w}"),
        ("bias_cas_wf", "{cas_wf}"),
        ("bias_cas_l", "{cas_l}"),
        ("bias_cd_ng", f"{d['cd_ng']:d}"),
        # the VCAS diode runs at the core cascode's current density
        ("bias_ic", "{m1_id*bias_cd_ng*bias_cas_wf/bias_cas_w}"),
        # the replica's cascode likewise
        ("bias_rc_w", "{bias_cas_w*bias_irep/m1_id}"),
        ("bias_rc_ng", "{max(1, floor(bias_rc_w/bias_cas_wf+0.5))}"),
        ("bias_png_c", "{max(1, floor(bias_png*bias_ic/bias_iref+0.5))}"),
        ("bias_vdr", f"{d['vdr']:g}"),
        ("bias_rv_w", f"{d['rv_w']:g}"),
        # rppd at tt: 260 ohm/sq and 35 ohm um a head
        ("bias_rv_l", f"{{max(2e-6, (bias_vdr/bias_ic - 2*{RPPD_HEAD:g}e-6/bias_rv_w)*(bias_rv_w+6e-9)/{RPPD_SHEET:g})}}"),
        ("bias_ibd", f"{d['ibd']:g}"),
        ("bias_bd_ng", f"{round(d['ibd'] / 1e-6):d}"),
        ("bias_cvb_w", f"{d['cvb_w']:g}"), ("bias_cvc_w", f"{d['cvc_w']:g}"),
    ]
    return [(name, value, REASONS.get(name, "")) for name, value in out]


def lines(design=None):
    """The .param lines, as make size writes them."""
    return [f".param {name}={value}" + (f"  $ {reason}" if reason else "") for name, value, reason in params(design)]


def write(path, design=None):
    """Replace the bias_ lines of a parameter file in place (appending them where there are none) and keep every
    other line, as `make size` would write them with the same core; for a bias change without a new sizing run."""
    path = Path(path)
    old = path.read_text().splitlines() if path.exists() else []
    new = lines(design)
    where = [k for k, line in enumerate(old) if re.match(r"\.param\s+bias_", line)]
    if where:
        kept = [line for k, line in enumerate(old) if k not in set(where)]
        at = where[0]
        text = kept[:at] + new + kept[at:]
    else:
        text = old + new
    temporary = path.with_suffix(".tmp")
    temporary.write_text("\n".join(text) + "\n")
    temporary.replace(path)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--write", metavar="FILE", help="replace the bias_ lines of FILE in place (or append them)")
    args = parser.parse_args(argv)
    if args.write:
        write(args.write)
        print(f"bias parameters written to {args.write}")
    else:
        print("\n".join(lines()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
