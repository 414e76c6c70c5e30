import math
import os

import gdstk

from shapes import box, layer_boxes, port, read_unit, snap, via

# DEVICES: instance, PCell, w (um), l (um), parallel parts, drain, gate, source, bulk
DEVICES = (
    ("xa", "pmos", 0.3, 10, 1, "MIRROR", "VG", "ITAIL", "VDIV"),
    ("xb", "pmos", 0.3, 10, 1, "OUT", "VG", "ITAIL", "VREF"),
    ("xtolow", "pmosHV", 0.3, 0.5, 1, "MIRROR", "DECIDE", "IHYST", "VDD"),
    ("xtohigh", "nmosHV", 0.3, 0.45, 1, "OUT", "DECIDE", "IHYST", "VSS"),
    ("xpark", "nmosHV", 0.3, 1, 1, "ITAIL", "PARK", "MIRROR", "VSS"),
    ("xparkp1", "pmosHV", 0.3, 0.5, 1, "PARK", "SAMPLE", "VDD", "VDD"),
    ("xparkp2", "pmosHV", 0.3, 2, 1, "PARK", "VTOP", "VDD", "VDD"),
    ("xparkn1", "nmosHV", 0.3, 40, 1, "PARK", "VTOP", "PARKN", "VSS"),
    ("xparkn2", "nmosHV", 0.3, 0.5, 1, "PARKN", "SAMPLE", "VSS", "VSS"),
    ("xlm", "nmos", 0.5, 150, 2, "MIRROR", "MIRROR", "VSS", "VSS"),
    ("xlo", "nmos", 0.5, 150, 2, "CASC", "MIRROR", "VSS", "VSS"),
    ("xcasc", "nmos", 0.5, 10, 1, "OUT", "ICAS", "CASC", "VSS"),
    ("xrc1", "nmos", 0.5, 10, 1, "ICAS", "ICAS", "RC1", "VSS"),
    ("xrc2", "nmos", 0.5, 10, 1, "RC1", "ICAS", "RC2", "VSS"),
    ("xrc3", "nmos", 0.5, 10, 1, "RC2", "ICAS", "RC3", "VSS"),
    ("xrc4", "nmos", 0.5, 10, 1, "RC3", "ICAS", "RLOAD", "VSS"),
    ("xrl1", "nmos", 0.5, 150, 2, "RLOAD", "RLOAD", "RL1", "VSS"),
    ("xrl2", "nmos", 0.5, 150, 2, "RL1", "RLOAD", "RL2", "VSS"),
    ("xrl3", "nmos", 0.5, 150, 2, "RL2", "RLOAD", "RL3", "VSS"),
    ("xrl4", "nmos", 0.5, 150, 2, "RL3", "RLOAD", "VSS", "VSS"),
    ("xdout", "nmosHV", 2, 4, 1, "OUT", "OUT", "VSS", "VSS"),
    ("xs1", "nmosHV", 2, 4, 1, "ISTAGE", "OUT", "VSS", "VSS"),
    ("xs2", "nmosHV", 2, 4, 1, "ISTAGE", "OUT", "VSS", "VSS"),
    ("xs3", "nmosHV", 2, 4, 1, "ISTAGE", "OUT", "VSS", "VSS"),
    ("xs4", "nmosHV", 2, 4, 1, "ISTAGE", "OUT", "VSS", "VSS"),
    ("xsn1", "nmosHV", 0.3, 0.6, 1, "SINK", "ISTAGE", "VSS", "VSS"),
    ("xsn2", "nmosHV", 0.3, 0.6, 1, "DECIDE", "ISTAGE", "SINK", "VSS"),
    ("xsp1", "pmosHV", 0.3, 0.6, 1, "SOURCE", "ISTAGE", "VDD", "VDD"),
    ("xsp2", "pmosHV", 0.3, 0.6, 1, "DECIDE", "ISTAGE", "SOURCE", "VDD"),
    ("xfn", "nmosHV", 0.3, 40, 1, "VDD", "DECIDE", "SINK", "VSS"),
    ("xfp", "pmosHV", 0.3, 40, 1, "VSS", "DECIDE", "SOURCE", "VDD"),
    ("xdecp", "pmos", 0.15, 0.5, 1, "DECIDEB", "DECIDE", "VDD", "VDD"),
    ("xdecn", "nmos", 0.15, 0.5, 1, "DECIDEB", "DECIDE", "VSS", "VSS"),
    ("xdrvp", "pmos", 0.5, 0.13, 1, "TRIP", "DECIDEB", "VDD", "VDD"),
    ("xdrvn", "nmos", 0.3, 0.13, 1, "TRIP", "DECIDEB", "VSS", "VSS"),
)
PORTS = ("VDIV", "VG", "VREF", "ITAIL", "ISTAGE", "IHYST", "ICAS", "OUT", "TRIP", "SAMPLE", "VTOP", "VDD", "VSS")

