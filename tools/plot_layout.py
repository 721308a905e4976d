"""Draw mixcore's layout from its GDS into a small PNG, with the slices and the RF bus named.

Usage: python3 -m tools.plot_layout build/gds/mixcore.gds doc/plots/mixcore_layout.png
"""
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# (layer, datatype): (name, colour, opacity), drawn in this order
LAYERS = [((64, 20), "nwell", "#c8b400", 0.25), ((86, 20), "rpm (resistor)", "#ff80c0", 0.25),
          ((65, 20), "diff", "#2ca02c", 0.6), ((65, 44), "tap", "#1b5e20", 0.6),
          ((66, 20), "poly", "#d62728", 0.7), ((67, 20), "li", "#9467bd", 0.35),
          ((68, 20), "met1", "#1f77b4", 0.35), ((69, 20), "met2", "#ff7f0e", 0.35),
          ((70, 20), "met3", "#17becf", 0.35)]


def polygons(path, top="mixcore"):
    lib = gdstk.read_gds(path)
    cells = {c.name: c for c in lib.cells}
    if top not in cells:
        raise ValueError(f"{path}: no cell {top}")
    flat = cells[top].copy(top + "_flat").flatten()
    by_layer = {}
    for p in flat.polygons:
        by_layer.setdefault((p.layer, p.datatype), []).append(p.points)
    if not by_layer:
        raise ValueError(f"{path}: cell {top} is empty")
    return by_layer, flat.bounding_box()


def draw(gds, png):
    by_layer, ((x0, y0), (x1, y1)) = polygons(gds)
    fig, ax = plt.subplots(figsize=(8.0, 5.4), dpi=110)
    for key, name, colour, alpha in LAYERS:
        if key in by_layer:
            ax.add_collection(PolyCollection(by_layer[key], facecolor=colour, edgecolor="none",
                                             alpha=alpha, label=name))
    # each slice spans one quadrant: switch next to the bus, inverter outside it
    for text, sx, sy in (("slice 0", 1, 1), ("slice 180", -1, 1),
                         ("slice 90", 1, -1), ("slice 270", -1, -1)):
        ax.text(sx * 0.8 * x1, sy * 0.93 * y1, text, ha="center", va="center", fontsize=11,
                weight="bold", bbox=dict(facecolor="white", alpha=0.8, edgecolor="none"))
    ax.annotate("RF bus (met3)", xy=(0, 0.35 * y1), xytext=(0.18 * x1, 0.93 * y1),
                arrowprops=dict(arrowstyle="->"), fontsize=10, ha="center")
    ax.set_xlim(x0 - 1, x1 + 1)
    ax.set_ylim(y0 - 1, y1 + 1)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.set_title(f"mixcore, {x1 - x0:.1f} x {y1 - y0:.1f} um, from layout/mixcore.py\n"
                 "supply rails along y = 0: vss on met1, vdd on met2", fontsize=10)
    ax.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=8, frameon=False)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)
    return (x1 - x0, y1 - y0)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m tools.plot_layout IN.gds OUT.png")
    w, h = draw(sys.argv[1], sys.argv[2])
    print(f"{sys.argv[2]}: {w:.1f} x {h:.1f} um")
