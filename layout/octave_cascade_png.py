import os
import sys
from pathlib import Path

import klayout.lay as lay

GDS = Path("build/layout/octave_cascade.gds")
PNG = Path("doc/octave_cascade.png")
HEIGHT_PX = 1000
MAX_BYTES = 150_000


def main():
    if not GDS.is_file():
        sys.exit(f"{GDS} is missing: run the Magic script first")
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    layers = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if layers.is_file():
        view.load_layer_props(str(layers))
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox()
    view.zoom_box(box.enlarged(1, 1))
    width_px = max(200, round(HEIGHT_PX * box.width() / box.height()))
    PNG.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(PNG), width_px, HEIGHT_PX)
    size = PNG.stat().st_size
    if size > MAX_BYTES:
        sys.exit(f"{PNG} is {size} bytes, over {MAX_BYTES}")
    print(f"{PNG}: {width_px} x {HEIGHT_PX} px, {size} bytes")


if __name__ == "__main__":
    main()
