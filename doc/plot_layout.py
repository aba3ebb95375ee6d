"""Plot the drawn blocks."""

import sys

import klayout.db as db
import klayout.lay as lay

# Layers, bottom first, filled (0) or outlined (1)
DEVICE_LAYERS = [
    ("64/20", "nwell", 0xd0d0ff, 1),
    ("65/20", "diff", 0x40b040, 0),
    ("65/44", "tap", 0x208020, 0),
    ("66/20", "poly", 0xd03030, 0),
    ("67/20", "li1", 0xa060c0, 0),
    ("68/20", "met1", 0x3070f0, 0),
    ("69/20", "met2", 0xe0a020, 0),
    ("70/20", "met3", 0x90d090, 0),
    ("71/20", "met4", 0x902090, 1),
]
CAP_LAYERS = [
    ("69/20", "met2", 0x2050d0, 0),
    ("70/20", "met3", 0x90d090, 0),
    ("89/44", "capm", 0xf0b040, 0),
    ("71/20", "met4", 0x902090, 1),
]

# Each drawn block: layers, scale bar length in um and a note on its pins
BLOCKS = {
    "cap_array": (CAP_LAYERS, 20, "bit lines b7 to b0 and bt on the right, top plate on the left"),
    "comparator": (DEVICE_LAYERS, 2, "input pair ABBA between dummies, tail below it, latch and SR latch mirrored above"),
    "tp_switch": (DEVICE_LAYERS, 2, "dummy, reset NMOS and PMOS in a row, ports on the west edge"),
    "cap_hold": (DEVICE_LAYERS + [("89/44", "capm", 0xf0b040, 0)], 20,
                 "units in a checkerboard, hold spine at their left, decoupling at the right, switches below it"),
    "cap_top": (CAP_LAYERS, 5, "one MIM, top plate on the met4 strip at the west edge"),
    "bp_bank": (DEVICE_LAYERS, 5, "one row a bit, b7 at the top, bit strips at the west, control pins at the east"),
}
TITLE_LAYER = (1000, 0)
WIDTH = 900
HEIGHT = 820


def plot(cell):
    layers, scale_um, note = BLOCKS[cell]
    gds = f"build/layout/{cell}.gds"
    png = f"doc/{cell}.png"
    print(f"plot_layout: reading {gds}", file=sys.stderr)
    view = lay.LayoutView()
    index = view.load_layout(gds, False)
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    box = top.dbbox()

    # Write the title above the array
    height = box.height() * 0.04
    font = db.TextGenerator.default_generator()
    text = font.text(f"{cell} as built by make layout", layout.dbu, height / font.dheight())
    shift = db.DTrans(box.left, box.top + height)
    title_layer = layout.layer(*TITLE_LAYER)
    top.shapes(title_layer).insert(text.transformed(shift.to_itype(layout.dbu)))

    # Draw a scale bar and plain labels under and beside the array
    # The GDS pin labels overlap at this size, so the view hides them.
    label = height * 0.7
    bar = db.DBox(box.left, box.bottom - 2.2 * label, box.left + scale_um, box.bottom - 1.6 * label)
    top.shapes(title_layer).insert(bar.to_itype(layout.dbu))
    notes = [(f"{scale_um} um", box.left + scale_um + label * 0.5, box.bottom - 2.6 * label),
             (note, box.left, box.bottom - 4.4 * label)]
    for words, left, bottom in notes:
        shape = font.text(words, layout.dbu, label / font.dheight())
        top.shapes(title_layer).insert(shape.transformed(db.DTrans(left, bottom).to_itype(layout.dbu)))
    print(f"plot_layout: {cell} {box.width():.1f} um x {box.height():.1f} um", file=sys.stderr)

    # Add each layer to the view
    for source, name, colour, fill in layers + [("%d/%d" % TITLE_LAYER, "title", 0x000000, 0)]:
        node = lay.LayerPropertiesNode()
        node.source = f"{source}@{index + 1}"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = fill
        node.width = 1
        view.insert_layer(view.end_layers(), node)

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("grid-show-ruler", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(png, WIDTH, HEIGHT, 0, 0, 0, db.DBox(), False)
    print(f"plot_layout: wrote {png}", file=sys.stderr)


def main():
    cells = sys.argv[1:] or list(BLOCKS)
    for cell in cells:
        if cell not in BLOCKS:
            print(f"error: no drawn block {cell}", file=sys.stderr)
            return 1
        plot(cell)
    return 0


if __name__ == "__main__":
    sys.exit(main())
