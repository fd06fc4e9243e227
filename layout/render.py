"""Picture of the drawn unit array beside its tap map."""
import argparse
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

import unit_array  # noqa: E402

SHOWN = [(unit_array.DIFF, "#3a9a3a", 0.6), (unit_array.POLY, "#c03030", 0.45),
         (unit_array.MET1, "#3050d0", 0.35), (unit_array.MET2, "#d040d0", 0.5)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default=str(unit_array.ROOT / "build" / "gds" / "unit_array.gds"))
    parser.add_argument("--out", default=str(unit_array.ROOT / "doc" / "unit_array.png"))
    args = parser.parse_args()
    cell = gdstk.read_gds(args.gds).top_level()[0]
    placement = unit_array.read_placement()

    figure, (drawn, chart) = plt.subplots(1, 2, figsize=(11, 5.2), gridspec_kw={"width_ratios": [1, 1.25]})

    # DRAWN LAYERS
    for layer, colour, alpha in SHOWN:
        shapes = [polygon.points for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1])]
        drawn.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
    (x0, y0), (x1, y1) = cell.bounding_box()
    drawn.set_xlim(x0, x1)
    drawn.set_ylim(y0, y1)
    drawn.set_aspect("equal")
    drawn.set_xlabel("um")
    drawn.set_title(f"unit_array, {x1 - x0:.1f} x {y1 - y0:.1f} um (diff, poly, met1, met2)", fontsize=9)

    # TAP MAP
    colours = plt.get_cmap("tab20")
    for (c, r), tap in placement.items():
        chart.add_patch(plt.Rectangle((c - 0.5, r - 0.5), 1, 1, color=colours(tap % 16 / 16), alpha=0.55 if tap < 16 else 0.9))
        chart.text(c, r, str(tap), ha="center", va="center", fontsize=4.2)
    for c in range(-unit_array.COLUMNS, unit_array.COLUMNS + 1):
        chart.add_patch(plt.Rectangle((c - 0.5, -0.5), 1, 1, color="#bbbbbb"))
    chart.text(0, 0, "reference stack, 49 units", ha="center", va="center", fontsize=6)
    for c in range(-unit_array.COLUMNS - 1, unit_array.COLUMNS + 2):
        for r in (-unit_array.ROWS - 1, unit_array.ROWS + 1):
            chart.add_patch(plt.Rectangle((c - 0.5, r - 0.5), 1, 1, color="#eeeeee"))
    for r in range(-unit_array.ROWS, unit_array.ROWS + 1):
        for c in (-unit_array.COLUMNS - 1, unit_array.COLUMNS + 1):
            chart.add_patch(plt.Rectangle((c - 0.5, r - 0.5), 1, 1, color="#eeeeee"))
    chart.set_xlim(-unit_array.COLUMNS - 1.5, unit_array.COLUMNS + 1.5)
    chart.set_ylim(-unit_array.ROWS - 1.5, unit_array.ROWS + 1.5)
    chart.set_aspect(unit_array.PITCH_Y / unit_array.PITCH_X / 2.2)
    chart.set_xlabel("column")
    chart.set_ylabel("row")
    chart.set_title("tap of each unit (dummies pale); every tap's centroid is (0, 0) but taps 0 and 31", fontsize=9)

    figure.tight_layout()
    figure.savefig(args.out, dpi=110)


if __name__ == "__main__":
    main()
