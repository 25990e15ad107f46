import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "doc" / "plots"
LAYERS = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def picture(gds, png, width=600):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(str(png), width, height)


def main():
    OUTPUT.mkdir(exist_ok=True)
    for cell in sys.argv[1:]:
        gds = ROOT / "build" / "layout" / f"{cell}.gds"
        if not gds.is_file():
            raise SystemExit(f"{gds} is missing; run make layouts")
        picture(gds, OUTPUT / f"layout_{cell}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
