# ==============================================================================
# trim_array.py
# Layout of the feedback and drain-shunt trim arrays
# ==============================================================================

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))

import devices
import shapes
from rows import fingers, gate_pads, mim_grid, mim_unit
from shapes import (array_ohms, boxes, fill_cuts, grown, parallel_ohms, place, rectangle, strap_ohms,
                    via, wire)

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# The generator's w is the width of one finger, so the schematic's total
# widths of 4.5 and 18 um are drawn as four fingers of 1.125 and 4.5 um.

NFET = "sky130_fd_pr__nfet_01v8"

FEEDBACK_SWITCH = devices.Device("trim_array_feedback_switch", NFET, "w 1.125 l 0.15 nf 4")
SHUNT_SWITCH    = devices.Device("trim_array_shunt_switch", NFET, "w 4.5 l 0.15 nf 4")
LINE            = devices.Device("trim_array_line", "sky130_fd_pr__res_high_po_1p41", "l 21")
MIM             = devices.Device("trim_array_mim", "sky130_fd_pr__cap_mim_m3_1", "w 30 l 30")

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

PITCH           = 3.06     # column pitch, the width of one switch with its ring
STRIP_WIDTH     = 1.0
HEAD            = 2.08     # contact head at each end of a strip
FEEDBACK_LENGTH = 38.0
SHUNT_LENGTH    = 1.8
BASE_LENGTH     = 5.0
HOLD_LENGTH     = 9.6
RING_GAP        = 0.88     # from a switch ring to its strip

# Column pairs from west to east. The nineteen columns share one centroid for
# every bit and for the base strips (B). Each bit column holds one feedback
# unit and, above it, one shunt unit.
ORDER = ["B", 3, 2, 3, 1, 3, "B", 2, 3, 0, 3, 2, "B", 3, 1, 3, 2, 3, "B"]
ROW   = ["dummy"] + ORDER + ["dummy"]

# ------------------------------------------------------------------------------
# Heights
# ------------------------------------------------------------------------------
# South to north: the bit lines of the feedback switches, the gate bus, the
# feedback switches, the feedback strips up to the drain bus, the shunt
# strips, the shunt switches, their vias up to the shunt plate, and the bit
# lines of the shunt switches. Each feedback strip and the shunt strip above
# it share the contact head under the drain bus.

SOUTH_TRACK_Y     = {0: 1.1, 1: 1.7, 2: 2.3, 3: 2.9}
NORTH_TRACK_Y     = {0: 62.2, 1: 62.8, 2: 63.4, 3: 64.0}
TRACK_WIDTH       = 0.3
GATE_BUS_Y        = 3.45
BUS_WIDTH         = 0.4
FEEDBACK_RING_Y   = 4.0      # south edge of the feedback switch rings
FEEDBACK_RING     = 2.7      # ring heights of the two generated switches
SHUNT_RING        = 6.07
STRIP_BOTTOM      = FEEDBACK_RING_Y + FEEDBACK_RING + RING_GAP
DRAIN_BUS_Y       = STRIP_BOTTOM + HEAD + FEEDBACK_LENGTH + HEAD / 2
STRIP_TOP         = STRIP_BOTTOM + 3 * HEAD + FEEDBACK_LENGTH + SHUNT_LENGTH
SHUNT_RING_Y      = STRIP_TOP + RING_GAP + SHUNT_RING     # north edge, the inner side
SHUNT_VIA_Y       = SHUNT_RING_Y + 0.55
BASE_BOTTOM       = GATE_BUS_Y - 0.55
FILL_BOTTOM       = 13.5     # dummy strip above each base strip
HOLD_SHUNT_BOTTOM = 50.3

# ------------------------------------------------------------------------------
# East end
# ------------------------------------------------------------------------------
# East of the row: the four bit risers, which join the south and north bit
# lines, the two hold columns, the vcm riser and the four line resistors.

