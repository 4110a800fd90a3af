"""Sizing of the TWIGA stage on its nodal model, and the generated spice/twiga_params.spice."""

import argparse
import importlib
import math
import os
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares, minimize, minimize_scalar

from twiga import blocksim, luts, stage
from twiga.junctions import Z1, Z2, junctions
from twiga.stage import Stage

REPO = Path(__file__).resolve().parent.parent
PARAMS = REPO / "spice" / "twiga_params.spice"
BLOCKS = ("size_bias", "size_det", "size_cmp")

BOLTZMANN = 1.380649e-23
TEMP_K = 300.15
VDD = 1.2

# kit figures used to turn values into drawn sizes
CMIM_AREA = 1.5e-15 / 1e-12        # F/m^2
CMIM_EDGE = 40e-18 / 1e-6          # F/m of perimeter
RPPD_SHEET = 260.0
RPPD_HEAD = 35e-6                  # ohm m, each end
SHARED_DRAIN = Z2 / 2 / Z1         # drain junction of a many-finger device against the table's one finger

# architecture choices
L_MIN = 0.13                       # um
M1_FINGER = 4e-6
M1_ID = 2.0e-3                     # A, inside the 2.5 mA core budget
M1_VDS = 0.28                      # V at X, set by VCAS
V_RD = 0.38                        # V across RD at tt; 0.40 V is the ss_cold limit
CAS_FINGERS = 60
CAS_DENSITY = 28e-6                # A/um, keeps the OUT capacitance of the load side small
CAS_VDS = 0.6
GM_ID_CHOICES = (8.0, 9.0, 10.0, 11.0, 12.0)
NF_BUDGET = 3.3                    # dB at tt
S11_AIM = -10.5                    # dB, in band, every code
MU_AIM = 1.1
TRIM_PASSES = 2
CF_GRID = (10.0, 15.0, 20.0, 30.0, 45.0)         # fF
RFB_GRID = (1.0, 2.0, 3.5, 6.0, 10.0, 16.0)     # kohm
CF_MIN = 10e-15                    # keeps the feedback capacitive, not only RFB and Cgd
STEP_DB = 3.0

# fixed parts
CB = 2.0e-12
RG = 10e3
CDC = 0.5e-12
CDEC_W = 18e-6
SW_W, SW_NG = 4e-6, 2
RBANK_L = 7.5e-6                  # rhigh 0.5 um wide, about 24 kohm
RBANK = 24e3
RD_W = 4e-6
RFB_W = 0.5e-6
# wiring of the drawn core from its extraction, to VSS and to nets held at AC ground, rounded;
# RFIN keeps its estimate because the pad side is not drawn
WIRE = dict(cw_gate=12e-15, cw_x=36e-15, cw_out=23e-15, cw_in=5e-15)
DETECTOR_LOAD = 5e-15             # detector follower and low-pass at OUT
PAD = 60e-15
MIXER = (0.5e-12, 10e3)            # coupling and bias resistor of the next stage
MIXER_W = 8.0                      # um


class SizeError(RuntimeError):
    pass


# ---------------------------------------------------------------- devices

def at_density(table, density, vds, l):
    """Per-um quantities where the drain current is density A/um."""
    grid = np.linspace(0.35, 1.1, 301)
    every = luts.at_vgs(table, grid, vds, l)
    vgs = float(np.interp(density, every["id"], grid))
    return luts.at_vgs(table, vgs, vds, l)


def cmim_side(farads):
    """Side of a square cap_cmim of the given capacitance."""
    a, b = CMIM_AREA, 4 * CMIM_EDGE
    return (-b + math.sqrt(b * b + 4 * a * farads)) / (2 * a)


def cmim_value(side):
    return CMIM_AREA * side * side + CMIM_EDGE * 4 * side


def rppd_length(ohms, w):
    return (ohms - 2 * RPPD_HEAD / w) * (w + 6e-9) / RPPD_SHEET


def rppd_value(w, l):
    return RPPD_SHEET * l / (w + 6e-9) + 2 * RPPD_HEAD / w


def snap(x, grid=0.01e-6):
    return round(x / grid) * grid


# ---------------------------------------------------------------- design

