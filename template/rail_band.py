#!/usr/bin/env python3
# ----------------------------------------------------------------------
# rail_band.py   Cell Metal2, Metal3 and vias inside the rail bands
# ----------------------------------------------------------------------
# A block's power grid drops a via stack from each strap onto a rail
# wherever the two cross, so no cell shape of these layers may stand in
# the band of either rail at any x. A shape that touches a band's edge
# stays outside it.

import argparse
import os
import re
import sys
from collections import namedtuple

import klayout.db as db

TEMPLATE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "template.tcl")

RAILS = ("VSS", "VDD")

# record length 6, record type HEADER, two-byte integer
GDS_HEADER = b"\x00\x06\x00\x02"

# kit layers (sg13g2.lyp), each with the template bands that hold its pads
LAYERS = (
    ("Metal2", (10, 0), ("m2_rail_bands",)),
    ("Metal3", (30, 0), ("m3_rail_bands",)),
    ("Via1",   (19, 0), ("m2_rail_bands",)),
    ("Via2",   (29, 0), ("m2_rail_bands", "m3_rail_bands")),
)

Intrusion = namedtuple("Intrusion", "cell layer box rail band depth")


class RailBandError(Exception):
    pass


# ----------------------------------------------------------------------
# Template
# ----------------------------------------------------------------------

def read_bands(text, name, path):
    """The bands of one template variable as VSS and VDD (low, high) pairs."""
    match = re.search(rf"^\s*variable\s+{name}\s+\{{(.*)\}}\s*$", text, re.MULTILINE)
    if not match:
        raise RailBandError(f"rail_band: template {path} sets no {name}")
    bands = []
    for pair in re.findall(r"\{([^{}]*)\}", match.group(1)):
        try:
            low, high = (float(value) for value in pair.split())
        except ValueError:
            raise RailBandError(f"rail_band: template {path} has a garbled band {{{pair}}} "
                                f"in {name}") from None
        if high <= low:
            raise RailBandError(f"rail_band: template {path} has an empty band {{{pair}}} "
                                f"in {name}")
        bands.append((low, high))
    if len(bands) != len(RAILS):
        raise RailBandError(f"rail_band: template {path} gives {len(bands)} bands in {name}, "
                            f"not one for each of {' and '.join(RAILS)}")
    return bands


def template_bands(path=TEMPLATE):
    """The band of each checked layer and rail, in um, keyed by layer name."""
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise RailBandError(f"rail_band: cannot read template {path}: {error.strerror}") from None
    named = {}
    bands = {}
    for layer, _, names in LAYERS:
        for name in names:
            if name not in named:
                named[name] = read_bands(text, name, path)
        # a via takes the wider band of the two layers it has pads on
        bands[layer] = [(min(named[name][rail][0] for name in names),
                         max(named[name][rail][1] for name in names))
                        for rail in range(len(RAILS))]
    return bands


# ----------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------

def intrusions(path, cell_name, bands):
    """Every shape of a checked layer that enters a band, deepest first."""
    if not os.path.isfile(path):
        raise RailBandError(f"rail_band: no GDS file {path}")

    # KLayout reads other formats as well, so the GDS HEADER record is asked for.
    try:
        with open(path, "rb") as handle:
            start = handle.read(4)
    except OSError as error:
        raise RailBandError(f"rail_band: cannot read GDS file {path}: {error.strerror}") from None
    if start != GDS_HEADER:
        raise RailBandError(f"rail_band: {path} is not a GDS file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RailBandError(f"rail_band: cannot read GDS file {path}: {error}") from None
    if not layout.has_cell(cell_name):
        raise RailBandError(f"rail_band: GDS file {path} holds no cell {cell_name}")
    cell = layout.cell(cell_name)
    dbu = layout.dbu

    found = []
    for layer, (number, datatype), _ in LAYERS:
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text() or shape.polygon is None:
                shapes.next()
                continue
            polygon = shape.polygon.transformed(shapes.trans())
            box = polygon.bbox()
            for rail, (low, high) in zip(RAILS, bands[layer]):
                band = db.Box(box.left, round(low / dbu), box.right, round(high / dbu))
                inside = db.Region(polygon) & db.Region(band)
                if inside.is_empty():
                    continue
                found.append(Intrusion(cell_name, layer,
                                       tuple(round(value * dbu, 3) for value in
                                             (box.left, box.bottom, box.right, box.top)),
                                       rail, (low, high), round(inside.bbox().height() * dbu, 3)))
            shapes.next()
    found.sort(key=lambda item: (-item.depth, item.layer, item.box))
    return found


def describe(item):
    x0, y0, x1, y1 = item.box
    low, high = item.band
    return (f"rail_band: {item.cell} {item.layer} ({x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f}) "
            f"enters the {item.rail} band {low:.3f} to {high:.3f} by {item.depth:.3f} um")


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Lists cell Metal2, Metal3, Via1 and Via2 inside the template's rail bands.")
    parser.add_argument("gds", nargs="+", help="cell GDS files, each named after its cell")
    arguments = parser.parse_args(argv)

    try:
        bands = template_bands()
    except RailBandError as error:
        print(error, file=sys.stderr)
        return 1

    failed = False
    for path in arguments.gds:
        cell = os.path.basename(path).split(".")[0]
        try:
            found = intrusions(path, cell, bands)
        except RailBandError as error:
            print(error, file=sys.stderr)
            failed = True
            continue
        for item in found:
            print(describe(item))
        if found:
            print(f"rail_band: {cell} enters the rail bands {len(found)} times")
            failed = True
        else:
            print(f"rail_band: {cell} keeps the rail bands clear")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