RISER_X       = {bit: len(ROW) * PITCH + 0.45 + 0.7 * bit for bit in range(4)}
HOLD_X        = (67.5, 70.56)           # west edges of the two hold columns
VCM_X         = 73.92
LINE_X        = 75.0                    # west edge of the first line resistor
LINE_Y        = 3.5
LINE_PITCH    = 3.0
LINE_TAP_Y    = 27.4                    # first bit tap on the resistors' north heads
LINE_RAIL_TOP = 22.0                    # ring contacts stop short of the bit taps
LINE_RING     = (2.54, 26.29)           # between the centre lines of the generated ring
LINE_TIE_SPANS = ((0.1, 0.85), (1.69, 2.44))

# ------------------------------------------------------------------------------
# MIM field
# ------------------------------------------------------------------------------
# The bypass and line units fill an 8 x 5 grid, less the 4 x 2 corner that
# holds the row. The twelve bypass units over the row take the shunt plate
# from the row's whole length, and the other eight sit in the two north rows
# of the east half. Below them each bit has a column of three units, reached
# from its south bit line.

MIM_PLATE   = 30.4
MIM_PITCH   = 31.0     # the plates share one met3 sheet, so only capm spacing applies
BRIDGE      = 20.0
FIELD_Y     = 4.5

GRID = {}
for column in range(4):
    for row in range(2, 5):
        GRID[(column, row)] = ("shunt", "vss")
for column in range(4, 8):
    for row in range(5):
        GRID[(column, row)] = ("shunt" if row >= 3 else f"bit{column - 4}", "vss")

# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------
# vss is one met3 sheet, the plates' own, with a window over the feedback
# strips and holes round the vias up to met4. met4 doubles it along the south
# edge and east of the row. The shunt plate is met4 from the west edge over
# the shunt switches into the units above.

VSS_BAND_TOP = 7.2
VSS_NORTH_Y  = 50.0
VSS_EAST_X   = 73.4
FIELD_EAST   = 4 * MIM_PITCH - 0.1       # met4 east of the row, up to the east units
TRUNK_TOP    = FIELD_Y + 2 * MIM_PITCH - 0.1
SHUNT_PLATE  = (0.0, 54.0, 73.0, FIELD_Y + 2 * MIM_PITCH + 1.0)
ISLAND       = 0.8         # met3 pad of a via up to met4
ISLAND_GAP   = 0.4         # wide met3 keeps 0.4 um

# The vss label sits on the band near the row's east end, between the west
# feedback rings and the trunk that the shunt rings come down.
VSS_LABEL_X  = 64.0

# Poly bar across the switch fingers, from the generated cell's origin
GATE_BAR     = (0.645, 0.345, 2.325, 0.675)


# ------------------------------------------------------------------------------
# Strips
# ------------------------------------------------------------------------------

def head(cell, x_center, end, direction):
    """A contact head from a strip's end (or a shared head's south edge) inward."""
    def span(near, far):
        a, b = end + direction * near, end + direction * far
        return min(a, b), max(a, b)

    half = STRIP_WIDTH / 2
    y0, y1 = span(0.08, HEAD)
    for offset in (-0.2, 0.2):
        rectangle(cell, "licon", x_center + offset - 0.095, y0, x_center + offset + 0.095, y1)
    y0, y1 = span(0.0, HEAD + 0.08)
    rectangle(cell, "li", x_center - half, y0, x_center + half, y1)
    for row in range(6):
        y0, y1 = span(0.095 + 0.36 * row, 0.265 + 0.36 * row)
        for offset in (-0.18, 0.18):
            rectangle(cell, "mcon", x_center + offset - 0.085, y0, x_center + offset + 0.085, y1)
    y0, y1 = span(0.03, HEAD + 0.055)
    rectangle(cell, "met1", x_center - 0.45, y0, x_center + 0.45, y1)


def strip(cell, x_center, bottom, lengths):
    """w = 1 res_high_po bodies in series on one strip, a head at each end and
    between bodies; returns the head centres (y) from south to north."""
    if not isinstance(lengths, (list, tuple)):
        lengths = [lengths]
    half = STRIP_WIDTH / 2
    top = bottom + HEAD * (len(lengths) + 1) + sum(lengths)
    body = (x_center - half, bottom, x_center + half, top)

    rectangle(cell, "poly", *body)
    rectangle(cell, "rpm", *grown(body, 0.2))
    rectangle(cell, "psdm", *grown(body, 0.2))
    rectangle(cell, "npc", *grown(body, 0.095))

    centres = [bottom + HEAD / 2]
    head(cell, x_center, bottom, 1)
    y = bottom + HEAD
    for index, length in enumerate(lengths):
        rectangle(cell, "polyres", x_center - half, y, x_center + half, y + length)
        y += length
        if index < len(lengths) - 1:
            head(cell, x_center, y, 1)
            centres.append(y + HEAD / 2)
            y += HEAD
    head(cell, x_center, top, -1)
    centres.append(top - HEAD / 2)
    return centres


