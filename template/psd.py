#!/usr/bin/env python3
# ----------------------------------------------------------------------
# psd.py   Full-width pSD bands on a Magic cell GDS
# ----------------------------------------------------------------------
# Magic stops its pSD short of the cell's side edges, so two abutted cells
# can leave a notch under pSD.b. The template's bands reach both edges of
# the cell boundary and merge with the neighbour's.

import argparse
import os
import re
import sys

import klayout.db as db

# kit layers (sg13g2.lyp)
PSD      = (14, 0)
BOUNDARY = (189, 4)

TEMPLATE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "template.tcl")


class PsdError(Exception):
    pass


def template_bands(path=TEMPLATE):
    """The pSD bands of template.tcl as (low, high) pairs in um."""
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise PsdError(f"psd: cannot read template {path}: {error.strerror}") from None
    match = re.search(r"^\s*variable\s+psd_bands\s+\{(.*)\}\s*$", text, re.MULTILINE)
    if not match:
        raise PsdError(f"psd: template {path} sets no psd_bands")
    bands = []
    for pair in re.findall(r"\{([^{}]*)\}", match.group(1)):
        fields = pair.split()
        try:
            low, high = (float(value) for value in fields)
        except ValueError:
            raise PsdError(f"psd: template {path} has a garbled pSD band {{{pair}}}") from None
        if high <= low:
            raise PsdError(f"psd: template {path} has an empty pSD band {{{pair}}}")
        bands.append((low, high))
    if not bands:
        raise PsdError(f"psd: template {path} sets no psd_bands")
    return bands


def add_bands(source, target, cell_name, bands):
    """Reads source, adds the bands to cell_name and writes target."""
    if not os.path.isfile(source):
        raise PsdError(f"psd: no GDS file {source}")
    layout = db.Layout()
    try:
        layout.read(source)
    except RuntimeError as error:
        raise PsdError(f"psd: cannot read GDS file {source}: {error}") from None
    if not layout.has_cell(cell_name):
        raise PsdError(f"psd: GDS file {source} holds no cell {cell_name}")
    cell = layout.cell(cell_name)

    boundary = layout.find_layer(*BOUNDARY)
    if boundary is None or cell.shapes(boundary).is_empty():
        raise PsdError(f"psd: cell {cell_name} in {source} has no boundary on layer "
                       f"{BOUNDARY[0]}/{BOUNDARY[1]}")
    edge = cell.bbox_per_layer(boundary)

    # bands, merged with Magic's own pSD
    psd = layout.layer(*PSD)
    region = db.Region(cell.shapes(psd))
    for low, high in bands:
        region.insert(db.Box(edge.left, round(low / layout.dbu), edge.right, round(high / layout.dbu)))
    region.merge()
    cell.shapes(psd).clear()
    cell.shapes(psd).insert(region)

    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    temporary = target + ".tmp"
    try:
        layout.write(temporary, options)
        os.replace(temporary, target)
    except (RuntimeError, OSError) as error:
        if os.path.exists(temporary):
            os.remove(temporary)
        raise PsdError(f"psd: cannot write GDS file {target}: {error}") from None
    return edge.width() * layout.dbu


def main(argv=None):
    parser = argparse.ArgumentParser(description="Adds the template's pSD bands to a Magic GDS.")
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--cell", help="cell name, by default the target's name")
    arguments = parser.parse_args(argv)
    cell = arguments.cell or os.path.basename(arguments.target).split(".")[0]
    try:
        width = add_bands(arguments.source, arguments.target, cell, template_bands())
    except PsdError as error:
        print(error, file=sys.stderr)
        return 1
    print(f"psd: {cell} {width:.2f} um wide, bands written to {arguments.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
