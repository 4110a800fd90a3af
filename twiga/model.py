"""Model of the TWIGA stage per gain setting, built from block simulations at one corner."""

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from twiga import rfnet, stage
from twiga.stage import Stage

REPO = Path(__file__).resolve().parent.parent
PARAMS = REPO / "spice" / "twiga_params.spice"
TOP = REPO / "spice" / "twiga.spice"
RF_DECK = REPO / "benches" / "rf.sp"
FIXTURES = REPO / "benches" / "fixtures"

RS = 50.0
F_CENTER = 7e9
BAND = np.linspace(6.5e9, 7.5e9, 21)
CENTER = 10                          # index of 7 GHz in BAND
CODES = (3, 2, 1, 0)
SEGMENTS = ("cas0", "cas1", "cas2")
DUMMY_FINGERS = 2                    # row-end dummies of the cascode row
GM3_SPAN = 0.06                      # V either side of V(G) in the DC sweep
GM3_STEP = 0.002
GROUND_NETS = re.compile(r"^(0|vss|vdd|vcas|gl\d|gd\d|b\d)$", re.IGNORECASE)
CORE_NODES = {"g": "g", "x": "x", "out": "out", "nf": "fb",
              "na0": "bank0a", "na1": "bank1a", "na2": "bank2a",
              "nb0": "bank0b", "nb1": "bank1b", "nb2": "bank2b"}
MOS_VALUES = ("ids", "gm", "gmb", "gds", "cgg", "cgs", "cgd", "cdd", "css", "cgsol", "cgdol",
              "cjd", "cjs", "sid", "vdss")
GENERATOR = "python3 -m twiga.model"


class ModelError(RuntimeError):
    pass


# ---------------------------------------------------------------- simulator

def run_deck(text, run_dir, name):
    """Run one batch deck with signoff's start-up file; any error or a non-zero exit fails."""
    if not os.environ.get("SPICE_USERINIT_DIR"):
        raise ModelError("SPICE_USERINIT_DIR is not set, so ngspice would load no kit models "
                         "(run through signoff sim)")
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise ModelError("ngspice not found on PATH")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / f"{name}.cir").write_text(text)
    result = subprocess.run([ngspice, "-b", f"{name}.cir"], cwd=run_dir, capture_output=True,
                            text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    (run_dir / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines()
              if re.match(r"\s*(error|fatal)", line, re.IGNORECASE) or "simulation interrupted" in line.lower()]
    if result.returncode != 0 or errors:
        tail = "\n".join((errors or log.splitlines())[-6:])
        raise ModelError(f"ngspice failed on {name} (exit {result.returncode}):\n{tail}")
    return log


def run_under_signoff(bench, *args):
    """Runs bench(header, netlist, run_dir, *args) in the environment that signoff sets and prints its figures."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"error: not run by signoff: {', '.join(missing)} unset", file=sys.stderr)
        return 2
    try:
        figures = bench(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                        Path(os.environ["SIGNOFF_DIR"]) / "runs", *args)
    except (ModelError, KeyError, ZeroDivisionError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return 0


def echoed(log, names, where):
    """Values printed as 'name = number'; a missing or non-finite one fails."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", log, re.MULTILINE)
        if not found:
            raise ModelError(f"{where}: no value for {name}")
        try:
            value = float(found[-1])
        except ValueError:
            raise ModelError(f"{where}: {name} = {found[-1]} is not a number")
        if not math.isfinite(value):
            raise ModelError(f"{where}: {name} is not finite")
        values[name] = value
    return values


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"ngspice wrote no {path.name}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0][1:] != list(names):
        raise ModelError(f"{path.name}: unexpected header")
    try:
        data = np.array([[float(x) for x in row] for row in lines[1:]])
    except ValueError:
        raise ModelError(f"{path.name}: a row does not parse")
    if data.ndim != 2 or data.shape[0] == 0 or data.shape[1] != len(names) + 1 \
            or not np.all(np.isfinite(data)):
        raise ModelError(f"{path.name}: garbled or empty table")
    return data[:, 0], {name: data[:, k + 1] for k, name in enumerate(names)}


def read_params(path=PARAMS):
    """Numeric .param values of the design's sizes (expressions are left out)."""
    params = {}
    for line in Path(path).read_text().splitlines():
        found = re.match(r"\.param\s+(\w+)=([-+0-9.eE]+)(\s|$)", line)
        if found:
            params[found.group(1).lower()] = float(found.group(2))
    if "m1_wf" not in params:
        raise ModelError(f"{path} holds no sizes")
    return params


# ---------------------------------------------------------------- decks

