#!/usr/bin/env python3
"""Draws the drawn core cells side by side from their GDS into doc/img/core_layout.png."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[2]
CELLS = ["dincap_ref", "dincap_gain", "dincap_follower", "dincap_switches", "dincap_decap"]
GAP_UM = 5.0


def main():
    layers = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not layers.is_file():
        sys.exit(f"core_layout: no layer properties at {layers}")

    # one top cell holding the leaves in a row
    core = db.Layout()
    core.dbu = 0.001
    top = core.create_cell("dincap_core")
    x = 0.0
    for name in CELLS:
        path = ROOT / "build/layout" / f"{name}.gds"
        if not path.is_file():
            sys.exit(f"core_layout: {path.relative_to(ROOT)} is missing; run make layout")
        leaf = db.Layout()
        leaf.read(str(path))
        tops = leaf.top_cells()
        if len(tops) != 1:
            sys.exit(f"core_layout: {path.name} has {len(tops)} top cells")
        target = core.create_cell(name)
        target.copy_tree(tops[0])
        box = target.dbbox()
        top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP_UM

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.show_layout(core, False)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()
    out = ROOT / "doc/img/core_layout.png"
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), 1200, 360)
    print(f"core_layout: wrote {out.relative_to(ROOT)}, {x - GAP_UM:.1f} um wide")


if __name__ == "__main__":
    main()
