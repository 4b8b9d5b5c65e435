# ============================================================================
# trim_core_png.py
# Generates doc/trim_core_layout.png from the trim_core GDS
# ============================================================================

# Run with KLayout's Python module, from the project root:
#   $PYTHON_EXE layout/trim_core_png.py [build/layout/trim_core.gds] [doc/trim_core_layout.png]

import sys

import klayout.lay as lay

# ----------------------------------------------------------------------------
# Layers shown
# ----------------------------------------------------------------------------

LAYERS = [
    ((64, 20), "#80c080", "nwell"),
    ((65, 20), "#40a040", "diffusion"),
    ((66, 20), "#d04040", "poly"),
    ((67, 20), "#a060c0", "li1"),
    ((68, 20), "#4060e0", "met1"),
    ((69, 20), "#e0a020", "met2"),
    ((70, 20), "#20b0b0", "met3"),
]
WIDTH_PIXELS  = 480
HEIGHT_PIXELS = 640


def main(argv):
    gds = argv[1] if len(argv) > 1 else "build/layout/trim_core.gds"
    png = argv[2] if len(argv) > 2 else "doc/trim_core_layout.png"

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(gds, True)
    view.max_hier()

    for (layer, datatype), color, name in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.name = name
        properties.fill_color = int(color[1:], 16)
        properties.frame_color = int(color[1:], 16)
        properties.dither_pattern = 5
        view.insert_layer(view.end_layers(), properties)

    view.zoom_fit()
    view.save_image(png, WIDTH_PIXELS, HEIGHT_PIXELS)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