def substrate_tie(cell, x_center, y_center):
    rectangle(cell, "tap", x_center - 0.355, y_center - 0.085, x_center + 0.355, y_center + 0.085)
    rectangle(cell, "licon", x_center - 0.085, y_center - 0.085, x_center + 0.085, y_center + 0.085)
    rectangle(cell, "li", x_center - 0.355, y_center - 0.085, x_center + 0.355, y_center + 0.085)
    rectangle(cell, "psdm", x_center - 0.7, y_center - 0.21, x_center + 0.7, y_center + 0.21)


def dummy(cell, x_center, bottom, top):
    """A strip from bottom to top with both heads on the substrate, so that LVS drops it."""
    strip(cell, x_center, bottom, top - bottom - 2 * HEAD)
    for head_end, tie_y in ((bottom, bottom - 0.615), (top, top + 0.615)):
        substrate_tie(cell, x_center, tie_y)
        y0, y1 = sorted((head_end, tie_y))
        rectangle(cell, "li", x_center - 0.355, y0, x_center + 0.355, y1)
        rectangle(cell, "psdm", x_center - 0.7, y0, x_center + 0.7, y1)


# ------------------------------------------------------------------------------
# Switches
# ------------------------------------------------------------------------------
# Each ring is tied up to the vss sheet along its strip side, in three rows
# of contacts and two spans of vias clear of the source riser, and along both
# upright sides, in two columns of contacts and a column of vias that runs on
# past both ends. The inner side takes contacts only, east of the gate exit.
# The upright sides narrow to one contact beside the source vias, whose pads
# leave no room for two.

TIE_VIA_SPANS    = ((0.35, 1.15), (1.91, 2.71))
TIE_VIA2_SPANS   = ((0.3, 1.2), (1.86, 2.76))
TIE_DEPTH        = (-0.25, 0.71)   # strip side contacts and vias, from the ring's centre line
TIE_VIA2_DEPTH   = (-0.27, 0.47)   # via2 stay inside the band over the feedback rings
RAIL_HALF        = 0.3             # upright side contacts, either side of the centre line
RAIL_END         = 0.3             # the contacts stop short of the corners
RAIL_VIAS        = (-0.15, 0.4)    # the vias run on past the inner and strip sides
SOURCE_VIA_DEPTH = 0.945           # from the strip side's centre line to the source vias
SOURCE_CLEAR     = 0.27            # two columns of contacts keep this far from a source via


