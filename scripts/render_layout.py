"""Renders a drawn cell's GDS to a small PNG, one colour and pattern a layer, with a legend."""

import argparse
import os

import klayout.db as db
import klayout.lay as lay

# name: (GDS layer, colour, KLayout dither pattern), drawn in this order, the last on top;
# patterns 0 solid, 1 hollow, 2 dotted, 5 and 9 light hatches, 6 and 10 dense hatches, 13 light cross
LAYERS = {
    "nwell": ((64, 20), 0xB0B0B0, 2),
    "diff": ((65, 20), 0x30A030, 0),
    "tap": ((65, 44), 0x205020, 0),
    "poly": ((66, 20), 0xD02020, 0),
    "poly resistor": ((66, 13), 0x802020, 13),
    "rpm": ((86, 20), 0x804000, 1),
    "lvtn": ((125, 44), 0xFF40A0, 1),
    "li1": ((67, 20), 0x40A0E0, 5),
    "met1": ((68, 20), 0x3040C0, 9),
    "met2": ((69, 20), 0xE07000, 0),
    "met3": ((70, 20), 0x00A090, 6),
    "capm": ((89, 44), 0xE0A000, 1),
    "met4": ((71, 20), 0x9040C0, 10),
}
LEGEND = (1000, 0)  # scratch layer for the legend's swatches and names


def drawn(layout, cell, source):
    index = layout.find_layer(*source)
    return index is not None and not cell.bbox(index).empty()


def layer_node(name, source, colour, pattern):
    props = lay.LayerPropertiesNode()
    props.name = name
    props.source = f"{source[0]}/{source[1]}"
    props.fill_color = props.frame_color = colour
    props.dither_pattern = pattern
    props.width = 1
    return props


def add_legend(layout, cell, names):
    # a column of swatches right of the cell, each on its own layer, named on a scratch layer
    box = cell.dbbox()
    side = max(box.width(), box.height()) / 24
    x = box.right + side
    for i, name in enumerate(names):
        y = box.top - (i + 1) * 1.6 * side
        cell.shapes(layout.layer(*LAYERS[name][0])).insert(db.DBox(x, y, x + side, y + side))
        # KLayout marks a text's origin with a dot: it sits on the swatch's edge, drawn over it
        text = db.DText(f"  {name}", x + side, y + side / 2)
        text.valign = db.VAlign.VAlignCenter
        cell.shapes(layout.layer(*LEGEND)).insert(text)
    return box + db.DBox(x, box.top, x + 7 * side, box.top - 1.6 * side * len(names))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--pixels", type=int, default=800, help="the longer side")
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(args.gds, False)
    layout = view.cellview(0).layout()
    cell = view.cellview(0).cell
    names = [name for name, (source, _, _) in LAYERS.items() if drawn(layout, cell, source)]
    extent = add_legend(layout, cell, names)

    # the legend's names first, under the swatches
    view.clear_layers()
    view.insert_layer(view.end_layers(), layer_node("legend", LEGEND, 0x000000, 0))
    for name in names:
        view.insert_layer(view.end_layers(), layer_node(name, *LAYERS[name]))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()

    margin = 0.02 * max(extent.width(), extent.height())
    extent = extent.enlarged(margin, margin)
    scale = args.pixels / max(extent.width(), extent.height())
    width, height = round(extent.width() * scale), round(extent.height() * scale)
    view.save_image_with_options(args.png, width, height, 0, 1, 0, extent, False)
    print(f"{args.png}: {width} x {height}, {os.path.getsize(args.png)} bytes, layers {', '.join(names)}")


if __name__ == "__main__":
    main()
