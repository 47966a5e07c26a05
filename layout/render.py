"""PNG of a layout with the kit's layer colours: python3 layout/render.py IN.gds OUT.png."""

import os
import sys

import klayout.lay as lay


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python3 layout/render.py IN.gds OUT.png")
    lyp = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.isfile(lyp):
        raise SystemExit(f"render: the kit's layer properties are missing: {lyp}")
    view = lay.LayoutView()
    view.load_layout(argv[1], True)
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.save_image(argv[2], 900, 560)


if __name__ == "__main__":
    main(sys.argv)