def switch_unit(cell, switch, x_left, ring_y, flip, track_y, held_y, strip_via_y):
    """A switch in its ring, drawn from its inner side at ring_y (north for the
    flipped shunt switch). Its inner diffusions drop to held_y, its outer ones
    reach the strip head at strip_via_y, and its gate reaches the bit line at
    track_y. The ring is tied up to the vss sheet."""
    sign = -1 if flip else 1
    local = gdstk.Cell("unit")
    place(local, switch, (0, 0))

    def inward(y):
        return (y - ring_y) * sign

    strips = [box for box in boxes(switch, "met1") if box[3] - box[1] > 2 * (box[2] - box[0])]
    strip_low = min(box[1] for box in strips)
    strip_high = max(box[3] for box in strips)
    centres = fingers(switch)
    sources, drains = centres[0::2], centres[1::2]
    ring_top = max(box[3] for box in boxes(switch, "li")) - 0.085

    # Gates
    # The generator contacts the fingers alternately at the top and bottom, and
    # each of its gate pads is under the least metal 1 area, so the fingers are
    # joined in poly and the pads in pairs.
    rectangle(local, "poly", *GATE_BAR)
    pads = gate_pads(switch)
    bottom = sorted(pad for pad in pads if pad[1] < 1)
    top = sorted(pad for pad in pads if pad[1] >= 1)
    for group in (bottom, top):
        rectangle(local, "met1", group[0][0], group[0][1], group[-1][2], group[-1][3])
    exit_x0, _, exit_x1, exit_y1 = bottom[0]
    track = inward(track_y)
    rectangle(local, "met1", exit_x0, track - 0.16, exit_x1, exit_y1)
    via(local, "met1", "met2", (exit_x0 + exit_x1) / 2, track)

    # Inner diffusions to the held bus
    drain_via_y = strip_low + 0.16
    for x in drains:
        via(local, "met1", "met2", x, drain_via_y)
        wire(local, "met2", [(x, drain_via_y), (x, inward(held_y))], 0.26)

    # Outer diffusions to the strip
    source_via_y = strip_high - 0.16
    for x in sources:
        via(local, "met1", "met2", x, source_via_y)
    wire(local, "met2", [(sources[0], source_via_y), (sources[-1], source_via_y)], 0.26)
    wire(local, "met2", [(PITCH / 2, source_via_y), (PITCH / 2, inward(strip_via_y))], 0.3)

    # Ring up to the vss sheet. The met1 of the strip side is drawn whole, and
    # joined to the upright sides, so that no notch is left between the pads.
    if abs(ring_top - source_via_y - SOURCE_VIA_DEPTH) > 1e-3:
        raise devices.LayoutError(f"the source vias of {switch.name} are {ring_top - source_via_y:.3f} um "
                                  f"from the strip side, not the {SOURCE_VIA_DEPTH} um that the ties take")
    for tie in switch_ties(ring_top):
        draw_tie(local, tie)
    low, high = TIE_DEPTH
    rectangle(local, "met1", -RAIL_HALF, ring_top + low, PITCH + RAIL_HALF, ring_top + high)
    for x in (0.0, PITCH):
        rectangle(local, "met1", x - RAIL_HALF, source_via_y + SOURCE_CLEAR, x + RAIL_HALF, ring_top + high)
    shapes.cut_fill(local, "li", "met1", exit_x1 + 0.165, -0.115, PITCH, 0.115)

    for polygon in local.polygons:
        polygon = polygon.copy()
        if flip:
            polygon.mirror((0, 0), (1, 0))
        cell.add(polygon.translate(x_left, ring_y))


def ring_tie(x0, x1, y, via_spans):
    """A row of contacts along a ring side from x0 to x1, and vias up to met3 in via_spans."""
    return {
        ("li", "met1"):   [(x0, y - 0.115, x1, y + 0.115)],
        ("met1", "met2"): [(span_x0, y - 0.13, span_x1, y + 0.13) for span_x0, span_x1 in via_spans],
        ("met2", "met3"): [(span_x0, y - 0.2, span_x1, y + 0.2) for span_x0, span_x1 in via_spans],
    }


def ring_rail(x, y0, y1):
    """Contacts and vias up to met3 along an upright ring side centred on x."""
    return {
        ("li", "met1"):   [(x - 0.115, y0, x + 0.115, y1)],
        ("met1", "met2"): [(x - 0.13, y0, x + 0.13, y1)],
        ("met2", "met3"): [(x - 0.2, y0, x + 0.2, y1)],
    }


def draw_tie(cell, tie, dx=0.0, dy=0.0):
    """Fill each box of a tie {(lower, upper): [box]}, moved by (dx, dy), with cuts."""
    for (lower, upper), tie_boxes in tie.items():
        for x0, y0, x1, y1 in tie_boxes:
            shapes.cut_fill(cell, lower, upper, x0 + dx, y0 + dy, x1 + dx, y1 + dy)


