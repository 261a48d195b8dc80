"""Plot a drawn block from its GDS: python3 benches/plot_layout.py GDS CELL PNG."""
import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# sky130 drawing layers, bottom first
LAYERS = (
    ("nwell", 64, 20, "#c8c8a0"),
    ("diff", 65, 20, "#2e8b57"),
    ("tap", 65, 44, "#66cdaa"),
    ("poly", 66, 20, "#d62728"),
    ("li", 67, 20, "#9467bd"),
    ("met1", 68, 20, "#1f77b4"),
    ("met2", 69, 20, "#ff7f0e"),
    ("met3", 70, 20, "#17becf"),
    ("capm", 89, 44, "#8c564b"),
    ("met4", 71, 20, "#e377c2"),
)
LABELS = ((70, 5), (70, 16), (70, 20))


def shapes(layout, cell, layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    polygons = []
    for polygon in region.each():
        points = [(point.x * layout.dbu, point.y * layout.dbu) for point in polygon.to_simple_polygon().each_point()]
        polygons.append(points)
    return polygons


def labels(layout, cell):
    found = {}
    for layer, datatype in LABELS:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                text = shape.text
                found[text.string] = (text.x * layout.dbu, text.y * layout.dbu)
    return found


def main(gds, name, png):
    layout = db.Layout()
    layout.read(gds)
    cell = layout.cell(name)
    if cell is None:
        raise SystemExit(f"no cell {name} in {gds}")
    box = cell.dbbox()
    width, height = box.width(), box.height()
    scale = 7.0 / max(width, height)
    figure, axes = plt.subplots(figsize=(width * scale + 1.6, height * scale + 0.6))
    handles = []
    for label, layer, datatype, colour in LAYERS:
        polygons = shapes(layout, cell, layer, datatype)
        if not polygons:
            continue
        axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none", alpha=0.45))
        handles.append(plt.Rectangle((0, 0), 1, 1, color=colour, alpha=0.6, label=label))
    ports = labels(layout, cell)
    if not ports:
        raise SystemExit(f"{name} has no port labels on metal3")
    for text, (x, y) in ports.items():
        axes.annotate(text, (x, y), fontsize=8, weight="bold", ha="center", va="center",
                      bbox={"boxstyle": "round,pad=0.15", "fc": "white", "alpha": 0.85})
    axes.set_xlim(box.left, box.right)
    axes.set_ylim(box.bottom, box.top)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"{name}, {width:.1f} x {height:.1f} um")
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.01, 1), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(png, dpi=110)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
