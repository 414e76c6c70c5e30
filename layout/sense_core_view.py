import argparse

import gdstk

GAP = 20.0  # um between cells


def load(path, name):
    library = gdstk.read_gds(path)
    cells = {cell.name: cell for cell in library.cells}
    if name not in cells:
        raise SystemExit(f"{path}: no cell {name}")
    return cells[name], library.cells


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--output", default="build/gds/sense_core_view.gds")
    options = parser.parse_args()

    view = gdstk.Library("sense_core_view")
    top = gdstk.Cell("sense_core_view")
    cells = {}
    for name in ("cap_array", "bias_mirror", "comparator"):
        cell, members = load(f"{options.gds}/{name}.gds", name)
        for member in members:
            if member.name in {added.name for added in view.cells}:
                raise SystemExit(f"cell {member.name} of {name} is already in the view")
            view.add(member)
        cells[name] = cell

    # PLACEMENT
    # Array and mirror side by side on top, the comparator below them, all lower-left aligned.
    (array_x, array_y), (array_right, _) = cells["cap_array"].bounding_box()
    (mirror_x, mirror_y), _ = cells["bias_mirror"].bounding_box()
    (comparator_x, comparator_y), (_, comparator_top) = cells["comparator"].bounding_box()
    row_y = comparator_top - comparator_y + GAP
    top.add(gdstk.Reference(cells["comparator"], (-comparator_x, -comparator_y)))
    top.add(gdstk.Reference(cells["cap_array"], (-array_x, row_y - array_y)))
    top.add(gdstk.Reference(cells["bias_mirror"], (array_right - array_x + GAP - mirror_x, row_y - mirror_y)))

    view.add(top)
    view.write_gds(options.output)
    (left, bottom), (right, upper) = top.bounding_box()
    print(f"written {options.output}, {right - left:.1f} x {upper - bottom:.1f} um")


if __name__ == "__main__":
    main()
