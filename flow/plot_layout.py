#!/usr/bin/env python3
# writes doc/logic_layout.png from the final GDS of flow/logic_flow.py, or from the GDS given,
# with the run named in the optional second argument

import pathlib
import sys

import klayout.db as kdb
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "flow" / "results" / "asap7" / "pll_logic" / "base" / "6_final.gds"
PNG = ROOT / "doc" / "logic_layout.png"

# GDS layer, label, colour
METALS = (
    (19, "M1", "#9e9e9e"),
    (20, "M2", "#1f77b4"),
    (30, "M3", "#d62728"),
    (40, "M4", "#2ca02c"),
    (50, "M5", "#ff7f0e"),
    (60, "M6", "#9467bd"),
    (70, "M7", "#8c564b"),
)


def polygons(layout, top, layer):
    region = kdb.Region(top.begin_shapes_rec(layout.layer(layer, 0))).merged()
    scale = layout.dbu
    return [[(point.x * scale, point.y * scale) for point in polygon.each_point_hull()]
            for polygon in region.each()]


def main():
    gds = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else GDS
    run = sys.argv[2] if len(sys.argv) > 2 else "the flow bench"
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    box = top.dbbox()

    figure, axes = plt.subplots(figsize=(5.6, 6.0), dpi=100)
    for layer, label, colour in METALS:
        shapes = polygons(layout, top, layer)
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none",
                                           alpha=0.25 if layer == 19 else 0.6, label=label,
                                           antialiased=False))
    axes.add_patch(plt.Rectangle((box.left, box.bottom), box.width(), box.height(), fill=False,
                                 edgecolor="black", linewidth=1.0))
    axes.set_xlim(box.left - 1, box.right + 1)
    axes.set_ylim(box.bottom - 1, box.top + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"pll_logic routed on ASAP7 by the stock OpenROAD flow\n"
                   f"{box.width():.1f} um x {box.height():.1f} um, metal layers M1 to M7", fontsize=9)
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.1), ncol=7, fontsize=8, frameon=False)
    figure.text(0.01, 0.01, f"drawn by flow/plot_layout.py from the layout of {run}", fontsize=6,
                color="dimgray")
    figure.tight_layout()
    figure.savefig(PNG, dpi=100)
    print(f"wrote {PNG.relative_to(ROOT)} from {gds}")


if __name__ == "__main__":
    main()
