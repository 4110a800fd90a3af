"""Datasheet plots from the model's and the test mode's records: python3 -m twiga.plots"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import matplotlib.ticker
import numpy as np

from twiga import datasheet
from twiga.datasheet import CODES, CORNERS, DatasheetError, ROOT

BAND = (6.75, 7.25)
SIZE = (6.0, 4.0)
DPI = 100
STROBES = ("code 0", "code 1", "code 2", "code 3", "unit 2", "unit 1", "unit 0")


def limits(rows, name):
    """(min, max) of a row of the configuration, so that the plots draw the locked limits."""
    for row in rows:
        if row.name == name:
            return row.low, row.high
    raise DatasheetError(f"signoff/twiga.toml has no row {name}")


def figure(title):
    fig, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.set_title(title, fontsize=9)
    axes.grid(True, alpha=0.3)
    return fig, axes


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)


def band_plot(band, column, axes):
    """Model lines and transistor points of one column (1 gain, 2 S11) per code."""
    for index, code in enumerate(CODES):
        model = np.array(band["model"][code])
        axes.plot(model[:, 0], model[:, column], color=f"C{index}", label=f"code {code}")
        measured = band["transistors"].get(code)
        if measured:
            points = np.array(measured)
            axes.plot(points[:, 0], points[:, column], "o", color=f"C{index}", markersize=4)
    if any(band["transistors"].values()):
        axes.plot([], [], "o", color="0.3", markersize=4, label="transistors")


def gain_plot(band, rows, source, path):
    fig, axes = figure(f"Gain at tt ({source})")
    axes.axvspan(*BAND, color="0.9")
    band_plot(band, 1, axes)
    typical, _ = limits(rows, "gain_top_typ")
    every, _ = limits(rows, "gain_top")
    axes.plot([7, 7], [every, typical], "k_", markersize=12)
    axes.axhline(typical, color="k", linestyle="--", linewidth=1, label=f"code 3 at tt, at least {typical:g} dB")
    axes.axhline(every, color="0.4", linestyle=":", linewidth=1, label=f"code 3 at every corner, at least {every:g} dB")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("gain (dB)")
    axes.set_ylim(top=axes.get_ylim()[1] + 2)
    axes.legend(fontsize=6, ncol=4, loc="upper center")
    save(fig, path)


def s11_plot(band, rows, source, path):
    fig, axes = figure(f"S11 at tt ({source})")
    axes.axvspan(*BAND, color="0.9")
    band_plot(band, 2, axes)
    _, top = limits(rows, "s11_top")
    _, other = limits(rows, "s11_other")
    axes.hlines(top, *BAND, colors="C0", linestyles="--", linewidth=2, label=f"code 3, at most {top:g} dB")
    axes.hlines(other, *BAND, colors="k", linestyles="--", linewidth=2, label=f"codes 2 to 0, at most {other:g} dB")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("S11 (dB)")
    axes.set_ylim(bottom=axes.get_ylim()[0] - 4)
    axes.legend(fontsize=6, ncol=4, loc="lower center")
    save(fig, path)


def nf_plot(model, rows, source, path):
    fig, axes = figure(f"NF at code 3 ({source})")
    axes.axvspan(*BAND, color="0.9")
    for index, corner in enumerate(CORNERS):
        points = np.array(model[corner]["band"]["model"][3])
        axes.plot(points[:, 0], points[:, 3], color=f"C{index}", label=corner)
    _, every = limits(rows, "nf")
    _, typical = limits(rows, "nf_typ")
    axes.axhline(every, color="k", linestyle="--", linewidth=1, label=f"at most {every:g} dB")
    axes.axhline(typical, color="C0", linestyle=":", linewidth=1, label=f"at tt, at most {typical:g} dB (stretch)")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("NF (dB)")
    axes.set_ylim(top=axes.get_ylim()[1] + 0.6)
    axes.legend(fontsize=6, ncol=3, loc="upper center")
    save(fig, path)


def detector_plot(records, source, path):
    fig, (levels, steps) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    fig.suptitle(f"Detector at each strobe ({source})", fontsize=9)
    strobes = np.arange(1, len(STROBES) + 1)
    for index, corner in enumerate(CORNERS):
        record = records[corner]
        levels.plot(strobes, record["det"], "o-", color=f"C{index}", markersize=3, label=corner)
        judged = record["steering_steps"] + record["bank_steps"]
        steps.plot(strobes, judged, "o", color=f"C{index}", markersize=4, label=f"{corner} step")
        steps.plot(strobes, record["hlo_above"], "--", color=f"C{index}", linewidth=1)
    levels.set_ylabel("DET (V)")
    steps.set_ylabel("judged step, HLO dashed (mV)")
    steps.set_yscale("log")
    steps.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    steps.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    steps.set_yticks([2, 5, 10, 20, 50])
    for axes in (levels, steps):
        axes.set_xticks(strobes, STROBES, rotation=60, fontsize=7)
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=6)
    save(fig, path)


def draw(model, records, rows, out, model_source, testmode_source):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    gain_plot(model["tt"]["band"], rows, model_source, out / "gain.png")
    s11_plot(model["tt"]["band"], rows, model_source, out / "s11.png")
    nf_plot(model, rows, model_source, out / "nf.png")
    detector_plot(records, testmode_source, out / "detector.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", type=Path, default=ROOT / "runs" / "model")
    parser.add_argument("--testmode", type=Path, default=ROOT / "runs" / "testmode" / "extracted")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args(argv)
    try:
        rows, _ = datasheet.rows_of("twiga", ROOT / "signoff" / "twiga.toml")
        model = datasheet.read_model(args.model)
        records = datasheet.read_testmode_records(args.testmode)
    except DatasheetError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    draw(model, records, rows, args.out, f"model, {datasheet.show(args.model)}",
         f"extracted core, {datasheet.show(args.testmode)}")
    print(f"plots: wrote gain.png, s11.png, nf.png and detector.png in {datasheet.show(args.out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