# FLOORPLAN
# Columns from left to right, each listed from the bottom up. An instance split into parts is named with the
# part after a dot; "dummy" repeats the load half with every terminal on VSS, "ptap" and "ntap" are ties.
COLUMNS = (
    ("cascode", ("ptap", "xrc1", "xrc2", "xrc3", "xrc4", "xcasc", "ptap")),
    ("load", ("ptap", "dummy", "xlm.1", "xlo.1", "xlo.2", "xlm.2", "dummy",
              "xrl1.1", "xrl1.2", "xrl2.1", "xrl2.2", "xrl3.1", "xrl3.2", "xrl4.1", "xrl4.2", "dummy", "ptap")),
    ("thick", ("ptap", "xs1", "xs2", "xdout", "xs3", "xs4", "xtohigh", "xpark", "ptap", "xtolow", "ntap")),
    ("trigger", ("ptap", "xparkn2", "xparkn1", "ptap", "xfn", "xsn2", "xsn1", "ptap", "xsp1", "xsp2", "xfp", "ntap")),
    ("logic", ("xparkp2", "xparkp1", "ntap", "ptap", "xdrvn", "xdecn", "ntap", "xdecp", "xdrvp")),
)
DUMMY_OF = "xlm"
PAIR_DRAINS = ("MIRROR", "OUT")
TRACK_ORDER = ("VG", "ITAIL", "VDD", "MIRROR", "OUT", "VSS")   # lowest rows first, VG next to the pair

# SPACING (um)
PAIR_GAP = 2.4                     # between the input wells (NW.b1 asks 1.8)
COLUMN_GAP = 2.4
GAP = 0.4                          # between the outlines of stacked devices
GROUP_GAP = 1.0                    # where the well, implant or oxide changes
RISER = 0.26                       # Metal2 riser width
RISER_PITCH = 0.52                 # Via1 landings 0.29 wide at 0.23 apart (M2.b asks 0.21)
REUSE = 4.0                        # longest Metal1 jog onto a passing riser of the same net
PAD = 0.31                         # Metal1 landing of a Via1 (M1.d asks 0.09 um2)
TRACK = 0.3                        # Metal3 track width
LOCAL = 0.2                        # Metal2 and Metal3 width of a net kept out of the band (M2.a, M3.a)
TRACK_PITCH = 0.8
TRACK_GAP = 0.8                    # between two tracks on one row
BAND_GAP = 1.0                     # top of the devices to the lowest track
NECK = 0.35                        # gate poly above the active before the contact pad
GATE_PAD = 0.3
CONTACT = 0.16
TIE = 0.36                         # tie active height
TIE_PITCH = 0.6
NTAP_MARGIN = 0.24                 # NW.e
NTAP_MARGIN_THICK = 0.62           # NW.e1
WELL_MARGIN = 0.31                 # NW.c, for the input wells
OXIDE_MARGIN = 0.45                # ThickGateOx beyond the thick devices and their pads
TAP_GAP = 0.36                     # input well tap active to the device's pSD
TAP_SIDE = 0.36

