import argparse
import os
import sys

import gdstk

from shapes import box, layer_boxes, port, read_unit, snap, via

# DEVICES: instance, drain, gate, source, bulk
DEVICES = (
    ("XD1", "P2", "P2", "VSS", "P2"),
    ("XD2", "VSS", "VSS", "P1", "VSS"),
    ("XD3", "VMEMS", "VMEMS", "P2", "VMEMS"),
)
WIDTH = 20.0
LENGTH = 0.45
FINGERS = 4                        # 5 um fingers keep the well of D1 small and square
UNIT = "pmos_hv_diode"
PORTS = ("P1", "P2", "VMEMS", "VSS")

# DIODE (um)
NECK = 0.35                        # active to the gate bar
GATE_BAR = 0.3
TAP_GAP = 0.35                     # gate bar to the well tap
TAP = 0.5                          # well tap height
WELL_MARGIN = 0.62                 # NW.e1, tap under ThickGateOx
SOURCE_DROP = 0.6                  # active to the source bar
SOURCE_BAR = 0.4
CONTACT = 0.16
CONTACT_PITCH = 0.34

# RINGS AROUND D1 (um)
RING_GAP = 0.9                     # NWell to substrate tie, each side
TIE = 0.6                          # substrate tie ring width
COLLECTOR = 2.0                    # collector NWell ring width
COLLECTOR_TAP = 1.0                # its tap, centred in the ring
WELL_SPACE = 3.0                   # between wells on different nets (NW.b1 asks 1.8)

# ROUTING (um)
LINE = 0.5                         # Metal2 and Metal3 width
CHANNEL = 1.2                      # collector ring to the VMEMS line, VMEMS line to the P2 line
RISER_OFFSET = 0.8                 # P2 riser beyond the D3 well


# PIECES
def contact_row(cell, x0, y0, x1, y1, inset=0.1):
    """Contacts filling a box with the given inset, centred both ways."""
    columns = max(1, int((x1 - x0 - 2 * inset - CONTACT) / CONTACT_PITCH + 1e-9) + 1)
    rows = max(1, int((y1 - y0 - 2 * inset - CONTACT) / CONTACT_PITCH + 1e-9) + 1)
    left = snap((x0 + x1) / 2 - ((columns - 1) * CONTACT_PITCH + CONTACT) / 2)
    bottom = snap((y0 + y1) / 2 - ((rows - 1) * CONTACT_PITCH + CONTACT) / 2)
    for column in range(columns):
        for row in range(rows):
            x = left + column * CONTACT_PITCH
            y = bottom + row * CONTACT_PITCH
            box(cell, "Cont", x, y, x + CONTACT, y + CONTACT)


