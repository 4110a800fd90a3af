"""Gain, S11 and mu plots of the schematic at tt for the documents."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from twiga import blocksim, rfnet

REPO = Path(__file__).resolve().parent.parent
RUN_DIR = REPO / "build" / "plots"
CODES = (3, 2, 1, 0)
BAND = (6.75e9, 7.25e9)
S11_TOP_LIMIT = -8.0
S11_LOW_LIMIT = -6.0
CAPTION = "schematic, tt, make plots"

HEADER = """\
{title}
{libs}
.temp 27
.include {stdcells}
.include {repo}/spice/twiga.spice
.include {repo}/benches/fixtures/rf_source.spice
.include {repo}/benches/fixtures/lg_coil.spice
.include {repo}/benches/fixtures/pad_esd.spice
.include {repo}/benches/fixtures/mixer_load.spice
.include {repo}/benches/lines.spice

.param vdd=1.2
.param {code_params}

VDD vdd 0 {{vdd}}
VDDM vddm 0 {{vdd}}
Vth thsrc 0 0.6
Rth thsrc th 1k
Xdut rfin out s2 s1 s0 b2 b1 b0 test zero trk az strb th th th clo chi vdd 0 twiga
Xlines s2 s1 s0 b2 b1 b0 test zero trk az strb vdd 0 twiga_lines
Xmix out vddm 0 mixer_load
"""

AC_BENCH = """
* source, coil and pad
Vsrc vs 0 dc 0 ac 1
Xsrc vs a rf_source
Xlg a rfin lg_coil
Xpad rfin 0 pad_esd

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 521 1e9 14e9
wrdata {data} v(vs) v(a) v(out)
.endc
.end
"""

SP_BENCH = """
* port 1 at RFIN with the coil outside, port 2 at OUT through a DC block
V1 rfin 0 dc 0 ac 1 portnum=1 z0=50
Xpad rfin 0 pad_esd
V2 p2 0 dc 0 ac 1 portnum=2 z0=50
Cblock p2 out 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp dec 40 5e7 3e10
wrdata {data} S_1_1 S_1_2 S_2_1 S_2_2
.endc
.end
"""


class DataError(RuntimeError):
    pass


# reductions

def read_wrdata(path, names):
    """Frequency and complex vectors from a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no data file")
    lines = path.read_text().splitlines()
    columns = lines[0].split() if lines else []
    expected = ["frequency"] + [name for name in names for _ in range(2)]
    if [column.lower() for column in columns] != [name.lower() for name in expected]:
        raise DataError(f"{path}: columns {columns}, expected {expected}")
    rows = [line for line in lines[1:] if line.strip()]
    if not rows:
        raise DataError(f"{path}: no rows")
    try:
        table = np.loadtxt(rows, ndmin=2)
    except ValueError as error:
        raise DataError(f"{path}: garbled table ({error})") from None
    if table.shape[1] != len(expected):
        raise DataError(f"{path}: garbled table ({table.shape[1]} columns, expected {len(expected)})")
    if not np.isfinite(table).all():
        raise DataError(f"{path}: values that are not finite")
    vectors = {name: table[:, 1 + 2 * i] + 1j * table[:, 2 + 2 * i] for i, name in enumerate(names)}
    return table[:, 0], vectors


def available_gain_db(out, source):
    return rfnet.db20(2 * out / source)


def s11_db(node, source):
    # the source resistance is 50 ohm, so 2 V(a)/V(vs) - 1 is S11 at the source
    return rfnet.db20(2 * node / source - 1)


def two_port(s11, s12, s21, s22):
    return np.stack([np.stack([s11, s12], axis=-1), np.stack([s21, s22], axis=-1)], axis=-2)


# simulation

def code_params(code):
    # each step down from code 3 sets the next s and b pair, from bit 0 up
    steered = 3 - code
    return " ".join(f"{line}{i}={int(i < steered)}" for line in "sb" for i in range(3))


