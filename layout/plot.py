"""Picture of the drawn core for the documents: python3 layout/plot.py GDS PNG"""

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# layer, colour, opacity, name
LAYERS = [((1, 0), "#2e8b57", 0.6, "Activ"), ((14, 0), "#f0c000", 0.25, "pSD"),
          ((5, 0), "#d62728", 0.8, "GatPoly"), ((8, 0), "#1f77b4", 0.45, "Metal1"),
          ((10, 0), "#9467bd", 0.45, "Metal2"), ((30, 0), "#8c564b", 0.45, "Metal3"),
          ((50, 0), "#e377c2", 0.45, "Metal4"), ((67, 0), "#7f7f7f", 0.35, "Metal5"),
          ((36, 0), "#ff7f0e", 0.5, "MIM"), ((126, 0), "#17becf", 0.35, "TopMetal1")]


def main(gds, png):
    top = gdstk.read_gds(gds, unit=1e-6).top_level()[0]
    flat = top.copy("flat").flatten()
    figure, axes = plt.subplots(figsize=(8, 6), dpi=120)
    for (layer, datatype), colour, alpha, name in LAYERS:
        shapes = [p.points for p in flat.polygons if (p.layer, p.datatype) == (layer, datatype)]
        axes.add_collection(PolyCollection(shapes, facecolor=colour, edgecolor="none", alpha=alpha, label=name))
    for label in flat.labels:
        if label.texttype == 25:
            axes.annotate(label.text, label.origin, fontsize=6)
    (x0, y0), (x1, y1) = flat.bounding_box()
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("twiga_core")
    axes.legend(loc="lower left", fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    main(*sys.argv[1:3])
