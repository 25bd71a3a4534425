#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYER_PROPERTIES = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# Four cells in the corner show the mirroring; the whole array is too fine to read.
TARGET = ROOT / "doc/sopc_array_corner.png"
WINDOW = (-0.2, -0.2, 18.8, 4.4)


def main(arguments):
    gds = Path(arguments[0]) if arguments else ROOT / "build/gds/sopc_array.gds"
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_box(db.DBox(*WINDOW))
    view.save_image(str(TARGET), 900, 220)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
