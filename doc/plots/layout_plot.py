import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[2]
CELLS = ("doubler_core", "polyphase", "phase_shifter", "trim_dac", "offset_dac", "bias")
WIDTH = 1000

# GDS LAYERS
# (layer, datatype, fill colour) in drawing order: wells and diffusion under poly, metals on top
LAYERS = (
    (65, 20, 0x2e8b57),   # diffusion
    (65, 44, 0x6b8e23),   # tap
    (66, 20, 0xd62728),   # poly
    (67, 20, 0x9467bd),   # local interconnect
    (68, 20, 0x1f77b4),   # metal1
    (69, 20, 0xe377c2),   # metal2
    (70, 20, 0x17becf),   # metal3
    (89, 44, 0x8c564b),   # MIM capacitor
    (71, 20, 0xbcbd22),   # metal4
)


def plot(source, target):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(source))
    view.max_hier()
    for layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0 if layer != 71 else 5
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    box = view.cellview(index).layout().top_cell().dbbox()
    height = max(200, min(1100, round(WIDTH * box.height() / box.width())))
    target.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(target), WIDTH, height)
    print(f"wrote {target}, {box.width():.1f} by {box.height():.1f} um ({target.stat().st_size // 1024} KB)")


def main():
    missing = [cell for cell in CELLS if not (ROOT / "build" / "gds" / f"{cell}.gds").exists()]
    if missing:
        print(f"layout_plot: no GDS for {' '.join(missing)}, run make layout first", file=sys.stderr)
        return 1
    for cell in CELLS:
        plot(ROOT / "build" / "gds" / f"{cell}.gds", ROOT / "doc" / "plots" / f"{cell}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
