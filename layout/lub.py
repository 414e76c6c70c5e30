#!/usr/bin/env python3
import math
import sys

import klayout.db as db

from gds_file import LayoutError, input_paths, flat_region, read_top

# KIT LAYERS
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

DISK_VERTICES = 512


def nplus_and_ties(layout, top):
    activ, psd, nsd_block, nwell, pwell_block = (
        flat_region(layout, top, *layer) for layer in (ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK))

    # N+ is Activ outside pSD and nSD:block and a tie is Activ under pSD, both only in the p-well left
    # outside NWell and PWell:block, as the kit's deck derives them. NMOS gates stay in the N+ area
    # because LU.b covers any portion of N+ Activ in the p-well.
    pwell_outside = nwell + pwell_block
    nplus = activ - psd - nsd_block - pwell_outside
    ties = (activ & psd) - pwell_outside
    return nplus.merged(), ties.merged()


def disk(radius):
    # Vertices are truncated toward the centre, so the polygon lies inside the circle and the
    # distance found can only be high, by less than 2 nm at 20 um.
    points = []
    for index in range(DISK_VERTICES):
        angle = 2 * math.pi * index / DISK_VERTICES
        point = db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle)))
        if not points or point != points[-1]:
            points.append(point)
    return db.Polygon(points)


def covered(nplus, ties, radius):
    return (nplus - ties.minkowski_sum(disk(radius))).is_empty()


def farthest_distance(nplus, ties, path):
    """Largest distance in database units from a point of `nplus` to the nearest tie."""
    box = nplus.bbox() + ties.bbox()
    high = math.ceil(math.hypot(box.width(), box.height()) / math.cos(math.pi / DISK_VERTICES)) + 2
    if not covered(nplus, ties, high):
        raise LayoutError(f"{path}: N+ area not covered by ties grown to the layout's diagonal")

    # BISECTION
    low = 0
    while high - low > 1:
        middle = (low + high) // 2
        if covered(nplus, ties, middle):
            high = middle
        else:
            low = middle
    return high


def measure(path):
    layout, top = read_top(path)
    nplus, ties = nplus_and_ties(layout, top)
    if nplus.is_empty():
        return 0.0, 0
    if ties.is_empty():
        raise LayoutError(f"{path}: N+ area outside a well but no substrate tie")
    return farthest_distance(nplus, ties, path) * layout.dbu, nplus.count()


def main():

    distance, shapes = 0.0, 0
    try:
        for path in input_paths("Largest distance from N+ area outside a well to a substrate tie (LU.b)."):
            file_distance, file_shapes = measure(path)
            distance = max(distance, file_distance)
            shapes += file_shapes
    except LayoutError as error:
        sys.exit(f"lub.py: {error}")

    print(f"lub_distance_um = {distance:.2f}")
    print(f"lub_nplus_shapes = {shapes}")


if __name__ == "__main__":
    main()
