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

# After a comparison DET is still settling when the auto-zero ends, and the level that store 1
# keeps lags DET by about the stage 1 pole plus the RC of store 1 and its reset switches. The
# threshold moves by that lag times DET's slope, so stage 1 runs at a high current into a low
# load and store 1 is small. Without band1 the schematic lag was 0.48 ns at ss_hot
# (runs/cmp/overdrive_ss_hot.txt), against 20.9 ns for the 24 uA stage with its 200 fF store
# and 50 fF band capacitor (runs/cmp/overdrive_ss_hot_before.txt). band1 slows the differential
# pole again, and band1 is the largest value whose recovery stays below 0.2 mV with the
# three-cycle auto-zero (runs/cmp/band_sweep_ss_hot.txt).
DESIGN = {
    "bias": 1e-6,              # one VBD sink unit at tt
    "bias_units": 4,           # bias branch, always on
    "first_units": 120,        # stage 1 tail, test mode only; current buys a fast stage 1
    "next_units": 48,          # stage 2 and 3 tails
    "reference_units": 12,     # VREF replica
    "mirror_w": 2e-6,          # PMOS mirror finger, one unit
    "mirror_l": 0.5e-6,
    "first_switch_w": 24e-6,   # tail cut of stage 1, in proportion to its current
    "next_switch_w": 8e-6,     # tail cuts of stages 2 and 3 and the replica
    "switch_finger": 4e-6,
    "first_drop": 0.35,        # across each stage 1 load at tt; its outputs face only the store
    "first_reset_w": 2e-6,     # reset switches of store 1, which must follow stage 1 in the auto-zero
    "load_drop": 0.30,         # across the stage 2 and 3 loads at tt, equal to VREF
    "slope": 1.35,             # weak-inversion slope factor of the preamplifier pairs
    "pre_w": 80e-6,            # stage 1, its noise leads the comparison noise
    "pre_l": 0.5e-6,
    "pre_ng": 8,               # 10 um fingers; one 40 um finger needed 0.2 V more VGS
    "next_w": 12e-6,           # stages 2 and 3
    "next_l": 0.13e-6,
    "next_ng": 2,
    "store1": 50e-15,          # offset store behind stage 1, small for the stage 1 pole
    "band1": 50e-15,           # across the stage 1 outputs, against noise from about 100 MHz up
    "store2": 100e-15,         # offset store behind stage 2
    "store3": 100e-15,         # offset store in front of the latch
    "reference_c": 200e-15,
    "latch_offset": 5e-3,      # StrongARM alone, one sigma at ss_hot, inputs near 0.26 V
    "measured_gain": 40,       # inputs to latch gates, schematic at ss_hot (runs/cmp/overdrive_ss_hot.txt)
    "gate_share1": 0.75,       # store over store plus the next stage's gates
    "gate_share2": 0.90,       # store over store plus the latch gates
    "pair_w": 6e-6,
    "pair_l": 0.6e-6,
    "tail_w": 4e-6,
    "latch_pmos_w": 2e-6,
    "latch_nmos_w": 1e-6,
}


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def stage_gain(design=DESIGN, drop=None, temp_c=85.0):
    """Weak-inversion gain of one resistor-loaded preamplifier stage."""
    drop = design["load_drop"] if drop is None else drop
    return drop / (design["slope"] * thermal_voltage(temp_c))


def preamp_gain(design=DESIGN, temp_c=85.0):
    """From the comparator inputs to the latch gates, with the stores' capacitive division."""
    gain = stage_gain(design, temp_c=temp_c) ** 2 * stage_gain(design, design["first_drop"], temp_c)
    return gain * design["gate_share1"] ** 2 * design["gate_share2"]


def latch_residual(design=DESIGN):
    """The latch's own offset referred to the comparator inputs, through the measured gain."""
    return design["latch_offset"] / design["measured_gain"]


def pair_offset(w, l):
    return math.sqrt(2) * PMOS_AVT / math.sqrt(w * l)


