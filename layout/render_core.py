"""Honlo core layout plot."""
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# GDS layer, fill colour and dither pattern of the layers shown
LAYERS = [
    ((64, 20), 0xc8e6c9, 1),   # nwell
    ((65, 20), 0x4caf50, 0),   # diffusion
    ((66, 20), 0xe53935, 0),   # poly
    ((68, 20), 0x1e88e5, 1),   # met1
    ((69, 20), 0x8e24aa, 1),   # met2
    ((70, 20), 0x00897b, 1),   # met3
    ((89, 44), 0xfdd835, 1),   # capm
    ((71, 20), 0xfb8c00, 2),   # met4
    ((72, 20), 0x6d4c41, 3),   # met5
]


def main():
    gds = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/honlo_core.gds")
    png = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/honlo_core_layout.png")
    if not gds.is_file():
        sys.exit(f"render_core: {gds} is missing; run make layout first")

    # Load the layout and show the top cell flat
    print(f"render_core: reading {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.max_hier()
    layout = view.active_cellview().layout()
    if layout.top_cell() is None or layout.top_cell().name != "honlo_core":
        sys.exit(f"render_core: {gds} has no top cell honlo_core")

    # Draw the chosen layers only
    view.clear_layers()
    for (layer, datatype), colour, dither in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)

    # Write a small image of the whole cell
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), 900, 600)
    print(f"render_core: wrote {png} ({png.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
