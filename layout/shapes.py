# ==============================================================================
# shapes.py
# Rectangles, wires, vias and labels on SKY130 layers
# ==============================================================================

import gdstk

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

LAYERS = {
    "nwell":   (64, 20),
    "diff":    (65, 20),
    "tap":     (65, 44),
    "poly":    (66, 20),
    "polyres": (66, 13),
    "licon":   (66, 44),
    "npc":     (95, 20),
    "nsdm":    (93, 44),
    "psdm":    (94, 20),
    "rpm":     (86, 20),
    "li":      (67, 20),
    "mcon":    (67, 44),
    "met1":    (68, 20),
    "via":     (68, 44),
    "met2":    (69, 20),
    "via2":    (69, 44),
    "met3":    (70, 20),
    "via3":    (70, 44),
    "met4":    (71, 20),
    "via4":    (71, 44),
    "met5":    (72, 20),
}

LABEL_TYPES = {
    "li":   (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
    "met5": (72, 5),
}

# Least width and area of each conductor
WIDTH = {"poly": 0.15, "li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.30, "met4": 0.30, "met5": 1.60}
AREA  = {"li": 0.0561, "met1": 0.083, "met2": 0.0676, "met3": 0.24, "met4": 0.24, "met5": 4.0}

# ------------------------------------------------------------------------------
# Cuts between neighbouring conductors
# ------------------------------------------------------------------------------
# Each cut: layer, size, spacing, and the enclosure (side, end) by the conductor
# below and above. The end enclosure is taken along the pad's long direction.

CUTS = {
    ("poly", "li"):   ("licon", 0.17, 0.17, (0.05, 0.08),   (0.0, 0.08)),
    ("li", "met1"):   ("mcon",  0.17, 0.19, (0.0, 0.0),     (0.03, 0.06)),
    ("met1", "met2"): ("via",   0.15, 0.17, (0.055, 0.085), (0.055, 0.085)),
    ("met2", "met3"): ("via2",  0.20, 0.20, (0.04, 0.085),  (0.065, 0.065)),
    ("met3", "met4"): ("via3",  0.20, 0.20, (0.06, 0.09),   (0.065, 0.065)),
    ("met4", "met5"): ("via4",  0.80, 0.80, (0.19, 0.19),   (0.31, 0.31)),
}

STACK = ["poly", "li", "met1", "met2", "met3", "met4", "met5"]


def rectangle(cell, layer, x0, y0, x1, y1):
    """Add an axis-aligned rectangle on a named layer and return it."""
    number, datatype = LAYERS[layer]
    shape = gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                            layer=number, datatype=datatype)
    cell.add(shape)
    return shape


def grown(box, margin):
    """Box (x0, y0, x1, y1) grown by margin on every side."""
    x0, y0, x1, y1 = box
    return x0 - margin, y0 - margin, x1 + margin, y1 + margin


def shifted(box, dx=0.0, dy=0.0):
    x0, y0, x1, y1 = box
    return x0 + dx, y0 + dy, x1 + dx, y1 + dy


def wire(cell, layer, points, width):
    """Manhattan wire through points, each segment squared off by half its width."""
    half = width / 2
    shapes = []
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if xa != xb and ya != yb:
            raise ValueError(f"wire segment {(xa, ya)} to {(xb, yb)} is not Manhattan")
        shapes.append(rectangle(cell, layer, min(xa, xb) - half, min(ya, yb) - half,
                                max(xa, xb) + half, max(ya, yb) + half))
    return shapes


def label(cell, layer, text, x, y):
    number, texttype = LABEL_TYPES[layer]
    cell.add(gdstk.Label(text, (x, y), layer=number, texttype=texttype))


# ------------------------------------------------------------------------------
# Vias
# ------------------------------------------------------------------------------

def cut_array(cell, lower, upper, x, y, columns=1, rows=1):
    """Cuts between two neighbouring conductors, centred on (x, y), with both pads."""
    name, size, space, lower_enclosure, upper_enclosure = CUTS[(lower, upper)]
    pitch = size + space
    width = columns * size + (columns - 1) * space
    height = rows * size + (rows - 1) * space
    left, bottom = x - width / 2, y - height / 2
    for column in range(columns):
        for row in range(rows):
            cx, cy = left + column * pitch, bottom + row * pitch
            rectangle(cell, name, cx, cy, cx + size, cy + size)

    # The end enclosure goes on the longer side of the array
    along_x = width >= height
    for layer, (side, end) in ((lower, lower_enclosure), (upper, upper_enclosure)):
        grow_x, grow_y = (end, side) if along_x else (side, end)
        x0, y0, x1, y1 = left - grow_x, bottom - grow_y, left + width + grow_x, bottom + height + grow_y
        x0, y0, x1, y1 = _with_area(layer, x0, y0, x1, y1, along_x)
        rectangle(cell, layer, x0, y0, x1, y1)


def via(cell, lower, upper, x, y, columns=1, rows=1):
    """Stack of cuts from conductor lower up to conductor upper at (x, y)."""
    first, last = STACK.index(lower), STACK.index(upper)
    if last <= first:
        raise ValueError(f"{upper} is not above {lower}")
    for below, above in zip(STACK[first:last], STACK[first + 1:last + 1]):
        cut_array(cell, below, above, x, y, columns, rows)


def _with_area(layer, x0, y0, x1, y1, along_x):
    # Small pads are stretched along their long side to the least area
    least = AREA.get(layer, 0.0)
    width, height = x1 - x0, y1 - y0
    if width * height >= least:
        return x0, y0, x1, y1
    if along_x:
        extra = (least / height - width) / 2
        return _snap_out(x0 - extra), y0, _snap_out(x1 + extra, up=True), y1
    extra = (least / width - height) / 2
    return x0, _snap_out(y0 - extra), x1, _snap_out(y1 + extra, up=True)


def _snap_out(value, grid=0.005, up=False):
    steps = value / grid
    steps = int(-(-steps // 1)) if up else int(steps // 1)
    return round(steps * grid, 3)


# ------------------------------------------------------------------------------
# Filled boxes and placed cells
# ------------------------------------------------------------------------------

def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 3)


def cut_grid(lower, upper, x0, y0, x1, y1):
    """Columns and rows of cuts between two conductors that fit in a box with their pads."""
    _, size, space, lower_enclosure, upper_enclosure = CUTS[(lower, upper)]
    side = max(lower_enclosure[0], upper_enclosure[0])
    end = max(lower_enclosure[1], upper_enclosure[1])
    margin_x, margin_y = (end, side) if x1 - x0 >= y1 - y0 else (side, end)
    pitch = size + space
    columns = int((x1 - x0 - 2 * margin_x + space) / pitch + 1e-6)
    rows = int((y1 - y0 - 2 * margin_y + space) / pitch + 1e-6)
    return columns, rows


def cut_fill(cell, lower, upper, x0, y0, x1, y1):
    """As many cuts between two conductors as fit in a box, with their pads inside it."""
    columns, rows = cut_grid(lower, upper, x0, y0, x1, y1)
    if columns < 1 or rows < 1:
        raise ValueError(f"no {lower}-{upper} cut fits in {(x0, y0, x1, y1)}")
    cut_array(cell, lower, upper, snap((x0 + x1) / 2), snap((y0 + y1) / 2), columns, rows)


def stack_fill(cell, lower, upper, x0, y0, x1, y1):
    """Cuts from conductor lower up to upper, each level filling the box."""
    first, last = STACK.index(lower), STACK.index(upper)
    for below, above in zip(STACK[first:last], STACK[first + 1:last + 1]):
        cut_fill(cell, below, above, x0, y0, x1, y1)
        rectangle(cell, above, x0, y0, x1, y1)
    rectangle(cell, lower, x0, y0, x1, y1)


def place(cell, device_cell, origin):
    """Copy the polygons of a flattened cell into another at an offset."""
    for polygon in device_cell.polygons:
        cell.add(polygon.copy().translate(*origin))


def boxes(device_cell, layer):
    """Bounding boxes of a cell's polygons on one named layer."""
    found = []
    for polygon in device_cell.polygons:
        if (polygon.layer, polygon.datatype) == LAYERS[layer]:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((snap(x0), snap(y0), snap(x1), snap(y1)))
    return found


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def write_gds(cell, path):
    """Write cell with every cell below it, refusing two cells of one name."""
    library = gdstk.Library()
    library.add(cell, *cell.dependencies(True))
    names = [member.name for member in library.cells]
    if len(set(names)) != len(names):
        raise ValueError(f"two cells share a name in {names}")
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


def describe(cell, pins):
    """Print the cell's size and its pin table."""
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{cell.name}  {x1 - x0:.2f} x {y1 - y0:.2f} um, from ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f})")
    for name, (layer, (x, y)) in pins.items():
        print(f"  {name:15s} {layer}  {x:8.3f} {y:8.3f}")