def params(lut=None):
    d = DESIGN
    unit = d["bias"]
    load = lambda units, drop=d["load_drop"]: drop / (units * unit / 2)
    rppd = lambda ohms: f"{ohms / RPPD_SHEET * 0.5e-6:.3g}"
    side = lambda farads: f"{math.sqrt(farads / CMIM_AREA):.3g}"
    mirror = lambda units: f"{units * d['mirror_w']:.3g}"
    first, nxt, ref = d["first_units"], d["next_units"], d["reference_units"]
    switch_fingers = lambda w: max(1, round(w / d["switch_finger"]))
    return [
        ("cmp_bsw", f"{d['bias_units'] * 1e-6:.3g}", f"{d['bias_units']:d} uA at tt"),
        ("cmp_bsng", f"{d['bias_units']:d}", "one finger a unit"),
        *junction_params("cmp_bs", d["bias_units"] * 1e-6, d["bias_units"]),
        ("cmp_ml", f"{d['mirror_l']:.3g}", "short, so the tail gates charge fast; matching is not needed"),
        ("cmp_dw", mirror(d["bias_units"]), "mirror diode"),
        ("cmp_dng", f"{d['bias_units']:d}", "one finger a unit"),
        *junction_params("cmp_d", d["bias_units"] * d["mirror_w"], d["bias_units"]),
        ("cmp_rw", mirror(ref), f"{ref * unit * 1e6:g} uA into the replica load"),
        ("cmp_rng", f"{ref:d}", "one finger a unit"),
        *junction_params("cmp_r", ref * d["mirror_w"], ref),
        ("cmp_rr_l", rppd(d["load_drop"] / (ref * unit)), f"{d['load_drop'] / (ref * unit) / 1e3:.0f} kohm, the stage outputs' drop"),
        ("cmp_t1w", mirror(first), f"{first * unit * 1e6:g} uA at tt"),
        ("cmp_t1ng", f"{first:d}", "one finger a unit"),
        *junction_params("cmp_t1", first * d["mirror_w"], first),
        ("cmp_tailw", mirror(nxt), f"{nxt * unit * 1e6:g} uA a stage at tt"),
        ("cmp_tailng", f"{nxt:d}", "one finger a unit"),
        *junction_params("cmp_tail", nxt * d["mirror_w"], nxt),
        ("cmp_s1w", f"{d['first_switch_w']:.3g}", "drops a few mV"),
        ("cmp_s1ng", f"{switch_fingers(d['first_switch_w']):d}", "fingers"),
        *junction_params("cmp_s1", d["first_switch_w"], switch_fingers(d["first_switch_w"])),
        ("cmp_sw", f"{d['next_switch_w']:.3g}", "drops a few mV"),
        ("cmp_sng", f"{switch_fingers(d['next_switch_w']):d}", "fingers"),
        *junction_params("cmp_s", d["next_switch_w"], switch_fingers(d["next_switch_w"])),
        ("cmp_cref", side(d["reference_c"]), f"{d['reference_c'] * 1e15:.0f} fF"),
        ("cmp_aw", f"{d['pre_w']:.3g}", "wide, near weak inversion at half the tail"),
        ("cmp_al", f"{d['pre_l']:.3g}", f"offset {pair_offset(d['pre_w'], d['pre_l']) * 1e3:.2f} mV, stored"),
        ("cmp_ang", f"{d['pre_ng']:d}", "fingers"),
        *junction_params("cmp_a", d["pre_w"], d["pre_ng"]),
        ("cmp_bw", f"{d['next_w']:.3g}", "small, so the stores see little gate"),
        ("cmp_bl", f"{d['next_l']:.3g}", "noise divided by the stage 1 gain"),
        ("cmp_bng", f"{d['next_ng']:d}", "fingers"),
        *junction_params("cmp_b", d["next_w"], d["next_ng"]),
        ("cmp_rl1_l", rppd(load(first, d["first_drop"])), f"{load(first, d['first_drop']) / 1e3:.1f} kohm, gain {stage_gain(d, d['first_drop']):.1f} at 85 C in weak inversion"),
        ("cmp_rl_l", rppd(load(nxt)), f"{load(nxt) / 1e3:.1f} kohm, the same drop"),
        ("cmp_cc1", side(d["store1"]), f"{d['store1'] * 1e15:.0f} fF"),
        ("cmp_cb1", side(d["band1"]), f"{d['band1'] * 1e15:.0f} fF"),
        ("cmp_z1w", f"{d['first_reset_w']:.3g}", "store 1 follows stage 1 within a few hundred ps"),
        *junction_params("cmp_z1", d["first_reset_w"]),
        ("cmp_cc2", side(d["store2"]), f"{d['store2'] * 1e15:.0f} fF"),
        ("cmp_cc3", side(d["store3"]), f"{d['store3'] * 1e15:.0f} fF"),
        ("cmp_pw", f"{d['pair_w']:.3g}",
         f"latch residual {latch_residual(d) * 1e3:.3f} mV at the inputs; weak inversion would give a gain of {preamp_gain(d):.0f}"),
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
