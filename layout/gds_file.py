import argparse
import os

import klayout.db as db

GDS_HEADER = b"\x00\x06\x00\x02"


class LayoutError(Exception):
    pass


def drawn_cells(netlist, folder):
    """GDS files of the cells that a netlist defines, so that the figures belong to the circuit simulated."""
    if not os.path.isfile(netlist):
        raise LayoutError(f"{netlist}: no such netlist")
    with open(netlist, errors="replace") as stream:
        names = [line.split()[1] for line in stream if line.lower().startswith(".subckt") and len(line.split()) > 1]
    paths = [os.path.join(folder, f"{name}.gds") for name in names]
    paths = [path for path in paths if os.path.isfile(path)]
    if not paths:
        raise LayoutError(f"{netlist}: defines no cell with a GDS in {folder}")
    return paths


def input_paths(description):
    """GDS files named on the command line, and those of every cell that --cells-of NETLIST defines."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("gds", nargs="*", help="GDS files with one top cell each")
    parser.add_argument("--cells-of", metavar="NETLIST", help="also every cell that NETLIST defines, from --gds-dir")
    parser.add_argument("--gds-dir", default="build/gds")
    arguments = parser.parse_args()
    paths = list(arguments.gds)
    if arguments.cells_of:
        paths += drawn_cells(arguments.cells_of, arguments.gds_dir)
    if not paths:
        raise LayoutError("no GDS file given")
    return paths


def read_top(path):
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such file")
    with open(path, "rb") as stream:
        start = stream.read(len(GDS_HEADER))
    if start != GDS_HEADER:
        raise LayoutError(f"{path}: not a GDS file")

    # Reader warnings are switched off because klayout prints them on standard output, among the figures.
    options = db.LoadLayoutOptions()
    options.warn_level = 0
    layout = db.Layout()
    try:
        layout.read(path, options)
    except RuntimeError as error:
        reason = str(error).splitlines()[0].split(", in file")[0]
        raise LayoutError(f"{path}: unreadable GDS ({reason})") from error

    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells where one is needed")
    return layout, tops[0]


def flat_region(layout, cell, layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def to_dbu(layout, microns, what):
    """A rule value in database units, which must be whole so that no rounding moves a limit."""
    units = microns / layout.dbu
    if abs(units - round(units)) > 1e-6:
        raise LayoutError(f"{what} of {microns} um is not on the {layout.dbu} um database grid")
    return round(units)
