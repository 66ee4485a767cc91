"""Maps one side's capacitor array, each unit coloured by its bit, from layout/cdac.py's placement."""

import argparse
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PatchCollection  # noqa: E402
from matplotlib.patches import Patch, Rectangle  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
from cdac import UNIT, Array  # noqa: E402

# pale colours for the big bits, strong ones for the few units of the small bits
COLOURS = {
    "p9": "#c8d3df",
    "p8": "#f0d49c",
    "p7": "#93c47d",
    "p6": "#e06666",
    "p5": "#8e7cc3",
    "p4": "#3d85c6",
    "p3": "#e69138",
    "p2": "#16a085",
    "p1": "#c2185b",
    "p0": "#ffd700",
    "pt": "#000000",
    "top": "#6f6f6f",
}
SIDE = 0.86  # drawn square on the unit grid
TILE = 32  # layout/cdac.py's default, the drawn array


def units(array):
    # (row, column, net) of the active units, then of the ring of dummies around them
    n = array.size
    ring = [(row, column) for row in range(-1, n + 1) for column in range(-1, n + 1)
            if row in (-1, n) or column in (-1, n)]
    active = [(row, column, array.net(row, column)) for row in range(n) for column in range(n)]
    dummies = [(row, column, "top" if column in (-1, n) else array.net(row, column)) for row, column in ring]
    return active, dummies


def collection(placed, **style):
    squares = [Rectangle((column - SIDE / 2, row - SIDE / 2), SIDE, SIDE) for row, column, _ in placed]
    return PatchCollection(squares, facecolors=[COLOURS[net] for _, _, net in placed], **style)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("png", nargs="?", default="doc/cdac_map.png")
    args = parser.parse_args()

    array = Array(TILE)
    active, dummies = units(array)
    counts = {net: sum(1 for _, _, each in active if each == net) for net in COLOURS}

    figure, axes = plt.subplots(figsize=(7.2, 5.6))
    axes.add_collection(collection(active, edgecolors="none"))
    axes.add_collection(collection(dummies, edgecolors="0.25", linewidths=0.4, hatch="/////"))
    for row, column, net in active:
        if net == "pt":
            axes.add_patch(Rectangle((column - 0.6, row - 0.6), 1.2, 1.2, fill=False, edgecolor="#d00000",
                                     linewidth=1.5))

    n = array.size
    axes.set_xlim(-1.7, n + 0.7)
    axes.set_ylim(-1.7, n + 0.7)
    axes.set_aspect("equal")
    axes.set_xticks(range(0, n, 4))
    axes.set_yticks(range(0, n, 4))
    axes.set_xlabel("column")
    axes.set_ylabel("row")
    axes.tick_params(labelsize=7)
    axes.set_title("One side's capacitor array: units by bit", fontsize=11)

    handles = [Patch(facecolor=COLOURS[f"p{bit}"], label=f"bit {bit}: {counts[f'p{bit}']}")
               for bit in range(array.bits - 1, -1, -1)]
    handles += [
        Patch(facecolor=COLOURS["pt"], edgecolor="#d00000", linewidth=1.2, label=f"terminating: {counts['pt']}"),
        Patch(facecolor="white", edgecolor="0.25", hatch="/////", label="dummy on the bit\nline under it"),
        Patch(facecolor=COLOURS["top"], edgecolor="0.25", hatch="/////", label="dummy on the\ntop plate"),
    ]
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.02, 1), fontsize=8, frameon=False,
                title="units", title_fontsize=8, alignment="left")
    caption = f"{n} x {n} units of {UNIT} um MIM in a ring of dummies, placed by layout/cdac.py"
    figure.text(0.99, 0.01, caption, ha="right", va="bottom", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(args.png, dpi=100)
    print(f"{args.png}: {os.path.getsize(args.png)} bytes")


if __name__ == "__main__":
    main()
