"""Plot the drawn capacitor array."""

import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/cap_array.gds"
PNG = "doc/cap_array.png"
TITLE = "cap_array as built by make layout"
WIDTH = 900
HEIGHT = 820

# Show these layers, bottom first, filled (0) or outlined (1)
LAYERS = [
    ("69/20", "met2", 0x2050d0, 0),
    ("70/20", "met3", 0x90d090, 0),
    ("89/44", "capm", 0xf0b040, 0),
    ("71/20", "met4", 0x902090, 1),
]
TITLE_LAYER = (1000, 0)
SCALE_UM = 20


def main():
    print(f"plot_layout: reading {GDS}", file=sys.stderr)
    view = lay.LayoutView()
    index = view.load_layout(GDS, False)
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    box = top.dbbox()

    # Write the title above the array
    height = box.height() * 0.04
    font = db.TextGenerator.default_generator()
    text = font.text(TITLE, layout.dbu, height / font.dheight())
    shift = db.DTrans(box.left, box.top + height)
    title_layer = layout.layer(*TITLE_LAYER)
    top.shapes(title_layer).insert(text.transformed(shift.to_itype(layout.dbu)))

    # Draw a scale bar and plain labels under and beside the array
    # The GDS pin labels overlap at this size, so the view hides them.
    label = height * 0.7
    bar = db.DBox(box.left, box.bottom - 2.2 * label, box.left + SCALE_UM, box.bottom - 1.6 * label)
    top.shapes(title_layer).insert(bar.to_itype(layout.dbu))
    notes = [(f"{SCALE_UM} um", box.left + SCALE_UM + label * 0.5, box.bottom - 2.6 * label),
             ("bit lines b7 to b0 and bt on the right, top plate on the left", box.left, box.bottom - 4.4 * label)]
    for words, left, bottom in notes:
        shape = font.text(words, layout.dbu, label / font.dheight())
        top.shapes(title_layer).insert(shape.transformed(db.DTrans(left, bottom).to_itype(layout.dbu)))
    print(f"plot_layout: array {box.width():.1f} um x {box.height():.1f} um", file=sys.stderr)

    # Add each layer to the view
    for source, name, colour, fill in LAYERS + [("%d/%d" % TITLE_LAYER, "title", 0x000000, 0)]:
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
    view.save_image_with_options(PNG, WIDTH, HEIGHT, 0, 0, 0, db.DBox(), False)
    print(f"plot_layout: wrote {PNG}", file=sys.stderr)


if __name__ == "__main__":
    main()
