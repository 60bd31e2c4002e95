# ============================================================================
# layout_png.py    picture of a drawn cell for the datasheet
# ============================================================================
"""Draw a GDS file to a small PNG with the metal, MIM and device layers.

Run with the Python that has the klayout module ($PYTHON_EXE):
    $PYTHON_EXE doc/layout_png.py build/layout/lna_core.gds doc/lna_core_layout.png
    $PYTHON_EXE doc/layout_png.py build/layout/lo_divider.gds doc/lo_divider_layout.png 1000 560
"""

import sys

from klayout import db, lay

WIDTH  = 520
HEIGHT = 900

# (layer, datatype): (name, fill colour, dither pattern)
LAYERS = {
    (64, 20): ("nwell",  0x8fbc8f, 1),
    (65, 20): ("diff",   0x2e8b57, 0),
    (65, 44): ("tap",    0x6b8e23, 0),
    (66, 20): ("poly",   0xd62728, 0),
    (67, 20): ("li",     0x9467bd, 2),
    (68, 20): ("met1",   0x1f77b4, 2),
    (69, 20): ("met2",   0xff7f0e, 2),
    (70, 20): ("met3",   0x17becf, 3),
    (89, 44): ("capm",   0xbcbd22, 1),
    (71, 20): ("met4",   0xe377c2, 3),
    (72, 20): ("met5",   0x7f7f7f, 5),
}


def draw(gds, png, width=WIDTH, height=HEIGHT):
    layout = db.Layout()
    layout.read(gds)
    if layout.top_cell() is None:
        raise SystemExit(f"{gds}: no top cell")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.show_layout(layout, False)
    view.active_cellview_index = index
    view.max_hier()

    for (layer, datatype), (name, colour, pattern) in LAYERS.items():
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
        props.transparent = True
        view.insert_layer(view.end_layers(), props)

    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 5):
        raise SystemExit("usage: layout_png.py LAYOUT.gds OUT.png [WIDTH HEIGHT]")
    draw(sys.argv[1], sys.argv[2], *(int(value) for value in sys.argv[3:]))
