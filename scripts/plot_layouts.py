"""Small PNG of each drawn block for the docs; run by klayout: klayout -zz -r scripts/plot_layouts.py."""
import os
import pathlib

import pya

ROOT = pathlib.Path(__file__).resolve().parent.parent
LAYERS = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
BLOCKS = ["bias_mirror", "ref_select", "preamp", "sense_latch", "fuse_array", "row_driver", "read_control",
          "column_mux", "efuse_read"]

for block in BLOCKS:
    gds = ROOT / "build" / "layout" / f"{block}.gds"
    if not gds.exists():
        raise SystemExit(f"no layout for {block}: {gds}")
    view = pya.LayoutView()
    view.load_layout(str(gds), False)
    view.load_layer_props(str(LAYERS))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    png = ROOT / "doc" / "layout" / f"{block}.png"
    png.parent.mkdir(exist_ok=True)
    view.save_image(str(png), 640, 480)
    print(f"wrote {png.relative_to(ROOT)}")