def top_subckt():
    """The top cell's .subckt block without its includes, which signoff's netlist replaces."""
    text = TOP.read_text()
    found = re.search(r"^\.subckt twiga .*?^\.ends twiga", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise ModelError(f"{TOP} has no .subckt twiga")
    return found.group(0)


def rf_parts():
    """The rf deck's circuit and control text, with its includes made absolute."""
    lines = RF_DECK.read_text().splitlines()
    circuit, control, in_control = [], [], False
    for line in lines[1:]:
        if line.strip().lower() == ".control":
            in_control = True
        if line.strip().lower() == ".end":
            break
        found = re.match(r"\.include\s+(\S+)", line, re.IGNORECASE)
        if found and not in_control:
            target = (RF_DECK.parent / found.group(1)).resolve()
            line = top_subckt() if target == TOP.resolve() else f".include {target}"
        (control if in_control else circuit).append(line)
    if not control:
        raise ModelError(f"{RF_DECK} has no .control block")
    return "\n".join(circuit), "\n".join(control)


def deck(title, header, body, control, netlist=None):
    parts = [title, f".include {header}"]
    if netlist:
        parts.append(f".include {netlist}")
    parts += [body, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              control, ".endc", ".end", ""]
    return "\n".join(parts)


def echo_lines(pairs):
    lines = []
    for name, expression in pairs:
        lines += [f"let {name} = {expression}", f'echo "{name} = $&{name}"']
    return "\n".join(lines)


OP_NODES = dict(v_g="v(xdut.g)", v_x="v(xdut.xcore.x)", v_out="v(out)", v_cas="v(xdut.vcas)",
                v_on="v(xdut.gl0)", v_off="v(xdut.gd0)", v_vb1="v(xdut.vb1)", v_vbd="v(xdut.vbd)",
                v_th="v(th)", v_vdd="v(vdd)", idd="-i(VDD)")


def operating_point(env, run_dir):
    """Node voltages of the whole circuit at the top code."""
    circuit, _ = rf_parts()
    text = deck("TWIGA operating point, top code", env.header, circuit,
                "op\n" + echo_lines(OP_NODES.items()), env.netlist)
    log = run_deck(text, run_dir, "op")
    return echoed(log, OP_NODES, "operating point")


def mos_line(name, d, g, s, w, l, ng, layout, ad=1e-40, pd=0.0):
    # An area of zero would make the kit compute its own junctions, so the lone devices get 1e-40.
    # pre_layout follows the core netlist: the kit shortens the overlap of extracted devices.
    return (f"{name} {d} {g} {s} 0 sg13_lv_nmos w={w:.6g} l={l:.6g} ng={ng:d} "
            f"ad={ad:.6g} pd={pd:.6g} as=1e-40 ps=0 pre_layout={layout:g}")


def mos_readout(instance, prefix):
    return [(f"{prefix}_{value}", f"@n.{instance}.nsg13_lv_nmos[{value}]") for value in MOS_VALUES]


def lone_m1(env, params, op, layout, run_dir):
    """One M1 finger at V(G) and V(X): small-signal values, and id(vgs) for gm3."""
    body = "\n".join([f"vg g 0 {op['v_g']:.6g}", f"vd d 0 {op['v_x']:.6g}",
                      mos_line("xm1", "d", "g", "0", params["m1_wf"], params["m1_l"], 1, layout)])
    low, high = op["v_g"] - GM3_SPAN, op["v_g"] + GM3_SPAN + GM3_STEP / 2
    control = "\n".join(["op", echo_lines(mos_readout("xm1", "m1")),
                         f"dc vg {low:.6g} {high:.6g} {GM3_STEP:g}",
                         "let id = -i(vd)", "wrdata m1_dc.txt id"])
    log = run_deck(deck("M1 finger", env.header, body, control), run_dir, "m1")
    values = echoed(log, [name for name, _ in mos_readout("xm1", "m1")], "M1 finger")
    vgs, table = read_table(Path(run_dir) / "m1_dc.txt", ["id"])
    a1, a3 = cubic_terms(vgs - op["v_g"], table["id"])
    device = {key[3:]: value for key, value in values.items()}
    device.update(a1=a1, a3=a3)
    return device


def lone_cascode(env, params, op, layout, run_dir):
    """One cascode finger on and off, at OUT and at VDD, and one row-end dummy."""
    w, l = params["cas_wf"], params["cas_l"]
    body = "\n".join([f"vx x 0 {op['v_x']:.6g}", f"vo o 0 {op['v_out']:.6g}", "vdd vdd 0 {vdd}",
                      f"von on 0 {op['v_on']:.6g}", f"voff off 0 {op['v_off']:.6g}",
                      mos_line("xlon", "o", "on", "x", w, l, 1, layout),
                      mos_line("xdon", "vdd", "on", "x", w, l, 1, layout),
                      mos_line("xloff", "o", "off", "x", w, l, 1, layout),
                      mos_line("xdoff", "vdd", "off", "x", w, l, 1, layout),
                      mos_line("xdum", "x", "0", "x", w, l, 1, layout)])
    kinds = ("lon", "don", "loff", "doff", "dum")
    readout = [pair for kind in kinds for pair in mos_readout(f"x{kind}", kind)]
    log = run_deck(deck("cascode finger", env.header, body, "op\n" + echo_lines(readout)),
                   run_dir, "cascode")
    values = echoed(log, [name for name, _ in readout], "cascode finger")
    return {kind: {value: values[f"{kind}_{value}"] for value in MOS_VALUES} for kind in kinds}


def junctions(env, terminals, voltages, layout, run_dir):
    """Junction capacitance summed per net, each terminal as drawn, at the net's voltage."""
    shapes = sorted(set(terminals))
    if not shapes:
        return {}
    sources, devices, readout = [], [], []
    nets = sorted({t[0] for t in shapes})
    for k, net in enumerate(nets):
        sources.append(f"vn{k} n{k} 0 {voltages.get(net, 0.0):.6g}")
    for k, (net, w, l, ng, area, perimeter) in enumerate(shapes):
        node = f"n{nets.index(net)}"
        devices.append(mos_line(f"xj{k}", node, "0", "0", w, l, ng, layout, ad=area, pd=perimeter))
        devices.append(mos_line(f"xb{k}", node, "0", "0", w, l, ng, layout))
        readout += [(f"j{k}", f"@n.xj{k}.nsg13_lv_nmos[cjd]"), (f"b{k}", f"@n.xb{k}.nsg13_lv_nmos[cjd]")]
    log = run_deck(deck("junctions of the drawn core", env.header, "\n".join(sources + devices),
                        "op\n" + echo_lines(readout)), run_dir, "junctions")
    values = echoed(log, [name for name, _ in readout], "junctions")

    # the zero-area baseline holds the gate-edge part, which the lone devices already carry
    per_shape = {shape: values[f"j{k}"] - values[f"b{k}"] for k, shape in enumerate(shapes)}
    total = {}
    for terminal in terminals:
        total[terminal[0]] = total.get(terminal[0], 0.0) + per_shape[terminal]
    return total


PASSIVES = (
    # name, element between {p} (driven) and {n}, DC at p, DC at n
    ("rd", "xrd{s} {n} {p} 0 rppd w={rd_w:.6g} l={rd_l:.6g}", "v_out", "v_vdd"),
    ("rfb", "xrfb{s} {p} {n} 0 rppd w={rfb_w:.6g} l={rfb_l:.6g}", "v_out", "v_out"),
    ("rg", "xrg{s} {n} {p} 0 rppd w=0.5u l={rg_l:.6g}", "v_g", "v_vb1"),
    ("cf", "xcf{s} {p} {n} cap_cmim w={cf_w:.6g} l={cf_w:.6g}", None, None),
    ("bank0", "xbank0{s} {p} {n} cap_cmim w={bank0_w:.6g} l={bank0_w:.6g}", None, None),
    ("bank1", "xbank1{s} {p} {n} cap_cmim w={bank1_w:.6g} l={bank1_w:.6g}", None, None),
    ("bank2", "xbank2{s} {p} {n} cap_cmim w={bank2_w:.6g} l={bank2_w:.6g}", None, None),
    ("cdc", "xcdc{s} {n} {p} cap_cmim w={cdc_w:.6g} l={cdc_w:.6g}", None, None),
    ("cb", "xcb{s} {p} {n} cap_cmim w={cb_w:.6g} l={cb_w:.6g}", None, None),
    ("rbank", "xrbank{s} {p} {n} 0 rhigh w=0.5u l={rbank_l:.6g}", None, None),
    ("sw_on", "xsw{s} {p} g{s} {n} 0 sg13_lv_nmos w={sw_w:.6g} l=0.13u ng={sw_ng:.0f} "
              "ad=1e-40 as=1e-40 pd=0 ps=0 pre_layout={pre_layout:g}\nvg{s} g{s} 0 {{vdd}}", None, None),
    ("sw_off", "xsw{s} {p} g{s} {n} 0 sg13_lv_nmos w={sw_w:.6g} l=0.13u ng={sw_ng:.0f} "
               "ad=1e-40 as=1e-40 pd=0 ps=0 pre_layout={pre_layout:g}\nvg{s} g{s} 0 0", None, None),
    ("cin", "xcin{s} {p} 0 cparasitic c={cw_in:.6g}", None, None),
    ("pad", "xpad{s} {p} 0 pad_esd", None, None),
    ("coil", "xcoil{s} {p} {n} lg_coil", None, None),
    ("mixer", "xmix{s} {p} vddm{s} 0 mixer_load\nvddm{s} vddm{s} 0 {{vdd}}", "v_out", None),
    # the detector input with TEST, ZERO and TRK low and the thresholds at the rf deck's level
    ("detector", "xdet{s} {p} 0 0 0 th{s} th{s} th{s} det{s} hlo{s} hhi{s} vbd{s} vdd{s} 0 twiga_det\n"
                 "vbd{s} vbd{s} 0 {v_vbd:.6g}\nvth{s} th{s} 0 {v_th:.6g}\nvdd{s} vdd{s} 0 {{vdd}}",
     "v_out", None),
)


def passives(env, params, op, layout, run_dir):
    """Admittances of each passive part and each fixed load over the band, at their DC levels."""
    blocks, names, control, vectors = [], [], ["op", f"ac lin {BAND.size} {BAND[0]:.6g} {BAND[-1]:.6g}"], []
    for name, template, dc_p, dc_n in PASSIVES:
        s = f"_{name}"
        blocks += [f"* {name}", template.format(s=s, p=f"p{s}", n=f"n{s}", pre_layout=layout, **params, **op),
                   f"vp{s} p{s} 0 dc {op[dc_p] if dc_p else 0.0:.6g} ac 1",
                   f"vn{s} n{s} 0 dc {op[dc_n] if dc_n else 0.0:.6g}"]
        names.append(name)

        # Y11 from the driven side's current, the series part from the current into n
        control += [f"let y11r{s} = -real(i(vp{s}))", f"let y11i{s} = -imag(i(vp{s}))",
                    f"let ysr{s} = real(i(vn{s}))", f"let ysi{s} = imag(i(vn{s}))"]
        vectors += [f"y11r{s}", f"y11i{s}", f"ysr{s}", f"ysi{s}"]
    control.append("wrdata passives.txt " + " ".join(vectors))
    includes = "\n".join(f".include {FIXTURES / f'{fixture}.spice'}"
                         for fixture in ("pad_esd", "lg_coil", "mixer_load"))
    body = f"{includes}\n" + "\n".join(blocks)
    run_deck(deck("passive parts and loads", env.header, body, "\n".join(control), env.netlist),
             run_dir, "passives")
    freqs, table = read_table(Path(run_dir) / "passives.txt", vectors)
    if freqs.size != BAND.size or not np.allclose(freqs, BAND, rtol=1e-9):
        raise ModelError("passives.txt: frequency column does not match the band")
    result = {}
    for name in names:
        y11 = table[f"y11r_{name}"] + 1j * table[f"y11i_{name}"]
        series = table[f"ysr_{name}"] + 1j * table[f"ysi_{name}"]
        result[name] = dict(y11=y11, series=series, shunt=y11 - series)
    return result


# ---------------------------------------------------------------- extracted core

def core_block(netlist_text):
    found = re.search(r"^\.subckt twiga_core .*?^\.ends", netlist_text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise ModelError("the netlist has no .subckt twiga_core")
    return found.group(0).replace("\n+", " ")


def spice_number(text, params):
    text = text.strip().strip("{}'\"").lower()
    if text in params:
        return params[text]
    scale = dict(f=1e-15, p=1e-12, n=1e-9, u=1e-6, m=1e-3, k=1e3, meg=1e6, g=1e9)
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text)
    if not found:
        raise ModelError(f"cannot read the value {text!r} in the core netlist")
    return float(found.group(1)) * scale.get(found.group(2) or "", 1.0)


def read_core(netlist_text, params):
    """Wiring capacitors and the MOS terminals of the core, by net."""
    capacitors, terminals, layouts = [], [], set()
    for line in core_block(netlist_text).splitlines()[1:]:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*") or tokens[0].startswith("."):
            continue
        name = tokens[0].lower()
        if name.startswith("c"):
            capacitors.append((tokens[1].lower(), tokens[2].lower(), spice_number(tokens[3], params)))
        elif name.startswith("x") and len(tokens) > 5 and tokens[5].lower() == "sg13_lv_nmos":
            values = dict(item.split("=", 1) for item in tokens[6:] if "=" in item)
            values = {key.lower(): spice_number(value, params) for key, value in values.items()}
            layouts.add(values.get("pre_layout", 1.0))
            ng = int(values.get("ng", 1))
            for net, area, perimeter in ((tokens[1], "ad", "pd"), (tokens[3], "as", "ps")):
                net = net.lower()
                if not GROUND_NETS.match(net):
                    terminals.append((net, values["w"], values["l"], ng, values[area], values[perimeter]))
    if len(layouts) != 1:
        raise ModelError(f"the core netlist holds no sg13_lv_nmos or mixes pre_layout values {sorted(layouts)}")
    return capacitors, terminals, layouts.pop()


def core_node(net):
    return CORE_NODES.get(net, f"core_{net}")


# ---------------------------------------------------------------- equations

def cubic_terms(v, i):
    """a1 and a3 of i(v) = a0 + a1 v + a2 v^2 + a3 v^3 + ..., fitted about v = 0."""
    v, i = np.asarray(v, dtype=float), np.asarray(i, dtype=float)
    if v.size < 7 or v.size != i.size or not (v.min() < 0 < v.max()):
        raise ModelError("the DC sweep does not straddle the bias point")
    coefficients = np.polynomial.polynomial.polyfit(v, i, 5)
    return float(coefficients[1]), float(coefficients[3])


@dataclass
class Parts:
    """Everything the model needs at one corner, all measured."""

    op: dict
    m1: dict
    cascode: dict
    junction: dict
    wiring: list
    passive: dict
    params: dict
    temp_k: float


def lumped(part, k=CENTER):
    """R and C of a measured series admittance at 7 GHz."""
    y = part["series"][k]
    omega = 2 * np.pi * BAND[k]
    return (1 / y.real if y.real > 0 else 0.0), y.imag / omega


def shunt_c(part, k=CENTER):
    return part["shunt"][k].imag / (2 * np.pi * BAND[k])


def fingers(params, code):
    """On and off cascode fingers at the load and dump sides of one code."""
    dumped = [name for k, name in enumerate(SEGMENTS) if k < 3 - code]
    steered = sum(params[f"{name}_ng"] for name in SEGMENTS)
    dump_on = sum(params[f"{name}_ng"] for name in dumped)
    return dict(lon=params["cason_ng"] + steered - dump_on, loff=dump_on,
                don=dump_on, doff=steered - dump_on, dum=DUMMY_FINGERS)


def gate_cap(device):
    """Gate to every terminal but the drain."""
    return device["cgg"] + device["cgsol"] - device["cgd"]


def drain_cap(device):
    return device["cdd"] + device["cjd"] - device["cgd"]


def source_cap(device):
    return device["css"] + device["cgsol"] + device["cjs"]


def stage_of(parts, code):
    """Stage values of one code from the measured parts."""
    p, m1, cas = parts.params, parts.m1, parts.cascode
    n1 = int(p["m1_ng"])
    count = fingers(p, code)
    cgd1 = m1["cgd"] + m1["cgdol"]

    # cascode side: on fingers pass the current, off fingers and dummies only load X and OUT
    cx_cas = sum(count[kind] * source_cap(cas[kind]) for kind in ("lon", "don", "loff", "doff")) \
        + count["dum"] * (source_cap(cas["dum"]) + drain_cap(cas["dum"]))
    cout_cas = sum(count[kind] * (cas[kind]["cdd"] + cas[kind]["cgdol"] + cas[kind]["cjd"])
                   for kind in ("lon", "loff"))

    rd, c_rd = lumped(parts.passive["rd"])
    rfb, _ = lumped(parts.passive["rfb"])
    rg, _ = lumped(parts.passive["rg"])
    c_out = shunt_c(parts.passive["rd"]) + shunt_c(parts.passive["rfb"])
    c_gate = shunt_c(parts.passive["rg"])

    bank = []
    r_bias, _ = lumped(parts.passive["rbank"])
    for k in range(3):
        closed = k < 3 - code
        switch = parts.passive["sw_on" if closed else "sw_off"]
        r_switch, c_switch = lumped(switch)
        _, plate = lumped(parts.passive[f"bank{k}"])
        bank.append((plate, r_switch if closed else 0.0, c_switch, 0.0, r_bias))

    coil = 1 / parts.passive["coil"]["series"][CENTER]
    lg = coil.imag / (2 * np.pi * F_CENTER)
    s = Stage(gm1=m1["gm"] * n1, gds1=m1["gds"] * n1, cgs1=gate_cap(m1) * n1, cgd1=cgd1 * n1,
              cx1=drain_cap(m1) * n1, sid1=m1["sid"] * n1,
              gm_load=count["lon"] * (cas["lon"]["gm"] + cas["lon"]["gmb"]),
              gm_dump=count["don"] * (cas["don"]["gm"] + cas["don"]["gmb"]),
              gds_load=count["lon"] * cas["lon"]["gds"], gds_dump=max(count["don"] * cas["don"]["gds"], 1e-12),
              cx_cas=cx_cas, cout_cas=cout_cas,
              sid_load=count["lon"] * cas["lon"]["sid"], sid_dump=count["don"] * cas["don"]["sid"],
              rd=rd, cout=c_out, cf=lumped(parts.passive["cf"])[1], bank=tuple(bank), rfb=rfb,
              cdc=lumped(parts.passive["cdc"])[1], cb=lumped(parts.passive["cb"])[1], rg=rg,
              cgate=c_gate, cpad=shunt_c(parts.passive["pad"]), cin=shunt_c(parts.passive["cin"]),
              lg=lg, temp_k=parts.temp_k)
    return s


def load_admittance(part):
    y = part["y11"]

    def ohms(f):
        return 1 / (np.interp(f, BAND, y.real) + 1j * np.interp(f, BAND, y.imag))
    return ohms, bool(np.all(y.real > 0))


def circuit(parts, code):
    """The Stage circuit of one code, plus the measured parts Stage has no field for."""
    s = stage_of(parts, code)
    ckt = stage.circuit(s)

    # extracted wiring and junctions, each on its own net
    for n1, n2, farads in parts.wiring:
        a = "0" if GROUND_NETS.match(n1) else core_node(n1)
        b = "0" if GROUND_NETS.match(n2) else core_node(n2)
        if a != b:
            ckt.add_c(a, b, farads)
    for net, farads in parts.junction.items():
        ckt.add_c(core_node(net), "0", farads)
    for node in [node for node in ckt.nodes if node.startswith("core_")]:
        ckt.add_r(node, "0", 1e15, noisy=False)

    # inner nodes of the bank switches and of the RFB branch
    for k in range(3):
        closed = k < 3 - code
        switch = parts.passive["sw_on" if closed else "sw_off"]
        inner = shunt_c(switch)
        ckt.add_c(f"bank{k}a", "0", inner)
        ckt.add_c(f"bank{k}b", "0", inner)
        ckt.add_c(f"bank{k}a", "0", shunt_c(parts.passive["rbank"]))
        ckt.add_c(f"bank{k}b", "0", shunt_c(parts.passive["rbank"]))
    ckt.add_c("fb", "0", shunt_c(parts.passive["rfb"]))

    # next stage and detector input at OUT
    for name in ("mixer", "detector"):
        ohms, passive = load_admittance(parts.passive[name])
        ckt.add_r("out", "0", ohms, noisy=passive, name=name)
    return ckt


def compression(parts, code, ckt=None):
    """Input 1 dB compression in dBm of available source power, from gm3 and from OUT's headroom."""
    ckt = ckt or circuit(parts, code)
    to_gate = abs(ckt.voltage_gain(F_CENTER, "a", "g")[0]) / 2
    to_out = abs(ckt.voltage_gain(F_CENTER, "a", "out")[0]) / 2

    gate_1db = rfnet.cubic_1db(parts.m1["a1"], parts.m1["a3"])
    source_cubic = gate_1db / to_gate

    # OUT moves up by the current the load fingers lose and must keep the cascode saturated below
    op, p = parts.op, parts.params
    share = fingers(p, code)["lon"] / fingers(p, 3)["lon"]
    v_out = op["v_vdd"] - (op["v_vdd"] - op["v_out"]) * share
    headroom = min(op["v_vdd"] - v_out, v_out - op["v_x"] - parts.cascode["lon"]["vdss"])
    if headroom <= 0:
        raise ModelError(f"code {code}: no headroom at OUT ({headroom:.3f} V)")
    source_clip = rfnet.limiter_1db() * headroom / to_out

    source = min(source_cubic, source_clip)
    return dict(p1db_dbm=rfnet.available_dbm(source), cubic_dbm=rfnet.available_dbm(source_cubic),
                clip_dbm=rfnet.available_dbm(source_clip), headroom_v=headroom, gate_1db_v=gate_1db)


def band_figures(parts, code):
    ckt = circuit(parts, code)
    gain = rfnet.db20(ckt.voltage_gain(BAND, "a", "out"))
    z = ckt.impedance(BAND, "a")
    s11 = rfnet.db20((z - RS) / (z + RS))
    nf = ckt.noise_figure(BAND, "a", "out")
    return dict(gain_db=gain, s11_db=s11, nf_db=nf, **compression(parts, code, ckt))


# ---------------------------------------------------------------- transistors

def transistor_rf(env, run_dir):
    """The rf deck as it stands, with the band of each code written out."""
    circuit_text, control = rf_parts()
    lines, code_index = [], 0
    for line in control.splitlines()[1:]:
        lines.append(line)
        if re.match(r"\s*ac\s", line):
            if code_index >= len(CODES):
                raise ModelError(f"{RF_DECK} runs more AC sweeps than there are codes")
            lines += [f"let gr_{code_index} = real(v(out))", f"let gi_{code_index} = imag(v(out))",
                      f"let ar_{code_index} = real(v(a))", f"let ai_{code_index} = imag(v(a))",
                      f"wrdata rf_code{CODES[code_index]}.txt gr_{code_index} gi_{code_index} "
                      f"ar_{code_index} ai_{code_index}"]
            code_index += 1
    if code_index != len(CODES):
        raise ModelError(f"{RF_DECK} runs {code_index} AC sweeps, expected {len(CODES)}")
    log = run_deck(deck("TWIGA rf, transistors", env.header, circuit_text, "\n".join(lines), env.netlist),
                   run_dir, "rf")
    figures = echoed(log, ["gain_top_db", "s11_top_db", "s11_low_db"], "rf deck")
    band = {}
    for k, code in enumerate(CODES):
        freqs, table = read_table(Path(run_dir) / f"rf_code{code}.txt",
                                  [f"gr_{k}", f"gi_{k}", f"ar_{k}", f"ai_{k}"])
        out = table[f"gr_{k}"] + 1j * table[f"gi_{k}"]
        a = table[f"ar_{k}"] + 1j * table[f"ai_{k}"]
        band[code] = dict(freq=freqs, gain_db=rfnet.db20(2 * out), s11_db=rfnet.db20(2 * a - 1))
    return figures, band


# ---------------------------------------------------------------- bench

@dataclass
class Env:
    header: Path
    netlist: Path
    out: Path
    corner: str
    temp_c: float


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"not run by signoff: {', '.join(missing)} unset")
    env = Env(header=Path(os.environ["SIGNOFF_HEADER"]), netlist=Path(os.environ["SIGNOFF_NETLIST"]),
              out=Path(os.environ["SIGNOFF_DIR"]), corner=os.environ["SIGNOFF_CORNER"],
              temp_c=float(os.environ["SIGNOFF_TEMP"]))
    for path in (env.header, env.netlist):
        if not path.is_file():
            raise ModelError(f"{path} not found")
    return env