def switch_ties(height):
    """The ties of a switch ring height um high, in its unit's frame with the
    inner side on y = 0: the strip side, then the west and east sides."""
    low, high = TIE_DEPTH
    strip_side = {
        ("li", "met1"):   [(0.15, height + low, PITCH - 0.15, height + high)],
        ("met1", "met2"): [(x0, height + low, x1, height + high) for x0, x1 in TIE_VIA_SPANS],
        ("met2", "met3"): [(x0, height + TIE_VIA2_DEPTH[0], x1, height + TIE_VIA2_DEPTH[1])
                           for x0, x1 in TIE_VIA2_SPANS],
    }
    source = height - SOURCE_VIA_DEPTH
    rails = [{
        ("li", "met1"):   [(x - RAIL_HALF, RAIL_END, x + RAIL_HALF, source - SOURCE_CLEAR),
                           (x - 0.115, source - SOURCE_CLEAR, x + 0.115, source + SOURCE_CLEAR),
                           (x - RAIL_HALF, source + SOURCE_CLEAR, x + RAIL_HALF, height - RAIL_END)],
        ("met1", "met2"): [(x - 0.13, RAIL_VIAS[0], x + 0.13, height + RAIL_VIAS[1])],
        ("met2", "met3"): [(x - 0.2, RAIL_VIAS[0], x + 0.2, height + RAIL_VIAS[1])],
    } for x in (0.0, PITCH)]
    return [strip_side] + rails


def line_ties():
    """The ties of a line resistor's ring, from its south-west corner: the
    two spans of the south side, then the west and east sides."""
    spans = [ring_tie(x0, x1, 0.0, ((x0, x1),)) for x0, x1 in LINE_TIE_SPANS]
    return spans + [ring_rail(x, 0.3, LINE_RAIL_TOP) for x in (0.0, LINE_RING[0])]


def plate_via(cell, x, y, holes):
    """From met2 up to the met4 above through a met3 island in the vss sheet."""
    half = ISLAND / 2
    shapes.cut_array(cell, "met2", "met3", x, y)
    rectangle(cell, "met3", x - half, y - half, x + half, y + half)
    shapes.cut_array(cell, "met3", "met4", x, y)
    holes.append(grown((x - half, y - half, x + half, y + half), ISLAND_GAP))


# ------------------------------------------------------------------------------
# Columns
# ------------------------------------------------------------------------------

def bit_column(cell, feedback, shunt, x_left, bit, holes):
    """One feedback unit and one shunt unit on a common strip."""
    x_center = x_left + PITCH / 2
    _, shared, _ = strip(cell, x_center, STRIP_BOTTOM, [FEEDBACK_LENGTH, SHUNT_LENGTH])
    via(cell, "met1", "met2", x_center, shared, columns=2)

    switch_unit(cell, feedback, x_left, FEEDBACK_RING_Y, False,
                SOUTH_TRACK_Y[bit], GATE_BUS_Y, STRIP_BOTTOM + 0.65)
    via(cell, "met1", "met2", x_center, STRIP_BOTTOM + 0.65)

    switch_unit(cell, shunt, x_left, SHUNT_RING_Y, True,
                NORTH_TRACK_Y[bit], SHUNT_VIA_Y, STRIP_TOP - 0.65)
    via(cell, "met1", "met2", x_center, STRIP_TOP - 0.65)

    # Inner diffusions of the shunt switch up to the shunt plate
    rectangle(cell, "met2", x_left + 0.92, SHUNT_VIA_Y - BUS_WIDTH / 2,
              x_left + 2.14, SHUNT_VIA_Y + BUS_WIDTH / 2)
    plate_via(cell, x_center, SHUNT_VIA_Y, holes)


def base_column(cell, x_left):
    """A base strip from the gate bus, strapped up to the drain bus, under a dummy."""
    x_center = x_left + PITCH / 2
    _, top_head = strip(cell, x_center, BASE_BOTTOM, BASE_LENGTH)
    via(cell, "met1", "met2", x_center, GATE_BUS_Y, columns=2)

    # The strap puts the extra metal on drain_end rather than on the LNA gate side
    strap_x = x_left + 0.4
    via(cell, "met1", "met2", x_center, top_head)
    wire(cell, "met2", [(x_center, top_head), (strap_x, top_head), (strap_x, DRAIN_BUS_Y)], 0.3)
    dummy(cell, x_center, FILL_BOTTOM, STRIP_TOP)


