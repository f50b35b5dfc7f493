# =============================================================================
# plot_layout.py      PNG picture of the drawn core
# =============================================================================

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# layer, fill colour, dither pattern
LAYERS = [
    ((64, 20), 0x8fbc8f, 2),     # nwell
    ((65, 20), 0x2e8b57, 0),     # diff
    ((65, 44), 0x6b8e23, 0),     # tap
    ((79, 20), 0xe0c0ff, 1),     # urpm
    ((66, 20), 0xe05050, 5),     # poly
    ((67, 20), 0x9370db, 0),     # li
    ((68, 20), 0x4682b4, 0),     # met1
    ((69, 20), 0xdaa520, 0),     # met2
    ((82, 44), 0xa0a0a0, 2),     # pnp marker
]


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds PICTURE.png")
    source, picture = sys.argv[1:]
    if not Path(source).is_file():
        sys.exit(f"no layout {source}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(source, True)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour, dither in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = dither
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)
    view.zoom_fit()
    view.save_image(picture, 480, 1000)
    print(f"wrote {picture}")


if __name__ == "__main__":
    main()