def measure(env, params):
    work = env.out / "blocks"
    op = operating_point(env, work)
    wiring, terminals, layout = read_core(env.netlist.read_text(), params)
    m1 = lone_m1(env, params, op, layout, work)
    cascode = lone_cascode(env, params, op, layout, work)
    voltages = {"x": op["v_x"], "out": op["v_out"], "g": op["v_g"]}
    junction = junctions(env, terminals, voltages, layout, work)
    passive = passives(env, params, op, layout, work)
    return Parts(op=op, m1=m1, cascode=cascode, junction=junction, wiring=wiring, passive=passive,
                 params=params, temp_k=env.temp_c + 273.15)


def write_band(path, model, transistors, command):
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by {command}\n")
        writer = csv.writer(handle)
        writer.writerow(["source", "code", "freq_ghz", "gain_db", "s11_db", "nf_db"])
        for code in CODES:
            f = model[code]
            for k, freq in enumerate(BAND):
                writer.writerow(["model", code, f"{freq / 1e9:.3f}", f"{f['gain_db'][k]:.3f}",
                                 f"{f['s11_db'][k]:.3f}", f"{f['nf_db'][k]:.3f}"])
        for code in CODES:
            t = transistors[code]
            for k, freq in enumerate(t["freq"]):
                writer.writerow(["transistors", code, f"{freq / 1e9:.3f}", f"{t['gain_db'][k]:.3f}",
                                 f"{t['s11_db'][k]:.3f}", ""])