# SECOND STAGE ROUTING
# ISTAGE slews on a few hundred pA, so every fF on it adds delay, and ISTAGE to OUT counts about four times
# over as Miller feedback through the stage copies. ISTAGE therefore never enters the band. Its risers end at
# their last via and are joined by one Metal3 jumper beside the devices, and its port sits on the bottom edge
# under the stage copies.
LOCAL_NETS = ("ISTAGE",)
BOTTOM_PORTS = ("ISTAGE",)
# Instance -> side of its gate riser and pitches beyond that side's own riser (or column), and pitches of the
# drain riser beyond the drain column. The OUT gates of the stage share one riser beyond the VSS sources,
# and the ISTAGE drains rise one pitch clear of the drain columns, so OUT and ISTAGE never run side by side.
ROUTING = {
    "xs1": ("source", 1, 1), "xs2": ("source", 1, 1), "xdout": ("source", 1, 0),
    "xs3": ("source", 1, 1), "xs4": ("source", 1, 1),
    "xsn1": ("source", 4, 0), "xsn2": ("source", 4, 0), "xsp1": ("source", 4, 0), "xsp2": ("source", 4, 0),
}
DIODE_STRAPS = ("xdout",)                 # drain joined to its own gate pad on Metal1, no drain riser


# DEVICE TABLE
def devices():
    return {row[0]: dict(zip(("name", "pcell", "w", "l", "parts", "d", "g", "s", "b"), row)) for row in DEVICES}


def pcell_name(device):
    width = device["w"] / device["parts"]
    return f"{device['pcell']}_w{width:g}_l{device['l']:g}".replace(".", "p")


def pcell_list():
    seen = {}
    for device in devices().values():
        width = device["w"] / device["parts"]
        seen[pcell_name(device)] = (device["pcell"], f"w={width:g}u l={device['l']:g}u ng=1")
    return seen


def check_netlist(path):
    """Every device of the schematic is in the table with the same nets and size."""
    table = devices()
    found = set()
    with open(path) as netlist:
        for line in netlist:
            words = line.split()
            if not words or not words[0].lower().startswith("x") or words[0].lower() == "x":
                continue
            name = words[0]
            if len(words) < 6 or not words[5].startswith("sg13_"):
                continue
            values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            device = table.get(name)
            if device is None:
                raise SystemExit(f"{path}: {name} is not in the device table")
            kind = {"sg13_lv_pmos": "pmos", "sg13_lv_nmos": "nmos", "sg13_hv_pmos": "pmosHV",
                    "sg13_hv_nmos": "nmosHV"}[words[5]]
            wanted = (device["d"], device["g"], device["s"], device["b"], device["pcell"])
            if tuple(words[1:5]) + (kind,) != wanted:
                raise SystemExit(f"{path}: {name} is {words[1:6]}, the table has {wanted}")
            for key in ("w", "l"):
                if abs(float(values[key].rstrip("u")) - device[key]) > 1e-9:
                    raise SystemExit(f"{path}: {name} {key}={values[key]}, the table has {device[key]}")
            found.add(name)
    missing = set(table) - found
    if missing:
        raise SystemExit(f"{path} lacks {', '.join(sorted(missing))}")


# SHAPES
class Drawing:
    """Boxes and PCell references in local coordinates, placed later as a whole."""

    def __init__(self):
        self.boxes = []
        self.references = []

    def box(self, layer, x0, y0, x1, y1):
        self.boxes.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def extent(self):
        chosen = [item[1:] for item in self.boxes]
        chosen += [self.place_outline(outline, origin, mirrored) for _, origin, mirrored, outline in self.references]
        return (min(item[0] for item in chosen), min(item[1] for item in chosen),
                max(item[2] for item in chosen), max(item[3] for item in chosen))

    @staticmethod
    def place_outline(outline, origin, mirrored):
        x0, y0, x1, y1 = outline
        if mirrored:
            x0, x1 = -x1, -x0
        return x0 + origin[0], y0 + origin[1], x1 + origin[0], y1 + origin[1]

    def emit(self, cell, dx=0.0, dy=0.0):
        for layer, x0, y0, x1, y1 in self.boxes:
            box(cell, layer, snap(x0 + dx), snap(y0 + dy), snap(x1 + dx), snap(y1 + dy))
        for reference, origin, mirrored, _ in self.references:
            place = (snap(origin[0] + dx), snap(origin[1] + dy))
            if mirrored:
                cell.add(gdstk.Reference(reference, place, rotation=math.pi, x_reflection=True))
            else:
                cell.add(gdstk.Reference(reference, place))


