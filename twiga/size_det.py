"""Sizes of the test-mode envelope detector twiga_det (parameters det_*)."""

import math
import sys

import numpy as np

from twiga.junctions import junction_params

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# kit figures at tt
RPPD_SHEET = 260.0       # ohm/sq
RHIGH_SHEET = 1360.0     # ohm/sq
CMIM_AREA = 1.5e-3       # F/m2

# sinks at VGS = VBD: w=1u l=2u carries 1 uA, and at l=8u (used where the OUT step
# must not move the current) ngspice gives 0.45 uA per um of width at tt
SINK_UNIT = 1e-6
SINK_LONG = 0.45

# tone at the follower gate during test mode, peak volts, by corner and code, on the extracted
# core (top-code gain 1.0 to 1.4 dB below the schematic's), with 0.93 of OUT's tone at the gate
AMPLITUDE = {
    "ss_hot": {"temp": 85.0, "codes": [0.0171, 0.0239, 0.0339, 0.0540]},
    "tt": {"temp": 27.0, "codes": [0.0259, 0.0362, 0.0516, 0.0809]},
    "ff_cold": {"temp": -20.0, "codes": [0.0284, 0.0400, 0.0568, 0.0800]},
}
AMPLITUDE_SHARE = 0.93

# gate node of the main follower without CC: switch, follower gate and resistor ends
GATE_PARASITIC = 30e-15
REPLICA_PARASITIC = 5e-15

DESIGN = {
    "slope": 1.35,            # weak-inversion slope factor n of the gain stages
    "rectifier_slope": 1.39,  # 1.85 fitted behind the 4 um switch, times (0.81/0.94)^2, the gate amplitudes at tt
    "follower_share": 0.57,   # of the law's shift, reaches the first stage (0.45 ff_cold to 0.57 ss_hot, detector alone)
    "step_target": 13.5e-3,   # least DET step at ss_hot, volts, with the bank held at the code below
    "follower_w": 4e-6,
    "follower_l": 0.13e-6,
    "sink_l": 8e-6,
    "stage1_sink_w": 4e-6,
    "stage1_drop": 0.20,      # drop across each first-stage load with no tone, volts (0.24 at ss_hot)
    "stage1_gain": 4.5,       # differential out over follower difference in
    "stage2_sink_w": 8e-6,
    "stage2_bias_r": 300e3,   # VBD to the stage-2 sink gates
    "stage2_bias_c": 1e-12,   # on the stage-2 sink gates, beside their own 0.7 pF
    "stage2_drop": 0.40,      # 0.50 V at ss_hot, as these sinks sit at a higher drain voltage than SINK_LONG assumes
    "stage2_w": 4e-6,
    "stage2_l": 0.5e-6,
    "linear_ratio": 0.85,     # largest share of a stage's current steered at the top code, ff_cold
    "hold": 150e-15,          # follower hold capacitors
    "drain_hold": 10e-15,     # follower drain capacitors
    "coupling": 600e-15,      # tone coupling to the main follower gate
    "gate_r": 30e3,           # each DC return of the coupled gate, as the core was sized with
    "test_r": 15e3,           # extra gate return in test mode
    "replica_r": 20e3,        # CX to the replica gate
    "replica_c": 12e-15,      # replica gate to VDD, with about 5 fF of the gate and switches beside it
    "buffer_w": 32e-6,
    "buffer_l": 0.13e-6,
    "buffer_units": 20,
    "det_hold": 200e-15,      # DET capacitor
    "track_hold": 1e-12,      # threshold hold capacitors
}


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def follower_shift(amplitude, slope, temp_c):
    """Rise of a weak-inversion follower's output for a tone of the given peak amplitude."""
    nut = slope * thermal_voltage(temp_c)
    return nut * np.log(np.i0(np.asarray(amplitude, dtype=float) / nut))


def follower_shift_square(amplitude, slope, temp_c):
    """Small-signal approximation a^2/(4 n UT), for comparison only."""
    nut = slope * thermal_voltage(temp_c)
    return np.asarray(amplitude, dtype=float) ** 2 / (4 * nut)


def gate_share(design=DESIGN):
    """Share of OUT's tone at the main follower gate."""
    return design["coupling"] / (design["coupling"] + GATE_PARASITIC)