def write_figures(path, model, command):
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by {command}\n")
        writer = csv.writer(handle)
        writer.writerow(["code", "gain_db", "nf_db", "s11_db", "p1db_dbm"])
        for code in CODES:
            f = model[code]
            writer.writerow([code, f"{f['gain_db'][CENTER]:.3f}", f"{f['nf_db'][CENTER]:.3f}",
                             f"{f['s11_db'][CENTER]:.3f}", f"{f['p1db_dbm']:.2f}"])


def bench():
    env = environment()
    params = read_params()
    parts = measure(env, params)
    model = {code: band_figures(parts, code) for code in CODES}
    rf, band = transistor_rf(env, env.out / "blocks")

    command = f"{GENERATOR} at {env.corner} (model bench)"
    write_band(env.out / "band.csv", model, band, command)
    write_figures(env.out / "figures.csv", model, command)

    op, m1, on = parts.op, parts.m1, parts.cascode["lon"]
    n1 = int(params["m1_ng"])
    print(f"operating point: V(G) {op['v_g']:.4f} V, V(X) {op['v_x']:.4f} V, V(OUT) {op['v_out']:.4f} V, "
          f"VCAS {op['v_cas']:.4f} V, IDD {op['idd'] * 1e3:.3f} mA")
    print(f"M1: {n1} fingers, id {m1['ids'] * n1 * 1e3:.3f} mA, gm {m1['gm'] * n1 * 1e3:.2f} mS, "
          f"gm3/6 {m1['a3'] * n1 * 1e3:.2f} mA/V^3, cascode on-finger id {on['ids'] * 1e6:.1f} uA "
          f"(x {fingers(params, 3)['lon']} = {on['ids'] * fingers(params, 3)['lon'] * 1e3:.3f} mA)")
    print("junctions per net (fF): " + ", ".join(f"{net} {c * 1e15:.1f}" for net, c in sorted(parts.junction.items())))
    wire = {}
    for n1_, n2_, c in parts.wiring:
        for net in (n1_, n2_):
            if net in ("g", "x", "out"):
                wire[net] = wire.get(net, 0.0) + c
    print("wiring per net (fF): " + ", ".join(f"{net} {c * 1e15:.1f}" for net, c in sorted(wire.items())))
    for code in CODES:
        f = model[code]
        print(f"code {code}: model gain {f['gain_db'][CENTER]:.3f} dB, NF {f['nf_db'][CENTER]:.3f} dB, "
              f"S11 {f['s11_db'][CENTER]:.2f} dB, P1dB {f['p1db_dbm']:.2f} dBm "
              f"(gm3 {f['cubic_dbm']:.2f}, headroom {f['clip_dbm']:.2f} dBm at {f['headroom_v']:.3f} V); "
              f"transistors {band[code]['gain_db'][len(band[code]['freq']) // 2]:.3f} dB")
    for code in CODES:
        f = model[code]
        print(f"model_gain_code{code}_db = {f['gain_db'][CENTER]:.4f}")
        print(f"model_nf_code{code}_db = {f['nf_db'][CENTER]:.4f}")
        print(f"model_p1db_code{code}_dbm = {f['p1db_dbm']:.3f}")
    print(f"transistor_gain_top_db = {rf['gain_top_db']:.4f}")
    print(f"gain_err_db = {abs(model[3]['gain_db'][CENTER] - rf['gain_top_db']):.4f}")
    print(f"p1db_low_dbm = {model[0]['p1db_dbm']:.3f}")