@dataclass
class Design:
    gm_id: float
    m1_ng: int
    rd: float
    cas_wf: float
    fingers: tuple          # always-on, segment 0, 1, 2
    cf: float
    bank: tuple             # plate capacitance of units 0, 1, 2
    rfb: float
    lg: float
    id1: float = M1_ID      # M1's current in the transistor run
    trim: tuple = ()        # model trim fitted to that run


def devices(table, design):
    w1 = design.m1_ng * M1_FINGER * 1e6
    m1 = luts.at_gm_id(table, design.gm_id, M1_VDS, L_MIN)
    w_cas = design.cas_wf * sum(design.fingers) * 1e6
    cas = at_density(table, design.id1 / w_cas, CAS_VDS, L_MIN)
    on = luts.at_vgs(table, VDD, 0.05, L_MIN)
    off = luts.at_vgs(table, 0.0, 0.05, L_MIN)
    mixer = luts.at_vgs(table, 0.55, 1.0, L_MIN)
    return dict(w1=w1, m1=m1, w_cas=w_cas, cas=cas, on=on, off=off, mixer=mixer)


def stage_of(table, design, code, dev=None):
    """Element values of one code (3 is the top setting)."""
    d = dev or devices(table, design)
    m1, cas = d["m1"], d["cas"]
    scale = design.id1 / (m1["id"] * d["w1"])     # the bias sets the current, not the VGS

    dumped = [k for k in range(3) if k < 3 - code]   # code 2 dumps segment 0, code 0 all three
    unit = design.cas_wf * 1e6
    w_dump = unit * sum(design.fingers[1 + k] for k in dumped)
    w_load = d["w_cas"] - w_dump
    sw = SW_W * 1e6
    bank = []
    for k, plate in enumerate(design.bank):
        closed = k in dumped
        r_switch = 0.05 / (d["on"]["id"] * sw) if closed else 0.0
        c_switch = (d["on"]["cgd"] + d["on"]["cgs"]) / 2 * sw if closed else d["off"]["cgd"] * sw
        c_inner = (d["off"]["cdd"] - d["off"]["cgd"]) * sw + 2e-15
        bank.append((plate, r_switch, c_switch, c_inner, RBANK))

    w_steered = unit * sum(design.fingers[1:])
    mixer = d["mixer"]
    mixer_gate = MIXER_W * (mixer["cgg"] + mixer["cgd"] * mixer["gm"] * MIXER_W * 200)

    return Stage(
        gm1=m1["gm"] * d["w1"] * scale, gds1=m1["gds"] * d["w1"] * scale,
        cgs1=m1["cgs"] * d["w1"], cgd1=m1["cgd"] * d["w1"],
        cx1=SHARED_DRAIN * (m1["cdd"] - m1["cgd"]) * d["w1"] + WIRE["cw_x"], sid1=m1["sid"] * d["w1"] * scale,
        gm_load=cas["gm"] * w_load, gm_dump=cas["gm"] * w_dump,
        gds_load=cas["gds"] * w_load, gds_dump=max(cas["gds"] * w_dump, 1e-12),
        cx_cas=cas["cgs"] * d["w_cas"] + SHARED_DRAIN * (cas["cdd"] - cas["cgd"]) * (d["w_cas"] + w_steered),
        cout_cas=(cas["cgd"] + SHARED_DRAIN * (cas["cdd"] - cas["cgd"])) * d["w_cas"],
        sid_load=cas["sid"] * w_load, sid_dump=cas["sid"] * w_dump,
        rd=design.rd, cout=WIRE["cw_out"] + DETECTOR_LOAD,
        cf=design.cf, bank=tuple(bank), rfb=design.rfb, cdc=CDC,
        cb=CB, rg=RG, cgate=WIRE["cw_gate"], cpad=PAD, cin=WIRE["cw_in"], lg=design.lg,
        mixer=(MIXER[0], MIXER[1], mixer_gate), trim=design.trim, temp_k=TEMP_K)


def evaluate(table, design, codes=stage.CODES):
    dev = devices(table, design)
    return {code: stage.figures(stage_of(table, design, code, dev)) for code in codes}


# ---------------------------------------------------------------- solver