class Device:
    """Geometry of one PCell as drawn by the kit: active along x, source column left, drain column right."""

    def __init__(self, cell):
        self.cell = cell
        active = layer_boxes(cell, "Activ")
        self.left = min(b[0][0] for b in active)
        self.right = max(b[1][0] for b in active)
        self.bottom = min(b[0][1] for b in active)
        self.top = max(b[1][1] for b in active)
        self.middle = (self.bottom + self.top) / 2
        poly = layer_boxes(cell, "GatPoly")
        self.gate = (min(b[0][0] for b in poly), max(b[1][0] for b in poly))
        metal = layer_boxes(cell, "Metal1")
        centre = (self.left + self.right) / 2
        self.source = min((b[0][0] + b[1][0]) / 2 for b in metal if b[1][0] < centre)
        self.drain = max((b[0][0] + b[1][0]) / 2 for b in metal if b[0][0] > centre)
        self.drain_width = max(b[1][0] - b[0][0] for b in metal if b[0][0] > centre)
        boxes = [polygon.bounding_box() for polygon in cell.polygons]
        self.outline = (min(b[0][0] for b in boxes), min(b[0][1] for b in boxes),
                        max(b[1][0] for b in boxes), max(b[1][1] for b in boxes))
        self.wells = layer_boxes(cell, "NWell")
        self.oxide = layer_boxes(cell, "ThickGateOx")
        self.pad_y = snap(self.top + NECK + GATE_PAD / 2)


def gate_contact(drawing, device, x, y0):
    """Poly neck and pad above the active at x, with contact and Metal1 landing."""
    length = device.gate[1] - device.gate[0]
    neck = min(length, GATE_PAD)
    centre = snap(min(max(x, device.gate[0] + neck / 2), device.gate[1] - neck / 2))
    top = y0 + device.top
    drawing.box("GatPoly", centre - neck / 2, top - 0.05, centre + neck / 2, top + NECK)
    drawing.box("GatPoly", centre - GATE_PAD / 2, top + NECK, centre + GATE_PAD / 2, top + NECK + GATE_PAD)
    y = y0 + device.pad_y
    drawing.box("Cont", centre - CONTACT / 2, y - CONTACT / 2, centre + CONTACT / 2, y + CONTACT / 2)
    drawing.box("Metal1", centre - PAD / 2, y - PAD / 2, centre + PAD / 2, y + PAD / 2)
    return centre, y


