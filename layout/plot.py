"""Draw doc/layout.png from the built GDS of lethe_ring and lethe_bank.

Run with the Python that has the klayout module ($PYTHON_EXE) after `make layout`:

    $PYTHON_EXE layout/plot.py build/layout doc/layout.png

The ring and one bank are placed side by side, drawn in the kit's layer colours.
"""
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
GAP_UM = 10.0


def main(folder, png):
    layout = db.Layout()
    for name in ("lethe_ring", "lethe_bank"):
        path = Path(folder) / f"{name}.gds"
        if not path.is_file():
            raise SystemExit(f"{path} is missing; run make layout first")
        layout.read(str(path))
    ring = layout.cell("lethe_ring")
    bank = layout.cell("lethe_bank")
    if ring is None or bank is None:
        raise SystemExit("the GDS files do not hold lethe_ring and lethe_bank")
    top = layout.create_cell("plot")
    top.insert(db.DCellInstArray(ring.cell_index(), db.DTrans()))
    right = ring.dbbox().right + GAP_UM - bank.dbbox().left
    top.insert(db.DCellInstArray(bank.cell_index(), db.DTrans(db.DVector(right, ring.dbbox().top - bank.dbbox().top))))
    scratch = Path(png).with_suffix(".gds")
    layout.write(str(scratch), db.SaveLayoutOptions())

    view = lay.LayoutView()
    view.load_layout(str(scratch), True)
    os.remove(scratch)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.select_cell(view.active_cellview().layout().cell("plot").cell_index(), 0)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 1400, 400)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: layout/plot.py LAYOUT_FOLDER PNG")
    main(*sys.argv[1:])
