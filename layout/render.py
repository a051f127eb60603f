import os
import sys

import klayout.db as db
import klayout.lay as lay

# Writes doc/ldo_core_layout.png from build/gds/ldo_core.gds (make layout-png)
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCE = os.path.join(ROOT, "build", "gds", "ldo_core.gds")
OUTPUT = os.path.join(ROOT, "doc", "ldo_core_layout.png")
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
SHOWN = {"1/0", "5/0", "8/0", "10/0", "30/0", "31/0", "36/0", "50/0", "67/0", "126/0", "128/0"}


def main(source=SOURCE, output=OUTPUT, width=1400):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(source, True)
    view.load_layer_props(PROPERTIES)
    view.max_hier()

    # Main layers only, so the picture stays small
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = f"{node.source_layer}/{node.source_datatype}" in SHOWN
        layers.next()

    box = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
    height = int(width * box.height() / box.width())
    view.save_image_with_options(output, width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    main(*sys.argv[1:2])