def replica_tone(design=DESIGN, frequency=7e9):
    """Share of the gate's tone that passes the replica's low-pass."""
    pole = design["replica_r"] * (design["replica_c"] + REPLICA_PARASITIC)
    return 1 / math.hypot(1, 2 * math.pi * frequency * pole)


def resistor_length(ohms, sheet, w):
    return ohms / sheet * w


def cmim_side(farads):
    return math.sqrt(farads / CMIM_AREA)


def steps(design=DESIGN):
    """Follower difference at the first stage per code, and its smallest step, for every corner in AMPLITUDE."""
    out = {}
    scale = gate_share(design) / AMPLITUDE_SHARE
    for corner, entry in AMPLITUDE.items():
        amplitude = scale * np.asarray(entry["codes"])
        shift = design["follower_share"] * follower_shift(amplitude, design["rectifier_slope"], entry["temp"])
        out[corner] = {"shift": shift, "step_min": float(np.min(np.diff(np.concatenate([[0.0], shift]))))}
    return out


def gain_stage(design=DESIGN):
    """Loads and degeneration of both gain stages, in ohms and amperes."""
    d = design
    table = steps(d)
    nut = d["slope"] * thermal_voltage(27.0)
    gain = d["step_target"] / table["ss_hot"]["step_min"]
    top = float(table["ff_cold"]["shift"][-1])

    current1 = d["stage1_sink_w"] * 1e6 * SINK_LONG * 1e-6
    load1 = d["stage1_drop"] / current1
    span1 = 2 * load1 / d["stage1_gain"]
    degeneration1 = span1 - 2 * nut / current1

    current2 = d["stage2_sink_w"] * 1e6 * SINK_LONG * 1e-6
    load2 = d["stage2_drop"] / current2
    gain2 = gain / d["stage1_gain"]
    span2 = load2 / gain2
    degeneration2 = span2 - 2 * nut / current2

    return {"gain": gain, "top_input": top,
            "current1": current1, "load1": load1, "degeneration1": degeneration1,
            "range1": d["linear_ratio"] * current1 * span1,
            "current2": current2, "load2": load2, "degeneration2": degeneration2, "gain2": gain2,
            "range2": d["linear_ratio"] * current2 * span2 / d["stage1_gain"]}


