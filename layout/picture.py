import argparse

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# drawing order and colours, lowest layer first
STYLE = [
    ((65, 20), "#2e8b57", 0.6), ((65, 44), "#8fbc8f", 0.6), ((66, 20), "#d62728", 0.6),
    ((86, 20), "#ff9896", 0.25), ((67, 20), "#9467bd", 0.35), ((68, 20), "#1f77b4", 0.35),
    ((69, 20), "#ff7f0e", 0.35), ((70, 20), "#17becf", 0.35), ((89, 44), "#8c564b", 0.5),
    ((71, 20), "#bcbd22", 0.35),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    args = parser.parse_args()
    cell = gdstk.read_gds(args.gds).top_level()[0]
    shapes = {}
    for polygon in cell.get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)
    figure, axes = plt.subplots(figsize=(7, 6), dpi=110)
    for key, colour, alpha in STYLE:
        if key in shapes:
            axes.add_collection(PolyCollection(shapes[key], facecolors=colour, edgecolors="none", alpha=alpha))
    for label in cell.get_labels():
        axes.annotate(label.text, label.origin, fontsize=7, ha="center", va="center",
                      bbox={"boxstyle": "round,pad=0.15", "fc": "white", "alpha": 0.8, "lw": 0})
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title("lna_core as drawn by layout/lna_core.py (picture by layout/picture.py)", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