def start(table, gm_id):
    m1 = luts.at_gm_id(table, gm_id, M1_VDS, L_MIN)
    ng = max(2, round(M1_ID / m1["id"] / (M1_FINGER * 1e6) / 2) * 2)
    cas_wf = snap(M1_ID / CAS_DENSITY / CAS_FINGERS * 1e-6)
    return Design(gm_id=gm_id, m1_ng=ng, rd=V_RD / M1_ID, cas_wf=cas_wf,
                  fingers=(20, 16, 12, 12), cf=20e-15, bank=(25e-15, 25e-15, 25e-15),
                  rfb=4e3, lg=2e-9)


def top_cost(table, design):
    f = evaluate(table, design, codes=(3,))[3]
    penalty = 3 * max(0.0, f["s11_db"] - S11_AIM) + 20 * max(0.0, MU_AIM - f["mu_damped"]) \
        + 3 * max(0.0, f["nf_db"] - NF_BUDGET)
    return -f["gain_db"] + penalty


def solve_top(table, design):
    """CF, RFB and Lg for the most top-code gain within the match, stability and noise aims."""
    def with_values(cf, rfb, lg):
        return replace(design, cf=cf * 1e-15, rfb=rfb * 1e3, lg=lg * 1e-9)

    def best_coil(cf, rfb):
        found = minimize_scalar(lambda lg: top_cost(table, with_values(cf, rfb, lg)),
                                bounds=(0.3, 5.0), method="bounded", options=dict(xatol=0.01))
        return found.fun, found.x

    grid = [(cf, rfb, *best_coil(cf, rfb)) for cf in CF_GRID for rfb in RFB_GRID]
    cf, rfb, _, lg = min(grid, key=lambda g: g[2])

    def cost(x):
        if x[0] < CF_MIN * 1e15 or x[1] < 0.3 or x[2] < 0.2:
            return 1e3
        return top_cost(table, with_values(*x))
    polished = minimize(cost, [cf, rfb, lg], method="Nelder-Mead",
                        options=dict(maxfev=200, xatol=0.02, fatol=0.002))
    return with_values(*polished.x)


def with_share(design, k, share, plate):
    shares = list(design.fingers[1:])
    shares[k] = share
    bank = list(design.bank)
    bank[k] = plate
    return replace(design, fingers=(CAS_FINGERS - sum(shares), *shares), bank=tuple(bank))


def solve_codes(table, design):
    """Whole-finger steering share and bank unit of each lower code: a 3.0 dB step, then the best match."""
    dev = devices(table, design)

    def gain(trial, code):
        return float(np.squeeze(stage.gain_db(stage_of(table, trial, code, dev))))

    previous = gain(design, 3)
    for k in range(3):
        code = 2 - k
        room = CAS_FINGERS - sum(design.fingers[1:1 + k]) - 1
        candidates = []
        for share in range(1, room):
            # the drawn row shares every drain strip between two fingers, so the dumped total stays even
            if k == 2 and (sum(design.fingers[1:3]) + share) % 2:
                continue

            def error(plate):
                return previous - gain(with_share(design, k, share, plate * 1e-15), code) - STEP_DB
            low, high = 1.0, 150.0
            if error(low) > 0 or error(high) < 0:
                continue
            plate = brentq(error, low, high, xtol=0.05) * 1e-15
            trial = with_share(design, k, share, plate)
            f = stage.figures(stage_of(table, trial, code, dev))
            cost = max(f["s11_db"], S11_AIM) + 20 * max(0.0, MU_AIM - f["mu_damped"]) - 0.01 * f["mu_damped"]
            candidates.append((cost, trial, f))
        if not candidates:
            raise SizeError(f"no steering share and bank unit give a {STEP_DB} dB step at code {code}")
        _, design, f = min(candidates, key=lambda c: c[0])
        previous = f["gain_db"]
    return design


