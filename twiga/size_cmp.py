"""Sizes of the auto-zeroed comparator twiga_cmp (parameters cmp_*)."""

import math
import sys

from twiga.junctions import junction_params

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# kit mismatch, sigma of delvto times sqrt(W L), volt metre
PMOS_AVT = 2.2e-3 * 1e-6

RPPD_SHEET = 260.0     # ohm/sq at w=0.5u
CMIM_AREA = 1.5e-3     # F/m2

DESIGN = {
    "bias": 1e-6,              # one VBD sink unit at tt
    "bias_units": 4,           # bias branch, always on
    "tail_units": 24,          # each preamplifier stage
    "mirror_w": 2e-6,          # PMOS mirror finger, one unit
    "mirror_l": 0.5e-6,
    "load_drop": 0.30,         # across each preamplifier load at tt, volts
    "slope": 1.35,             # weak-inversion slope factor of the preamplifier pairs
    "pre_w": 40e-6,            # stage 1, its flicker noise leads the comparison noise
    "pre_l": 0.5e-6,
    "next_w": 12e-6,           # stages 2 and 3
    "next_l": 0.3e-6,
    "store1": 200e-15,         # offset stores behind stages 1 and 2
    "store2": 200e-15,         # offset store in front of the latch
    "reference_c": 200e-15,
    "band_c": 50e-15,          # across the stage 1 outputs
    "latch_offset": 5e-3,      # StrongARM alone, one sigma at ss_hot, inputs near 0.26 V
    "gate_share1": 0.75,       # store over store plus the next stage's gates
    "gate_share2": 0.80,       # store over store plus the latch gates
    "pair_w": 6e-6,
    "pair_l": 0.6e-6,
    "tail_w": 4e-6,
    "latch_pmos_w": 2e-6,
    "latch_nmos_w": 1e-6,
}


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def stage_gain(design=DESIGN, temp_c=85.0):
    """Weak-inversion gain of one resistor-loaded preamplifier stage."""
    return design["load_drop"] / (design["slope"] * thermal_voltage(temp_c))


def preamp_gain(design=DESIGN, temp_c=85.0):
    """From the comparator inputs to the latch gates, with the stores' capacitive division."""
    gain = stage_gain(design, temp_c)
    return gain ** 3 * design["gate_share1"] ** 2 * design["gate_share2"]


def latch_residual(design=DESIGN, temp_c=85.0):
    """The latch's own offset referred to the comparator inputs."""
    return design["latch_offset"] / preamp_gain(design, temp_c)


def pair_offset(w, l):
    return math.sqrt(2) * PMOS_AVT / math.sqrt(w * l)


def params(lut=None):
    d = DESIGN
    tail = d["tail_units"] * d["bias"]
    load = d["load_drop"] / (tail / 2)
    rppd = lambda ohms: f"{ohms / RPPD_SHEET * 0.5e-6:.3g}"
    side = lambda farads: f"{math.sqrt(farads / CMIM_AREA):.3g}"
    mirror = lambda units: f"{units * d['mirror_w']:.3g}"
    return [
        ("cmp_bsw", f"{d['bias_units'] * 1e-6:.3g}", f"{d['bias_units']:d} uA at tt"),
        ("cmp_bsng", f"{d['bias_units']:d}", "one finger a unit"),
        *junction_params("cmp_bs", d["bias_units"] * 1e-6, d["bias_units"]),
        ("cmp_ml", f"{d['mirror_l']:.3g}", "short, so the tail gates charge fast; matching is not needed"),
        ("cmp_dw", mirror(d["bias_units"]), "mirror diode"),
        ("cmp_dng", f"{d['bias_units']:d}", "one finger a unit"),
        *junction_params("cmp_d", d["bias_units"] * d["mirror_w"], d["bias_units"]),
        ("cmp_rw", mirror(d["tail_units"] // 2), "half a tail"),
        ("cmp_rng", f"{d['tail_units'] // 2:d}", "one finger a unit"),
        *junction_params("cmp_r", d["tail_units"] // 2 * d["mirror_w"], d["tail_units"] // 2),
        ("cmp_tailw", mirror(d["tail_units"]), f"{tail * 1e6:g} uA a stage at tt"),
        ("cmp_tailng", f"{d['tail_units']:d}", "one finger a unit"),
        *junction_params("cmp_tail", d["tail_units"] * d["mirror_w"], d["tail_units"]),
        ("cmp_cref", side(d["reference_c"]), f"{d['reference_c'] * 1e15:.0f} fF"),
        ("cmp_aw", f"{d['pre_w']:.3g}", "wide, near weak inversion at half the tail"),
        ("cmp_al", f"{d['pre_l']:.3g}", f"offset {pair_offset(d['pre_w'], d['pre_l']) * 1e3:.2f} mV, stored"),
        *junction_params("cmp_a", d["pre_w"]),
        ("cmp_bw", f"{d['next_w']:.3g}", "small, so the stores see little gate"),
        ("cmp_bl", f"{d['next_l']:.3g}", "noise divided by the stage 1 gain"),
        *junction_params("cmp_b", d["next_w"]),
        ("cmp_rl_l", rppd(load), f"{load / 1e3:.0f} kohm, gain {stage_gain(d):.1f} a stage at 85 C in weak inversion"),
        ("cmp_cb", side(d["band_c"]), f"{d['band_c'] * 1e15:.0f} fF"),
        ("cmp_cc1", side(d["store1"]), f"{d['store1'] * 1e15:.0f} fF"),
        ("cmp_cc2", side(d["store2"]), f"{d['store2'] * 1e15:.0f} fF"),
        ("cmp_pw", f"{d['pair_w']:.3g}",
         f"latch residual {latch_residual(d) * 1e3:.3f} mV at the inputs, gain {preamp_gain(d):.0f}"),
        ("cmp_pl", f"{d['pair_l']:.3g}", "gates small against the store"),
        *junction_params("cmp_p", d["pair_w"]),
        ("cmp_tw", f"{d['tail_w']:.3g}", "decides in well under a nanosecond"),
        *junction_params("cmp_t", d["tail_w"]),
        ("cmp_lpw", f"{d['latch_pmos_w']:.3g}", "regeneration"),
        *junction_params("cmp_lp", d["latch_pmos_w"]),
        ("cmp_lnw", f"{d['latch_nmos_w']:.3g}", "regeneration"),
        *junction_params("cmp_ln", d["latch_nmos_w"]),
    ]


def main(argv=None):
    for name, value, reason in params():
        print(f".param {name}={value}  $ {reason}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
