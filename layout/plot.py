import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# layer, datatype, colour, opacity, name; drawn in this order
LAYERS = [
    ((31, 0), "#c8e6c9", 0.6, "NWell"),
    ((1, 0), "#66bb6a", 0.8, "Activ"),
    ((128, 0), "#8d6e63", 0.9, "poly resistor"),
    ((5, 0), "#e53935", 0.8, "GatPoly"),
    ((8, 0), "#1e88e5", 0.45, "Metal1"),
    ((10, 0), "#8e24aa", 0.45, "Metal2"),
    ((30, 0), "#fb8c00", 0.5, "Metal3"),
    ((67, 0), "#00897b", 0.35, "Metal5"),
    ((36, 0), "#5d4037", 0.35, "MIM"),
    ((126, 0), "#fdd835", 0.35, "TopMetal1"),
]


def main():
    source, output = sys.argv[1], sys.argv[2]
    library = gdstk.read_gds(source)
    top = library.top_level()[0]
    figure, axes = plt.subplots(figsize=(7, 9), dpi=110)
    for (layer, datatype), colour, alpha, name in LAYERS:
        polygons = top.get_polygons(layer=layer, datatype=datatype)
        if polygons:
            axes.add_collection(PolyCollection([p.points for p in polygons], facecolor=colour,
                                               edgecolor="none", alpha=alpha, label=name))
    for label in top.get_labels(depth=0):
        axes.annotate(label.text, label.origin, fontsize=6, ha="center", va="center")
    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("lna_core layout")
    axes.legend(loc="upper right", fontsize=6, framealpha=0.9)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main()
