# ==============================================================================
# rows.py
# MIM unit grids and multi-finger transistor rows
# ==============================================================================

import gdstk

from shapes import LAYERS, boxes, cut_fill, place, rectangle, snap

CAPM = (89, 44)

# ------------------------------------------------------------------------------
# MIM grid
# ------------------------------------------------------------------------------

def mim_unit(generated, name, plate=30.4):
    """The kit's unit with its side contact removed, so plates link in met3 and met4.
    The bottom plate becomes a met3 square of side plate at the origin."""
    (capm,) = [p for p in generated.polygons if (p.layer, p.datatype) == CAPM]
    (cx0, cy0), (cx1, cy1) = capm.bounding_box()
    keep = (CAPM, LAYERS["via3"], LAYERS["met4"])
    unit = gdstk.Cell(name)
    for polygon in generated.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        inside = x0 >= cx0 and y0 >= cy0 and x1 <= cx1 and y1 <= cy1
        if (polygon.layer, polygon.datatype) in keep and inside:
            unit.add(polygon.copy())
    rectangle(unit, "met3", 0, 0, plate, plate)
    return unit


def top_plate(unit):
    (plate,) = boxes(unit, "met4")
    return plate


def bottom_plate(unit):
    (plate,) = boxes(unit, "met3")
    return plate


def mim_grid(cell, unit, grid, pitch, bridge, origin=(0.0, 0.0)):
    """Place a unit at each (column, row) of grid, whose values are (top, bottom)
    net names, and link neighbours whose plates share a net."""
    plate_x0, plate_y0, plate_x1, plate_y1 = top_plate(unit)
    _, _, plate, _ = bottom_plate(unit)
    middle = (plate - bridge) / 2
    ox, oy = origin
    for (column, row), (top, bottom) in grid.items():
        x, y = ox + column * pitch, oy + row * pitch
        place(cell, unit, (x, y))

        # Links to the east and north neighbours
        east = grid.get((column + 1, row))
        if east and east[1] == bottom:
            rectangle(cell, "met3", x + plate - 0.5, y + middle, x + pitch + 0.5, y + middle + bridge)
        if east and east[0] == top:
            rectangle(cell, "met4", x + plate_x1 - 0.5, y + middle,
                      x + pitch + plate_x0 + 0.5, y + middle + bridge)
        north = grid.get((column, row + 1))
        if north and north[1] == bottom:
            rectangle(cell, "met3", x + middle, y + plate - 0.5, x + middle + bridge, y + pitch + 0.5)
        if north and north[0] == top:
            rectangle(cell, "met4", x + middle, y + plate_y1 - 0.5,
                      x + middle + bridge, y + pitch + plate_y0 + 0.5)


# ------------------------------------------------------------------------------
# Transistor rows
# ------------------------------------------------------------------------------

def fingers(device_cell):
    """Source and drain strip centres (x) of a generated multi-finger MOS."""
    strips = [box for box in boxes(device_cell, "met1") if box[3] - box[1] > 2 * (box[2] - box[0])]
    return sorted(snap((x0 + x1) / 2) for x0, _, x1, _ in strips)


def gate_pads(device_cell):
    return [box for box in boxes(device_cell, "met1") if box[3] - box[1] < 0.5]


def ring_sides(device_cell):
    """Centres (x) of the west and east sides of the generated guard ring."""
    upright = [box for box in boxes(device_cell, "li") if box[2] - box[0] < 0.2]
    tallest = max(box[3] - box[1] for box in upright)
    sides = [box for box in upright if box[3] - box[1] > tallest - 0.01]
    west, east = min(sides), max(sides)
    return snap((west[0] + west[2]) / 2), snap((east[0] + east[2]) / 2)


def ring_east(device_cell):
    return ring_sides(device_cell)[1]


def finger_row(cell, device_cell, origin, source_band, drain_band, tie=True):
    """Place a MOS and strap sources to the lower band and drains to the upper one.
    Bands are (y0, y1) from the generated cell's origin. With tie, the guard ring
    joins the sources on the east side."""
    ox, oy = origin
    place(cell, device_cell, origin)
    strips = fingers(device_cell)
    ring_x = ring_east(device_cell)

    for index, x in enumerate(strips):
        low, high = source_band if index % 2 == 0 else drain_band
        cut_fill(cell, "met1", "met2", ox + x - 0.13, oy + low, ox + x + 0.13, oy + high)

    # Body tie on the ring's east side
    source_end = strips[-1]
    if tie:
        source_end = ring_x
        rectangle(cell, "li", ox + ring_x - 0.14, oy + source_band[0], ox + ring_x + 0.14, oy + source_band[1])
        cut_fill(cell, "li", "met1", ox + ring_x - 0.15, oy + source_band[0],
                 ox + ring_x + 0.15, oy + source_band[1])
        cut_fill(cell, "met1", "met2", ox + ring_x - 0.15, oy + source_band[0],
                 ox + ring_x + 0.15, oy + source_band[1])

    # Bands on met2, cut up to met3 along their length
    source = (ox + strips[0] - 0.2, oy + source_band[0], ox + source_end + 0.2, oy + source_band[1])
    drain = (ox + strips[1] - 0.2, oy + drain_band[0], ox + strips[-2] + 0.2, oy + drain_band[1])
    for x0, y0, x1, y1 in (source, drain):
        rectangle(cell, "met2", x0, y0, x1, y1)
        cut_fill(cell, "met2", "met3", x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)
    return source, drain


def gate_bar(cell, device_cell, origin, side, x_start, x_end):
    """One met1 bar across the gate pads on one side ('bottom' or 'top')."""
    ox, oy = origin
    pads = [pad for pad in gate_pads(device_cell) if (pad[1] < 1) == (side == "bottom")]
    y0, y1 = min(pad[1] for pad in pads), max(pad[3] for pad in pads)
    rectangle(cell, "met1", ox + x_start, oy + y0, ox + x_end, oy + y1)
    return pads