# COLUMN STACKING
class Column:
    """Devices and ties stacked upwards; every terminal gets a Via1 on its own Metal2 riser, or on a riser of the
    same net that already passes, at least RISER_PITCH from every other riser of the column."""

    def __init__(self, name):
        self.name = name
        self.drawing = Drawing()
        self.risers = {}               # x -> net
        self.vias = []                 # (net, x, y)
        self.y = 0.0
        self.previous = None
        self.groups = {"well": [], "oxide": []}

    def free(self, x):
        return all(abs(x - other) >= RISER_PITCH - 1e-9 for other in self.risers)

    def claim(self, net, preferred, low, high, step):
        """Riser of this net inside [low, high] nearest preferred, reusing a passing one of the same net."""
        shared = [x for x, other in self.risers.items()
                  if other == net and low - 1e-9 <= x <= high + 1e-9 and abs(x - preferred) <= REUSE]
        if shared:
            return min(shared, key=lambda x: abs(x - preferred))
        x = preferred
        for _ in range(400):
            if low - 1e-9 <= x <= high + 1e-9 and self.free(x):
                self.risers[snap(x)] = net
                return snap(x)
            x += step
            if x < low - 1e-9 or x > high + 1e-9:
                return None
        return None

    def claim_anywhere(self, net, preferred):
        shared = [x for x, other in self.risers.items() if other == net and abs(x - preferred) <= REUSE]
        if shared:
            return min(shared, key=lambda x: abs(x - preferred))
        for offset in range(400):
            for x in (preferred + offset * RISER_PITCH / 2, preferred - offset * RISER_PITCH / 2):
                if self.free(x):
                    self.risers[snap(x)] = net
                    return snap(x)
        raise SystemExit(f"{self.name}: no riser left for {net}")

    def advance(self, kind, bottom, top):
        gap = GAP if self.previous in (None, kind) else GROUP_GAP
        if self.previous is None:
            gap = 0.0
        y0 = snap(self.y + gap - bottom)
        self.y = y0 + top
        self.previous = kind
        return y0

    def add_device(self, device, nets, kind, name=None):
        drain, gate, source = nets
        extra_low = min(device.outline[1], device.middle - PAD / 2)
        extra_high = max(device.outline[3], device.pad_y + PAD / 2, device.top + NECK + GATE_PAD)
        y0 = self.advance(kind, extra_low, extra_high)
        self.drawing.references.append((device.cell, (0.0, y0), False, device.outline))
        y = y0 + device.middle
        gate_side, gate_pitches, drain_pitches = ROUTING.get(name, (None, 0, 0))
        strap = name in DIODE_STRAPS

        # SOURCE AND DRAIN
        claimed = {}
        for net, column, step in ((source, device.source, -RISER_PITCH), (drain, device.drain, RISER_PITCH)):
            if step > 0 and strap:
                continue
            if step < 0:
                x = self.claim(net, column, -1e9, column, step)
            else:
                start = column + drain_pitches * step
                x = self.claim(net, start, start, 1e9, step)
            if x is None:
                raise SystemExit(f"{self.name}: no riser left for {net}")
            claimed[step > 0] = x
            self.drawing.box("Metal1", min(x, column) - PAD / 2, y - PAD / 2, max(x, column) + PAD / 2, y + PAD / 2)
            self.vias.append((net, x, y))

        # GATE
        length = device.gate[1] - device.gate[0]
        middle = (device.gate[0] + device.gate[1]) / 2
        x = None
        if gate_side == "source":
            start = claimed[False] - gate_pitches * RISER_PITCH
            x = self.claim(gate, start, -1e9, claimed[False] - RISER_PITCH, -RISER_PITCH)
            if x is None:
                raise SystemExit(f"{self.name}: no riser left for {gate}")
            centre, y_pad = gate_contact(self.drawing, device, middle, y0)
            self.drawing.box("Metal1", x - PAD / 2, y_pad - PAD / 2, centre + PAD / 2, y_pad + PAD / 2)
            if strap:
                self.drawing.box("Metal1", centre, y_pad - PAD / 2, device.drain + device.drain_width / 2,
                                 y_pad + PAD / 2)
                self.drawing.box("Metal1", device.drain - device.drain_width / 2, y, device.drain
                                 + device.drain_width / 2, y_pad)
            self.vias.append((gate, x, y_pad))
        else:
            if length >= 1.0:
                x = self.claim(gate, middle, device.gate[0] + 0.3, device.gate[1] - 0.3, RISER_PITCH)
                if x is None:
                    x = self.claim(gate, middle, device.gate[0] + 0.3, device.gate[1] - 0.3, -RISER_PITCH)
            if x is not None:
                centre, y_pad = gate_contact(self.drawing, device, x, y0)
            else:
                centre, y_pad = gate_contact(self.drawing, device, middle, y0)
                x = self.claim_anywhere(gate, centre)
                self.drawing.box("Metal1", min(x, centre) - PAD / 2, y_pad - PAD / 2, max(x, centre) + PAD / 2,
                                 y_pad + PAD / 2)
            self.vias.append((gate, x, y_pad))
        for well in device.wells:
            self.groups["well"].append(Drawing.place_outline((well[0][0], well[0][1], well[1][0], well[1][1]),
                                                             (0.0, y0), False))
        if device.oxide:
            outline = (device.outline[0], extra_low, device.outline[2], extra_high)
            self.groups["oxide"].append(Drawing.place_outline(outline, (0.0, y0), False))
        return y0

    def add_tie(self, tie, kind, x0, x1):
        y0 = self.advance(kind, 0.0, TIE)
        self.drawing.box("Activ", x0, y0, x1, y0 + TIE)
        count = int((x1 - x0 - 0.3) / TIE_PITCH) + 1
        start = snap((x0 + x1) / 2 - (count - 1) * TIE_PITCH / 2)
        for index in range(count):
            x = start + index * TIE_PITCH
            self.drawing.box("Cont", x - CONTACT / 2, y0 + TIE / 2 - CONTACT / 2, x + CONTACT / 2,
                             y0 + TIE / 2 + CONTACT / 2)
        first, last = start - CONTACT / 2 - 0.05, start + (count - 1) * TIE_PITCH + CONTACT / 2 + 0.05
        self.drawing.box("Metal1", first, y0 + 0.05, last, y0 + TIE - 0.05)
        if tie == "ptap":
            self.drawing.box("pSD", x0 - 0.1, y0 - 0.1, x1 + 0.1, y0 + TIE + 0.1)
            self.drawing.box("Substrate", x0, y0, x1, y0 + TIE)
            net = "VSS"
        else:
            margin = NTAP_MARGIN_THICK if kind.startswith("hv") else NTAP_MARGIN
            self.groups["well"].append((x0 - margin, y0 - margin, x1 + margin, y0 + TIE + margin))
            if kind.startswith("hv"):
                self.groups["oxide"].append((x0, y0, x1, y0 + TIE))
            net = "VDD"
        x = self.claim_anywhere(net, snap((x0 + x1) / 2))
        self.drawing.box("Metal1", min(x, first + PAD / 2) - PAD / 2, y0 + TIE / 2 - PAD / 2,
                         max(x, last - PAD / 2) + PAD / 2, y0 + TIE / 2 + PAD / 2)
        self.vias.append((net, x, y0 + TIE / 2))


