import argparse
import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# drawing order, bottom first: (layer, datatype, name, colour, opacity)
LAYERS = [
    (64, 20, "nwell", "#c8c8c8", 0.35),
    (65, 20, "diff", "#3cb043", 0.55),
    (65, 44, "tap", "#2e7d32", 0.55),
    (66, 20, "poly", "#d32f2f", 0.6),
    (67, 20, "li", "#8e24aa", 0.35),
    (68, 20, "met1", "#1e88e5", 0.4),
    (69, 20, "met2", "#fb8c00", 0.45),
    (70, 20, "met3", "#00897b", 0.4),
    (71, 20, "met4", "#6d4c41", 0.35),
    (89, 44, "capm", "#fdd835", 0.5),
]
LABEL_LAYERS = {(67, 5), (68, 5), (69, 5), (70, 5), (71, 5), (72, 5)}


def polygons(layout, cell, layer):
    index = layout.find_layer(layer[0], layer[1])
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    scale = layout.dbu
    result = []
    for polygon in region.each():
        points = [(point.x * scale, point.y * scale) for point in polygon.to_simple_polygon().each_point()]
        result.append(points)
    return result


def labels(layout, cell):
    found = []
    for index in layout.layer_indices():
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in LABEL_LAYERS:
            continue
        shapes = cell.shapes(index)
        for shape in shapes.each(db.Shapes.STexts):
            text = shape.text
            found.append((text.string, text.x * layout.dbu, text.y * layout.dbu))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot a drawn cell from its GDS")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("out")
    parser.add_argument("--title", default=None)
    args = parser.parse_args(argv)

    layout = db.Layout()
    layout.read(args.gds)
    cell = layout.cell(args.cell)
    if cell is None:
        sys.exit(f"plot_layout: no cell {args.cell} in {args.gds}")
    box = cell.dbbox()
    if box.empty():
        sys.exit(f"plot_layout: cell {args.cell} is empty")

    width = box.width()
    height = box.height()
    size = 7.0
    figure, axes = plt.subplots(figsize=(size * width / max(width, height) + 1.5, size * height / max(width, height) + 0.6))
    handles = []
    for layer in LAYERS:
        shapes = polygons(layout, cell, layer)
        if not shapes:
            continue
        collection = PolyCollection(shapes, facecolors=layer[3], edgecolors=layer[3], linewidths=0.2, alpha=layer[4])
        axes.add_collection(collection)
        handles.append(plt.Rectangle((0, 0), 1, 1, color=layer[3], alpha=layer[4], label=layer[2]))

    ports = labels(layout, cell)
    if not ports:
        sys.exit(f"plot_layout: cell {args.cell} has no port labels")
    for name, x, y in ports:
        axes.plot(x, y, "k.", markersize=3)
        axes.annotate(name, (x, y), xytext=(3, 3), textcoords="offset points", fontsize=8, weight="bold")

    axes.set_xlim(box.left - 1, box.right + 1)
    axes.set_ylim(box.bottom - 1, box.top + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(args.title or f"{args.cell}, {width:.1f} um x {height:.1f} um")
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(args.out, dpi=110)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