def params(lut=None):
    d = DESIGN
    stage = gain_stage(d)
    if min(stage["degeneration1"], stage["degeneration2"]) <= 0:
        raise ValueError("a gain stage needs more drop or less gain")
    if min(stage["range1"], stage["range2"]) < stage["top_input"]:
        raise ValueError("gain stages too narrow for the top code at ff_cold")

    buffer_sink_w = d["buffer_units"] * 1e-6
    rppd = lambda ohms: f"{resistor_length(ohms, RPPD_SHEET, 0.5e-6):.3g}"
    rows = [
        ("det_fw", f"{d['follower_w']:.3g}", "weak inversion at the sink current"),
        ("det_fl", f"{d['follower_l']:.3g}", "small gate, so the zero switch loses little at 7 GHz"),
        *junction_params("det_f", d["follower_w"]),
        ("det_sl", f"{d['sink_l']:.3g}", "long sinks follow the OUT step little"),
        ("det_s1_w", f"{d['stage1_sink_w']:.3g}", f"{stage['current1'] * 1e6:.1f} uA"),
        *junction_params("det_s1", d["stage1_sink_w"]),
        ("det_rl1_l", rppd(stage["load1"]), f"{stage['load1'] / 1e3:.0f} kohm, {d['stage1_drop']:g} V drop"),
        ("det_rdeg1_l", rppd(stage["degeneration1"]),
         f"{stage['degeneration1'] / 1e3:.0f} kohm, first-stage gain {d['stage1_gain']:g}"),
        ("det_ch", f"{cmim_side(d['hold']):.3g}", f"{d['hold'] * 1e15:.0f} fF, 7 GHz ripple far below 0.1 mV"),
        ("det_cd", f"{cmim_side(d['drain_hold']):.3g}", f"{d['drain_hold'] * 1e15:.0f} fF on each drain"),
        ("det_cc", f"{cmim_side(d['coupling']):.3g}",
         f"{d['coupling'] * 1e15:.0f} fF, {gate_share(d):.2f} of the tone at the gate"),
        ("det_rb_l", rppd(d["gate_r"]), f"{d['gate_r'] / 1e3:.0f} kohm, 0.05 dB of gain at 7 GHz"),
        ("det_rbt_l", rppd(d["test_r"]),
         f"{d['test_r'] / 1e3:.0f} kohm, CX returns through {1e-3 / (2 / d['gate_r'] + 1 / d['test_r']):.1f} kohm in test mode"),
        ("det_rsr_l", rppd(d["replica_r"]), f"{d['replica_r'] / 1e3:.0f} kohm, light on CX at 7 GHz"),
        ("det_cfr", f"{cmim_side(d['replica_c']):.3g}",
         f"{d['replica_c'] * 1e15:.0f} fF, {replica_tone(d):.3f} of the tone reaches the replica"),
        ("det_gw", f"{d['stage2_w']:.3g}", "weak inversion"),
        ("det_gl", f"{d['stage2_l']:.3g}", "offset cancels in the relative test"),
        *junction_params("det_g", d["stage2_w"]),
        ("det_s2_w", f"{d['stage2_sink_w']:.3g}", f"{stage['current2'] * 1e6:.1f} uA"),
        *junction_params("det_s2", d["stage2_sink_w"]),
        ("det_rb2_l", f"{resistor_length(d['stage2_bias_r'], RHIGH_SHEET, 0.5e-6):.3g}",
         f"{d['stage2_bias_r'] / 1e3:.0f} kohm, stage-2 sinks hold their current through VBD kicks"),
        ("det_cb2", f"{cmim_side(d['stage2_bias_c']):.3g}",
         f"{d['stage2_bias_c'] * 1e15:.0f} fF, {d['stage2_bias_r'] * (d['stage2_bias_c'] + 0.7e-12) * 1e9:.0f} ns with the sink gates"),
        ("det_rl2_l", rppd(stage["load2"]), f"{stage['load2'] / 1e3:.0f} kohm, {d['stage2_drop']:g} V drop"),
        ("det_rdeg2_l", rppd(stage["degeneration2"]),
         f"{stage['degeneration2'] / 1e3:.0f} kohm, second-stage gain {stage['gain2']:.2f}"),
        ("det_bw", f"{d['buffer_w']:.3g}", "weak inversion, so DET keeps its sinks saturated at ss_cold"),
        ("det_bl", f"{d['buffer_l']:.3g}", "short, for the least VGS at ss_cold"),
        *junction_params("det_b", d["buffer_w"]),
        ("det_bsink_w", f"{buffer_sink_w:.3g}",
         f"{d['buffer_units']:d} uA, DET settles within 5 ns on both holds while tracking"),
        *junction_params("det_bsink", buffer_sink_w),
        ("det_cdt", f"{cmim_side(d['det_hold']):.3g}", f"{d['det_hold'] * 1e15:.0f} fF, 7 GHz ripple below 0.1 mV"),
        ("det_ct", f"{cmim_side(d['track_hold']):.3g}",
         f"{d['track_hold'] * 1e15:.0f} fF, 0.87 of a threshold step reaches the comparator"),
    ]
    return rows


def report():
    d = DESIGN
    for corner, entry in steps(d).items():
        shift = entry["shift"] * 1e3
        print(f"{corner:8s} follower mV " + " ".join(f"{v:6.2f}" for v in shift)
              + f"   least step {entry['step_min'] * 1e3:.2f} mV")
    stage = gain_stage(d)
    print(f"total gain {stage['gain']:.2f}, top input {stage['top_input'] * 1e3:.1f} mV")
    print(f"stage 1: {stage['current1'] * 1e6:.2f} uA, load {stage['load1'] / 1e3:.0f} kohm, "
          f"degeneration {stage['degeneration1'] / 1e3:.0f} kohm, linear to {stage['range1'] * 1e3:.0f} mV")
    print(f"stage 2: {stage['current2'] * 1e6:.2f} uA, load {stage['load2'] / 1e3:.0f} kohm, "
          f"degeneration {stage['degeneration2'] / 1e3:.0f} kohm, gain {stage['gain2']:.2f}, "
          f"linear to {stage['range2'] * 1e3:.0f} mV at the follower")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] == "--report":
        report()
        return 0
    for name, value, reason in params():
        print(f".param {name}={value}  $ {reason}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