def fit_trim(table, design, measured):
    """Gate and OUT admittance trims that make the model give the transistor run's Yin and OUT/G."""
    design = replace(design, id1=measured["id1"], trim=())
    y_meas, a_meas = measured["yin"], measured["gain"]

    def residual(x):
        trial = replace(design, trim=(x[0] * 1e-3, x[1] * 1e-15, x[2] * 1e-3, x[3] * 1e-15))
        y, a = stage.input_and_gain(stage_of(table, trial, 3))
        dy, da = (y - y_meas) / abs(y_meas), (a - a_meas) / abs(a_meas)
        return [dy.real, dy.imag, da.real, da.imag]

    fit = least_squares(residual, [0.0, 0.0, 0.0, 0.0], xtol=1e-10, ftol=1e-10)
    if max(abs(r) for r in fit.fun) > 1e-3:
        raise SizeError(f"the model trim does not reach the transistor run (residual {max(abs(fit.fun)):.3g})")
    x = fit.x
    return replace(design, trim=(x[0] * 1e-3, x[1] * 1e-15, x[2] * 1e-3, x[3] * 1e-15))


def trim_text(design):
    g_gate, c_gate, g_out, c_out = design.trim
    return (f"gate {g_gate * 1e3:+.2f} mS {c_gate * 1e15:+.1f} fF, "
            f"OUT {g_out * 1e3:+.2f} mS {c_out * 1e15:+.1f} fF, M1 at {design.id1 * 1e3:.2f} mA")


def size(table, log=print):
    # ft gm/ID peak in moderate inversion
    choices = np.linspace(6.0, 20.0, 57)
    product = [g * luts.at_gm_id(table, g, M1_VDS, L_MIN)["ft"] for g in choices]
    peak = float(choices[int(np.argmax(product))])
    ft_peak = luts.at_gm_id(table, peak, M1_VDS, L_MIN)["ft"]
    fmin = 1 + 2.3 * stage.F_CENTER / ft_peak
    log(f"ft gm/ID peaks at gm/ID = {peak:.2f} 1/V (ft {ft_peak / 1e9:.1f} GHz): "
        f"Fmin = 1 + 2.3 w/wt = {fmin:.3f} ({10 * math.log10(fmin):.2f} dB)")
    log(f"RD is held to {V_RD:.2f} V at {M1_ID * 1e3:.1f} mA, so A = gm RD = (gm/ID) {V_RD:.2f} V: "
        "gm/ID is chosen on the nodal model")

    results = []
    for gm_id in GM_ID_CHOICES:
        design = solve_top(table, start(table, gm_id))
        f = evaluate(table, design, codes=(3,))[3]
        ft = luts.at_gm_id(table, gm_id, M1_VDS, L_MIN)["ft"]
        log(f"gm/ID {gm_id:4.1f}: ft {ft / 1e9:5.1f} GHz, Fmin {10 * math.log10(1 + 2.3 * 7e9 / ft):.2f} dB, "
            f"top gain {f['gain_db']:.2f} dB, S11 {f['s11_db']:.1f} dB, NF {f['nf_db']:.2f} dB, "
            f"mu {f['mu_damped']:.2f}")
        results.append((top_cost(table, design), gm_id, design))
    _, gm_id, design = min(results, key=lambda r: r[0])

    design = solve_codes_settled(table, design)

    # trim the model to a transistor run of the sized core, then solve again
    for _ in range(TRIM_PASSES):
        measured = blocksim.measure_core(render(core_params(table, design), block_params()))
        design = fit_trim(table, design, measured)
        log(f"trimmed to the transistor run: {trim_text(design)}")
        design = solve_codes_settled(table, solve_top(table, design))
    return design


def solve_codes_settled(table, design):
    # an open unit still loads the codes above it, so the solve is repeated until the steps settle
    for _ in range(3):
        design = solve_codes(table, design)
    return design


# ---------------------------------------------------------------- parameters