def merge_runs(boxes, gap):
    """Boxes that follow each other up the column within gap, joined into one rectangle each."""
    runs = []
    for item in sorted(boxes, key=lambda b: b[1]):
        if runs and item[1] - runs[-1][3] <= gap:
            last = runs[-1]
            runs[-1] = (min(last[0], item[0]), last[1], max(last[2], item[2]), max(last[3], item[3]))
        else:
            runs.append(item)
    return runs


def entry_device(entry, table):
    name = DUMMY_OF if entry == "dummy" else entry.split(".")[0]
    return table[name]


def build_column(name, entries, table, pcells):
    column = Column(name)
    kinds = {"pmos": "p", "nmos": "n", "pmosHV": "hv_p", "nmosHV": "hv_n"}
    parts = [entry for entry in entries if entry not in ("ptap", "ntap")]
    span = (min(pcells[pcell_name(entry_device(entry, table))].left for entry in parts),
            max(pcells[pcell_name(entry_device(entry, table))].right for entry in parts))
    for index, entry in enumerate(entries):
        if entry == "ptap":
            column.add_tie("ptap", "ptap", *span)
            continue
        if entry == "ntap":
            # An n-well tie stacks as part of the PMOS group beside it.
            neighbours = [entries[index + step] for step in (1, -1) if 0 <= index + step < len(entries)]
            pmos = [entry_device(other, table)["pcell"] for other in neighbours if other not in ("ptap", "ntap")]
            pmos = [kind for kind in pmos if kind.startswith("pmos")]
            column.add_tie("ntap", kinds[pmos[0]] if pmos else "p", *span)
            continue
        device = entry_device(entry, table)
        nets = ("VSS", "VSS", "VSS") if entry == "dummy" else (device["d"], device["g"], device["s"])
        name = None if entry == "dummy" else device["name"]
        column.add_device(pcells[pcell_name(device)], nets, kinds[device["pcell"]], name)

    # WELLS AND OXIDE
    for run in merge_runs(column.groups["well"], 2 * GROUP_GAP):
        column.drawing.box("NWell", *run)
    for run in merge_runs(column.groups["oxide"], 3 * GROUP_GAP + TIE):
        column.drawing.box("ThickGateOx", run[0] - OXIDE_MARGIN, run[1] - OXIDE_MARGIN, run[2] + OXIDE_MARGIN,
                           run[3] + OXIDE_MARGIN)
    return column


