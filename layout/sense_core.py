import argparse
import math
import os
import sys

import gdstk

import comparator_cell
from shapes import box, layer_boxes, port, read_unit, snap, via

# ARRAY COUNTS
CTOP = 32
CBOT = 77
TRIM = (1, 2, 4, 8)                # TB0 to TB3
CX = 1
CY = 3
ROWS = 8                           # active rows, even; CTOP takes whole columns

# UNIT AND PITCH (um)
UNIT_CELL = "cmim_unit"
UNIT = 7.45                        # MIM side of the kit's cmim PCell
PLATE = 0.6                        # Metal5 bottom plate beyond the MIM (MIM.c)
GAP = 2.2                          # MIM to MIM between neighbours
CHANNEL = 8.0                      # MIM to MIM across the central routing channel
TRACK = 0.3                        # Metal4 track width in the channel
TRACKS = {"VG": 0.6, "TB3": 1.6, "TB2": 2.4, "TB1": 3.4, "TB0": 4.6}   # centres above the lower plates
VDIV_LINE = (1.1, 2.9)             # VDIV on TopMetal1 in the channel, above the lower plates
BRIDGE = 3.0                       # width of a plate-to-plate strap

# PLATE NETS: group -> (top plate, bottom plate)
NETS = {
    "CTOP": ("VDIV", "VTOP"),
    "CBOT": ("VDIV", "VSS"),
    "TB0": ("VDIV", "TB0"), "TB1": ("VDIV", "TB1"), "TB2": ("VDIV", "TB2"), "TB3": ("VDIV", "TB3"),
    "CX": ("VDIV", "VG"),
    "CY": ("VG", "VSS"),
    "DUMMY": ("VSS", "VSS"),
}
SYMBOLS = {"CTOP": "T", "CBOT": "B", "TB0": "0", "TB1": "1", "TB2": "2", "TB3": "3",
           "CX": "X", "CY": "Y", "DUMMY": "d"}


