import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
SHOWN = {(1, 0): "#40a040", (5, 0): "#d04040", (8, 0): "#4060d0", (10, 0): "#c0a020",
         (30, 0): "#a040c0", (50, 0): "#e07020", (31, 0): "#909090", (36, 0): "#208080"}
WIDTH = 560

for cell in sys.argv[1:]:
    gds = ROOT / f"build/gds/{cell}.gds"
    png = ROOT / f"doc/img/{cell}_layout.png"
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    for layer in view.each_layer():
        colour = SHOWN.get((layer.source_layer, layer.source_datatype))
        layer.visible = colour is not None
        if colour:
            layer.fill_color = layer.frame_color = int(colour[1:], 16)
            layer.dither_pattern = 5
    view.zoom_fit()
    box = view.cellview(0).layout().top_cell().dbbox()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), WIDTH, round(WIDTH * box.height() / box.width()))
    print(f"{png}: {png.stat().st_size // 1024} kB")
