import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[2]
GDS = ROOT / "build" / "gds" / "doubler_core.gds"
PNG = ROOT / "doc" / "plots" / "doubler_core.png"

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


def main():
    source = Path(sys.argv[1]) if len(sys.argv) > 1 else GDS
    target = Path(sys.argv[2]) if len(sys.argv) > 2 else PNG
    if not source.exists():
        print(f"layout_plot: {source} not found, run make layout first", file=sys.stderr)
        return 1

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
    target.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(target), 1400, 1100)
    print(f"wrote {target} ({target.stat().st_size // 1024} KB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