def simulate(bench, code):
    pdk_root, pdk, ngspice_dir = blocksim.kit_dir()
    stdcells = pdk_root / pdk / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    name = f"{bench}_code{code}"
    data = f"{name}.txt"
    header = HEADER.format(title=f"TWIGA plots: {bench} at code {code}, tt",
                           libs="\n".join(blocksim.corner_lines(ngspice_dir)),
                           stdcells=stdcells, repo=REPO, code_params=code_params(code))
    body = (AC_BENCH if bench == "ac" else SP_BENCH).format(data=data)

    # blocksim.run rewrites .spiceinit in its folder, so every run gets a folder of its own
    # to keep two parallel runs from reading a half-copied file
    run_dir = RUN_DIR / name
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / data).unlink(missing_ok=True)
    blocksim.run(header + body, run_dir, name)

    if bench == "ac":
        freq, v = read_wrdata(run_dir / data, ["v(vs)", "v(a)", "v(out)"])
        return dict(freq=freq, gain=available_gain_db(v["v(out)"], v["v(vs)"]),
                    s11=s11_db(v["v(a)"], v["v(vs)"]))
    freq, s = read_wrdata(run_dir / data, ["S_1_1", "S_1_2", "S_2_1", "S_2_2"])
    return dict(freq=freq, mu=rfnet.mu(two_port(s["S_1_1"], s["S_1_2"], s["S_2_1"], s["S_2_2"])))


def simulate_all():
    jobs = [(bench, code) for code in CODES for bench in ("ac", "sp")]
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda job: simulate(*job), jobs))
    return {job: result for job, result in zip(jobs, results)}


# plots

def draw(results, out_dir):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    def figure(title):
        fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
        ax.set_title(f"{title} ({CAPTION})", fontsize=10)
        ax.grid(True, alpha=0.3)
        return fig, ax

    def save(fig, ax, name, **legend):
        ax.legend(fontsize=8, **legend)
        fig.tight_layout()
        fig.savefig(out_dir / name)
        plt.close(fig)

    # gain
    fig, ax = figure("Gain from the available source voltage")
    ax.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.85", label="band")
    for code in CODES:
        ac = results["ac", code]
        ax.plot(ac["freq"] / 1e9, ac["gain"], label=f"code {code}")
    ax.set_xlim(1, 14)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("gain (dB)")
    save(fig, ax, "gain.png")

    # S11
    fig, ax = figure("S11")
    for code in CODES:
        ac = results["ac", code]
        shown = (ac["freq"] >= 5e9) & (ac["freq"] <= 9e9)
        ax.plot(ac["freq"][shown] / 1e9, ac["s11"][shown], label=f"code {code}")
    ax.hlines(S11_TOP_LIMIT, *np.divide(BAND, 1e9), colors="C0", linestyles="--", linewidth=2,
              label=f"limit at code 3 ({S11_TOP_LIMIT:g} dB)")
    ax.hlines(S11_LOW_LIMIT, *np.divide(BAND, 1e9), colors="k", linestyles="--", linewidth=2,
              label=f"limit at codes 2 to 0 ({S11_LOW_LIMIT:g} dB)")
    ax.set_xlim(5, 9)
    ax.set_ylim(-20, 0)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("S11 (dB)")
    save(fig, ax, "s11.png", loc="lower center", ncol=3)

    # mu
    fig, ax = figure("Stability factor mu")
    for code in CODES:
        sp = results["sp", code]
        ax.semilogx(sp["freq"] / 1e9, sp["mu"], label=f"code {code}")
    ax.axhline(1.0, color="k", linewidth=1, label="mu = 1")
    ax.set_xlim(0.05, 30)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("mu")
    save(fig, ax, "mu.png")


def at(freq, values, target):
    return float(np.interp(target, freq, values))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=REPO / "doc", help="folder for the PNG files")
    args = parser.parse_args(argv)

    try:
        results = simulate_all()
    except (blocksim.SimulationError, DataError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    args.out.mkdir(parents=True, exist_ok=True)
    draw(results, args.out)

    print("code  gain at 7 GHz (dB)  S11 at 7 GHz (dB)  mu at 7 GHz  least mu")
    for code in CODES:
        ac, sp = results["ac", code], results["sp", code]
        print(f"{code:4d}  {at(ac['freq'], ac['gain'], 7e9):18.2f}  "
              f"{at(ac['freq'], ac['s11'], 7e9):17.2f}  {at(sp['freq'], sp['mu'], 7e9):11.3f}  "
              f"{sp['mu'].min():8.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