def hold_columns(cell, holes):
    """The three holds to vcm and the vcm riser to the south edge."""
    gate_x = HOLD_X[0] + PITCH / 2
    shunt_x = HOLD_X[1] + PITCH / 2
    hold = 2 * HEAD + HOLD_LENGTH

    _, gate_vcm = strip(cell, gate_x, BASE_BOTTOM, HOLD_LENGTH)
    via(cell, "met1", "met2", gate_x, GATE_BUS_Y, columns=2)
    drain_vcm, _ = strip(cell, gate_x, DRAIN_BUS_Y + HEAD / 2 - hold, HOLD_LENGTH)
    via(cell, "met1", "met2", gate_x, DRAIN_BUS_Y, columns=2)
    shunt_vcm, shunt_head = strip(cell, shunt_x, HOLD_SHUNT_BOTTOM, HOLD_LENGTH)
    via(cell, "met1", "met2", shunt_x, shunt_head)
    plate_via(cell, shunt_x, shunt_head, holes)

    for x, y in ((gate_x, gate_vcm), (gate_x, drain_vcm), (shunt_x, shunt_vcm)):
        via(cell, "met1", "met2", x, y)
        wire(cell, "met2", [(x, y), (VCM_X, y)], 0.3)
        via(cell, "met1", "met2", VCM_X, y)
    wire(cell, "met1", [(VCM_X, 0.15), (VCM_X, shunt_vcm)], 0.3)


def line_resistors(cell, line):
    """trimN up through its line resistor to bitN's riser, and the rings to the vss sheet."""
    south_head = min(boxes(line, "met1"), key=lambda box: box[1])
    pins = {}
    for bit in range(4):
        x_left = LINE_X + bit * LINE_PITCH
        place(cell, line, (x_left, LINE_Y))
        x_center = x_left + (south_head[0] + south_head[2]) / 2

        # trim pin straight down to the south edge
        rectangle(cell, "met1", x_center - 0.25, 0, x_center + 0.25, LINE_Y + south_head[1] + 0.3)
        pins[f"trim{bit}"] = ("met1", (round(x_center, 3), 0.25))

        # Bit tap, each on its own height so the taps pass over the heads west of it
        tap_y = LINE_TAP_Y + 0.5 * bit
        via(cell, "met1", "met2", x_center, tap_y)
        wire(cell, "met2", [(x_center, tap_y), (RISER_X[bit], tap_y)], 0.26)
        via(cell, "met1", "met2", RISER_X[bit], tap_y)

        for tie in line_ties():
            draw_tie(cell, tie, x_left, LINE_Y)

    # One implant over the four, which would otherwise leave narrow gaps
    (x0, y0), (x1, y1) = line.bounding_box()
    rectangle(cell, "psdm", LINE_X + x0, LINE_Y + y0, LINE_X + 3 * LINE_PITCH + x1, LINE_Y + y1)
    return pins


# ------------------------------------------------------------------------------
# Ground paths
# ------------------------------------------------------------------------------
# Resistance from each vss ring and bottom plate to the vss pin, worked out
# from the constants that draw them, as the LNA's estimate is. A ring's sides
# are taken in parallel, each through its own ties, and a side that two
# neighbouring rings share counts for both. The sheet is taken as straps from
# the ring's far end, met3 and met4 counting as parallel sheets where vias
# join them along the strap:
#   the band along the south edge, met3 and met4, west or east to the pin,
#   the trunk east of the row, met3 and met4, down into the band,
#   north of the row, only the met3 below the holes round the shunt vias.
# A bottom plate is half a plate and then a plate for each unit step to the
# trunk, down columns 2 and 3 over the row or west along rows 0 and 1.

NORTH_WIDTH = SHUNT_VIA_Y - ISLAND / 2 - ISLAND_GAP - VSS_NORTH_Y
STRAP_NAMES = ("band", "trunk", "north", "field")


def tie_ohms(tie):
    """A tie's cut arrays in series, each counting its cuts in parallel."""
    return sum(array_ohms(lower, upper, sum(fill_cuts(lower, upper, *box) for box in tie_boxes))
               for (lower, upper), tie_boxes in tie.items())


def ring_ohms(ties):
    return parallel_ohms(*(tie_ohms(tie) for tie in ties))


def pair_names():
    """Schematic names of the bit columns from west to east, with their x."""
    counted = {}
    names = []
    for index, kind in enumerate(ROW):
        if not isinstance(kind, int):
            continue
        counted[kind] = counted.get(kind, 0) + 1
        suffix = "" if ORDER.count(kind) == 1 else "abcdefgh"[counted[kind] - 1]
        names.append((f"pair{kind}{suffix}", index * PITCH))
    return names