# ---------------------------------------------------------------- make model

def summary(out_dir, runs_dir, corners):
    """Per setting gain and NF over the band and P1dB, from each corner's CSV files."""
    runs_dir.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        run = out_dir / "spec" / "model" / corner
        for name in ("band", "figures"):
            source = run / f"{name}.csv"
            if not source.is_file():
                raise ModelError(f"{source} not found")
            shutil.copy(source, runs_dir / f"{corner}_{name}.csv")
        rows = list(csv.DictReader(line for line in (run / "band.csv").read_text().splitlines()
                                   if not line.startswith("#")))
        figures = {row["code"]: row for row in csv.DictReader(
            line for line in (run / "figures.csv").read_text().splitlines() if not line.startswith("#"))}
        print(f"{corner}: model, 6.5 to 7.5 GHz")
        print("  code  gain dB (min..max)  NF dB (min..max)  gain dB at 7 GHz  NF dB  P1dB dBm  transistors dB")
        for code in map(str, CODES):
            model = [row for row in rows if row["source"] == "model" and row["code"] == code]
            gain = [float(row["gain_db"]) for row in model]
            nf = [float(row["nf_db"]) for row in model]
            transistors = [row for row in rows if row["source"] == "transistors" and row["code"] == code]
            center = min(transistors, key=lambda row: abs(float(row["freq_ghz"]) - 7.0))
            f = figures[code]
            print(f"  {code:>4}  {min(gain):6.2f} .. {max(gain):6.2f}    {min(nf):5.2f} .. {max(nf):5.2f}"
                  f"     {float(f['gain_db']):8.2f}       {float(f['nf_db']):5.2f}  {float(f['p1db_dbm']):8.2f}"
                  f"  {float(center['gain_db']):8.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--summary", type=Path, help="signoff output folder of a model run")
    parser.add_argument("--runs", type=Path, default=REPO / "runs" / "model")
    parser.add_argument("--corners", default="tt,ss_hot,ss_cold,ff_cold")
    args = parser.parse_args(argv)
    try:
        if args.summary:
            summary(args.summary, args.runs, args.corners.split(","))
        else:
            bench()
    except (ModelError, OSError, ValueError, KeyError, np.linalg.LinAlgError) as exc:
        print(f"twiga.model: error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