# ------------------------------------------------------------------------------
# Buffer and core: ground path estimates
# ------------------------------------------------------------------------------
# Sheet and cut resistance in ohms from the kit's nominal technology LEF. A via
# array counts its cuts in parallel but never below ARRAY_FLOOR, as the LNA's
# estimate does.

SHEET_OHMS  = {"li": 12.8, "met1": 0.125, "met2": 0.125, "met3": 0.047, "met4": 0.047, "met5": 0.0285}
CUT_OHMS    = {"mcon": 9.3, "via": 4.5, "via2": 3.41, "via3": 3.41, "via4": 0.38}
ARRAY_FLOOR = 0.15


def strap_widths(widths, names):
    """Straps given a width in place of the drawn one, each checked against names."""
    widths = dict(widths or {})
    for name, width in widths.items():
        if name not in names:
            raise KeyError(f"no strap named {name!r}; the straps are {', '.join(names)}")
        if not width > 0:
            raise ValueError(f"strap {name!r} needs a width above zero, not {width!r}")
    return widths


def fill_cuts(lower, upper, x0, y0, x1, y1):
    """Number of cuts that cut_fill puts in a box, zero where none fits."""
    columns, rows = cut_grid(lower, upper, x0, y0, x1, y1)
    return max(columns, 0) * max(rows, 0)


def array_ohms(lower, upper, cuts):
    """A via array of this many cuts between two conductors."""
    if cuts < 1:
        raise ValueError(f"a {lower}-{upper} array needs a cut, not {cuts}")
    name = CUTS[(lower, upper)][0]
    return max(ARRAY_FLOOR, CUT_OHMS[name] / cuts)


def strap_ohms(length, **widths):
    """A strap of this length in um, its width on each metal drawn over the others."""
    for layer, width in widths.items():
        if not width > 0:
            raise ValueError(f"a strap needs a width above zero on {layer}, not {width!r}")
    if not length >= 0:
        raise ValueError(f"a strap needs a length of zero or more, not {length!r}")
    return length / sum(width / SHEET_OHMS[layer] for layer, width in widths.items())


def parallel_ohms(*ohms):
    return 1.0 / sum(1.0 / value for value in ohms)