def core_params(table, design):
    w1 = design.m1_ng * M1_FINGER
    p = [("m1_wf", M1_FINGER, "finger of M1"),
         ("m1_ng", design.m1_ng, f"gm/ID {design.gm_id:g} at {M1_ID * 1e3:g} mA"),
         ("m1_w", w1, "total width"),
         ("m1_l", L_MIN * 1e-6, "shortest, for ft"),
         ("m1_id", M1_ID, "drain current that the bias replica sets")]
    p += [(f"m1_{k}", v, "kit junction formula") for k, v in zip(("as", "ad", "ps", "pd"), junctions(w1, design.m1_ng))]
    p += [("cas_l", L_MIN * 1e-6, "shortest, least OUT capacitance"),
          ("cas_wf", design.cas_wf, f"{CAS_DENSITY * 1e6:g} uA/um over {CAS_FINGERS} fingers")]
    for name, count in zip(("cason", "cas0", "cas1", "cas2"), design.fingers):
        w = count * design.cas_wf
        p += [(f"{name}_ng", count, "steering share in fingers"), (f"{name}_w", w, "")]
        p += [(f"{name}_{k}", v, "") for k, v in zip(("as", "ad", "ps", "pd"), junctions(w, count))]
    p += [("cdec_w", CDEC_W, "0.5 pF cascode gate decoupling"),
          ("cf_w", snap(cmim_side(design.cf)), f"CF {design.cf * 1e15:.1f} fF")]
    for k, plate in enumerate(design.bank):
        p.append((f"bank{k}_w", snap(cmim_side(plate)), f"plate {plate * 1e15:.1f} fF"))
    p += [("sw_w", SW_W, "bank switch"), ("sw_ng", SW_NG, "")]
    p += [(f"sw_{k}", v, "") for k, v in zip(("as", "ad", "ps", "pd"), junctions(SW_W, SW_NG))]
    p += [("rbank_l", RBANK_L, "rhigh about 24 kohm"),
          ("rfb_w", RFB_W, ""), ("rfb_l", snap(rppd_length(design.rfb, RFB_W)), f"RFB {design.rfb:.0f} ohm"),
          ("cdc_w", snap(cmim_side(CDC)), "0.5 pF DC block of RFB"),
          ("cb_w", snap(cmim_side(CB)), "2 pF input DC block"),
          ("rg_l", snap(rppd_length(RG, 0.5e-6)), "RG 10 kohm"),
          ("rd_w", RD_W, ""), ("rd_l", snap(rppd_length(design.rd, RD_W)), f"RD {design.rd:.0f} ohm"),
          ("lg", round(design.lg * 1e12) * 1e-12, "off-chip coil, bench fixture")]
    p += [(k, v, "wire estimate") for k, v in WIRE.items()]
    return p


def block_params():
    out = []
    for name in BLOCKS:
        module = importlib.import_module(f"twiga.{name}")
        for entry in module.params():
            out.append((entry[0], entry[1], entry[2] if len(entry) > 2 else ""))
    return out


def render(core, blocks):
    lines = ["* generated by make size (python3 -m twiga.size); edit twiga/size*.py, not this file"]
    for name, value, reason in core + blocks:
        text = value if isinstance(value, str) else (f"{value:d}" if isinstance(value, int) else f"{value:.6g}")
        lines.append(f".param {name}={text}" + (f"  $ {reason}" if reason else ""))
    return "\n".join(lines) + "\n"


def report(table, design, log=print):
    figures = evaluate(table, design)
    log("code  gain dB  step dB  S11 dB  NF dB  mu(>0.5 GHz)  mu(all)")
    previous = None
    for code in stage.CODES:
        f = figures[code]
        step = "" if previous is None else f"{previous - f['gain_db']:.2f}"
        log(f"{code:4d}  {f['gain_db']:7.2f}  {step:>7}  {f['s11_db']:6.1f}  {f['nf_db']:5.2f}  "
            f"{f['mu_damped']:12.3f}  {f['mu_min']:7.3f}")
        previous = f["gain_db"]
    s = stage_of(table, design, 3)
    model = float(np.squeeze(stage.gate_resistance(s)))
    formula = stage.formula_resistance(s.gm1, design.rd, design.cf, s.cgs1)
    log(f"series input resistance at G, 7 GHz: formula RD CF^2 A/(CS + CF A)^2 = {formula:.1f} ohm, "
        f"full model {model:.1f} ohm ({model - formula:+.1f} ohm)")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m twiga.size")
    parser.add_argument("--table", type=Path, default=luts.DEFAULT_OUTPUT)
    parser.add_argument("--output", type=Path, default=PARAMS)
    args = parser.parse_args(argv)
    try:
        table = luts.load(args.table)
        design = size(table)
        report(table, design)
        text = render(core_params(table, design), block_params())
    except (luts.TableError, SizeError, blocksim.SimulationError, ValueError, ImportError) as exc:
        print(f"twiga.size: error: {exc}", file=sys.stderr)
        return 1
    temporary = args.output.with_suffix(".tmp")
    temporary.write_text(text)
    os.replace(temporary, args.output)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
