"""Generates doc/ess_pump_layout.png, a picture of the drawn pump core, from its GDS."""
import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

from ess_pump import GAP_Y, UNIT  # noqa: E402

# layer, colour, opacity, drawing order (contacts and vias are left out)
STYLE = [
    ((64, 18), "#8c6bb1", 0.25),   # deep n-well
    ((64, 20), "#9ecae1", 0.45),   # n-well
    ((65, 20), "#41ab5d", 0.9),    # diffusion
    ((65, 44), "#a1d99b", 0.9),    # tap
    ((66, 20), "#e31a1c", 0.9),    # poly
    ((68, 20), "#3182bd", 0.6),    # met1
    ((69, 20), "#fd8d3c", 0.6),    # met2
    ((70, 20), "#bdbdbd", 0.7),    # met3
    ((89, 44), "#636363", 0.5),    # capm
    ((71, 20), "#ffd92f", 0.35),   # met4
    ((72, 20), "#e7298a", 0.45),   # met5
]


def plot(gds, png):
    cell = gdstk.read_gds(str(gds)).top_level()[0]
    by_layer = {}
    for polygon in cell.polygons:
        by_layer.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)

    (x0, y0), (x1, y1) = cell.bounding_box()
    figure, axes = plt.subplots(figsize=(12, 12 * (y1 - y0) / (x1 - x0) + 0.6), dpi=100)
    for layer, colour, alpha in STYLE:
        if layer in by_layer:
            axes.add_collection(PolyCollection(by_layer[layer], facecolors=colour, edgecolors="none",
                                               alpha=alpha))
    # branch of each unit capacitor, from the gap that its top-plate tabs reach: A straps run in
    # the even gaps between rows, counted from below the array, and B straps in the odd ones
    tabs = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (71, 20)]
    for capm in by_layer.get((89, 44), []):
        (cx0, cy0), (cx1, cy1) = capm.min(axis=0), capm.max(axis=0)
        row = round(cy0 / (UNIT + GAP_Y))
        gaps = {row if t1[1] < cy1 else row + 1 for t0, t1 in tabs
                if cx0 <= t0[0] and t1[0] <= cx1 and (t0[1] < cy0) != (t1[1] > cy1) and t0[1] < cy1 and t1[1] > cy0}
        branch = "".join(sorted("AB"[gap % 2] for gap in gaps))
        axes.text((cx0 + cx1) / 2, (cy0 + cy1) / 2, branch, fontsize=9, ha="center", va="center")

    for label in cell.labels:
        axes.text(*label.origin, label.text, fontsize=8, ha="center", va="center",
                  bbox={"facecolor": "white", "edgecolor": "none", "pad": 1})

    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"ess_pump, {x1 - x0:.0f} x {y1 - y0:.0f} um")
    figure.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png)


if __name__ == "__main__":
    plot(Path(sys.argv[1]), Path(sys.argv[2]))
