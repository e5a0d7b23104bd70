"""Picture of the drawn column for the datasheet, from build/gds/column.gds.

Run with the Python that carries the klayout module ($PYTHON_EXE), after make layout.
"""
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "column.gds"
PNG = ROOT / "doc" / "plots" / "column_layout.png"
HIDDEN = {"nsdm", "psdm", "npc", "areaid", "hvtp", "lvtn", "pwell", "diffres", "polyres", "mcon", "licon1", "text",
          "pad", "via", "via2", "boundary", "cfom", "cp1m", "cnsdm", "cpsdm"}


def main():
    if not GDS.is_file():
        sys.exit(f"{GDS} is missing; run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    view.load_layer_props(str(kit))
    for layer in view.each_layer():
        name = layer.source_name.lower() if layer.source_name else layer.name.lower()
        if any(name.startswith(hidden) for hidden in HIDDEN):
            layer.visible = False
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
