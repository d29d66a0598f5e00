#!/usr/bin/env python3
"""Add the EXTBlock and nSD markers that Magic leaves off IHP poly resistors, in place: gds_fixup.py FILE.gds"""

import os
import re
import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
NSD = (7, 0)
PSD = (14, 0)
RES = (24, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)

# Rsil.e, and Magic's own merge of neighbouring EXTBlock shapes
ENCLOSURE_UM = 0.18
MERGE_UM = 0.155


class FixupError(Exception):
    pass


def own_region(cell, layer):
    return db.Region(cell.shapes(layer)).merged()


def kind_of(cell, bodies):
    if not (own_region(cell, RES) & bodies).is_empty():
        return "rsil"
    # Magic writes rppd and rhigh alike, so the generator's cell name is the only thing that tells them apart
    found = re.match(r"(rhigh|rppd)(_|$)", cell.name)
    if not found:
        raise FixupError(f"cell {cell.name} holds a poly resistor that is not in a kit rppd, rhigh or rsil cell")
    return found[1]


def markers(layout, cell, layers):
    polyres = own_region(cell, layers[POLYRES])
    if polyres.is_empty():
        return {}
    bodies = (own_region(cell, layers[GATPOLY]) + polyres).merged().interacting(polyres)
    kind = kind_of(cell, bodies)

    if kind == "rsil":
        grow = round(ENCLOSURE_UM / layout.dbu)
        merge = round(MERGE_UM / layout.dbu)
        return {EXTBLOCK: bodies.sized(grow).sized(merge).sized(-merge)}

    # Rhi.b wants nSD identical to pSD, so both markers copy the pSD that Magic drew around the body
    implant = own_region(cell, layers[PSD]).interacting(bodies)
    if implant.is_empty():
        raise FixupError(f"the {kind} in cell {cell.name} has no pSD around it")
    if not implant.interacting(own_region(cell, layers[ACTIV])).is_empty():
        raise FixupError(f"the pSD of the {kind} in cell {cell.name} joins a diffusion, so it can't carry the markers")
    added = {EXTBLOCK: implant}
    if kind == "rhigh":
        added[NSD] = implant
    return added


def fix(path):
    if not path.is_file():
        raise FixupError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise FixupError(f"{path}: unreadable GDS ({error})") from None
    if layout.cells() == 0:
        raise FixupError(f"{path}: no cells")

    layers = {spec: layout.layer(*spec) for spec in (ACTIV, GATPOLY, NSD, PSD, RES, EXTBLOCK, POLYRES)}
    changed = 0
    for cell in layout.each_cell():
        for spec, region in markers(layout, cell, layers).items():
            present = own_region(cell, layers[spec])
            if (region - present).is_empty():
                continue
            cell.shapes(layers[spec]).clear()
            cell.shapes(layers[spec]).insert((present + region).merged())
            changed += 1

    # Nothing is written for a layout that needs nothing, so the file stays byte for byte as it was
    if changed:
        scratch = path.with_name(path.name + ".fixup")
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        layout.write(str(scratch), options)
        os.replace(scratch, path)
    return changed


def main(argv):
    if len(argv) != 2:
        print("usage: gds_fixup.py FILE.gds", file=sys.stderr)
        return 2
    try:
        changed = fix(Path(argv[1]))
    except FixupError as error:
        print(f"gds_fixup: {error}", file=sys.stderr)
        return 1
    print(f"gds_fixup: {argv[1]}: {changed} marker layer(s) added" if changed else f"gds_fixup: {argv[1]}: no marker to add")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
