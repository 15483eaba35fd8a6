"""Plot of a drawn cell"""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


# GDS layer, colour and fill pattern, from the bottom up
LAYERS = [
    ("dnwell", 64, 18, 0xC8C8C8, 1),
    ("nwell", 64, 20, 0x9AB8D8, 2),
    ("diff", 65, 20, 0x3CA03C, 0),
    ("tap", 65, 44, 0x7FD07F, 0),
    ("poly", 66, 20, 0xD03030, 0),
    ("li", 67, 20, 0xA060D0, 5),
    ("met1", 68, 20, 0x3060E0, 5),
    ("met2", 69, 20, 0xE0A020, 9),
    ("met3", 70, 20, 0x20B0B0, 9),
    ("met4", 71, 20, 0x808000, 9),
]


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: plot_layout.py CELL")
    cell = sys.argv[1]
    GDS = Path(f"build/layout/{cell}.gds")
    PNG = Path(f"doc/{cell}.png")
    if not GDS.exists():
        sys.exit(f"plot: {GDS} is missing, run make layout first")
    print(f"plot: reading {GDS}")
    view = lay.LayoutView()
    index = view.load_layout(str(GDS), True)
    view.max_hier()

    # Draw only the main layers, in fixed colours
    view.clear_layers()
    for name, layer, datatype, colour, pattern in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
        props.transparent = True
        view.insert_layer(view.end_layers(), props)

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image_with_options(str(PNG), 900, 900, 0, 0, 0, db.DBox(), False)
    print(f"plot: wrote {PNG}, {PNG.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