# CAP ARRAY PLACEMENT
def columns_for(total, rows, ctop):
    columns = math.ceil(total / rows)
    columns += columns % 2
    return max(columns, 2 * (ctop // rows) + 6)


def partner(cell, rows, columns):
    row, column = cell
    return rows - 1 - row, columns - 1 - column


def place_cap_array(ctop=CTOP, cbot=CBOT, trim=TRIM, cx=CX, cy=CY, rows=ROWS):
    """Group of every active cell, common-centroid about the array centre."""
    if rows % 2 or rows < 4:
        raise SystemExit("ROWS must be even and at least 4")
    if cx != 1 or trim[0] != 1 or cy not in (2, 3):
        raise SystemExit("the centre holds one CX, one TB0 unit and two or three CY units")
    if ctop % (2 * rows):
        raise SystemExit("CTOP must fill whole column pairs")
    if any(count % 2 for count in trim[1:]):
        raise SystemExit("TB1 and up must have even counts")

    total = ctop + cbot + sum(trim) + cx + cy
    columns = columns_for(total, rows, ctop)
    upper, lower = rows // 2 - 1, rows // 2
    left, right = columns // 2 - 1, columns // 2
    plan = {}

    def pair(cell, group, other=None):
        mate = partner(cell, rows, columns)
        if cell in plan or mate in plan:
            raise SystemExit(f"cell {cell} placed twice")
        plan[cell] = group
        plan[mate] = other or group

    # CENTRE
    pair((upper, left), "CX", "TB0")
    pair((upper, right), "CY")
    single = None
    if cy == 3:
        single = (lower, left - 1)
        plan[(upper, right + 1)] = "CY"

    # CTOP COLUMNS
    pairs = ctop // (2 * rows)
    step = (columns // 2) // pairs
    for index in range(pairs):
        column = step // 2 - 1 + index * step
        for row in range(rows):
            pair((row, column), "CTOP")

    # TRIM ALONG THE CHANNEL
    spine = sorted((column for column in range(columns) if (upper, column) not in plan),
                   key=lambda column: (abs(column - (columns - 1) / 2), column))
    for bit, count in enumerate(trim[1:], start=1):
        for _ in range(count // 2):
            free = [column for column in spine
                    if (upper, column) not in plan and partner((upper, column), rows, columns) not in plan]
            if not free:
                raise SystemExit(f"no channel cell left for TB{bit}")
            pair((upper, free[0]), f"TB{bit}")

    # CBOT AND SPARE CELLS
    remaining = cbot
    if single:
        plan[single] = "CBOT"
        remaining -= 1
    free = [(row, column) for row in range(rows) for column in range(columns) if (row, column) not in plan]
    spare = len(free) - remaining
    edge = [cell for cell in free if cell[0] in (0, rows - 1) or cell[1] in (0, columns - 1)]
    edge.sort(key=lambda cell: -abs(cell[0] - (rows - 1) / 2) - abs(cell[1] - (columns - 1) / 2))
    if remaining % 2:
        corner = edge.pop(0)
        edge.remove(partner(corner, rows, columns))
        pair(corner, "CBOT", "DUMMY")
        spare -= 1
    while spare > 0:
        corner = edge.pop(0)
        edge.remove(partner(corner, rows, columns))
        pair(corner, "DUMMY")
        spare -= 2
    for cell in free:
        plan.setdefault(cell, "CBOT")

    counts = {group: sum(1 for value in plan.values() if value == group) for group in NETS}
    wanted = {"CTOP": ctop, "CBOT": cbot, "CX": cx, "CY": cy}
    wanted.update({f"TB{bit}": count for bit, count in enumerate(trim)})
    for group, count in wanted.items():
        if counts[group] != count:
            raise SystemExit(f"{group} placed {counts[group]} times, wanted {count}")
    return plan, rows, columns


def centroids(plan, rows, columns):
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    result = {}
    for group in NETS:
        cells = [cell for cell, value in plan.items() if value == group]
        if cells:
            row = sum(cell[0] for cell in cells) / len(cells) - centre[0]
            column = sum(cell[1] for cell in cells) / len(cells) - centre[1]
            result[group] = (len(cells), row, column)
    return result


def text_map(plan, rows, columns):
    lines = []
    for row in range(-1, rows + 1):
        if row == rows // 2:
            lines.append("   " + "-" * (2 * columns + 3))
        symbols = [SYMBOLS[plan.get((row, column), "DUMMY")] for column in range(-1, columns + 1)]
        lines.append(f"{row:>2} " + " ".join(symbols))
    return "\n".join(lines)


def clusters(plan, rows, columns, net):
    """Cells whose bottom plates are joined by Metal5 straps, the channel being a cut."""
    cells = {cell for cell, group in plan.items() if NETS[group][1] == net}
    seen, result = set(), []
    for start in sorted(cells):
        if start in seen:
            continue
        group, stack = [], [start]
        seen.add(start)
        while stack:
            row, column = stack.pop()
            group.append((row, column))
            for step_row, step_column in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                other = (row + step_row, column + step_column)
                if other in cells and other not in seen and not crosses_channel((row, column), other, rows):
                    seen.add(other)
                    stack.append(other)
        result.append(sorted(group))
    return result


def crosses_channel(one, other, rows):
    return {one[0], other[0]} == {rows // 2 - 1, rows // 2}


# CAP ARRAY DRAWING
class Grid:
    def __init__(self, rows, columns):
        self.rows, self.columns = rows, columns
        self.pitch = UNIT + GAP

    def x(self, column):
        return snap(column * self.pitch)

    def y(self, row):
        """Bottom of the MIM in this row; row 0 is at the top and rows below the channel drop further."""
        drop = CHANNEL - GAP if row >= self.rows // 2 else 0.0
        return snap(-row * self.pitch - drop)

    def centre(self, cell):
        row, column = cell
        return self.x(column) + UNIT / 2, self.y(row) + UNIT / 2

    def channel(self):
        """MIM edges bounding the channel: top of the lower row, bottom of the upper row."""
        return self.y(self.rows // 2) + UNIT, self.y(self.rows // 2 - 1)


def bridge(cell, layer, grid, one, other):
    (x0, y0), (x1, y1) = grid.centre(one), grid.centre(other)
    half = BRIDGE / 2
    if y0 == y1:
        box(cell, layer, min(x0, x1), y0 - half, max(x0, x1), y0 + half)
    else:
        box(cell, layer, x0 - half, min(y0, y1), x0 + half, max(y0, y1))


def ring_cells(rows, columns):
    cells = [(row, column) for row in (-1, rows) for column in range(-1, columns + 1)]
    cells += [(row, column) for row in range(rows) for column in (-1, columns)]
    return cells


def outward(cell, rows, columns):
    row, column = cell
    if row == -1:
        return 0, 1
    if row == rows:
        return 0, -1
    return (-1, 0) if column == -1 else (1, 0)


def draw_cap_array(unit, plan, rows, columns, name="cap_array"):
    grid = Grid(rows, columns)
    cell = gdstk.Cell(name)
    upper, lower = rows // 2 - 1, rows // 2
    channel_low, channel_high = grid.channel()
    ring = ring_cells(rows, columns)
    groups = dict(plan)
    groups.update({position: "DUMMY" for position in ring})

    # UNITS
    for position in groups:
        row, column = position
        cell.add(gdstk.Reference(unit, (grid.x(column), grid.y(row))))

    # RING EXTENT AND BUSES
    left = grid.x(-1)
    right = grid.x(columns) + UNIT
    top = grid.y(-1) + UNIT
    bottom = grid.y(rows)
    bus_width = 1.0
    vss_offset, vtop_offset = 3.4, 5.2
    tie_via, tie_pad = 1.71, 2.6

    def loop(offset):
        inner = offset
        outer = offset + bus_width
        opening = (channel_low + PLATE + min(TRACKS.values()) - TRACK / 2 - 0.4,
                   channel_low + PLATE + max(TRACKS.values()) + TRACK / 2 + 0.4)
        box(cell, "Metal4", left - outer, top + inner, right + outer, top + outer)
        box(cell, "Metal4", left - outer, bottom - outer, right + outer, bottom - inner)
        box(cell, "Metal4", right + inner, bottom - outer, right + outer, top + outer)
        box(cell, "Metal4", left - outer, opening[1], left - inner, top + outer)
        box(cell, "Metal4", left - outer, bottom - outer, left - inner, opening[0])
        return offset + bus_width / 2

    vss_line = loop(vss_offset)
    vtop_line = loop(vtop_offset)
    port(cell, "VSS", "Metal4", right - 20, top + vss_offset, right - 10, top + vss_offset + bus_width)
    port(cell, "VTOP", "Metal4", right - 20, top + vtop_offset, right - 10, top + vtop_offset + bus_width)

    # DUMMY TIES
    # Each ring unit ties its top plate to its own bottom plate outside the MIM and reaches the VSS bus.
    for position in ring:
        x, y = grid.centre(position)
        dx, dy = outward(position, rows, columns)
        edge = UNIT / 2
        if dx:
            side = x + dx * edge
            box(cell, "TopMetal1", side - dx * 0.5, y - 1.5, side + dx * tie_pad, y + 1.5)
            box(cell, "Metal5", side - dx * 0.5, y - 0.6, side + dx * (vss_line + 0.3), y + 0.6)
            via(cell, "TopVia1", side + dx * tie_via, y)
            via(cell, "Via4", side + dx * vss_line, y)
        else:
            side = y + dy * edge
            box(cell, "TopMetal1", x - 1.5, side - dy * 0.5, x + 1.5, side + dy * tie_pad)
            box(cell, "Metal5", x - 0.6, side - dy * 0.5, x + 0.6, side + dy * (vss_line + 0.3))
            via(cell, "TopVia1", x, side + dy * tie_via)
            via(cell, "Via4", x, side + dy * vss_line)

    # BOTTOM PLATE STRAPS
    for position, group in groups.items():
        net = NETS[group][1]
        if net in TRACKS:
            continue
        for step in ((0, 1), (1, 0)):
            other = (position[0] + step[0], position[1] + step[1])
            if other not in groups or NETS[groups[other]][1] != net:
                continue
            if crosses_channel(position, other, rows):
                continue
            if position in ring and other in ring:
                continue
            bridge(cell, "Metal5", grid, position, other)

    # TOP PLATE STRAPS
    for position, group in plan.items():
        net = NETS[group][0]
        for step in ((0, 1), (1, 0), (0, -1), (-1, 0)):
            other = (position[0] + step[0], position[1] + step[1])
            if crosses_channel(position, other, rows):
                continue
            if net == "VDIV" and step in ((0, 1), (1, 0)) and NETS[plan.get(other, "DUMMY")][0] == "VDIV" \
                    and other in plan:
                bridge(cell, "TopMetal1", grid, position, other)
            if net == "VSS" and other in ring:
                bridge(cell, "TopMetal1", grid, position, other)
                break

    # VTOP EXITS
    used = set()
    for group in clusters(plan, rows, columns, "VTOP"):
        edge_cells = [position for position in group if position[0] in (0, rows - 1)]
        if not edge_cells:
            raise SystemExit(f"VTOP cluster {group} does not reach the top or bottom edge")
        row, column = edge_cells[0]
        dy = 1 if row == 0 else -1
        gap_side = next((side for side in (1, -1) if (row, column, side) not in used), None)
        used.add((row, column, gap_side))
        gap_x = snap(grid.x(column) + (UNIT + GAP / 2 if gap_side > 0 else -GAP / 2))
        plate_edge = grid.y(row) + (UNIT + PLATE if dy > 0 else -PLATE)
        end = (top if dy > 0 else bottom) + dy * vtop_line
        box(cell, "Metal5", gap_x - 0.2, plate_edge - dy * 0.2, gap_x + 0.2, end + dy * 0.3)
        inner_x = grid.x(column) + (UNIT + PLATE - 0.1 if gap_side > 0 else -PLATE + 0.1)
        box(cell, "Metal5", gap_x, plate_edge - dy * 0.2, inner_x, plate_edge + dy * 0.3)
        via(cell, "Via4", gap_x, end)

    # CHANNEL
    # Every bottom plate on a trim node or on VG drops onto its own Metal4 track in the channel. TB0 keeps the
    # widest space to the other tracks, because any coupling on TB0 moves the trim step directly.
    tracks = {net: snap(channel_low + PLATE + offset) for net, offset in TRACKS.items()}
    channel_end = left - vtop_offset - bus_width - 4.0
    reach = {net: channel_end for net in tracks}
    for position, group in plan.items():
        row, column = position
        bottom, top_net = NETS[group][1], NETS[group][0]
        if bottom not in tracks and top_net != "VG":
            continue
        if row not in (upper, lower):
            raise SystemExit(f"{group} at {position} is off the channel")
        centre = grid.centre(position)[0]
        into = 1 if row == upper else -1
        if bottom in tracks:
            x = centre - 1.5 * into
            plate_edge = channel_high - PLATE if row == upper else channel_low + PLATE
            target = tracks[bottom]
            box(cell, "Metal5", x - 0.3, plate_edge + 0.2 * into, x + 0.3, target)
            via(cell, "Via4", x, target)
            reach[bottom] = max(reach[bottom], x + 0.3)
        if top_net == "VG":
            # The TopVia1 sits where its TopMetal1 pad clears the plates of the far row.
            target = tracks["VG"]
            landing = snap(min(max(target, channel_low + 2.4), channel_high - 2.4))
            plate_edge = channel_high if row == upper else channel_low
            box(cell, "TopMetal1", centre - BRIDGE / 2, plate_edge + 0.5 * into,
                centre + BRIDGE / 2, landing - 0.63 * into)
            via(cell, "TopVia1", centre, landing)
            box(cell, "Metal5", centre - 0.31, min(landing, target) - 0.1, centre + 0.31, max(landing, target) + 0.1)
            via(cell, "Via4", centre, target)
            reach["VG"] = max(reach["VG"], centre + 0.3)
    for net, y in tracks.items():
        box(cell, "Metal4", channel_end, y - TRACK / 2, reach[net], y + TRACK / 2)
        port(cell, net, "Metal4", channel_end, y - TRACK / 2, channel_end + 2.0, y + TRACK / 2)

    # VDIV ACROSS THE CHANNEL
    line_low = snap(channel_low + PLATE + VDIV_LINE[0])
    line_high = snap(channel_low + PLATE + VDIV_LINE[1])
    vdiv_end = vdiv_reach(plan, grid)
    box(cell, "TopMetal1", channel_end, line_low, vdiv_end, line_high)
    port(cell, "VDIV", "TopMetal1", channel_end, line_low, channel_end + 2.0, line_high)
    for position, group in plan.items():
        row, column = position
        x = grid.centre(position)[0]
        if row not in (upper, lower) or NETS[group][0] != "VDIV" or x + BRIDGE / 2 > vdiv_end:
            continue
        if row == upper:
            box(cell, "TopMetal1", x - BRIDGE / 2, line_high - 0.1, x + BRIDGE / 2, channel_high + 0.5)
        else:
            box(cell, "TopMetal1", x - BRIDGE / 2, channel_low - 0.5, x + BRIDGE / 2, line_low + 0.1)
    return cell


def vdiv_reach(plan, grid):
    """Right end of the VDIV line in the channel, short of the first VG stub."""
    stubs = [grid.centre(cell)[0] for cell, group in plan.items() if NETS[group][0] == "VG"]
    return min(stubs) - BRIDGE / 2 - 1.7


def check_vdiv(plan, rows, columns):
    """Top plates on VDIV form one net through the straps and the left part of the channel."""
    grid = Grid(rows, columns)
    upper, lower = rows // 2 - 1, rows // 2
    end = vdiv_reach(plan, grid)
    cells = {cell for cell, group in plan.items() if NETS[group][0] == "VDIV"}
    channel = {cell for cell in cells if cell[0] in (upper, lower) and grid.centre(cell)[0] + BRIDGE / 2 <= end}
    start = next(iter(channel))
    seen, stack = {start} | channel, list(channel)
    while stack:
        row, column = stack.pop()
        for step_row, step_column in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            other = (row + step_row, column + step_column)
            if other in cells and other not in seen and not crosses_channel((row, column), other, rows):
                seen.add(other)
                stack.append(other)
    if seen != cells:
        raise SystemExit(f"VDIV top plates not joined: {sorted(cells - seen)}")


def check_vss(plan, rows, columns):
    for group in clusters(plan, rows, columns, "VSS"):
        if not any(row in (0, rows - 1) or column in (0, columns - 1) for row, column in group):
            raise SystemExit(f"VSS cluster {group} does not reach the dummy ring")


# BIAS MIRROR BRANCHES: drain net, units, map symbol
BRANCHES = (
    ("IBIAS", 2, "R"),                 # reference diode, always first
    ("ITAIL", 8, "T"),
    ("ISTAGE", 4, "S"),
    ("ICAS", 1, "C"),
    ("IOUT", 1, "O"),
)
HYSTERESIS = "IHYST"                   # 2u/44u source beyond the left dummy
# Drain tracks from the row upwards. ISTAGE takes the lowest track, over the n-well and well clear of the
# bias tracks, because its coupling to ITAIL and ICAS on either side slowed the second stage.
TRACK_ORDER = ("ISTAGE", "IBIAS", "ITAIL", "ICAS", "IOUT")

# MIRROR UNITS AND SPACING (um)
PMOS_UNIT = "pmos_unit"
PMOS_HYSTERESIS = "pmos_hysteresis"
UNIT_GAP = 0.8                         # active to active along the row
HYSTERESIS_GAP = 1.2                   # hysteresis active to the left dummy
RING_CLEARANCE = 1.5                   # row actives to the inside of the tap ring
TAP = 1.0                              # ntap1 and ptap1 width (NBL.a)
WELL_MARGIN = 0.24                     # NWell and nBuLay beyond the ntap1 (NW.e)
TIE_SPACE = 0.8                        # NWell and nBuLay to the substrate tie (NBL.f asks 0.5)
TRACK_PITCH = 1.0                      # Metal3 branch tracks above the row
ISTAGE_SPACE = 3.0                     # ISTAGE track to the next track up
TRACK_WIDTH = 0.4
ISTAGE_WIDTH = 0.2                     # M3.a minimum, for the least area on ISTAGE
STRAP = 0.4                            # Metal2 gate strap
RISER = 0.3                            # Metal2 drain risers
PAD = 0.32                             # Metal1 over a contact that carries a Via1
GATE_PAD = 0.56                        # poly beyond the active for a gate contact at the side
SIDE_CONTACT = 0.38                    # centre of that contact from the active (Cnt.e with margin)
CONTACT = 0.16
CONTACT_PITCH = 0.34


# MIRROR PIECES
def extent(cell, layer):
    boxes = layer_boxes(cell, layer)
    if not boxes:
        raise SystemExit(f"{cell.name} has nothing on {layer}")
    return (min(b[0][0] for b in boxes), min(b[0][1] for b in boxes),
            max(b[1][0] for b in boxes), max(b[1][1] for b in boxes))


class Upright:
    """A kit transistor turned a quarter turn, source contacts at the bottom and drain contacts at the top."""

    def __init__(self, cell):
        self.cell = cell
        left, bottom, right, top = extent(cell, "Activ")
        poly = extent(cell, "GatPoly")
        self.width = top - bottom
        self.height = right - left
        self.origin = (top, -left)
        self.gate = (poly[0] - left, poly[2] - left)
        metal = layer_boxes(cell, "Metal1")
        middle = (left + right) / 2
        source = [b for b in metal if b[1][0] < middle]
        drain = [b for b in metal if b[0][0] > middle]
        self.source = (min(b[0][0] for b in source) - left, max(b[1][0] for b in source) - left)
        self.drain = (min(b[0][0] for b in drain) - left, max(b[1][0] for b in drain) - left)

    def place(self, cell, x, y=0.0):
        cell.add(gdstk.Reference(self.cell, (x + self.origin[0], y + self.origin[1]), rotation=math.pi / 2))


def contacts(cell, x0, y0, x1, y1, inset=0.25):
    """Contact array filling a box with the given inset, centred both ways."""
    columns = max(1, int((x1 - x0 - 2 * inset + CONTACT_PITCH - CONTACT) / CONTACT_PITCH + 1e-9))
    rows = max(1, int((y1 - y0 - 2 * inset + CONTACT_PITCH - CONTACT) / CONTACT_PITCH + 1e-9))
    left = snap((x0 + x1) / 2 - (columns * CONTACT_PITCH - CONTACT_PITCH + CONTACT) / 2)
    bottom = snap((y0 + y1) / 2 - (rows * CONTACT_PITCH - CONTACT_PITCH + CONTACT) / 2)
    for column in range(columns):
        for row in range(rows):
            x = left + column * CONTACT_PITCH
            y = bottom + row * CONTACT_PITCH
            box(cell, "Cont", x, y, x + CONTACT, y + CONTACT)


def tap(cell, x0, y0, x1, y1, kind):
    """Well or substrate tie drawn as the kit's ntap1 and ptap1 draw theirs."""
    box(cell, "Activ", x0, y0, x1, y1)
    box(cell, "Metal1", x0 + 0.08, y0 + 0.08, x1 - 0.08, y1 - 0.08)
    contacts(cell, x0, y0, x1, y1)
    if kind == "ntap":
        box(cell, "nBuLay", x0 - WELL_MARGIN, y0 - WELL_MARGIN, x1 + WELL_MARGIN, y1 + WELL_MARGIN)
    else:
        box(cell, "pSD", x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
        box(cell, "Substrate", x0, y0, x1, y1)


def gate_contact(cell, x, y, via_up=True):
    box(cell, "Cont", x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)
    box(cell, "Metal1", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    if via_up:
        via(cell, "Via1", x, y)


# BIAS MIRROR PLACEMENT
def place_bias_mirror(branches=BRANCHES):
    """Drain net of every unit along the row. Each branch is split into pairs mirrored about the row centre, and
    the pairs of a branch are spread evenly from the centre outwards. Units left over from odd counts pair up with
    each other, and the first of them takes the centre of an odd row."""
    total = sum(count for _, count, _ in branches)
    half = total // 2
    odd = [net for net, count, _ in branches if count % 2]
    row = [None] * total
    if total % 2:
        row[half] = odd.pop(0)
    slots = [None] * half
    for net, count, _ in sorted(branches, key=lambda branch: -(branch[1] // 2)):
        pairs = count // 2
        for index in range(pairs):
            ideal = (index + 0.5) * half / pairs - 0.5
            free = [slot for slot in range(half) if slots[slot] is None]
            slot = min(free, key=lambda slot: (abs(slot - ideal), slot))
            slots[slot] = (net, net)
    for left, right in zip(odd[0::2], odd[1::2]):
        slots[slots.index(None)] = (left, right)
    for slot, (left, right) in enumerate(slots):
        position = half - 1 - slot
        row[position], row[total - 1 - position] = left, right
    return row


def row_centroids(row, branches=BRANCHES):
    centre = (len(row) - 1) / 2
    result = {}
    for net, count, _ in branches:
        positions = [index for index, value in enumerate(row) if value == net]
        if len(positions) != count:
            raise SystemExit(f"{net} placed {len(positions)} times, wanted {count}")
        result[net] = (count, sum(positions) / count - centre)
    return result


def row_map(row, branches=BRANCHES):
    symbols = {net: symbol for net, _, symbol in branches}
    return "H d " + " ".join(symbols[net] for net in row) + " d"


# BIAS MIRROR DRAWING
def draw_bias_mirror(unit, hysteresis, row, branches=BRANCHES, name="bias_mirror"):
    cell = gdstk.Cell(name)
    pitch = unit.width + UNIT_GAP
    columns = ["DUMMY"] + row + ["DUMMY"]
    first = hysteresis.width + HYSTERESIS_GAP
    xs = [snap(first + index * pitch) for index in range(len(columns))]
    row_right = xs[-1] + unit.width
    gate_y = snap(sum(unit.gate) / 2)

    # UNITS
    hysteresis.place(cell, 0.0)
    for x in xs:
        unit.place(cell, x)
    box(cell, "pSD", -GATE_PAD - 0.14, -0.3, row_right + GATE_PAD + 0.14, unit.height + 0.18)

    # TAP RING, WELL AND SUBSTRATE TIE
    inner = (-RING_CLEARANCE, -RING_CLEARANCE, row_right + RING_CLEARANCE, hysteresis.height + RING_CLEARANCE)
    outer = (inner[0] - TAP, inner[1] - TAP, inner[2] + TAP, inner[3] + TAP)
    tap(cell, outer[0], outer[1], outer[2], inner[1], "ntap")
    tap(cell, outer[0], inner[3], outer[2], outer[3], "ntap")
    tap(cell, outer[0], inner[1], inner[0], inner[3], "ntap")
    tap(cell, inner[2], inner[1], outer[2], inner[3], "ntap")
    for x0, x1 in ((outer[0], inner[0]), (inner[2], outer[2])):
        box(cell, "Metal1", x0 + 0.08, outer[1] + 0.08, x1 - 0.08, outer[3] - 0.08)
    well = (outer[0] - WELL_MARGIN, outer[1] - WELL_MARGIN, outer[2] + WELL_MARGIN, outer[3] + WELL_MARGIN)
    box(cell, "NWell", *well)
    tie_top = well[1] - TIE_SPACE
    tap(cell, well[0], tie_top - TAP, well[2], tie_top, "ptap")
    edge = well[2]

    # SOURCES
    box(cell, "Metal1", 0.0, inner[1] - 0.5, row_right + SIDE_CONTACT + 0.16, unit.source[1])

    # DUMMIES
    # Gate, drain and source of each dummy go to VDD through a Metal1 strap on its outer side.
    for x, side in ((xs[0], -1), (row_right, 1)):
        strap = (x + side * (SIDE_CONTACT - 0.16), x + side * (SIDE_CONTACT + 0.16))
        box(cell, "GatPoly", x, gate_y - 0.3, x + side * GATE_PAD, gate_y + 0.3)
        gate_contact(cell, x + side * SIDE_CONTACT, gate_y, via_up=False)
        box(cell, "Metal1", strap[0], 0.0, strap[1], unit.drain[1])
        box(cell, "Metal1", x, unit.drain[0], strap[0], unit.drain[1])

    # GATES
    for index in range(1, len(columns) - 2):
        left, right = xs[index] + unit.width, xs[index + 1]
        box(cell, "GatPoly", left, unit.gate[0], right, unit.gate[1])
        gate_contact(cell, (left + right) / 2, gate_y)
    box(cell, "GatPoly", -GATE_PAD, gate_y - 0.3, 0.0, gate_y + 0.3)
    gate_contact(cell, -SIDE_CONTACT, gate_y)
    join_x = snap(row_right + 1.0)
    box(cell, "Metal2", -SIDE_CONTACT - 0.2, gate_y - STRAP / 2, join_x + RISER / 2, gate_y + STRAP / 2)

    # DRAINS
    # Every unit drops its drain onto its branch's Metal3 track in the same way, so the metal over the units is
    # alike for every branch. The reference diode is closed at the right end, between its track and the gate strap.
    via_y = snap(unit.drain[1] + 0.15)
    nets = [net for net, _, _ in branches]
    tracks = {}
    y = via_y + 0.9
    for net in TRACK_ORDER:
        tracks[net] = snap(y)
        y += ISTAGE_SPACE if net == "ISTAGE" else TRACK_PITCH
    reach = {net: edge for net in nets}
    for x, net in zip(xs[1:-1], row):
        centre = snap(x + unit.width / 2)
        box(cell, "Metal1", centre - 0.145, unit.drain[0], centre + 0.145, via_y)
        via(cell, "Via1", centre, via_y)
        box(cell, "Metal2", centre - RISER / 2, via_y, centre + RISER / 2, tracks[net])
        via(cell, "Via2", centre, tracks[net])
        reach[net] = min(reach[net], centre - 0.3)
    reference = tracks[nets[0]]
    box(cell, "Metal2", join_x - RISER / 2, gate_y, join_x + RISER / 2, reference)
    via(cell, "Via2", join_x, reference)
    for net, y in tracks.items():
        half = (ISTAGE_WIDTH if net == "ISTAGE" else TRACK_WIDTH) / 2
        box(cell, "Metal3", reach[net], y - half, edge, y + half)
        port(cell, net, "Metal3", edge - 1.0, y - half, edge, y + half)

    # HYSTERESIS DRAIN
    centre = hysteresis.width / 2
    top_via = snap(hysteresis.drain[1] + 0.15)
    box(cell, "Metal1", centre - 0.145, hysteresis.drain[0], centre + 0.145, top_via)
    via(cell, "Via1", centre, top_via)
    box(cell, "Metal2", centre - RISER / 2, top_via, centre + RISER / 2, well[3])
    port(cell, HYSTERESIS, "Metal2", centre - RISER / 2, well[3] - 1.0, centre + RISER / 2, well[3])

    # SUPPLY PORTS
    port(cell, "VDD", "Metal1", outer[2] - 2.08, outer[1] + 0.08, outer[2] - 0.08, inner[1] - 0.08)
    port(cell, "VSS", "Metal1", well[2] - 2.08, tie_top - TAP + 0.08, well[2] - 0.08, tie_top - 0.08)
    return cell


# PCELLS: file name -> kit PCell and parameters, drawn one KLayout run each
PCELLS = {
    "cap_array": {UNIT_CELL: ("cmim", f"w={UNIT}u l={UNIT}u")},
    "bias_mirror": {PMOS_UNIT: ("pmos", "w=2u l=10u ng=1"), PMOS_HYSTERESIS: ("pmos", "w=2u l=44u ng=1")},
    "comparator": comparator_cell.pcell_list(),
}


# MAIN
def build_cap_array(pcells, cbot):
    unit = read_unit(os.path.join(pcells, f"{UNIT_CELL}.gds"), UNIT_CELL)
    plan, rows, columns = place_cap_array(cbot=cbot)
    check_vdiv(plan, rows, columns)
    check_vss(plan, rows, columns)
    array = draw_cap_array(unit, plan, rows, columns)
    (x0, y0), (x1, y1) = array.bounding_box()
    print(f"cap_array: {rows} x {columns} units in a ring of dummies, pitch {UNIT + GAP:.2f} um, "
          f"{x1 - x0:.1f} x {y1 - y0:.1f} um")
    print(text_map(plan, rows, columns))
    for group, (count, row, column) in centroids(plan, rows, columns).items():
        print(f"{group:>5} {count:>3} units, centroid off centre by {row:+.2f} rows {column:+.2f} columns")
    return array, [unit]


def build_bias_mirror(pcells):
    unit = read_unit(os.path.join(pcells, f"{PMOS_UNIT}.gds"), PMOS_UNIT)
    hysteresis = read_unit(os.path.join(pcells, f"{PMOS_HYSTERESIS}.gds"), PMOS_HYSTERESIS)
    row = place_bias_mirror()
    spread = row_centroids(row)
    mirror = draw_bias_mirror(Upright(unit), Upright(hysteresis), row)
    (x0, y0), (x1, y1) = mirror.bounding_box()
    print(f"bias_mirror: {len(row)} units and 2 dummies in one row, pitch {Upright(unit).width + UNIT_GAP:.2f} um, "
          f"{x1 - x0:.1f} x {y1 - y0:.1f} um")
    print(row_map(row))
    for net, (count, offset) in spread.items():
        print(f"{net:>6} {count:>2} units, centroid off centre by {offset:+.2f} units")
    return mirror, [unit, hysteresis]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cells", nargs="*", default=list(PCELLS))
    parser.add_argument("--list", action="store_true", help="print the PCells of the cells, one a line, and stop")
    parser.add_argument("--pcells", default="build/pcell")
    parser.add_argument("--output", default="build/gds")
    parser.add_argument("--cbot", type=int, default=CBOT)
    arguments = parser.parse_args()

    builders = {"cap_array": lambda: build_cap_array(arguments.pcells, arguments.cbot),
                "bias_mirror": lambda: build_bias_mirror(arguments.pcells),
                "comparator": lambda: comparator_cell.build_comparator(arguments.pcells)}
    unknown = [name for name in arguments.cells if name not in builders]
    if unknown:
        raise SystemExit(f"no cell {', '.join(unknown)}; known: {', '.join(builders)}")

    if arguments.list:
        for name in arguments.cells:
            for pcell, (kind, parameters) in PCELLS[name].items():
                print(pcell, kind, parameters)
        return 0

    os.makedirs(arguments.output, exist_ok=True)
    for name in arguments.cells:
        top, units = builders[name]()
        library = gdstk.Library("sense_core", unit=1e-6, precision=1e-9)
        library.add(top, *units)
        path = os.path.join(arguments.output, f"{name}.gds")
        library.write_gds(path)
        print(f"written to {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
