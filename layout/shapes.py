import gdstk

# LAYERS
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "nBuLay": (32, 0),
    "Substrate": (40, 0), "ThickGateOx": (44, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PIN_DATATYPE = 2
TEXT_DATATYPE = 25

# VIAS: size, space, enclosure below, enclosure above
VIAS = {
    "Via1": (0.19, 0.22, 0.05, 0.05, "Metal1", "Metal2"),
    "Via2": (0.19, 0.22, 0.05, 0.05, "Metal2", "Metal3"),
    "Via4": (0.19, 0.22, 0.1, 0.1, "Metal4", "Metal5"),
    "TopVia1": (0.42, 0.42, 0.1, 0.42, "Metal5", "TopMetal1"),
}


# PIECES
def read_unit(path, name):
    library = gdstk.read_gds(path)
    for cell in library.cells:
        if cell.name == name:
            return cell
    raise SystemExit(f"{path} holds no cell {name}")


def box(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=number, datatype=datatype))


def via(cell, kind, x, y, columns=1, rows=1):
    """Via array centred on (x, y) with its landing on both metals."""
    size, space, below, above, lower, upper = VIAS[kind]
    width = columns * size + (columns - 1) * space
    height = rows * size + (rows - 1) * space
    left, bottom = x - width / 2, y - height / 2
    for column in range(columns):
        for row in range(rows):
            x0 = left + column * (size + space)
            y0 = bottom + row * (size + space)
            box(cell, kind, x0, y0, x0 + size, y0 + size)
    box(cell, lower, left - below, bottom - below, left + width + below, bottom + height + below)
    box(cell, upper, left - above, bottom - above, left + width + above, bottom + height + above)


def port(cell, name, layer, x0, y0, x1, y1):
    number, _ = LAYERS[layer]
    box(cell, layer, x0, y0, x1, y1)
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=PIN_DATATYPE))
    centre = ((x0 + x1) / 2, (y0 + y1) / 2)
    cell.add(gdstk.Label(name, centre, layer=number, texttype=PIN_DATATYPE))
    cell.add(gdstk.Label(name, centre, layer=number, texttype=TEXT_DATATYPE))


def snap(value):
    return round(value / 0.005) * 0.005


def layer_boxes(cell, layer):
    number, datatype = LAYERS[layer]
    return [polygon.bounding_box() for polygon in cell.polygons
            if polygon.layer == number and polygon.datatype == datatype]