def tie(cell, x0, y0, x1, y1, kind, metal=True):
    box(cell, "Activ", x0, y0, x1, y1)
    if metal:
        box(cell, "Metal1", x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05)
    contact_row(cell, x0, y0, x1, y1)
    if kind == "ptap":
        box(cell, "pSD", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
        box(cell, "Substrate", x0, y0, x1, y1)


def ring_sides(inner, width):
    """Four boxes of a ring; the horizontal sides take the corners."""
    x0, y0, x1, y1 = inner
    return ((x0 - width, y0 - width, x1 + width, y0), (x0 - width, y1, x1 + width, y1 + width),
            (x0 - width, y0, x0, y1), (x1, y0, x1 + width, y1))


def tie_ring(cell, inner, width, kind):
    for side in ring_sides(inner, width):
        tie(cell, *side, kind, metal=False)
    for side in ring_sides(grow(inner, 0.05), width - 0.1):
        box(cell, "Metal1", *side)


def grow(outline, margin):
    x0, y0, x1, y1 = outline
    return (x0 - margin, y0 - margin, x1 + margin, y1 + margin)


def ring_figures(inner, width):
    """Area and perimeter of a ring of this inner outline and width."""
    outer = grow(inner, width)
    area = (outer[2] - outer[0]) * (outer[3] - outer[1]) - (inner[2] - inner[0]) * (inner[3] - inner[1])
    perimeter = 2 * (outer[2] - outer[0] + outer[3] - outer[1] + inner[2] - inner[0] + inner[3] - inner[1])
    return area, perimeter


def box_figures(outline):
    width, height = outline[2] - outline[0], outline[3] - outline[1]
    return width * height, 2 * (width + height)


# DIODE
class Diode:
    """The kit's folded hv PMOS, fingers upright: source bar below, gate bar and well tap above on the cathode."""

    def __init__(self, cell):
        self.cell = cell
        active = layer_boxes(cell, "Activ")
        self.active = (min(b[0][0] for b in active), min(b[0][1] for b in active),
                       max(b[1][0] for b in active), max(b[1][1] for b in active))
        self.fingers = sorted((b[0][0], b[1][0]) for b in layer_boxes(cell, "GatPoly"))
        columns = sorted(((b[0][0] + b[1][0]) / 2, b[1][0] - b[0][0]) for b in layer_boxes(cell, "Metal1"))
        if len(self.fingers) != FINGERS or len(columns) != FINGERS + 1:
            raise SystemExit(f"{cell.name}: {len(self.fingers)} fingers and {len(columns)} Metal1 columns")
        self.sources = columns[0::2]
        self.drains = columns[1::2]
        x0, y0, x1, y1 = self.active
        self.gate_bar = (self.fingers[0][0], snap(y1 + NECK), self.fingers[-1][1], snap(y1 + NECK + GATE_BAR))
        self.tap = (x0, snap(self.gate_bar[3] + TAP_GAP), x1, snap(self.gate_bar[3] + TAP_GAP + TAP))
        self.source_bar = (x0 - 0.2, snap(y0 - SOURCE_DROP - SOURCE_BAR), x1 + 0.2, snap(y0 - SOURCE_DROP))
        self.well = (x0 - WELL_MARGIN, y0 - WELL_MARGIN, x1 + WELL_MARGIN, self.tap[3] + WELL_MARGIN)

    def draw(self, cell, dx, dy):
        """Places the diode with its active's lower left corner at (dx, dy) and returns its outlines there."""
        ox, oy = dx - self.active[0], dy - self.active[1]
        cell.add(gdstk.Reference(self.cell, (ox, oy)))

        def shift(outline):
            return (snap(outline[0] + ox), snap(outline[1] + oy), snap(outline[2] + ox), snap(outline[3] + oy))

        x0, y0, x1, y1 = shift(self.active)

        # GATE BAR AND CATHODE
        bar = shift(self.gate_bar)
        box(cell, "GatPoly", *bar)
        for left, right in self.fingers:
            box(cell, "GatPoly", left + ox, y1 - 0.05, right + ox, bar[3])
            centre = (left + right) / 2 + ox
            box(cell, "Cont", centre - CONTACT / 2, bar[1] + 0.07, centre + CONTACT / 2, bar[1] + 0.07 + CONTACT)
        tap = shift(self.tap)
        tie(cell, *tap, "ntap")
        box(cell, "Metal1", bar[0], bar[1], bar[2], tap[3] - 0.05)
        for centre, width in self.drains:
            box(cell, "Metal1", centre + ox - width / 2, y1 - 0.2, centre + ox + width / 2, bar[1] + 0.05)

        # ANODE
        source_bar = shift(self.source_bar)
        box(cell, "Metal1", *source_bar)
        for centre, width in self.sources:
            box(cell, "Metal1", centre + ox - width / 2, source_bar[3] - 0.05, centre + ox + width / 2, y0 + 0.2)

        # WELL AND OXIDE
        well = shift(self.well)
        box(cell, "NWell", *well)
        box(cell, "ThickGateOx", *well)
        return {"well": well, "tap": tap, "source": source_bar}


# DOUBLER
def draw_doubler(unit, name="doubler"):
    """D1 at the west end inside its substrate tie ring and VMEMS collector ring, D2 and D3 to the east."""
    cell = gdstk.Cell(name)
    width = unit.well[2] - unit.well[0]

    # D1 AND ITS RINGS
    d1 = unit.draw(cell, 0.0, 0.0)
    tie_inner = grow(d1["well"], RING_GAP)
    tie_ring(cell, tie_inner, TIE, "ptap")
    collector_inner = grow(tie_inner, TIE + RING_GAP)
    collector = grow(collector_inner, COLLECTOR)
    for side in ring_sides(collector_inner, COLLECTOR):
        box(cell, "NWell", *side)
    tap_inner = grow(collector_inner, (COLLECTOR - COLLECTOR_TAP) / 2)
    tie_ring(cell, tap_inner, COLLECTOR_TAP, "ntap")
    tap_outer = grow(tap_inner, COLLECTOR_TAP)

    # D1 ANODE ONTO THE TIE RING
    box(cell, "Metal1", d1["source"][0], tie_inner[1] - TIE / 2, d1["source"][2], d1["source"][3])

    # D2 AND D3
    step = width + WELL_SPACE
    d2_x = collector[2] + WELL_SPACE - unit.well[0] + unit.active[0]
    d2 = unit.draw(cell, snap(d2_x), 0.0)
    d3 = unit.draw(cell, snap(d2_x + step), 0.0)

    # OUTER SUBSTRATE TIE RING
    vmems_y = snap(collector[3] + CHANNEL)
    p2_y = snap(vmems_y + CHANNEL)
    riser_x = snap(d3["well"][2] + RISER_OFFSET)
    outer_inner = (collector[0] - RING_GAP, collector[1] - RING_GAP, riser_x + LINE / 2 + RING_GAP,
                   p2_y + LINE / 2 + RING_GAP)
    tie_ring(cell, outer_inner, TIE, "ptap")
    outer_bottom = outer_inner[1] - TIE / 2
    outer_top = outer_inner[3] + TIE / 2

    # VSS
    # The inner tie ring is joined to the outer one on Metal2 across the collector ring, so that the two
    # ties are one net in metal and not only through the substrate.
    jumper_x = snap((tie_inner[0] + tie_inner[2]) / 2 + 1.2)
    via(cell, "Via1", jumper_x, tie_inner[1] - TIE / 2)
    via(cell, "Via1", jumper_x, outer_bottom)
    box(cell, "Metal2", jumper_x - LINE / 2, outer_bottom, jumper_x + LINE / 2, tie_inner[1] - TIE / 2)
    d2_centre = snap((d2["tap"][0] + d2["tap"][2]) / 2)
    box(cell, "Metal1", d2_centre - LINE / 2, d2["tap"][1] + 0.05, d2_centre + LINE / 2, outer_top)

    # P1
    d2_source = snap((d2["source"][0] + d2["source"][2]) / 2)
    via(cell, "Via1", d2_source, (d2["source"][1] + d2["source"][3]) / 2)
    p1_end = snap(outer_bottom - TIE / 2 - 1.0)
    box(cell, "Metal2", d2_source - LINE / 2, p1_end, d2_source + LINE / 2, d2["source"][3])

    # VMEMS
    ring_x = snap((tap_outer[2] + tap_inner[2]) / 2)
    d3_centre = snap((d3["tap"][0] + d3["tap"][2]) / 2)
    via(cell, "Via1", ring_x, (tap_inner[3] + tap_outer[3]) / 2)
    box(cell, "Metal2", ring_x - LINE / 2, tap_inner[3], ring_x + LINE / 2, vmems_y + LINE / 2)
    via(cell, "Via1", d3_centre, (d3["tap"][1] + d3["tap"][3]) / 2)
    box(cell, "Metal2", d3_centre - LINE / 2, d3["tap"][1], d3_centre + LINE / 2, vmems_y + LINE / 2)
    box(cell, "Metal2", ring_x - LINE / 2, vmems_y - LINE / 2, d3_centre + LINE / 2, vmems_y + LINE / 2)

    # P2
    d1_centre = snap((d1["tap"][0] + d1["tap"][2]) / 2)
    via(cell, "Via1", d1_centre, (d1["tap"][1] + d1["tap"][3]) / 2)
    box(cell, "Metal2", d1_centre - LINE / 2, d1["tap"][1], d1_centre + LINE / 2, p2_y + LINE / 2)
    via(cell, "Via2", d1_centre, p2_y)
    source_y = snap((d3["source"][1] + d3["source"][3]) / 2)
    box(cell, "Metal1", d3["source"][2] - 0.1, d3["source"][1], riser_x + 0.3, d3["source"][3])
    via(cell, "Via1", riser_x, source_y)
    box(cell, "Metal2", riser_x - LINE / 2, source_y, riser_x + LINE / 2, p2_y + LINE / 2)
    via(cell, "Via2", riser_x, p2_y)
    box(cell, "Metal3", d1_centre - LINE / 2, p2_y - LINE / 2, riser_x + LINE / 2, p2_y + LINE / 2)

    # PORTS
    port(cell, "P1", "Metal2", d2_source - LINE / 2, p1_end, d2_source + LINE / 2, p1_end + 1.0)
    port(cell, "P2", "Metal3", riser_x - 1.5, p2_y - LINE / 2, riser_x + LINE / 2, p2_y + LINE / 2)
    port(cell, "VMEMS", "Metal2", d3_centre - 1.5, vmems_y - LINE / 2, d3_centre + LINE / 2, vmems_y + LINE / 2)
    corner = outer_inner[2] + TIE
    port(cell, "VSS", "Metal1", corner - 2.0, outer_inner[1] - TIE + 0.05, corner - 0.05, outer_inner[1] - 0.05)

    wells = {"D1": box_figures(d1["well"]), "D3": box_figures(d3["well"]),
             "collector": ring_figures(collector_inner, COLLECTOR)}
    return cell, wells, {"D1": d1["well"], "collector": collector}


# CHECKS AGAINST THE NETLISTS
SUFFIXES = {"p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_number(text):
    scale = SUFFIXES.get(text[-1:].lower(), 1.0)
    try:
        return float(text[:-1] if scale != 1.0 else text) * scale
    except ValueError:
        raise SystemExit(f"{text} is not a number") from None


def parameters(path, words, names):
    values = dict(word.split("=", 1) for word in words if "=" in word)
    missing = [name for name in names if name not in values]
    if missing:
        raise SystemExit(f"{path}: {words[0]} gives no {', '.join(missing)}")
    return [spice_number(values[name]) for name in names]


def check_netlist(path):
    """Every diode of the schematic has the drawn size and terminals."""
    found = {}
    with open(path) as netlist:
        for line in netlist:
            words = line.split("$")[0].split()
            if words and words[0].upper().startswith("XD"):
                if len(words) < 6:
                    raise SystemExit(f"{path}: {words[0]} has {len(words)} fields")
                width, length = parameters(path, words[6:], ("w", "l"))
                found[words[0].upper()] = (tuple(words[1:5]), words[5], round(width * 1e6, 6), round(length * 1e6, 6))
    for name, *nets in DEVICES:
        wanted = (tuple(nets), "sg13_hv_pmos", WIDTH, LENGTH)
        if found.get(name) != wanted:
            raise SystemExit(f"{path}: {name} is {found.get(name)}, the layout draws {wanted}")
    if len(found) != len(DEVICES):
        raise SystemExit(f"{path}: {len(found)} diodes where the layout draws {len(DEVICES)}")


def check_wells(path, wells):
    """The junction figures in the well netlist must be those drawn, to 1%."""
    found = {}
    with open(path) as netlist:
        for line in netlist:
            words = line.split("$")[0].split()
            if len(words) > 3 and words[0].lower().startswith("x") and words[3] == "ddnwpsub":
                area, perimeter = parameters(path, words[4:], ("ab", "pb"))
                found[words[0].lower()] = (area * 1e12, perimeter * 1e6)
    names = {"D1": "xd1", "D3": "xd3", "collector": "xcollector"}
    for well, (area, perimeter) in wells.items():
        listed = found.get(names[well])
        if listed is None:
            raise SystemExit(f"{path}: no junction {names[well]} for the {well} well")
        if abs(listed[0] - area) > 0.01 * area or abs(listed[1] - perimeter) > 0.01 * perimeter:
            raise SystemExit(f"{path}: {names[well]} has {listed[0]:.2f} um2 and {listed[1]:.2f} um, "
                             f"the layout draws {area:.2f} um2 and {perimeter:.2f} um")


# MAIN
def pcell_list():
    return {UNIT: ("pmosHV", f"w={WIDTH:g}u l={LENGTH:g}u ng={FINGERS}")}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--list", action="store_true", help="print the PCells, one a line, and stop")
    parser.add_argument("--pcells", default="build/pcell")
    parser.add_argument("--output", default="build/gds")
    parser.add_argument("--netlist", default="cells/doubler.spice")
    parser.add_argument("--wells", default="cells/doubler_wells.spice")
    arguments = parser.parse_args()

    if arguments.list:
        for name, (kind, parameters) in pcell_list().items():
            print(name, kind, parameters)
        return 0

    check_netlist(arguments.netlist)
    unit = read_unit(os.path.join(arguments.pcells, f"{UNIT}.gds"), UNIT)
    cell, wells, outlines = draw_doubler(Diode(unit))

    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"doubler: three {WIDTH:g}u/{LENGTH:g}u diodes of {FINGERS} fingers, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    for well, (area, perimeter) in wells.items():
        print(f"{well} well: area {area:.2f} um2, perimeter {perimeter:.2f} um")
    d1, collector = outlines["D1"], outlines["collector"]
    print(f"D1 well {d1[2] - d1[0]:.2f} x {d1[3] - d1[1]:.2f} um, collector ring {collector[2] - collector[0]:.2f} "
          f"x {collector[3] - collector[1]:.2f} um outside")
    check_wells(arguments.wells, wells)

    os.makedirs(arguments.output, exist_ok=True)
    library = gdstk.Library("doubler", unit=1e-6, precision=1e-9)
    library.add(cell, unit)
    path = os.path.join(arguments.output, "doubler.gds")
    library.write_gds(path)
    print(f"written to {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