# INPUT PAIR
def build_pair(table, pcells):
    """xa and xb mirrored about x = 0, each alone in its own n-well with the tap at its outer end."""
    pair = Column("pair")
    left, right = table["xa"], table["xb"]
    device = pcells[pcell_name(right)]
    if pcell_name(left) != pcell_name(right):
        raise SystemExit("the input devices must be the same PCell")
    wells = {}
    for device_row, side in ((left, -1), (right, 1)):
        # The source end faces the axis.
        origin = snap(side * (PAIR_GAP / 2 + WELL_MARGIN - device.left))
        def at(x):
            return origin + side * x
        pair.drawing.references.append((device.cell, (origin, 0.0), side < 0, device.outline))
        y = device.middle
        for net, column in ((device_row["s"], device.source), (device_row["d"], device.drain)):
            x = snap(at(column))
            pair.risers[x] = net
            pair.drawing.box("Metal1", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
            pair.vias.append((net, x, y))
        local = Drawing()
        centre, y_pad = gate_contact(local, device, (device.gate[0] + device.gate[1]) / 2, 0.0)
        x = snap(at(centre))
        for layer, x0, y0, x1, y1 in local.boxes:
            pair.drawing.box(layer, at(x0), y0, at(x1), y1)
        pair.risers[x] = device_row["g"]
        pair.vias.append((device_row["g"], x, y_pad))

        # TAP AND WELL
        tap_inner = device.right + 0.18 + TAP_GAP
        tap_outer = tap_inner + TAP_SIDE
        tap_y = (snap(device.middle - TAP_SIDE / 2), snap(device.middle + TAP_SIDE / 2))
        pair.drawing.box("Activ", at(tap_inner), tap_y[0], at(tap_outer), tap_y[1])
        tap_x = snap(at((tap_inner + tap_outer) / 2))
        pair.drawing.box("Cont", tap_x - CONTACT / 2, device.middle - CONTACT / 2, tap_x + CONTACT / 2,
                         device.middle + CONTACT / 2)
        pair.drawing.box("Metal1", tap_x - PAD / 2, device.middle - PAD / 2, tap_x + PAD / 2, device.middle + PAD / 2)
        well = (at(device.left - WELL_MARGIN), min(device.bottom - WELL_MARGIN, tap_y[0] - NTAP_MARGIN),
                at(tap_outer + NTAP_MARGIN), max(device.top + WELL_MARGIN, tap_y[1] + NTAP_MARGIN))
        well = (min(well[0], well[2]), well[1], max(well[0], well[2]), well[3])
        pair.drawing.box("NWell", *well)
        wells[device_row["b"]] = (well, tap_x, device.middle)
    return pair, wells


# BAND
def assign_rows(spans):
    """First-fit rows for the Metal3 tracks, the nets of TRACK_ORDER first."""
    order = [net for net in TRACK_ORDER if net in spans]
    order += sorted((net for net in spans if net not in TRACK_ORDER), key=lambda net: spans[net][0])
    rows = []
    placed = {}
    for net in order:
        low, high = spans[net]
        for index, row in enumerate(rows):
            if all(high + TRACK_GAP < other_low or low > other_high + TRACK_GAP for other_low, other_high in row):
                row.append((low, high))
                placed[net] = index
                break
        else:
            rows.append([(low, high)])
            placed[net] = len(rows) - 1
    return placed, len(rows)


def local_route(cell, net, spans, bottom):
    """Risers of a net kept out of the band, joined by one Metal3 jumper where all of them overlap. The riser
    that reaches lowest carries on down to the bottom edge for the port, whose foot is returned."""
    low = max(low for low, _ in spans.values())
    high = min(high for _, high in spans.values())
    if low > high:
        raise SystemExit(f"{net}: risers share no height for a jumper")
    jumper = snap((low + high) / 2)
    port_x = min(spans, key=lambda x: spans[x][0])
    for x, (low, high) in spans.items():
        foot = bottom if net in BOTTOM_PORTS and x == port_x else snap(low) - 0.145
        box(cell, "Metal2", x - LOCAL / 2, foot, x + LOCAL / 2, snap(high) + 0.145)
        if len(spans) > 1:
            via(cell, "Via2", x, jumper)
    if len(spans) > 1:
        box(cell, "Metal3", min(spans) - LOCAL / 2, jumper - LOCAL / 2, max(spans) + LOCAL / 2, jumper + LOCAL / 2)
    return port_x, bottom


# COMPARATOR
def place(pcell_dir):
    table = devices()
    pcells = {name: Device(read_unit(os.path.join(pcell_dir, f"{name}.gds"), name)) for name in pcell_list()}
    pair, wells = build_pair(table, pcells)
    columns = [pair] + [build_column(name, entries, table, pcells) for name, entries in COLUMNS]
    # Column tops line up under the tracks, so the short columns (the pair above all) keep short risers.
    offsets = []
    right = None
    top = max(column.drawing.extent()[3] for column in columns)
    for column in columns:
        x0, _, x1, y1 = column.drawing.extent()
        dx = 0.0 if right is None else snap(right + COLUMN_GAP - x0)
        offsets.append((dx, snap(top - y1)))
        right = x1 + dx
    return columns, offsets, wells


def draw_comparator(pcell_dir, name="comparator"):
    columns, offsets, wells = place(pcell_dir)
    cell = gdstk.Cell(name)
    band = snap(max(column.drawing.extent()[3] for column in columns) + BAND_GAP)

    # DEVICES
    for column, (dx, dy) in zip(columns, offsets):
        column.drawing.emit(cell, dx, dy)

    # RISERS AND TRACKS
    risers = {}
    for column, (dx, dy) in zip(columns, offsets):
        for net, x, y in column.vias:
            key = snap(x + dx)
            y = snap(y + dy)
            if key in risers and risers[key][0] != net:
                raise SystemExit(f"riser at {key:.2f} carries {risers[key][0]} and {net}")
            low, high = (min(y, risers[key][1]), max(y, risers[key][2])) if key in risers else (y, y)
            risers[key] = (net, low, high)
            via(cell, "Via1", key, snap(y))
    spans = {}
    for x, (net, _, _) in risers.items():
        if net in LOCAL_NETS:
            continue
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    spans = {net: (snap(low - 0.2), snap(max(high + 0.2, low + 1.0))) for net, (low, high) in spans.items()}

    # The pair's two drain tracks start together, so both input wells see the same metal beside them.
    start = min(spans[net][0] for net in PAIR_DRAINS)
    spans.update({net: (start, spans[net][1]) for net in PAIR_DRAINS})
    rows, count = assign_rows(spans)
    track_y = {net: snap(band + row * TRACK_PITCH) for net, row in rows.items()}
    bottom = snap(cell.bounding_box()[0][1])
    local_ports = {}
    for net in LOCAL_NETS:
        local_ports[net] = local_route(cell, net, {x: (low, high) for x, (other, low, high) in risers.items()
                                                   if other == net}, bottom)
    for x, (net, low, _) in risers.items():
        if net in LOCAL_NETS:
            continue
        box(cell, "Metal2", x - RISER / 2, snap(low) - 0.145, x + RISER / 2, track_y[net] + 0.145)
        via(cell, "Via2", x, track_y[net])
    ends = {}
    for net, (start, end) in spans.items():
        y = track_y[net]
        box(cell, "Metal3", start, y - TRACK / 2, end, y + TRACK / 2)
        ends[net] = (start, end, y)

    # PORTS
    for net in PORTS:
        if net in wells:
            _, x, y = wells[net]
            y = snap(y + offsets[0][1])
            port(cell, net, "Metal1", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        elif net in local_ports:
            x, y = local_ports[net]
            port(cell, net, "Metal2", x - LOCAL / 2, y, x + LOCAL / 2, y + 0.6)
        elif net in ends:
            start, end, y = ends[net]
            port(cell, net, "Metal3", end - 0.6, y - TRACK / 2, end, y + TRACK / 2)
        else:
            raise SystemExit(f"port {net} has no metal")
    return cell, columns, offsets, wells, rows, count


def well_figures(wells):
    result = {}
    for net, (well, _, _) in wells.items():
        width, height = well[2] - well[0], well[3] - well[1]
        result[net] = (width * height, 2 * (width + height), width, height)
    return result


def column_map(columns, offsets):
    lines = []
    for column, (dx, dy) in zip(columns, offsets):
        x0, y0, x1, y1 = column.drawing.extent()
        lines.append(f"{column.name:>8}: x {x0 + dx:7.2f} to {x1 + dx:7.2f} um, y {y0 + dy:6.2f} to {y1 + dy:6.2f} um")
    return "\n".join(lines)


def build_comparator(pcell_dir, netlist="cells/comparator.spice"):
    check_netlist(netlist)
    cell, columns, offsets, wells, rows, count = draw_comparator(pcell_dir)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"comparator: {len(DEVICES)} devices in {len(columns)} columns under {count} tracks, "
          f"{x1 - x0:.1f} x {y1 - y0:.1f} um")
    print(column_map(columns, offsets))
    for net, (area, perimeter, width, height) in well_figures(wells).items():
        print(f"input well {net}: {width:.2f} x {height:.2f} um, area {area:.2f} um2, perimeter {perimeter:.2f} um")
    return cell, cell.dependencies(True)