def ground_paths(widths=None):
    """[(name, ohms)] of the worst path from each vss ring and bottom plate to
    the vss pin. widths sets the width in um of named straps (STRAP_NAMES) in
    place of the drawn ones, to see what a narrower strap costs."""
    widths = shapes.strap_widths(widths, STRAP_NAMES)
    band = widths.get("band", VSS_BAND_TOP)
    trunk = widths.get("trunk", FIELD_EAST - VSS_EAST_X)
    north = widths.get("north", NORTH_WIDTH)
    field = widths.get("field", MIM_PLATE)

    def along_band(x):
        return strap_ohms(abs(x - VSS_LABEL_X), met3=band, met4=band)

    def down_trunk(y, x=VSS_EAST_X):
        return strap_ohms(y - VSS_BAND_TOP, met3=trunk, met4=trunk) + along_band(x)

    paths = []

    # Switch rings: the feedback rings into the band, the shunt rings east
    # under the field and down the trunk
    feedback = ring_ohms(switch_ties(FEEDBACK_RING))
    shunt = ring_ohms(switch_ties(SHUNT_RING))
    for name, x_left in pair_names():
        paths.append((f"{name} feedback ring", feedback + along_band(x_left)))
    for name, x_left in pair_names():
        east = strap_ohms(VSS_EAST_X - x_left, met3=north)
        paths.append((f"{name} shunt ring", shunt + east + down_trunk(VSS_NORTH_Y + north / 2)))

    # Line resistor rings, in the trunk, from the top of their rails
    line = ring_ohms(line_ties())
    for bit in range(4):
        east_side = LINE_X + bit * LINE_PITCH + LINE_RING[0]
        paths.append((f"Rline{bit} ring", line + down_trunk(LINE_Y + LINE_RAIL_TOP, east_side)))

    # Bottom plates, the bypass units numbered by rows from the south
    square = strap_ohms(MIM_PITCH, met3=field)
    across = strap_ohms(FIELD_EAST - VSS_EAST_X, met3=field, met4=field)
    bypass, lines = [], []
    for (column, row), (top, _) in sorted(GRID.items(), key=lambda item: (item[0][1], item[0][0])):
        if column < 4:
            ohms = (row - 2 + max(2 - column, 0) + 0.5) * square + down_trunk(TRUNK_TOP)
        else:
            entry = FIELD_Y + min(row, 1) * MIM_PITCH + MIM_PLATE / 2
            ohms = (column - 4 + max(row - 1, 0) + 0.5) * square + across + down_trunk(entry)
        if top == "shunt":
            bypass.append((f"Cshunt{len(bypass) + 1} plate", ohms))
        else:
            lines.append((f"Cline{column - 4}{'abc'[row]} plate", ohms))
    return paths + bypass + sorted(lines)


# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------

