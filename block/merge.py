# ----------------------------------------------------------------------
# merge.py   GDS of the routed block from DEF and cells
# ----------------------------------------------------------------------

import argparse
import os
import sys

import klayout.db as db


class MergeError(Exception):
    pass


def readable(path):
    if not os.path.isfile(path) or not os.access(path, os.R_OK):
        raise MergeError(f"cannot read {path}")
    return os.path.abspath(path)


def def_masters(def_file):
    masters = set()
    inside = False
    with open(def_file, encoding="utf-8", errors="replace") as handle:
        for line in handle:
            words = line.split()
            if words[:1] == ["COMPONENTS"]:
                inside = True
            elif words[:2] == ["END", "COMPONENTS"]:
                return masters
            elif inside and words[:1] == ["-"]:
                if len(words) < 3:
                    raise MergeError(f"unreadable component in {def_file}: {line.strip()}")
                masters.add(words[2])
    if inside:
        raise MergeError(f"{def_file} has no END COMPONENTS")
    return masters


def lef_macros(lef_files):
    macros = set()
    for path in lef_files:
        with open(path, encoding="utf-8", errors="replace") as handle:
            for line in handle:
                words = line.split()
                if words[:1] == ["MACRO"] and len(words) > 1:
                    macros.add(words[1])
    return macros


def load_options(tech_file, map_file, lef_files):
    tech = db.Technology()
    tech.load(tech_file)
    options = tech.load_layout_options
    config = options.lefdef_config

    # KLayout resolves relative LEF paths against the DEF's folder, and a
    # mirrored row is only placed right when the cell LEF gives the macro size.
    config.map_file = map_file
    config.lef_files = lef_files
    config.read_lef_with_def = False
    options.lefdef_config = config
    return options


def merge(def_file, lef_files, gds_files, tech_file, map_file, top_name, out_file):
    def_file = readable(def_file)
    lef_files = [readable(path) for path in lef_files]
    gds_files = [readable(path) for path in gds_files]
    tech_file = readable(tech_file)
    map_file = readable(map_file)

    # KLayout would put a dummy macro in and misplace the mirrored rows.
    unknown = sorted(def_masters(def_file) - lef_macros(lef_files))
    if unknown:
        raise MergeError(f"no LEF file gives the macro of {', '.join(unknown)} used in {def_file}")

    # routing, pins and vias
    layout = db.Layout()
    try:
        layout.read(def_file, load_options(tech_file, map_file, lef_files))
    except RuntimeError as error:
        raise MergeError(f"cannot read {def_file}: {error}") from None
    top = layout.cell(top_name)
    if top is None:
        raise MergeError(f"{def_file} holds no design {top_name}")

    # LEF abstracts out, cell layouts in
    for cell in layout.each_cell():
        if cell.cell_index() != top.cell_index() and not cell.name.startswith("VIA_"):
            cell.clear()
    for path in gds_files:
        try:
            layout.read(path)
        except RuntimeError as error:
            raise MergeError(f"cannot read {path}: {error}") from None

    merged = db.Layout()
    merged.dbu = layout.dbu
    merged.create_cell(top_name).copy_tree(layout.cell(top_name))

    empty = sorted(cell.name for cell in merged.each_cell() if cell.is_empty())
    if empty:
        raise MergeError(f"no layout in {', '.join(gds_files)} for {', '.join(empty)}")
    orphans = sorted(cell.name for cell in merged.each_cell()
                     if cell.name != top_name and cell.parent_cells() == 0)
    if orphans:
        raise MergeError(f"cells outside {top_name}: {', '.join(orphans)}")

    save = db.SaveLayoutOptions()
    save.format = "GDS2"
    partial = out_file + ".tmp"
    merged.write(partial, save)
    os.replace(partial, out_file)


def main(argv):
    parser = argparse.ArgumentParser(description="Merge the routed block's DEF with the cell GDS files.")
    parser.add_argument("--def", dest="def_file", required=True)
    parser.add_argument("--lef", action="append", required=True)
    parser.add_argument("--gds", action="append", required=True)
    parser.add_argument("--tech", required=True, help="KLayout technology of the kit's OpenROAD platform")
    parser.add_argument("--map", required=True, help="layer map of the kit's OpenROAD platform")
    parser.add_argument("--top", default="fabiser_block")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        merge(args.def_file, args.lef, args.gds, args.tech, args.map, args.top, args.out)
    except MergeError as error:
        print(f"merge.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
