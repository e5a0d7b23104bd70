"""Picture of the drawn column for the datasheet, from build/gds/column.gds.

Run with the Python that carries the klayout module ($PYTHON_EXE), after make layout.
"""
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "column.gds"
PNG = ROOT / "doc" / "plots" / "column_layout.png"

# sky130 layers in the kit's colours
# contacts, vias and implants are not drawn, because at this scale they hide the wiring
LAYERS = [
    ("nwell", 64, 20, 0x00CC66, "sparse dots"),
    ("diff", 65, 20, 0x00FF00, "checker"),
    ("tap", 65, 44, 0xD9CC00, "checker"),
    ("poly", 66, 20, 0xFF0000, "slash"),
    ("li1", 67, 20, 0xFFE6BF, "cross"),
    ("met1", 68, 20, 0x0000FF, "slash"),
    ("met2", 69, 20, 0xFF00FF, "wide backslash"),
    ("met2 pin", 69, 5, 0xFFC8FF, "solid"),
    ("met3", 70, 20, 0x00FFFF, "sparse dots"),
    ("met3 pin", 70, 5, 0xC8FFFF, "solid"),
    ("capm", 89, 44, 0xC3CCD9, "sparse dots"),
]

# KLayout's stock stipples by number
STIPPLES = {"solid": 0, "checker": 2, "wide backslash": 5, "slash": 8, "cross": 12}


def main():
    if not GDS.is_file():
        sys.exit(f"{GDS} is missing; run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(GDS), False)
    view.clear_layers()
    # the stock set has no dots as sparse as the kit's wells
    stipples = dict(STIPPLES)
    stipples["sparse dots"] = view.add_stipple("sparse dots", [0, 0, 1 << 6, 0, 0, 0, 1 << 2, 0], 8)

    for name, layer, datatype, colour, stipple in LAYERS:
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@1"
        props.name = f"{name} {layer}/{datatype}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipples[stipple]
        props.width = 1
        view.insert_layer(view.end_layers(), props)

    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    PNG.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(PNG), 420, 1200)
    print(f"wrote {PNG.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