def trim_array(folder=ROOT / "build" / "layout" / "trim_array_devices"):
    """The trim_array cell and its pin table {name: (layer, (x, y))}."""
    generated = devices.generate([FEEDBACK_SWITCH, SHUNT_SWITCH, LINE, MIM], folder)
    feedback = generated[FEEDBACK_SWITCH.name]
    shunt = generated[SHUNT_SWITCH.name]
    rings = ((feedback, (PITCH, FEEDBACK_RING)), (shunt, (PITCH, SHUNT_RING)),
             (generated[LINE.name], LINE_RING))
    for device_cell, (width, height) in rings:
        found = tuple(max(box[index] for box in boxes(device_cell, "li")) - 0.085 for index in (2, 3))
        if abs(found[0] - width) > 1e-3 or abs(found[1] - height) > 1e-3:
            raise devices.LayoutError(f"the ring of {device_cell.name} is {found[0]:.3f} x {found[1]:.3f} um, "
                                      f"not the {width} x {height} um that the ties and ground_paths take")
    cell = gdstk.Cell("trim_array")
    holes = []

    # Row
    for index, kind in enumerate(ROW):
        x_left = index * PITCH
        if isinstance(kind, int):
            bit_column(cell, feedback, shunt, x_left, kind, holes)
        elif kind == "B":
            base_column(cell, x_left)
        else:
            dummy(cell, x_left + PITCH / 2, STRIP_BOTTOM, STRIP_TOP)
    hold_columns(cell, holes)
    pins = line_resistors(cell, generated[LINE.name])

    # Buses and bit lines
    bus_end = HOLD_X[0] + PITCH / 2 + 0.3
    for y in (GATE_BUS_Y, DRAIN_BUS_Y):
        rectangle(cell, "met2", 0, y - BUS_WIDTH / 2, bus_end, y + BUS_WIDTH / 2)
    for bit in range(4):
        island_x = (4 + bit) * MIM_PITCH + MIM_PLATE / 2
        south_y, north_y = SOUTH_TRACK_Y[bit], NORTH_TRACK_Y[bit]
        half = TRACK_WIDTH / 2
        rectangle(cell, "met2", 1.0, south_y - half, island_x + 0.3, south_y + half)
        rectangle(cell, "met2", 1.0, north_y - half, RISER_X[bit] + 0.2, north_y + half)
        x = RISER_X[bit]
        wire(cell, "met1", [(x, south_y), (x, north_y)], 0.3)
        via(cell, "met1", "met2", x, south_y)
        via(cell, "met1", "met2", x, north_y)

        # Up to the bit's column of line units
        plate_via(cell, island_x, south_y, holes)
        rectangle(cell, "met4", island_x - 1.0, south_y - ISLAND / 2, island_x + 1.0, FIELD_Y + 1.5)

    # MIM field
    unit = mim_unit(generated[MIM.name], "trim_array_mim_unit", MIM_PLATE)
    mim_grid(cell, unit, GRID, MIM_PITCH, BRIDGE, origin=(0.0, FIELD_Y))
    width = 7 * MIM_PITCH + MIM_PLATE
    height = FIELD_Y + 4 * MIM_PITCH + MIM_PLATE

    # vss sheet
    sheet = gdstk.rectangle((0, 0), (width, height))
    window = gdstk.rectangle((0, VSS_BAND_TOP), (VSS_EAST_X, VSS_NORTH_Y))
    cut = [gdstk.rectangle((x0, y0), (x1, y1)) for x0, y0, x1, y1 in holes]
    layer, datatype = shapes.LAYERS["met3"]
    for polygon in gdstk.boolean(sheet, [window] + cut, "not", layer=layer, datatype=datatype):
        cell.add(polygon)

    # vss met4 along the south edge and east of the row
    rectangle(cell, "met4", 0, 0, FIELD_EAST, VSS_BAND_TOP)
    rectangle(cell, "met4", VSS_EAST_X, 0, FIELD_EAST, TRUNK_TOP)
    shapes.cut_fill(cell, "met3", "met4", 0.5, 5.5, FIELD_EAST - 0.5, 6.5)
    for x in range(80, int(FIELD_EAST), 10):
        shapes.cut_fill(cell, "met3", "met4", x, 8.0, x + 1.0, FIELD_Y + 2 * MIM_PITCH - 1.0)

    # Shunt plate
    rectangle(cell, "met4", *SHUNT_PLATE)

    # Pins
    pins.update({
        "drain_end": ("met2", (0.3, DRAIN_BUS_Y)),
        "gate_end":  ("met2", (0.3, GATE_BUS_Y)),
        "shunt":     ("met4", (0.5, (SHUNT_PLATE[1] + SHUNT_PLATE[3]) / 2)),
        "vcm":       ("met1", (VCM_X, 0.25)),
        "vss":       ("met3", (VSS_LABEL_X, 0.5)),
    })
    order = ["drain_end", "gate_end", "shunt", "vcm", "trim0", "trim1", "trim2", "trim3", "vss"]
    pins = {name: pins[name] for name in order}
    for name, (layer, (x, y)) in pins.items():
        shapes.label(cell, layer, name, x, y)
    return cell, pins


if __name__ == "__main__":
    cell, pins = trim_array()
    shapes.write_gds(cell, ROOT / "build" / "layout" / "trim_array.gds")
    shapes.describe(cell, pins)
    print("ground paths to the vss pin")
    for name, ohms in ground_paths():
        print(f"  {name:22s} {ohms:6.3f} ohm")
