"""Draws twiga_core on SG13G2 and writes build/gds/twiga_core.gds.

The MOS rows, taps and wiring are drawn here with the rectangles of the kit's nmos and ptap1 PCells.
The MIM capacitors and poly resistors are written by the kit's own PCells (layout/devices.py) and placed.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import gdstk

REPO = Path(__file__).resolve().parent.parent
PARAMS = REPO / "spice" / "twiga_params.spice"
OUTPUT = REPO / "build" / "gds" / "twiga_core.gds"

# layer numbers from sg13g2.lyp
ACTIV, GATPOLY, CONT, PSD, SUBSTRATE, HEATTRANS = (1, 0), (5, 0), (6, 0), (14, 0), (40, 0), (51, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25), 6: (126, 25)}

# rule values from sg13g2_tech.json
CONT_SIZE, CONT_SPACE, CONT_IN_ACTIV = 0.16, 0.18, 0.07
GATE_TO_CONT = 0.11
POLY_ENDCAP = 0.18
LENGTH = 0.13
PITCH = CONT_SIZE + 2 * GATE_TO_CONT + LENGTH
STRIP = 0.21            # Metal1 over a contact column, wide enough for Via1 with its 0.01 enclosure
VIA_SIZE, VIA_PITCH = 0.19, 0.41
PAD = 0.40              # Metal2 to Metal5 pad, above the 0.144 um^2 minimum area
TOPVIA, M5_PAD, TM1_PAD = 0.42, 0.62, 1.64
CAP_GAP = 1.8           # MIM to MIM, so that top plates of other nets keep TopMetal1's 1.64 um


def snap(value):
    return round(value / 0.005) * 0.005


def read_params(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        found = re.match(r"\.param\s+(\w+)=([-+0-9.eE]+)\s*(\$.*)?$", line.strip())
        if found:
            values[found.group(1)] = float(found.group(2))
    return values


class Core:
    def __init__(self, params, devices):
        self.p = params
        self.cell = gdstk.Cell("twiga_core")
        self.devices = devices

    # ------------------------------------------------------------ primitives

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, text, level, x, y):
        layer = TEXT[level]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))

    def stack(self, x, y, low, high):
        """Vias from metal low to metal high at one spot, with pads on every level between."""
        for level in range(low, high + 1):
            if level == 6:
                self.square(METAL[6], x, y, TM1_PAD)
            elif level == 5 and high == 6:
                self.square(METAL[5], x, y, M5_PAD)
            elif low < level < high or level in (low, high) and level > 1:
                self.square(METAL[level], x, y, PAD)
        for level in range(low, high):
            self.square(VIA[level], x, y, TOPVIA if level == 5 else VIA_SIZE)

    def place(self, name, x, y):
        self.cell.add(gdstk.Reference(self.devices[name], (snap(x), snap(y))))

    def ptap(self, x0, y0, x1, y1):
        """Substrate tie as ptap1 draws it: P+ activ, contacts on a 0.34 um pitch, Metal1."""
        self.box(ACTIV, x0, y0, x1, y1)
        self.box(PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
        self.box(SUBSTRATE, x0, y0, x1, y1)
        columns = int((x1 - x0 - 0.16 + CONT_SPACE) / (CONT_SIZE + CONT_SPACE))
        rows = int((y1 - y0 - 0.16 + CONT_SPACE) / (CONT_SIZE + CONT_SPACE))
        sx = snap(x0 + (x1 - x0 - columns * 0.34 + 0.18) / 2)
        sy = snap(y0 + (y1 - y0 - rows * 0.34 + 0.18) / 2)
        for i in range(columns):
            for j in range(rows):
                self.box(CONT, sx + i * 0.34, sy + j * 0.34, sx + i * 0.34 + 0.16, sy + j * 0.34 + 0.16)
        self.box(METAL[1], sx - 0.03, y0 + 0.03, sx + columns * 0.34 - 0.15, y1 - 0.03)

    def mos_row(self, x0, y0, width, gates):
        """NMOS fingers in one diffusion as the nmos PCell draws them; returns the S/D and gate centres."""
        count = len(gates)
        columns = [x0 + CONT_IN_ACTIV + CONT_SIZE / 2 + i * PITCH for i in range(count + 1)]
        self.box(ACTIV, x0, y0, columns[-1] + CONT_SIZE / 2 + CONT_IN_ACTIV, y0 + width)
        contacts = int((width - 2 * CONT_IN_ACTIV + CONT_SPACE) / (CONT_SIZE + CONT_SPACE) + 1e-3)
        first = snap(y0 + (width - contacts * CONT_SIZE - (contacts - 1) * CONT_SPACE) / 2)
        for x in columns:
            for j in range(contacts):
                y = first + j * (CONT_SIZE + CONT_SPACE)
                self.box(CONT, x - 0.08, y, x + 0.08, y + CONT_SIZE)
            self.box(METAL[1], x - STRIP / 2, y0, x + STRIP / 2, y0 + width)
        centres = [x + 0.255 for x in columns[:-1]]
        for x in centres:
            self.box(GATPOLY, x - 0.065, y0 - POLY_ENDCAP, x + 0.065, y0 + width + POLY_ENDCAP)
            self.box(HEATTRANS, x - 0.065, y0 - POLY_ENDCAP, x + 0.065, y0 + width + POLY_ENDCAP)
        return columns, centres

    def gate_head(self, x, edge, up=True):
        """Poly head and contact beyond the diffusion edge; returns the y span of its Metal1 pad."""
        s = 1 if up else -1
        self.box(GATPOLY, x - 0.065, edge, x + 0.065, edge + s * 0.48)
        self.box(GATPOLY, x - 0.15, edge + s * 0.18, x + 0.15, edge + s * 0.48)
        self.box(CONT, x - 0.08, edge + s * 0.25, x + 0.08, edge + s * 0.41)
        return sorted((edge + s * 0.20, edge + s * 0.46))

    def via_column(self, x, y0, y1):
        """Via1 down a Metal1 strip, between y0 and y1."""
        count = max(1, int((y1 - y0 - VIA_SIZE) / VIA_PITCH) + 1)
        start = (y0 + y1) / 2 - (count - 1) * VIA_PITCH / 2
        for j in range(count):
            self.square(VIA[1], x, start + j * VIA_PITCH, VIA_SIZE)


def spread(counts):
    """Names in an order that spreads each one evenly along the row."""
    slots = [((i + 0.5) / n, name) for name, n in counts.items() for i in range(n)]
    return [name for _, name in sorted(slots, key=lambda s: (s[0], list(counts).index(s[1])))]


def device_list(p):
    um = lambda v: f"{v * 1e6:.3f}u"
    lines = [f"cap_cf cmim w={um(p['cf_w'])} l={um(p['cf_w'])}",
             f"cap_cdc cmim w={um(p['cdc_w'])} l={um(p['cdc_w'])}",
             f"res_rfb rppd w={um(p['rfb_w'])} l={um(p['rfb_l'])} b=0",
             f"res_bank rhigh w=0.5u l={um(p['rbank_l'])} b=0"]
    lines += [f"cap_bank{k} cmim w={um(p[f'bank{k}_w'])} l={um(p[f'bank{k}_w'])}" for k in range(3)]
    return "\n".join(lines)


def kit_devices(p, gds):
    klayout = shutil.which("klayout")
    if klayout is None:
        raise SystemExit("twiga_core: klayout is not on PATH")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")

    # The PCell library writes a helper file into the temporary folder, and two builds that share
    # one folder race on it, so each run gets a folder of its own.
    with tempfile.TemporaryDirectory(prefix="twiga_pcell_") as scratch:
        env = dict(os.environ, KLAYOUT_PATH=f"{pdk_root}/ihp-sg13g2/libs.tech/klayout",
                   TWIGA_DEVICES=device_list(p), TWIGA_DEVICE_GDS=str(gds), TMPDIR=scratch)
        result = subprocess.run([klayout, "-zz", "-r", str(REPO / "layout" / "devices.py")], env=env,
                                capture_output=True, text=True)
    if result.returncode != 0 or not gds.is_file():
        raise SystemExit(f"twiga_core: the kit PCells failed\n{result.stdout}{result.stderr}")
    return {cell.name: cell for cell in gdstk.read_gds(str(gds), unit=1e-6).cells}


def draw(p, devices):
    core = Core(p, devices)
    box, stack, label = core.box, core.stack, core.label
    m1, m2, m5 = METAL[1], METAL[2], METAL[5]

    # cascode row: load and dump fingers interleaved, a shorted dummy at each end
    wf = p["cas_wf"] * 1e6
    load = spread({"VCAS": int(p["cason_ng"]), "GL0": int(p["cas0_ng"]), "GL1": int(p["cas1_ng"]),
                   "GL2": int(p["cas2_ng"])})
    dump = spread({"GD0": int(p["cas0_ng"]), "GD1": int(p["cas1_ng"]), "GD2": int(p["cas2_ng"])})
    if len(load) % 2 or len(dump) % 2:
        raise SystemExit(f"twiga_core: {len(load)} load and {len(dump)} dump fingers; "
                         "each drain strip serves two fingers, so both counts must be even")
    drains = spread({"OUT": len(load) // 2, "VDD": len(dump) // 2})
    gates, sd = ["VSS"], ["X", "X"]
    for drain in drains:
        side = load if drain == "OUT" else dump
        gates += [side.pop(0), side.pop(0)]
        sd += [drain, "X"]
    gates.append("VSS")
    sd.append("X")
    columns, centres = core.mos_row(0, 0, wf, gates)
    row_end = columns[-1] + 0.15

    # source strips down to the X bus, drains onto the OUT and VDD tracks
    track = {"OUT": (0.05, 0.29), "VDD": (wf - 0.29, wf - 0.05)}
    for x, net in zip(columns, sd):
        if net == "X":
            box(m1, x - STRIP / 2, -0.9, x + STRIP / 2, 0)
        else:
            core.square(VIA[1], x, sum(track[net]) / 2, VIA_SIZE)
    box(m1, columns[0] - STRIP / 2, -0.9, columns[-1] + STRIP / 2, -0.5)
    for net, (y0, y1) in track.items():
        box(m2, columns[1] - 0.3, y0, columns[-2] + 0.3, y1)
    label("VDD", 2, columns[1] - 0.2, sum(track["VDD"]) / 2)
    label("OUT", 2, columns[1] - 0.2, sum(track["OUT"]) / 2)

    # gate buses above the row, one Metal1 riser a finger
    buses = ["VCAS", "GL0", "GL1", "GL2", "GD0", "GD1", "GD2"]
    bus_y = {name: wf + 1.0 + k * 0.6 for k, name in enumerate(buses)}
    for name, y in bus_y.items():
        box(m2, -0.6, y - 0.15, centres[-2] + 0.2, y + 0.15)
        label(name, 2, -0.4, y)
    for x, net in zip(centres, gates):
        low, _ = core.gate_head(x, wf)
        if net == "VSS":
            continue
        box(m1, x - STRIP / 2, low, x + STRIP / 2, bus_y[net] + 0.145)
        core.square(VIA[1], x, bus_y[net], VIA_SIZE)

    # dummy gates to VSS on the tie strip below
    tie_y = (-2.0, -1.4)
    for x, out in ((centres[0], -0.8), (centres[-1], row_end + 0.8)):
        low, high = wf + 0.20, wf + 0.46
        box(m1, min(x - 0.105, out - 0.15), low, max(x + 0.105, out + 0.15), high)
        box(m1, out - 0.15, tie_y[0] + 0.1, out + 0.15, high)
    core.ptap(-1.2, tie_y[0], row_end + 1.2, tie_y[1])
    label("VSS", 1, -0.95, -1.7)

    # input device M1: one row, gate contacted at both ends, the two bars joined on Metal5
    m1_ng, m1_w = int(p["m1_ng"]), p["m1_wf"] * 1e6
    m1_width = 2 * 0.15 + m1_ng * PITCH
    x1 = snap(columns[len(columns) // 2] - m1_width / 2)
    top = -3.0
    bottom = top - m1_w
    m1_cols, m1_gates = core.mos_row(x1, bottom, m1_w, ["G"] * m1_ng)
    for x in m1_gates:
        core.gate_head(x, top, up=True)
        core.gate_head(x, bottom, up=False)
    left, right = x1 - 0.6, m1_cols[-1] + 0.6 + 0.15
    box(m1, left, top + 0.20, right, top + 0.50)
    box(m1, left, bottom - 0.50, right, bottom - 0.20)
    x_track, vss_track = (top - 1.75, top - 0.3), (bottom + 0.3, bottom + 1.75)
    for i, x in enumerate(m1_cols):
        y0, y1 = vss_track if i % 2 == 0 else x_track
        core.via_column(x, y0, y1)
    box(m2, m1_cols[0] - 0.15, x_track[0], m1_cols[-1] + 0.15, x_track[1])
    box(m2, m1_cols[0] - 0.15, vss_track[0], m1_cols[-1] + 0.15, vss_track[1])
    mid = (m1_cols[0] + m1_cols[-1]) / 2

    # X up to the cascode sources, VSS down to the tie under M1
    box(m2, mid - 1.0, x_track[0], mid + 1.0, -0.5)
    for x in (mid - 0.6, mid, mid + 0.6):
        core.square(VIA[1], x, -0.7, VIA_SIZE)
    tie2 = (bottom - 1.6, bottom - 1.0)
    core.ptap(x1 - 1.2, tie2[0], m1_cols[-1] + 1.35, tie2[1])
    for x in (m1_cols[0] + 0.4, m1_cols[-1] - 0.4):
        box(m2, x - 0.5, tie2[0] + 0.05, x + 0.5, vss_track[1])
        core.square(VIA[1], x, sum(tie2) / 2, VIA_SIZE)
    for x in (x1 - 1.2, m1_cols[-1] + 1.05):
        box(m1, x, tie2[0] + 0.1, x + 0.3, tie_y[1] - 0.1)

    # capacitor row: OUT top plates left of CF, G top plates right of it
    sizes = {f"BA{k}": p[f"bank{k}_w"] * 1e6 for k in range(3)}
    sizes.update({f"BB{k}": p[f"bank{k}_w"] * 1e6 for k in range(3)})
    sizes["CF"] = p["cf_w"] * 1e6
    order = ["BA2", "BA1", "BA0", "CF", "BB0", "BB1", "BB2"]
    cap_top = tie2[0] - 1.0
    widths = [sizes[name] for name in order]
    start = mid - (sum(widths[:3]) + 3 * CAP_GAP + widths[3] / 2)
    cap_x = {}
    for name, w in zip(order, widths):
        cap_x[name] = start
        cell = "cap_cf" if name == "CF" else f"cap_bank{name[2]}"
        core.place(cell, start, cap_top - w)
        start += w + CAP_GAP
    edge = lambda name: (cap_x[name], cap_x[name] + sizes[name])

    # OUT: three stacks on the OUT track, TopMetal1 down over the OUT plates
    # the last stack's TopMetal1 pad must keep 0.6 um from BA0's MIM (MIM.e)
    out_step = min(1.5, snap((sizes["BA1"] + CAP_GAP - 0.6 - 0.9 - TM1_PAD / 2) / 2))
    out_x = [edge("BA1")[0] + 0.9 + k * out_step for k in range(3)]
    for x in out_x:
        stack(x, sum(track["OUT"]) / 2, 2, 6)
    box(METAL[6], out_x[0] - TM1_PAD / 2, cap_top - 1.7, out_x[-1] + TM1_PAD / 2, sum(track["OUT"]) / 2 + TM1_PAD / 2)
    box(METAL[6], edge("BA2")[0] + 0.005, cap_top - 1.7, edge("CF")[1] - 0.005, cap_top - 0.005)

    # G: Metal5 from both gate bars down to CF, then along the row to the bank and CDC top plates.
    # A Metal1 ring round M1 costs 2 fF of the G budget, so the bars meet on Metal5.
    g_y = bottom - 0.35
    for x in (mid - 0.8, mid + 0.8, mid + 2.0):
        stack(x, g_y, 1, 5)
    stack(mid + 2.0, top + 0.35, 1, 5)
    box(m5, mid + 1.7, g_y, mid + 2.3, top + 0.35)
    box(m5, mid, g_y - 0.2, mid + 2.3, g_y + 0.2)
    box(m5, mid - 1.0, cap_top + 0.6, mid + 1.0, g_y + PAD / 2)
    label("G", 5, mid, cap_top + 0.3)
    g_line = cap_top + 2.0
    box(m5, mid, g_line - M5_PAD / 2, edge("BB2")[1] + CAP_GAP + 2.6, g_line + M5_PAD / 2)

    # bank units: switch and two rhigh returns under each BB plate
    res_len = p["rbank_l"] * 1e6
    line_y = {k: cap_top - 4.5 - 1.0 - k * 0.8 for k in range(3)}
    gate_bar = line_y[2] - 1.2
    sw_w = p["sw_w"] * 1e6 / int(p["sw_ng"])
    sw_top = gate_bar - 0.20
    sw_bottom = sw_top - sw_w
    res_top = sw_bottom - 1.4
    tie3 = (res_top - res_len - 2.2, res_top - res_len - 1.6)
    for k in range(3):
        # NA: bottom plate tab, Metal4 down, Metal3 line across to the switch drain
        a0, a1 = edge(f"BA{k}")
        w = sizes[f"BA{k}"]
        xa = (a0 + a1) / 2
        box(m5, xa - 0.31, cap_top - w - 1.3, xa + 0.31, cap_top - w)
        stack(xa, cap_top - w - 1.0, 4, 5)
        box(METAL[4], xa - 0.2, line_y[k] - 0.2, xa + 0.2, cap_top - w - 0.8)
        stack(xa, line_y[k], 3, 4)

        b0, b1 = edge(f"BB{k}")
        xb = (b0 + b1) / 2
        cols, gs = core.mos_row(xb - 2.0, sw_bottom, sw_w, ["B"] * int(p["sw_ng"]))
        for x in gs:
            core.gate_head(x, sw_top, up=True)
        box(m1, cols[0] - 0.1, gate_bar, cols[-1] + 0.1, gate_bar + 0.30)
        label(f"B{k}", 1, cols[0], gate_bar + 0.15)
        xna = cols[1]
        box(METAL[3], xa - 0.2, line_y[k] - 0.2, xna + 0.2, line_y[k] + 0.2)
        stack(xna, line_y[k], 2, 3)
        box(m2, xna - 0.2, res_top - 0.3, xna + 0.2, line_y[k] + 0.2)
        core.square(VIA[1], xna, (sw_top + sw_bottom) / 2, VIA_SIZE)

        # NB: outer strips joined below, bottom plate tab and Metal4 down to them; top plate on G
        nb_y = sw_bottom - 0.6
        for x in (cols[0], cols[-1]):
            box(m1, x - STRIP / 2, nb_y, x + STRIP / 2, sw_bottom)
        box(m1, cols[0] - STRIP / 2, nb_y - 0.3, xb + 0.55, nb_y)
        wb = sizes[f"BB{k}"]
        box(m5, xb - 0.31, cap_top - wb - 1.3, xb + 0.31, cap_top - wb)
        stack(xb, cap_top - wb - 1.0, 4, 5)
        box(METAL[4], xb - 0.2, nb_y - 0.35, xb + 0.2, cap_top - wb - 0.8)
        stack(xb, nb_y - 0.15, 1, 4)
        box(METAL[6], xb - TM1_PAD / 2, cap_top - wb / 2, xb + TM1_PAD / 2, g_line)
        stack(xb, g_line, 5, 6)

        # rhigh returns: NA on the left, NB on the right, both to the tie strip
        ra_top = res_top - 0.13
        core.square(VIA[1], xna, ra_top, VIA_SIZE)
        box(m1, xb + 0.07, ra_top - 0.13, xb + 0.53, nb_y)
        for x in (xna - 0.25, xb + 0.05):
            core.place("res_bank", x, res_top - res_len - 0.41)
            box(m1, x + 0.02, tie3[0] + 0.1, x + 0.48, res_top - res_len - 0.41)
    core.ptap(mid - 5.0, tie3[0], edge("BB2")[1] + 1.0, tie3[1])
    box(m2, mid - 4.8, tie3[0] + 0.05, mid - 4.2, tie2[1] - 0.05)
    for y in (sum(tie2) / 2, sum(tie3) / 2):
        core.square(VIA[1], mid - 4.5, y, VIA_SIZE)

    # damping branch: RFB right of the row, OUT at its top, CDC's bottom plate at its foot
    rfb_len = p["rfb_l"] * 1e6
    xr = row_end + 3.0
    yr = 2.01 - 0.43 - rfb_len
    core.place("res_rfb", xr, yr)
    box(m2, columns[-2], track["OUT"][0], xr + 0.45, track["OUT"][1])
    box(m2, xr + 0.05, track["OUT"][0], xr + 0.45, yr + rfb_len + 0.43)
    core.square(VIA[1], xr + 0.25, yr + rfb_len + 0.28, VIA_SIZE)
    cdc = p["cdc_w"] * 1e6
    cdc_x = max(edge("BB2")[1] + CAP_GAP + 0.6, xr + 0.25 - cdc / 2)
    core.place("cap_cdc", cdc_x, cap_top - cdc)
    stack(xr + 0.25, yr - 0.28, 1, 5)
    box(m5, xr + 0.25 - 0.31, cap_top, xr + 0.25 + 0.31, yr - 0.28)
    box(m5, edge("BB2")[1], g_line - M5_PAD / 2, cdc_x + 2.0, g_line + M5_PAD / 2)
    box(METAL[6], cdc_x + 0.5, cap_top - 2.0, cdc_x + 2.14, g_line)
    stack(cdc_x + 1.32, g_line, 5, 6)
    return core.cell


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 layout/twiga_core.py")
    parser.add_argument("--params", type=Path, default=PARAMS)
    parser.add_argument("--output", type=Path, default=OUTPUT)
    args = parser.parse_args(argv)

    p = read_params(args.params)
    needed = ["m1_ng", "m1_wf", "m1_l", "cas_l", "cas_wf", "cason_ng", "cas0_ng", "cas1_ng", "cas2_ng", "cf_w", "bank0_w",
              "bank1_w", "bank2_w", "sw_w", "sw_ng", "rbank_l", "rfb_w", "rfb_l", "cdc_w"]
    missing = [name for name in needed if name not in p]
    if missing:
        print(f"twiga_core: {args.params} has no {', '.join(missing)}", file=sys.stderr)
        return 1
    if abs(p["m1_l"] - LENGTH * 1e-6) > 1e-12 or abs(p["cas_l"] - LENGTH * 1e-6) > 1e-12:
        print(f"twiga_core: the rows are drawn at L = {LENGTH} um only", file=sys.stderr)
        return 1

    args.output.parent.mkdir(parents=True, exist_ok=True)
    devices = kit_devices(p, args.output.with_name("twiga_core_devices.gds"))
    library = gdstk.Library("twiga", unit=1e-6, precision=1e-9)
    top = draw(p, devices)
    library.add(top, *top.dependencies(True))
    library.write_gds(str(args.output))
    print(f"twiga_core: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
