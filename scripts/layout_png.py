#!/usr/bin/env python3
"""Plot the drawn core (build/gds/slivet_core.gds) as doc/core_layout.png."""

import argparse

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SHOWN = [((64, 20), "nwell", "#d8d8f0"), ((86, 20), "rpm", "#f3e3c3"), ((65, 20), "diff", "#7fbf7f"),
         ((65, 44), "tap", "#5f9f5f"), ((66, 20), "poly", "#d05050"), ((68, 20), "met1", "#3070d0"),
         ((69, 20), "met2", "#c070c0"), ((70, 20), "met3", "#30a0a0"), ((89, 44), "capm", "#404040")]


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--gds", default="build/gds/slivet_core.gds")
    parser.add_argument("--out", default="doc/core_layout.png")
    args = parser.parse_args()
    cell = gdstk.read_gds(args.gds).top_level()[0]
    figure, axes = plt.subplots(figsize=(7, 6), dpi=110)
    for (layer, kind), name, colour in SHOWN:
        polygons = [p for p in cell.get_polygons() if (p.layer, p.datatype) == (layer, kind)]
        for polygon in polygons:
            axes.fill(*polygon.points.T, color=colour, alpha=0.35 if name in ("met3", "capm") else 0.8,
                      linewidth=0, label=name if polygon is polygons[0] else None)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("slivet_core and its filter")
    axes.legend(loc="upper right", fontsize=6, ncol=3)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
