import os

import klayout.db as db
import klayout.lay as lay

# layer, colour and dither pattern, drawn bottom to top
SHOWN = [
    ((31, 0), 0xb0c4de, 1),
    ((1, 0), 0x2e8b57, 0),
    ((5, 0), 0xd22d2d, 0),
    ((8, 0), 0x4169e1, 2),
    ((50, 0), 0x9370db, 2),
    ((67, 0), 0xdaa520, 5),
    ((36, 0), 0x8b4513, 9),
    ((126, 0), 0xff8c00, 3),
    ((134, 0), 0x808080, 12),
]
WIDTH = 1000


def main():
    # klayout -rd puts gds and out among the globals
    gds = globals().get("gds")
    out = globals().get("out")
    if not gds or not out:
        raise RuntimeError("usage: klayout -zz -r gigcap/layout/figure.py -rd gds=FILE.gds -rd out=FILE.png")
    view = lay.LayoutView()
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    box = layout.top_cell().dbbox()
    for (layer, datatype), colour, pattern in SHOWN:
        node = lay.LayerProperties()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = pattern
        node.transparent = True
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_box(box.enlarged(5.0, 5.0))
    height = round(WIDTH * box.height() / box.width())
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    view.save_image(out, WIDTH, height)
    print(f"wrote {out} ({WIDTH} x {height} px) from {gds}")


main()
