#!/usr/bin/env python3
# ----------------------------------------------------------------------
# rename_gds.py   Cells of design-point GDS files under new names
# ----------------------------------------------------------------------
# The top cell takes the new name and every subcell the new name as a
# prefix, so that the subcells of two design points cannot clash when
# their layouts are placed in one file.

import argparse
import os
import sys

import klayout.db as db


class RenameError(Exception):
    pass


def rename(source, target, old, new):
    """Reads source, renames its cells and writes target."""
    if not os.path.isfile(source):
        raise RenameError(f"rename_gds: no GDS file {source}")
    layout = db.Layout()
    try:
        layout.read(source)
    except RuntimeError as error:
        raise RenameError(f"rename_gds: cannot read GDS file {source}: {error}") from None
    tops = [cell.name for cell in layout.top_cells()]
    if tops != [old]:
        raise RenameError(f"rename_gds: GDS file {source} has the top cells {' '.join(tops) or 'none'}, "
                          f"not {old} alone")

    # every cell under the new name
    names = {cell.cell_index(): new if cell.name == old else f"{new}__{cell.name}" for cell in layout.each_cell()}
    for index, name in names.items():
        layout.cell(index).name = name

    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    temporary = target + ".tmp"
    try:
        layout.write(temporary, options)
        os.replace(temporary, target)
    except (RuntimeError, OSError) as error:
        if os.path.exists(temporary):
            os.remove(temporary)
        raise RenameError(f"rename_gds: cannot write GDS file {target}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Renames the cells of GDS files.")
    parser.add_argument("renames", nargs="+", metavar="OLD NEW SOURCE TARGET",
                        help="the top cell's name, its new name, the GDS file read and the one written")
    arguments = parser.parse_args(argv)
    if len(arguments.renames) % 4 != 0:
        parser.error("renames come in fours: OLD NEW SOURCE TARGET")
    renames = arguments.renames
    try:
        for at in range(0, len(renames), 4):
            old, new, source, target = renames[at:at + 4]
            rename(source, target, old, new)
    except RenameError as error:
        print(error, file=sys.stderr)
        return 1
    print(f"rename_gds: {len(renames) // 4} GDS files written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
