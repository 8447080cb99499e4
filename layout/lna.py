# ==============================================================================
# lna.py
# Layout of the shunt-feedback cascode LNA
# ==============================================================================

import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))

import devices
import shapes
from rows import fingers, gate_pads, mim_grid, mim_unit, ring_sides
from shapes import CUTS, LAYERS, boxes, cut_array, cut_fill, place, rectangle, snap, stack_fill

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# M1 and the cascodes carry a dummy finger at each end. Note that the
# generator draws no res_high_po strip shorter than l = 0.5 and Magic flags
# strips up to that length (P+poly.1a).

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

INPUT_ROW    = devices.Device("lna_input_row", NFET, "w 5 l 0.15 nf 170 full_metal 1")
CASCODE_A    = devices.Device("lna_cascode_a", NFET, "w 5 l 0.15 nf 50 full_metal 1")
CASCODE_B    = devices.Device("lna_cascode_b", NFET, "w 5 l 0.15 nf 62 full_metal 1")
BLEED        = devices.Device("lna_bleed", PFET, "w 5 l 0.35 nf 60 full_metal 1")
PASS         = devices.Device("lna_pass", PFET, "w 5 l 0.15 nf 8 full_metal 1")
SMALL_SWITCH = devices.Device("lna_small_switch", NFET, "w 2 l 0.15 nf 1 full_metal 1")
LOW_SWITCH   = devices.Device("lna_low_switch", NFET, "w 5 l 0.15 nf 10 full_metal 1")
SHUNT_SWITCH = devices.Device("lna_shunt_switch", NFET, "w 5 l 0.15 nf 24 full_metal 1")
LOAD         = devices.Device("lna_load", "sky130_fd_pr__res_high_po_5p73", "l 2.5")
LOW_RES      = devices.Device("lna_low_resistor", "sky130_fd_pr__res_high_po_5p73", "l 2.4")
SHUNT_RES    = devices.Device("lna_shunt_resistor", "sky130_fd_pr__res_high_po_2p85", "l 1.0")
GATE_BIAS    = devices.Device("lna_gate_bias", "sky130_fd_pr__res_high_po_1p41", "l 7.49")
RANGE_RES    = devices.Device("lna_range_resistor", "sky130_fd_pr__res_high_po_1p41", "l 21")
BLEED_RES    = devices.Device("lna_bleed_resistor", "sky130_fd_pr__res_high_po_0p35", "l 19.1")
MIM          = devices.Device("lna_mim", "sky130_fd_pr__cap_mim_m3_1", "w 30 l 30")

GENERATED = [INPUT_ROW, CASCODE_A, CASCODE_B, BLEED, PASS, SMALL_SWITCH, LOW_SWITCH, SHUNT_SWITCH,
             LOAD, LOW_RES, SHUNT_RES, GATE_BIAS, RANGE_RES, BLEED_RES, MIM]

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Seven columns of MIM units. The field below the device band holds Cin,
# Cfg and the vss bypass units, the two rows above it hold Cfd and Cbleed.
# The band holds M1 with the cascodes over it on the west, the bleed and RL
# in the middle, and the switches on the east. Bypass units sit under the
# band's east half, where a met4 strap from each top plate rises to its line.
# One slot of each group is left out, and the top one holds the range, bleed,
# low-range and shunt resistors.

MIM_PLATE  = 30.4
MIM_PITCH  = 32.0
BRIDGE     = 10.0
COLUMNS    = 7
WEST       = 0.0
EAST       = 224.0

CIN    = ("gate", "in")
CFG    = ("gate", "feedback_gate")
CFD    = ("drain", "feedback_drain")
CVGATE = ("vgate", "vss")
CVCAS  = ("vcas", "vss")
CSEL   = ("gate_b", "vss")
CRANGE = ("range", "vss")
CBLEED = ("bleed_gate", "vdd")

FIELD_ROWS = [
    [CIN, CIN, CIN, CVCAS, CSEL, CRANGE, CVGATE],
    [CIN, CIN, CIN, CIN,   CFG,  CRANGE, CFG],
    [CIN, CIN, CIN, CIN,   CFG,  CRANGE, CFG],
    [CIN, CIN, CIN, CFG,   CFG,  CFG,    CFG],
    [CIN, CIN, CIN, None,  CFG,  CFG,    CFG],
]
TOP_ROWS = [
    [CFD, CFD, CFD, CFD,    CFD,    CFD, CFD],
    [CFD, CFD, CFD, CBLEED, CBLEED, CFD, None],
]


def grid(rows):
    """{(column, row): nets} from rows listed north first."""
    found = {}
    for index, row in enumerate(rows):
        for column, nets in enumerate(row):
            if nets:
                found[(column, len(rows) - 1 - index)] = nets
    return found


FIELD = grid(FIELD_ROWS)
TOP = grid(TOP_ROWS)

FIELD_TOP   = (len(FIELD_ROWS) - 1) * MIM_PITCH + MIM_PLATE
PLATE_REACH = FIELD_TOP - 5.4   # straps reach this far down into a top plate

# ------------------------------------------------------------------------------
# Heights in the device band
# ------------------------------------------------------------------------------

F = FIELD_TOP
GATE_STACK    = (F + 1.3, F + 3.5)
SOURCE_STRAP  = (F + 4.1, F + 9.8)
INPUT_ORIGIN  = (4.0, F + 11.0)
INPUT_Y       = INPUT_ORIGIN[1]
MID_B_BAND    = (INPUT_Y + 8.4, INPUT_Y + 10.9)
MID_A_BAND    = (INPUT_Y + 11.4, INPUT_Y + 13.9)
CASCODE_Y     = INPUT_Y + 14.6
VCAS_LINE     = (CASCODE_Y + 7.6, CASCODE_Y + 8.4)
GATE_B_LINE   = (CASCODE_Y + 3.0, CASCODE_Y + 4.0)
DRAIN_BAND    = (CASCODE_Y + 9.0, CASCODE_Y + 14.0)
TOP_Y         = F + 41.0

BAR_DROP      = 2.0             # gate bars reach below the bottom pads
INPUT_BAR_TOP = 7.9             # from the row's origin
CASCODE_TOP   = 7.2
JOIN_GAP      = 1.0
JOIN_WIDTH    = 2.0
STUB_WIDTH    = 0.32
FINGER_PITCH  = 0.48

# The cascodes sit a whole number of drain pitches from M1, so their source
# stubs fall between M1's drain stubs where both cross the mid bands.
DRAIN_PITCH = 2 * FINGER_PITCH
CASCODE_A_X = INPUT_ORIGIN[0] + 12 * DRAIN_PITCH
CASCODE_B_X = CASCODE_A_X + 29 * DRAIN_PITCH

# ------------------------------------------------------------------------------
# vss mesh
# ------------------------------------------------------------------------------
# Every ring is tied on all four sides. M1's ring ties up into a met3 plate
# over the row, the cascodes' into a second plate over theirs, and a met4
# roof spans both. The plate runs on east as the rail, met2 and met3, which
# takes the bottom plates of the bypass units, joined over their full height,
# and ends on the east edge as the vss pin. The switches' frames drop into it.

INPUT_PLATE      = (INPUT_Y - 0.8, INPUT_Y + 8.0)
INPUT_PLATE_EAST = 88.2
CASCODE_PLATE    = (CASCODE_Y - 0.3, CASCODE_Y + 8.6)
ROOF             = (INPUT_PLATE[0], CASCODE_PLATE[1])
ROOF_EAST        = 87.3
ROOF_VIA_ROWS    = 2
WRAP_EAST        = 4.6          # cascode plate down to the input plate, west of the mid bands
RAIL             = (F - 0.4, F + 14.0)
RAIL_WEST        = 86.8         # where the rail leaves the input plate
RAIL_DROP        = 95.6         # east of Cin's capm, the rail meets the bypass plates
RAIL_STEP        = GATE_STACK[1] + 0.4
RAIL_METAL2      = F + 0.1      # met2 keeps clear of the capm below (capm.11)
RAIL_VIA_ROWS    = 3
BYPASS_COLUMNS   = (3, 4, 5, 6)

# Ring sizes between the centre lines of the generated guard rings, checked
# against the generated cells because ground_paths works from them
RING_SIZES = {
    "lna_input_row":    (82.74, 6.57),
    "lna_cascode_a":    (25.14, 6.57),
    "lna_cascode_b":    (30.9, 6.57),
    "lna_small_switch": (1.58, 3.57),
    "lna_low_switch":   (5.94, 6.57),
    "lna_shunt_switch": (12.66, 6.57),
}

# Ties, from the ring's centre lines
ISLAND_STEP      = 4            # a tie at every fourth strip on the north and south sides
SIDE_REACH       = 0.86         # side ties reach this far out of the ring
SIDE_INNER       = 0.29         # and this far in, short of the end strips
SIDE_VIA_IN      = 0.25
INPUT_WEST_TIE   = (0.34, 5.805)
INPUT_EAST_TIE   = (0.765, 6.21)
CASCODE_FREE_TIE = (0.3, 6.3)
CASCODE_JOIN_TIE = (0.765, 6.21)
CASCODE_WEST_TIE = (0.34, 5.805)
CASCODE_GAP      = CASCODE_B_X - CASCODE_A_X - RING_SIZES["lna_cascode_a"][0]
GAP_INNER        = 0.1          # keeps the shared tie under 3 um of met1 (met1.3b)

# Sheet and via figures for ground_paths
SHEET          = {"met1": 0.125, "met2": 0.125, "met3": 0.047, "met4": 0.047}
CUT_OHMS       = {"mcon": 9.3, "via": 4.5, "via2": 3.41, "via3": 3.41}
VIA_ARRAY_OHMS = 0.15


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def moved(box, origin):
    x0, y0, x1, y1 = box
    return snap(x0 + origin[0]), snap(y0 + origin[1]), snap(x1 + origin[0]), snap(y1 + origin[1])


def strip_vias(cell, x, y0, y1):
    cut_fill(cell, "met1", "met2", x - 0.13, y0, x + 0.13, y1)


def stub(cell, x, y0, y1):
    rectangle(cell, "met2", x - STUB_WIDTH / 2, y0, x + STUB_WIDTH / 2, y1)


def band_via(cell, x, band):
    cut_array(cell, "met2", "met3", x, snap((band[0] + band[1]) / 2), 1, 3)


def strips_of(device_cell):
    """Source and drain strip centres, leaving out any ring metal."""
    west, east = ring_sides(device_cell)
    return [x for x in fingers(device_cell) if west + 0.3 < x < east - 0.3]


def split_pads(device_cell, origin):
    pads = [moved(pad, origin) for pad in gate_pads(device_cell)
            if 0.2 < pad[3] - pad[1] < 0.25 and pad[2] - pad[0] < 0.4]
    bottom = sorted(pad for pad in pads if pad[1] - origin[1] < 1)
    top = sorted(pad for pad in pads if pad[1] - origin[1] >= 1)
    return bottom, top


def ring_frame(device_cell, origin):
    """Centre lines (west, south, east, north) of a generated guard ring."""
    west, east = ring_sides(device_cell)
    flat = [box for box in boxes(device_cell, "li") if box[2] - box[0] > east - west]
    south = min(snap((box[1] + box[3]) / 2) for box in flat)
    north = max(snap((box[1] + box[3]) / 2) for box in flat)
    ox, oy = origin
    return snap(ox + west), snap(oy + south), snap(ox + east), snap(oy + north)


def fill_count(lower, upper, width, height):
    """Cuts that cut_fill puts in a box of this size."""
    _, size, space, lower_enclosure, upper_enclosure = CUTS[(lower, upper)]
    side = max(lower_enclosure[0], upper_enclosure[0])
    end = max(lower_enclosure[1], upper_enclosure[1])
    margin_x, margin_y = (end, side) if width >= height else (side, end)
    pitch = size + space
    columns = int((width - 2 * margin_x + space) / pitch + 1e-6)
    rows = int((height - 2 * margin_y + space) / pitch + 1e-6)
    return max(columns, 0) * max(rows, 0)


def draw_bar(cell, rectangles, holes):
    """Met1 gate bar made of rectangles, with the tie holes cut out."""
    bar = [gdstk.rectangle((x0, y0), (x1, y1)) for x0, y0, x1, y1 in rectangles]
    cut = [gdstk.rectangle((x0, y0), (x1, y1)) for x0, y0, x1, y1 in holes]
    number, datatype = LAYERS["met1"]
    for polygon in gdstk.boolean(bar, cut, "not", layer=number, datatype=datatype):
        cell.add(polygon)


# ------------------------------------------------------------------------------
# Ring ties
# ------------------------------------------------------------------------------
# An island tie sits on a north or south side, in a hole of the gate bar,
# between the met2 stubs: two mcons, a via and a via2 up to the plate. A side
# tie covers an east or west side between the gate bars.

ISLAND_HOLE = (0.485, 0.305)
ISLAND_CUTS = {"mcon": 2, "via": 1, "via2": 1}


def island(cell, x, y):
    for dx in (-0.18, 0.18):
        rectangle(cell, "mcon", x + dx - 0.085, y - 0.085, x + dx + 0.085, y + 0.085)
    rectangle(cell, "met1", x - 0.325, y - 0.145, x + 0.325, y + 0.145)
    rectangle(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rectangle(cell, "met2", x - 0.14, y - 0.2, x + 0.14, y + 0.2)
    rectangle(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def island_hole(x, y):
    return x - ISLAND_HOLE[0], y - ISLAND_HOLE[1], x + ISLAND_HOLE[0], y + ISLAND_HOLE[1]


def side_boxes(x, y0, y1, outward, inner=SIDE_INNER, reach=SIDE_REACH):
    """li, met1 and via boxes of a side tie on the ring side at x."""
    def span(near, far):
        a, b = x - outward * near, x + outward * far
        return min(a, b), max(a, b)

    li = span(0.085, 0.6)
    metal = span(inner, reach)
    vias = span(SIDE_VIA_IN, reach)
    return ((li[0], y0, li[1], y1), (metal[0], y0, metal[1], y1), (vias[0], y0, vias[1], y1))


def side_tie(cell, x, y0, y1, outward):
    li, metal, vias = side_boxes(x, y0, y1, outward)
    rectangle(cell, "li", *li)
    cut_fill(cell, "li", "met1", *li)
    rectangle(cell, "met1", *metal)
    cut_fill(cell, "met1", "met2", *vias)
    rectangle(cell, "met2", *vias)
    cut_fill(cell, "met2", "met3", *vias)


# ------------------------------------------------------------------------------
# Input row
# ------------------------------------------------------------------------------

# M1 pairs of fingers, west to east, each pair around one drain strip. The
# M1a pairs are spread through the row, one among every three or four.
PAIRS = "babbbab" * 12


def island_strips(count):
    """Strip indices of the south ties (drains) and the north ties (sources) of a
    row of count strips."""
    return list(range(2, count - 5, ISLAND_STEP)), list(range(3, count - 5, ISLAND_STEP))


def input_row(cell, device):
    """M1a and M1b interleaved in one row, with a dummy finger at each end.
    Returns the x spans of the west and east gate joins, and the strips."""
    ox, oy = INPUT_ORIGIN
    place(cell, device, INPUT_ORIGIN)
    strips = [snap(ox + x) for x in strips_of(device)]
    bottom, top = split_pads(device, INPUT_ORIGIN)
    ring_west, ring_south, ring_east, ring_north = ring_frame(device, INPUT_ORIGIN)
    if len(strips) != 2 * len(PAIRS) + 3:
        raise devices.LayoutError(f"{INPUT_ROW.name} has {len(strips)} strips")

    # Sources down to the strap, drains up to their mid band
    strip_low, strip_high = oy + 0.785, oy + 5.785
    last = len(strips) - 1
    for index, x in enumerate(strips):
        strip_vias(cell, x, oy + 0.9, oy + 5.67)
        if index % 2 == 1 or index in (0, last):
            stub(cell, x, SOURCE_STRAP[1] - 0.2, strip_high)
            continue
        band = MID_A_BAND if PAIRS[(index - 2) // 2] == "a" else MID_B_BAND
        stub(cell, x, strip_low, band[1] - 0.1)
        band_via(cell, x, band)

    # The end pairs of source strips share one stub, which leaves no narrow
    # notch beside the strap (met2.3a)
    for left, right in ((0, 1), (last - 1, last)):
        rectangle(cell, "met2", strips[left] - STUB_WIDTH / 2, SOURCE_STRAP[1] - 0.2,
                  strips[right] + STUB_WIDTH / 2, strip_high)

    # Source strap to the west edge
    strap = (WEST, SOURCE_STRAP[0], strips[-1] + 0.2, SOURCE_STRAP[1])
    for layer in ("met2", "met3", "met4"):
        rectangle(cell, layer, *strap)
    cut_fill(cell, "met2", "met3", *strap)
    cut_fill(cell, "met3", "met4", *strap)

    # Dummy gates tied to their source strips
    first, final = bottom[0], top[-1]
    rectangle(cell, "met1", strips[0] - 0.115, first[1], strips[1] + 0.115, strip_low + 0.085)
    rectangle(cell, "met1", strips[-2] - 0.115, strip_high - 0.085, strips[-1] + 0.115, final[3])

    # Ring ties
    south, north = island_strips(len(strips))
    holes = []
    for index in south:
        island(cell, strips[index], ring_south)
        holes.append(island_hole(strips[index], ring_south))
    for index in north:
        island(cell, strips[index], ring_north)
        holes.append(island_hole(strips[index], ring_north))
    side_tie(cell, ring_west, oy + INPUT_WEST_TIE[0], oy + INPUT_WEST_TIE[1], -1)
    side_tie(cell, ring_east, oy + INPUT_EAST_TIE[0], oy + INPUT_EAST_TIE[1], 1)

    # Gate bars, joined outside the ring at both ends
    west_join = (ring_west - JOIN_GAP - JOIN_WIDTH, ring_west - JOIN_GAP)
    east_join = (ring_east + JOIN_GAP, ring_east + JOIN_GAP + JOIN_WIDTH)
    bar_low, bar_high = oy - BAR_DROP, oy + INPUT_BAR_TOP
    draw_bar(cell, [
        (bottom[1][0], bar_low, east_join[1], bottom[1][3]),
        (west_join[0], bar_low, bottom[1][0], first[1] - 0.195),
        (west_join[0], top[0][1], top[-2][2], bar_high),
        (top[-2][2], final[3] + 0.175, east_join[1], bar_high),
    ], holes)

    # Both joins down to the Cin plates below the straps
    for x0, x1 in (west_join, east_join):
        rectangle(cell, "met1", x0, GATE_STACK[0], x1, bar_high)
        stack_fill(cell, "met1", "met4", x0, GATE_STACK[0], x1, GATE_STACK[1])
        rectangle(cell, "met4", x0, PLATE_REACH, x1, GATE_STACK[1])
    return west_join, east_join, strips


# ------------------------------------------------------------------------------
# Cascodes
# ------------------------------------------------------------------------------

def cascode(cell, device, origin, mid_band):
    """One cascode with its sources on a mid band and drains on the drain band.
    The end strips join their neighbours through the dummy gate ties."""
    ox, oy = origin
    place(cell, device, origin)
    strips = [snap(ox + x) for x in strips_of(device)]
    last = len(strips) - 1
    for index, x in enumerate(strips):
        if index in (0, last):
            continue
        strip_vias(cell, x, oy + 0.9, oy + 5.67)
        if index % 2 == 1:
            stub(cell, x, mid_band[0] + 0.1, oy + 5.785)
            band_via(cell, x, mid_band)
        else:
            stub(cell, x, oy + 0.785, DRAIN_BAND[1] - 0.1)
            band_via(cell, x, DRAIN_BAND)

    bottom, top = split_pads(device, origin)
    first, final = bottom[0], top[-1]
    rectangle(cell, "met1", strips[0] - 0.115, first[1], strips[1] + 0.115, oy + 0.87)
    rectangle(cell, "met1", strips[-2] - 0.115, oy + 5.7, strips[-1] + 0.115, final[3])

    # Island ties on the north and south sides
    _, south, _, north = ring_frame(device, origin)
    holes = []
    south_strips, north_strips = island_strips(len(strips))
    for index in south_strips:
        island(cell, strips[index], south)
        holes.append(island_hole(strips[index], south))
    for index in north_strips:
        island(cell, strips[index], north)
        holes.append(island_hole(strips[index], north))
    return strips, bottom, top, holes


def cascodes(cell, device_a, device_b):
    """M2a gated by vcas from the west, M2b gated by gate_b from the east.
    Returns the strips of both and the centre line of M2b's east ring side."""
    origin_a, origin_b = (CASCODE_A_X, CASCODE_Y), (CASCODE_B_X, CASCODE_Y)
    strips_a, bottom_a, top_a, holes_a = cascode(cell, device_a, origin_a, MID_A_BAND)
    strips_b, bottom_b, top_b, holes_b = cascode(cell, device_b, origin_b, MID_B_BAND)
    oy = CASCODE_Y
    west_a, _, east_a, _ = ring_frame(device_a, origin_a)
    west_b, _, east_b, _ = ring_frame(device_b, origin_b)

    # Drain band, up into the Cfd plates above
    band = (strips_a[2] - 0.4, DRAIN_BAND[0], DRAIN_EAST, DRAIN_BAND[1])
    rectangle(cell, "met3", *band)
    rectangle(cell, "met4", band[0], band[1], DRAIN_JOG[1], band[3])
    cut_fill(cell, "met3", "met4", band[0], band[1], DRAIN_JOG[1], band[3])
    for column in range(3):
        x = column * MIM_PITCH + MIM_PLATE / 2
        rectangle(cell, "met4", x - BRIDGE / 2, band[3] - 0.5, x + BRIDGE / 2, TOP_Y + 5.0)

    # M2a gate, joined on the west, with the vcas line east over M2b
    join = (west_a - JOIN_GAP - JOIN_WIDTH, west_a - JOIN_GAP)
    first, final = bottom_a[0], top_a[-1]
    rectangle(cell, "met1", join[0], oy - BAR_DROP, join[1], VCAS_LINE[1])
    draw_bar(cell, [
        (bottom_a[1][0], oy - BAR_DROP, bottom_a[-1][2], bottom_a[-1][3]),
        (join[0], oy - BAR_DROP, bottom_a[1][0], first[1] - 0.195),
        (join[0], top_a[0][1], top_a[-2][2], VCAS_LINE[1]),
    ], holes_a)
    rectangle(cell, "met1", top_a[-2][2] - 0.5, VCAS_LINE[0], VCAS_STACK[1], VCAS_LINE[1])

    # M2b gate, joined on the east, with the gate_b line east
    join = (east_b + JOIN_GAP, east_b + JOIN_GAP + JOIN_WIDTH)
    first, final = bottom_b[0], top_b[-1]
    rectangle(cell, "met1", join[0], oy - BAR_DROP, join[1], oy + CASCODE_TOP)
    draw_bar(cell, [
        (bottom_b[1][0], oy - BAR_DROP, join[1], bottom_b[1][3]),
        (top_b[0][0], top_b[0][1], top_b[-2][2], oy + CASCODE_TOP),
        (top_b[-2][2], final[3] + 0.175, join[1], oy + CASCODE_TOP),
    ], holes_b)
    rectangle(cell, "met1", join[0], GATE_B_LINE[0], GATE_B_STACK[1], GATE_B_LINE[1])

    # Side ties: the free west side of M2a and east side of M2b, and one
    # shared tie across the gap between the rings
    side_tie(cell, west_a, oy + CASCODE_WEST_TIE[0], oy + CASCODE_WEST_TIE[1], -1)
    side_tie(cell, east_b, oy + CASCODE_JOIN_TIE[0], oy + CASCODE_JOIN_TIE[1], 1)
    gap = (east_a - GAP_INNER, oy + CASCODE_FREE_TIE[0], west_b + GAP_INNER, oy + CASCODE_FREE_TIE[1])
    rectangle(cell, "li", east_a - 0.085, gap[1], west_b + 0.085, gap[3])
    cut_fill(cell, "li", "met1", east_a - 0.085, gap[1], west_b + 0.085, gap[3])
    rectangle(cell, "met1", *gap)
    cut_fill(cell, "met1", "met2", *gap)
    rectangle(cell, "met2", *gap)
    cut_fill(cell, "met2", "met3", *gap)
    return strips_a, strips_b, east_b


def mid_bands(cell, input_strips, strips_a, strips_b):
    """Each mid band spans the stubs that land on it."""
    pairs = [input_strips[2 + 2 * index] for index in range(len(PAIRS))]
    for band, kind, cascode_strips in ((MID_A_BAND, "a", strips_a), (MID_B_BAND, "b", strips_b)):
        xs = [x for x, pair in zip(pairs, PAIRS) if pair == kind]
        xs += cascode_strips[1:-1:2]
        rectangle(cell, "met3", min(xs) - 0.4, band[0], max(xs) + 0.4, band[1])


# ------------------------------------------------------------------------------
# Plates and rail
# ------------------------------------------------------------------------------

def vss_plates(cell, cascode_east):
    """Met3 plates over the rows, the met4 roof, and the rail to the east edge."""
    rectangle(cell, "met3", WEST, INPUT_PLATE[0], INPUT_PLATE_EAST, INPUT_PLATE[1])
    rectangle(cell, "met3", WEST, CASCODE_PLATE[0], cascode_east, CASCODE_PLATE[1])
    rectangle(cell, "met3", WEST, INPUT_PLATE[1] - 0.5, WRAP_EAST, CASCODE_PLATE[0] + 0.5)
    rectangle(cell, "met4", WEST, ROOF[0], ROOF_EAST, ROOF[1])
    for plate, east in ((INPUT_PLATE, ROOF_EAST), (CASCODE_PLATE, cascode_east)):
        middle = (plate[0] + plate[1]) / 2
        for row in range(ROOF_VIA_ROWS):
            y = middle + (row - (ROOF_VIA_ROWS - 1) / 2) * 3.0
            cut_fill(cell, "met3", "met4", WEST + 0.5, y - 0.4, east - 0.5, y + 0.4)

    # Rail, stepping down to the bypass plates east of Cin's capm
    rectangle(cell, "met3", RAIL_WEST, RAIL_STEP, RAIL_DROP + 1.0, RAIL[1])
    rectangle(cell, "met3", RAIL_WEST, INPUT_PLATE[0], ROOF_EAST + 1.0, RAIL[1])
    rectangle(cell, "met3", RAIL_DROP, RAIL[0], EAST, RAIL[1])
    rectangle(cell, "met2", RAIL_DROP, RAIL_METAL2, EAST, RAIL[1])
    for row in range(RAIL_VIA_ROWS):
        y = RAIL_METAL2 + 1.0 + row * 4.0
        cut_fill(cell, "met2", "met3", RAIL_DROP + 0.5, y, EAST - 0.5, y + 0.8)

    # The bypass bottom plates joined over their full height, so that they
    # carry the rail's current alongside it
    row = len(FIELD_ROWS) - 1
    for column in BYPASS_COLUMNS[:-1]:
        x = column * MIM_PITCH + MIM_PLATE
        rectangle(cell, "met3", x - 0.5, row * MIM_PITCH, x + MIM_PITCH - MIM_PLATE + 0.5,
                  row * MIM_PITCH + MIM_PLATE)


# ------------------------------------------------------------------------------
# Middle of the band
# ------------------------------------------------------------------------------
# A channel of met2 tracks runs east over the rail and under the drain line.
# The vcas and gate_b lines come down to it east of the cascodes, and each
# bypass unit's strap rises to its own track. The bleed and RL take the drain
# line below them and the vdd band above, which merges into Cbleed's plates.

TRACK_WIDTH = 0.8
TRACKS = {
    "vgate":  F + 15.0,
    "range":  F + 16.2,
    "vcas":   F + 17.4,
    "gate_b": F + 18.6,
}
DRAIN_LINE       = (F + 20.0, F + 23.0)
VDD_BAND         = (F + 32.0, F + 39.6)
VDD_WEST         = 94.2
DRAIN_JOG        = (88.0, 92.0)
DRAIN_EAST       = DRAIN_JOG[1]
VCAS_STACK       = (92.4, 93.4)
GATE_B_STACK     = (94.0, 95.0)
GATE_BIAS_ORIGIN = (90.5, F + 14.0)

BLEED_ORIGIN     = (96.3, F + 23.8)
BLEED_TIE_STEP   = 4            # a vdd tie over every other drain strip
BLEED_GATE_LINE  = (F + 27.2, F + 28.2)
LOAD_X           = (139.5, 147.3)
LOAD_Y           = F + 23.8

# Bypass straps, each into its own track
STRAP_WIDTH = 2.0
STRAPS = {
    (3, 4): ("vcas", 104.0),
    (4, 4): ("gate_b", 140.0),
    (5, 4): ("range", 160.5),
    (6, 4): ("vgate", 196.0),
}

# Switches in the east of the band
SWITCH_Y        = F + 20.1
FRAME_OUT       = 0.8
GATE_DROP       = (1.6, 1.2)    # gate line west of the ring, into the range track
PASS_X          = 158.5
SELECT_X        = 167.0
BLEED_OFF_X     = 172.0
SHUNT_X         = 177.5
LOW_X           = 214.0
SHUNT_LINE      = (SWITCH_Y + 7.9, SWITCH_Y + 8.9)
SHUNT_MID_LINE  = (SWITCH_Y + 4.0, SWITCH_Y + 5.0)
SHUNT_MID_X     = (195.0, 196.2)
BLEED_GATE_EAST = 193.8
FRAME_DROPS     = {"select": (164.9, 169.2), "bleed_off": (171.2, 174.38), "shunt": (177.0, 190.5),
                   "low": (213.5, 220.5)}
FEEDBACK_GATE_LINE = (222.6, 223.6)
FEEDBACK_GATE_Y    = (3 * MIM_PITCH + 10.0, 3 * MIM_PITCH + 20.0)

# Track ends
GATE_BIAS_END = 101.0
RANGE_END     = LOW_X - GATE_DROP[0] + 0.4
GATE_B_END    = SELECT_X + 3.3


def track(name):
    y = TRACKS[name]
    return snap(y - TRACK_WIDTH / 2), snap(y + TRACK_WIDTH / 2)


def drop_to_track(cell, x0, x1, name):
    """From a met4 strap down to a met2 track."""
    y0, y1 = track(name)
    stack_fill(cell, "met2", "met4", x0, y0, x1, y1)


def turned(device_cell, name):
    """A generated cell turned a quarter clockwise, its south head now west."""
    (x0, _), (x1, _) = device_cell.bounding_box()
    cell = gdstk.Cell(name)
    for polygon in device_cell.polygons:
        cell.add(polygon.copy().rotate(-math.pi / 2).translate(0, x0 + x1))
    return cell


def heads(device_cell, origin, least=0.5):
    """The two met1 contact heads of a generated resistor, west or south first,
    each widened to least so that a via stack fits on it."""
    found = sorted(boxes(device_cell, "met1"), key=lambda box: (box[0] + box[1]))
    widened = []
    for box in (found[0], found[-1]):
        x0, y0, x1, y1 = moved(box, origin)
        if x1 - x0 < least:
            grow = (least - (x1 - x0)) / 2
            x0, x1 = snap(x0 - grow), snap(x1 + grow)
        if y1 - y0 < least:
            grow = (least - (y1 - y0)) / 2
            y0, y1 = snap(y0 - grow), snap(y1 + grow)
        widened.append((x0, y0, x1, y1))
    return tuple(widened)


def resistor(cell, device, x):
    """A resistor of the top row at x, its south head stacked up to met4."""
    origin = (x, RES_Y)
    place(cell, device, origin)
    south, north = heads(device, origin)
    stack_fill(cell, "met1", "met4", *south)
    return south, north


def channel(cell, generated, east_join):
    """Tracks, bypass straps, Rgb and the vcas and gate_b drops."""
    starts = {"vgate": GATE_BIAS_END, "range": PASS_X - GATE_DROP[0], "vcas": VCAS_STACK[0],
              "gate_b": GATE_B_STACK[0]}
    ends = {"vgate": EAST, "range": RANGE_END, "vcas": EAST, "gate_b": GATE_B_END}
    for name, start in starts.items():
        y0, y1 = track(name)
        rectangle(cell, "met2", start, y0, ends[name], y1)

    for (column, row), (name, x) in STRAPS.items():
        rectangle(cell, "met4", x, PLATE_REACH, x + STRAP_WIDTH, track(name)[1])
        drop_to_track(cell, x, x + STRAP_WIDTH, name)

    # vcas and gate_b down from the cascodes
    stack_fill(cell, "met1", "met4", VCAS_STACK[0], VCAS_LINE[0], VCAS_STACK[1], VCAS_LINE[1])
    rectangle(cell, "met4", VCAS_STACK[0], track("vcas")[0], VCAS_STACK[1], VCAS_LINE[1])
    drop_to_track(cell, *VCAS_STACK, "vcas")
    stack_fill(cell, "met1", "met4", GATE_B_STACK[0], GATE_B_LINE[0], GATE_B_STACK[1], GATE_B_LINE[1])
    rectangle(cell, "met4", GATE_B_STACK[0], track("gate_b")[0], GATE_B_STACK[1], GATE_B_LINE[1])
    drop_to_track(cell, *GATE_B_STACK, "gate_b")

    # Rgb from the east gate join to the vgate track
    device = turned(generated[GATE_BIAS.name], "lna_gate_bias_turned")
    place(cell, device, GATE_BIAS_ORIGIN)
    west, east = heads(device, GATE_BIAS_ORIGIN)
    rectangle(cell, "met1", east_join[0], west[1], west[2], west[3])
    y0, y1 = track("vgate")
    cut_fill(cell, "met1", "met2", east[0], max(east[1], y0), east[2], min(east[3], y1))


def drain_and_supply(cell, generated):
    """Drain jog and line, the bleed, RL and the vdd band. Returns the west
    edge of the bleed gate's riser."""
    rectangle(cell, "met3", DRAIN_JOG[0], DRAIN_LINE[0], DRAIN_JOG[1], DRAIN_BAND[1])
    rectangle(cell, "met3", DRAIN_JOG[0], DRAIN_LINE[0], LOAD_X[1] + 6.5, DRAIN_LINE[1])
    rectangle(cell, "met3", VDD_WEST, VDD_BAND[0], EAST, VDD_BAND[1])
    for column in (3, 4):
        x = column * MIM_PITCH
        rectangle(cell, "met3", x, VDD_BAND[1] - 0.5, x + MIM_PLATE, TOP_Y + 0.5)

    # Bleed: drains down to the drain line, sources up to the vdd band
    device = generated[BLEED.name]
    ox, oy = BLEED_ORIGIN
    place(cell, device, BLEED_ORIGIN)
    strips = [snap(ox + x) for x in strips_of(device)]
    for index, x in enumerate(strips):
        strip_vias(cell, x, oy + 0.95, oy + 5.71)
        if index % 2 == 0:
            stub(cell, x, oy + 0.83, VDD_BAND[1] - 0.1)
            band_via(cell, x, VDD_BAND)
        else:
            stub(cell, x, DRAIN_LINE[0] + 0.1, oy + 5.83)
            band_via(cell, x, DRAIN_LINE)

    # Gate bar on the top pads, out through the east side and up to Cbleed.
    # The bottom pads are joined too, to reach the least met1 area.
    west, south, east, north = ring_frame(device, BLEED_ORIGIN)
    bottom, top = split_pads(device, BLEED_ORIGIN)
    rectangle(cell, "met1", bottom[0][0], bottom[0][1], bottom[-1][2], bottom[0][3])
    stack = (east + 1.3, BLEED_GATE_LINE[0], east + 2.5, BLEED_GATE_LINE[1])
    rectangle(cell, "met1", top[0][0], top[0][1], stack[2], top[0][3])
    rectangle(cell, "met1", stack[0], stack[1], stack[2], top[0][3])
    stack_fill(cell, "met1", "met4", *stack)
    rectangle(cell, "met4", stack[0], stack[1], stack[2], TOP_Y + 5.0)

    # Well ties: a met1 strap along the north side with vias up between the
    # source stubs, and side ties on the west and east
    rectangle(cell, "met1", west - SIDE_INNER, north - 0.255, east + 0.085, north + 0.255)
    columns = int((east - west - 0.4 + 0.19) / 0.36)
    cut_array(cell, "li", "met1", snap((west + east) / 2), north, columns, 1)
    for index in range(1, len(strips) - 1, BLEED_TIE_STEP):
        x = strips[index]
        rectangle(cell, "via", x - 0.075, north - 0.075, x + 0.075, north + 0.075)
        rectangle(cell, "met2", x - 0.14, north - 0.2, x + 0.14, VDD_BAND[0] + 0.5)
        cut_array(cell, "met2", "met3", x, VDD_BAND[0] + 0.25)
    side_tie(cell, west, oy + 0.5, north + 0.255, -1)
    side_tie(cell, east, oy + 0.5, oy + 5.85, 1)
    for x, outward in ((west, -1), (east, 1)):
        _, _, vias = side_boxes(x, oy + 0.5, VDD_BAND[0] + 0.5, outward)
        rectangle(cell, "met2", *vias)
        cut_fill(cell, "met2", "met3", vias[0], VDD_BAND[0], vias[2], VDD_BAND[0] + 0.5)

    # RL strips, drain at the south head and vdd at the north
    for x in LOAD_X:
        place(cell, generated[LOAD.name], (x, LOAD_Y))
        south_head, north_head = heads(generated[LOAD.name], (x, LOAD_Y))
        stack_fill(cell, "met1", "met3", *south_head)
        rectangle(cell, "met3", south_head[0], DRAIN_LINE[1] - 0.5, south_head[2], south_head[3])
        stack_fill(cell, "met1", "met3", *north_head)
        rectangle(cell, "met3", north_head[0], north_head[1], north_head[2], VDD_BAND[0] + 0.5)
    return stack[0]


# ------------------------------------------------------------------------------
# Switches
# ------------------------------------------------------------------------------
# Each switch sits in a met2 frame on its ring, fed by vias on all four
# sides. The gate leaves the west side in met1 and drops to the range track,
# sources and drains leave over the frame in met3 or met4, and a met3 drop
# takes each vss frame down across the tracks to the rail.


RING_CORNER  = 0.3
RING_LI_OUT  = 0.6


def contact_boxes(west, south, east, north, low):
    """li boxes of a switch ring's contacts: south, north, east, west."""
    corner, out = RING_CORNER, RING_LI_OUT
    return [(west + corner, south - out, east - corner, south + 0.085),
            (west + corner, north - 0.085, east - corner, north + out),
            (east - 0.085, south + corner, east + out, north - corner),
            (west - out, low + 0.1, west + 0.085, north - corner)]


def switch_frame(cell, device, origin):
    """Frame, west-side ties and the gate bar, out to the gate drop."""
    place(cell, device, origin)
    west, south, east, north = ring_frame(device, origin)
    bottom, top = split_pads(device, origin)
    pad_low, pad_high = bottom[0][1], bottom[0][3]

    # Ring contacts on all four sides, on li widened out of the ring, the
    # west side's above the gate exit
    low = snap(pad_high + 0.14)
    for box in contact_boxes(west, south, east, north, low):
        rectangle(cell, "li", *box)
        cut_fill(cell, "li", "met1", *box)
    rectangle(cell, "met1", west - 0.115, low, west + 0.115, north + 0.115)

    # Ring metal widened outward into the frame
    out = FRAME_OUT
    metal = [(west - out, south - out, east + out, south + 0.115),
             (west - out, north - 0.115, east + out, north + out),
             (east - 0.115, south - out, east + out, north + out),
             (west - out, south - out, west + 0.115, pad_low - 0.14),
             (west - out, low, west + 0.115, north + out)]
    for box in metal:
        rectangle(cell, "met1", *box)
    rectangle(cell, "met2", west - out, south - out, east + out, south + 0.115)
    rectangle(cell, "met2", west - out, north - 0.115, east + out, north + out)
    rectangle(cell, "met2", east - 0.115, south - out, east + out, north + out)
    rectangle(cell, "met2", west - out, south - out, west + 0.115, north + out)
    vias = [(west - out, south - out, east + out, south + 0.115),
            (west - out, north - 0.115, east + out, north + out),
            (east - 0.115, south + 0.315, east + out, north - 0.315),
            (west - out, low, west + 0.115, north - 0.315)]
    for box in vias:
        cut_fill(cell, "met1", "met2", *box)

    # Gate: the fingers joined in poly under the bottom pads, a met1 bar
    # over those pads, and the top pads joined or stretched to least area
    if len(bottom) > 1 or len(top) > 1:
        fingers_poly = [box for box in boxes(device, "poly") if box[3] - box[1] > 3]
        reach = max(box[1] for box in fingers_poly) + 0.02
        x0 = min(box[0] for box in boxes(device, "poly"))
        x1 = max(box[2] for box in fingers_poly)
        rectangle(cell, "poly", origin[0] + x0, bottom[0][1] - 0.05, origin[0] + x1, origin[1] + reach)
        rectangle(cell, "met1", top[0][0], top[0][1], top[-1][2], top[0][3])
    else:
        rectangle(cell, "met1", top[0][0], top[0][1], top[0][2], top[0][3] + 0.1)
    gate_x = (west - GATE_DROP[0], west - GATE_DROP[1])
    rectangle(cell, "met1", gate_x[0], pad_low, bottom[-1][2], pad_high)
    rectangle(cell, "met1", gate_x[0], track("range")[0], gate_x[1], pad_high)
    cut_fill(cell, "met1", "met2", gate_x[0], track("range")[0], gate_x[1], track("range")[1])
    return west, south, east, north


def frame_drop(cell, span, west, east, south):
    """A vss frame's south side down to the rail, its vias where the frame is."""
    rectangle(cell, "met3", span[0], RAIL[1] - 0.5, span[1], south + 0.115)
    cut_fill(cell, "met2", "met3", max(span[0], west - FRAME_OUT), south - FRAME_OUT,
             min(span[1], east + FRAME_OUT), south + 0.115)


def small_strip_via(cell, x, y, upper="met3"):
    """Via stack on a narrow strip, pads stretched along it."""
    cut_array(cell, "met1", "met2", x, y, 1, 1)
    rectangle(cell, "met2", x - 0.14, y - 0.25, x + 0.14, y + 0.25)
    cut_array(cell, "met2", "met3", x, y, 1, 1)
    if upper == "met4":
        rectangle(cell, "met3", x - 0.2, y - 0.25, x + 0.2, y + 0.25)
        cut_array(cell, "met3", "met4", x, y, 1, 1)


def banded(cell, device, origin):
    """Sources on a lower met2 band and drains on an upper one, both cut up to met3."""
    ox, oy = origin
    strips = [snap(ox + x) for x in strips_of(device)]
    for index, x in enumerate(strips):
        low, high = (0.9, 3.05) if index % 2 == 0 else (3.45, 5.6)
        cut_fill(cell, "met1", "met2", x - 0.13, oy + low, x + 0.13, oy + high)
    source = (strips[0] - 0.2, oy + 0.9, strips[-1] + 0.2, oy + 3.05)
    drain = (strips[1] - 0.2, oy + 3.45, strips[-2] + 0.2, oy + 5.6)
    for box in (source, drain):
        rectangle(cell, "met2", *box)
        cut_fill(cell, "met2", "met3", box[0] + 0.1, box[1] + 0.1, box[2] - 0.1, box[3] - 0.1)
        rectangle(cell, "met3", box[0] + 0.1, box[1] + 0.1, box[2] - 0.1, box[3] - 0.1)
    return source, drain


def switches(cell, generated, bleed_gate_x):
    """Mpass, Msel, Mbleed_off, Mshunt and Mlow, west to east. Returns the x span
    of the shunt_mid riser and the box where low_mid rises from Mlow."""
    small = generated[SMALL_SWITCH.name]

    # Mpass: vcas to gate_b, its ring and frame on vcas
    device = generated[PASS.name]
    origin = (PASS_X, SWITCH_Y)
    west, south, east, north = switch_frame(cell, device, origin)
    source, drain = banded(cell, device, origin)
    leg = (west - 1.0, west - 0.2)
    rectangle(cell, "met3", leg[0], source[1] + 0.1, source[0] + 0.5, source[3] - 0.1)
    rectangle(cell, "met3", leg[0], track("vcas")[0], leg[1], source[3] - 0.1)
    cut_fill(cell, "met2", "met3", leg[0], track("vcas")[0], leg[1], track("vcas")[1])
    cut_fill(cell, "met2", "met3", leg[0], source[1] + 0.1, leg[1], source[3] - 0.1)
    leg = (east + 0.2, east + 1.0)
    rectangle(cell, "met3", drain[2] - 0.5, drain[1] + 0.1, leg[1], drain[3] - 0.1)
    rectangle(cell, "met3", leg[0], track("gate_b")[0], leg[1], drain[3] - 0.1)
    cut_fill(cell, "met2", "met3", leg[0], track("gate_b")[0], leg[1], track("gate_b")[1])

    # Msel: gate_b to vss, the source bridged to the ring
    origin = (SELECT_X, SWITCH_Y)
    west, south, east, north = switch_frame(cell, small, origin)
    source_x, drain_x = (snap(SELECT_X + x) for x in strips_of(small))
    rectangle(cell, "met1", west - 0.115, south + 1.2, source_x + 0.115, south + 2.2)
    small_strip_via(cell, drain_x, south + 2.45)
    leg = (east + FRAME_OUT + 0.3, east + FRAME_OUT + 0.7)
    rectangle(cell, "met3", drain_x - 0.2, south + 2.2, leg[1], south + 2.7)
    rectangle(cell, "met3", leg[0], track("gate_b")[0], leg[1], south + 2.7)
    cut_fill(cell, "met2", "met3", leg[0], track("gate_b")[0], leg[1], track("gate_b")[1])
    frame_drop(cell, FRAME_DROPS["select"], west, east, south)

    # Mbleed_off: vdd to bleed_gate
    origin = (BLEED_OFF_X, SWITCH_Y)
    west, south, east, north = switch_frame(cell, small, origin)
    source_x, drain_x = (snap(BLEED_OFF_X + x) for x in strips_of(small))
    small_strip_via(cell, source_x, south + 1.15, upper="met4")
    rectangle(cell, "met4", source_x - 0.2, south + 0.9, source_x + 0.2, BLEED_GATE_LINE[1])
    small_strip_via(cell, drain_x, south + 2.45)
    rectangle(cell, "met3", drain_x - 0.2, south + 2.2, drain_x + 0.2, VDD_BAND[0] + 0.5)
    rectangle(cell, "met4", bleed_gate_x, BLEED_GATE_LINE[0], BLEED_GATE_EAST, BLEED_GATE_LINE[1])
    frame_drop(cell, FRAME_DROPS["bleed_off"], west, east, south)

    # Mshunt: shunt_mid from Rshunt to the shunt pin
    device = generated[SHUNT_SWITCH.name]
    origin = (SHUNT_X, SWITCH_Y)
    west, south, east, north = switch_frame(cell, device, origin)
    source, drain = banded(cell, device, origin)
    jog = (east + 1.0, east + 2.0)
    rectangle(cell, "met3", source[2] - 0.5, source[1] + 0.1, jog[1], source[3] - 0.1)
    rectangle(cell, "met3", jog[0], source[1] + 0.1, jog[1], SHUNT_LINE[1])
    rectangle(cell, "met3", jog[0], SHUNT_LINE[0], EAST, SHUNT_LINE[1])
    frame_drop(cell, FRAME_DROPS["shunt"], west, east, south)
    shunt_mid = (drain[2] - 1.5, drain[1] + 0.1, drain[2] - 0.2, drain[3] - 0.1)
    cut_fill(cell, "met3", "met4", *shunt_mid)
    rectangle(cell, "met4", shunt_mid[0], SHUNT_MID_LINE[0], SHUNT_MID_X[1], SHUNT_MID_LINE[1])
    rectangle(cell, "met4", shunt_mid[0], shunt_mid[1], shunt_mid[2], SHUNT_MID_LINE[1])
    shunt_rise = SHUNT_MID_X

    # Mlow: low_mid from Rlow to feedback_gate down the east edge
    device = generated[LOW_SWITCH.name]
    origin = (LOW_X, SWITCH_Y)
    west, south, east, north = switch_frame(cell, device, origin)
    source, drain = banded(cell, device, origin)
    rectangle(cell, "met3", source[2] - 0.5, source[1] + 0.1, FEEDBACK_GATE_LINE[1], source[3] - 0.1)
    cut_fill(cell, "met3", "met4", FEEDBACK_GATE_LINE[0], source[1] + 0.1,
             FEEDBACK_GATE_LINE[1], source[3] - 0.1)
    rectangle(cell, "met4", FEEDBACK_GATE_LINE[0], FEEDBACK_GATE_Y[0], FEEDBACK_GATE_LINE[1], source[3] - 0.1)
    frame_drop(cell, FRAME_DROPS["low"], west, east, south)
    low_mid = (drain[0] + 0.2, drain[1] + 0.1, drain[2] - 0.2, drain[3] - 0.1)
    cut_fill(cell, "met3", "met4", *low_mid)
    return shunt_rise, low_mid


# ------------------------------------------------------------------------------
# Spare slot resistors
# ------------------------------------------------------------------------------
# The top row's east slot holds the range and bleed gate resistors, standing,
# with their pins on the east edge, and the low-range and shunt resistors
# under Cfd, whose plates give them feedback_drain.

RES_Y        = TOP_Y + 1.2
BLEED_RES_X  = 192.6
SHUNT_RES_X  = 195.4
RANGE_RES_X  = 204.2
LOW_RES_X    = 214.0
LOW_GAIN_LINE = (TOP_Y + 26.0, TOP_Y + 27.0)
VBLEED_LINE  = (TOP_Y + 28.4, TOP_Y + 29.2)
FEEDBACK_TAB = (TOP_Y + 9.0, TOP_Y + 11.0)


def spare_slot(cell, generated, shunt_rise, low_mid):
    """Rbleed, Rshunt, Rrange and Rlow, west to east, each head taken to its net."""
    # Rbleed: bleed_gate down to the bleed line, vbleed up to the pin
    south, north = resistor(cell, generated[BLEED_RES.name], BLEED_RES_X)
    rectangle(cell, "met4", south[0], BLEED_GATE_LINE[0], south[2], south[3])
    stack_fill(cell, "met1", "met2", *north)
    rectangle(cell, "met2", north[0], north[1], north[2], VBLEED_LINE[1])
    rectangle(cell, "met2", north[0], VBLEED_LINE[0], EAST, VBLEED_LINE[1])

    # Rshunt: shunt_mid down to Mshunt, feedback_drain to Cfd
    south, north = resistor(cell, generated[SHUNT_RES.name], SHUNT_RES_X)
    rectangle(cell, "met4", shunt_rise[0], SHUNT_MID_LINE[0], shunt_rise[1], south[3])
    stack_fill(cell, "met1", "met3", *north)
    rectangle(cell, "met3", (COLUMNS - 2) * MIM_PITCH + MIM_PLATE - 0.5, FEEDBACK_TAB[0],
              north[2], FEEDBACK_TAB[1])
    rectangle(cell, "met3", north[0], north[1], north[2], FEEDBACK_TAB[1])

    # Rrange: range down to its track, low_gain up to the pin
    south, north = resistor(cell, generated[RANGE_RES.name], RANGE_RES_X)
    rectangle(cell, "met4", south[0], track("range")[0], south[2], south[3])
    drop_to_track(cell, south[0], south[2], "range")
    stack_fill(cell, "met1", "met2", *north)
    rectangle(cell, "met2", north[0], LOW_GAIN_LINE[0], EAST, LOW_GAIN_LINE[1])

    # Rlow: low_mid down to Mlow, feedback_drain up to Cfd
    south, north = resistor(cell, generated[LOW_RES.name], LOW_RES_X)
    rectangle(cell, "met4", low_mid[0], low_mid[1], low_mid[2], south[3])
    stack_fill(cell, "met1", "met3", *north)
    rectangle(cell, "met3", north[0], north[1], north[2], TOP_Y + MIM_PITCH + 0.5)


# ------------------------------------------------------------------------------
# Ground paths
# ------------------------------------------------------------------------------
# Resistance from each vss ring and bypass plate to the vss pin, worked out
# from the constants that draw the mesh. A ring's sides are taken in parallel,
# each through its own ties, and the straps from the ring's far end. A via
# array counts its cuts in parallel but never below VIA_ARRAY_OHMS. Metals
# stacked with rows of vias along them count as parallel sheets.

def array(layer, cuts):
    return max(VIA_ARRAY_OHMS, CUT_OHMS[layer] / cuts)


def strap(length, **widths):
    """A strap of this length, its width on each metal."""
    return length / sum(width / SHEET[layer] for layer, width in widths.items() if width > 0)


def parallel(*ohms):
    return 1.0 / sum(1.0 / value for value in ohms)


def side_tie_ohms(tie, outward=1):
    li, _, vias = side_boxes(0.0, tie[0], tie[1], outward)
    height = tie[1] - tie[0]
    return (array("mcon", fill_count("li", "met1", li[2] - li[0], height))
            + array("via", fill_count("met1", "met2", vias[2] - vias[0], height))
            + array("via2", fill_count("met2", "met3", vias[2] - vias[0], height)))


def island_ohms(count):
    one = sum(array(layer, cuts) for layer, cuts in ISLAND_CUTS.items())
    return one / count


def rail_ohms(x, widths):
    """From x along the rail, with the bypass plates beside it, to the pin."""
    plates_east = BYPASS_COLUMNS[-1] * MIM_PITCH + MIM_PLATE
    rail = widths.get("rail", RAIL[1] - RAIL[0])
    plates = widths.get("bypass plates", MIM_PLATE - (FIELD_TOP - RAIL[0]))
    metal2 = min(rail, RAIL[1] - RAIL_METAL2)
    ohms = strap(max(plates_east - x, 0.0), met3=rail + plates, met2=metal2)
    return ohms + strap(EAST - max(x, plates_east), met3=rail, met2=metal2)


def mesh_ohms(widths):
    """Link from the input plate's east end to the rail, and the rail."""
    link = strap(RAIL_DROP - INPUT_PLATE_EAST, met3=widths.get("link", RAIL[1] - RAIL_STEP))
    return link + rail_ohms(RAIL_DROP, widths)


def roof_ohms(x, widths):
    return strap(ROOF_EAST - x, met4=widths.get("roof", ROOF[1] - ROOF[0]))


def switch_ohms(name, x, span, widths):
    """A switch ring through its frame and drop to the rail."""
    width, height = RING_SIZES[name]
    out = FRAME_OUT
    band = out + 0.115
    frame = widths.get("frame", band)
    low = 0.765                 # the west side's ties start above the gate exit
    contacts = [fill_count("li", "met1", box[2] - box[0], box[3] - box[1])
                for box in contact_boxes(0.0, 0.0, width, height, low)]

    def side(mcons, via_width, via_height, route):
        return (array("mcon", mcons) + array("via", fill_count("met1", "met2", via_width, via_height))
                + strap(route, met2=frame))

    south = side(contacts[0], width + 2 * out, band, 0.0)
    north = side(contacts[1], width + 2 * out, band, (width + height) / 2)
    east = side(contacts[2], band, height - 0.63, (width + height) / 2)
    west = side(contacts[3], band, height - 0.315 - low, (width + height) / 2)
    vias = fill_count("met2", "met3", min(span[1], x + width + out) - max(span[0], x - out), band)
    drop = strap(SWITCH_Y - out - RAIL[1], met3=widths.get("drop", span[1] - span[0]))
    middle = (span[0] + span[1]) / 2
    return parallel(south, north, east, west) + array("via2", vias) + drop + rail_ohms(middle, widths)


STRAP_NAMES = ("input plate", "cascode plate", "roof", "link", "rail", "bypass plates", "frame", "drop")


def ground_paths(widths=None):
    """[(name, ohms)] of the worst path from each vss ring and bypass plate to
    the vss pin. widths sets the width in um of named straps (STRAP_NAMES) in
    place of the drawn ones, to see what a narrower strap costs."""
    widths = shapes.strap_widths(widths, STRAP_NAMES)
    plate = widths.get("input plate", INPUT_PLATE[1] - INPUT_PLATE[0])
    via3 = 2 * VIA_ARRAY_OHMS
    paths = []

    # M1: its sides into the input plate, which the roof doubles
    width, height = RING_SIZES["lna_input_row"]
    south, north = island_strips(round((width - 1.14) / FINGER_PITCH) + 1)
    ties = parallel(island_ohms(len(south)), island_ohms(len(north)),
                    side_tie_ohms(INPUT_WEST_TIE, -1), side_tie_ohms(INPUT_EAST_TIE))
    x = INPUT_ORIGIN[0]
    row = parallel(strap(INPUT_PLATE_EAST - x, met3=plate), via3 + roof_ohms(x, widths))
    paths.append(("M1 ring", ties + row + mesh_ohms(widths)))

    # Cascodes: their plate up into the roof and down into the input plate,
    # or west along it and down the wrap into the input plate
    gap = CASCODE_FREE_TIE[1] - CASCODE_FREE_TIE[0]
    gap_tie = (array("mcon", fill_count("li", "met1", CASCODE_GAP + 0.17, gap))
               + array("via", fill_count("met1", "met2", CASCODE_GAP + 2 * GAP_INNER, gap))
               + array("via2", fill_count("met2", "met3", CASCODE_GAP + 2 * GAP_INNER, gap)))
    for name, x, tie, outward in (("M2a ring", CASCODE_A_X, CASCODE_WEST_TIE, -1),
                                  ("M2b ring", CASCODE_B_X, CASCODE_JOIN_TIE, 1)):
        width, height = RING_SIZES["lna_cascode_a" if name == "M2a ring" else "lna_cascode_b"]
        south, north = island_strips(round((width - 1.14) / FINGER_PITCH) + 1)
        ties = parallel(island_ohms(len(south)), island_ohms(len(north)),
                        side_tie_ohms(tie, outward), gap_tie)
        over = via3 + roof_ohms(x, widths) + strap(INPUT_PLATE_EAST - ROOF_EAST, met3=plate)
        around = (strap(x - WEST, met3=widths.get("cascode plate", CASCODE_PLATE[1] - CASCODE_PLATE[0]))
                  + strap(CASCODE_PLATE[0] - INPUT_PLATE[1], met3=WRAP_EAST - WEST)
                  + strap(INPUT_PLATE_EAST - WEST, met3=plate))
        row = parallel(over, around)
        paths.append((name, ties + row + mesh_ohms(widths)))

    # Switches
    for name, device, x, drop in (("Msel ring", "lna_small_switch", SELECT_X, "select"),
                                  ("Mbleed_off ring", "lna_small_switch", BLEED_OFF_X, "bleed_off"),
                                  ("Mshunt ring", "lna_shunt_switch", SHUNT_X, "shunt"),
                                  ("Mlow ring", "lna_low_switch", LOW_X, "low")):
        paths.append((name, switch_ohms(device, x, FRAME_DROPS[drop], widths)))

    # Bypass plates: half a plate, then plate and bridge for each unit
    # between, up into the rail
    bridge = strap(MIM_PITCH - MIM_PLATE + 1.0, met3=BRIDGE)
    square = strap(MIM_PLATE, met3=MIM_PLATE)
    names = {CVCAS: "Cvcas", CSEL: "Csel", CRANGE: "Crange", CVGATE: "Cvgate"}
    top_row = len(FIELD_ROWS) - 1
    counted = {}
    for (column, row), nets in sorted(FIELD.items(), key=lambda item: (item[0][0], -item[0][1])):
        if nets not in names:
            continue
        counted[nets] = counted.get(nets, 0) + 1
        label = names[nets] if nets != CRANGE else f"{names[nets]}{counted[nets]}"
        ohms = square / 2 + (top_row - row) * (bridge + square)
        paths.append((f"{label} plate", ohms + rail_ohms(column * MIM_PITCH + MIM_PLATE / 2, widths)))
    return paths


# ------------------------------------------------------------------------------
# LNA cell
# ------------------------------------------------------------------------------

def lna(folder=ROOT / "build" / "layout" / "lna_devices"):
    """The lna cell and its pin table {name: (layer, (x, y))}."""
    generated = devices.generate(GENERATED, folder)
    for name, (width, height) in RING_SIZES.items():
        west, south, east, north = ring_frame(generated[name], (0.0, 0.0))
        if abs(east - west - width) > 0.001 or abs(north - south - height) > 0.001:
            raise devices.LayoutError(f"{name} has a {east - west} x {north - south} um ring, "
                                      f"not the {width} x {height} um that ground_paths assumes")
    cell = gdstk.Cell("lna")

    # MIM field and the rows above the band
    unit = mim_unit(generated[MIM.name], "lna_mim_unit", MIM_PLATE)
    mim_grid(cell, unit, FIELD, MIM_PITCH, BRIDGE)
    mim_grid(cell, unit, TOP, MIM_PITCH, BRIDGE, origin=(0.0, TOP_Y))

    # Rows and the vss mesh
    _, east_join, input_strips = input_row(cell, generated[INPUT_ROW.name])
    strips_a, strips_b, cascode_east = cascodes(cell, generated[CASCODE_A.name], generated[CASCODE_B.name])
    mid_bands(cell, input_strips, strips_a, strips_b)
    vss_plates(cell, cascode_east + SIDE_REACH)
    channel(cell, generated, east_join)
    bleed_gate_x = drain_and_supply(cell, generated)
    shunt_rise, low_mid = switches(cell, generated, bleed_gate_x)
    spare_slot(cell, generated, shunt_rise, low_mid)

    # Pin tabs on the plates at the east edge
    top_row = TOP_Y + MIM_PITCH
    east_plate = (COLUMNS - 1) * MIM_PITCH
    tabs = {
        "drain":          ("met4", (east_plate + MIM_PLATE - 1.4, top_row + 18.0, EAST, top_row + 26.0)),
        "feedback_drain": ("met3", (east_plate + MIM_PLATE - 0.5, top_row + 4.0, EAST, top_row + 12.0)),
        "feedback_gate":  ("met3", (east_plate + MIM_PLATE - 0.5, FEEDBACK_GATE_Y[0],
                                    EAST, FEEDBACK_GATE_Y[1])),
    }
    for layer, box in tabs.values():
        rectangle(cell, layer, *box)
    cut_fill(cell, "met3", "met4", FEEDBACK_GATE_LINE[0], FEEDBACK_GATE_Y[0], FEEDBACK_GATE_LINE[1],
             FEEDBACK_GATE_Y[1])

    def middle(span):
        return snap((span[0] + span[1]) / 2)

    edge = EAST - 0.5
    pins = {
        "in":             ("met3", (WEST + 0.5, 2 * MIM_PITCH + MIM_PLATE / 2)),
        "src":            ("met3", (WEST + 0.5, middle(SOURCE_STRAP))),
        "drain":          ("met4", (edge, middle(tabs["drain"][1][1::2]))),
        "feedback_drain": ("met3", (edge, middle(tabs["feedback_drain"][1][1::2]))),
        "feedback_gate":  ("met3", (edge, middle(FEEDBACK_GATE_Y))),
        "shunt":          ("met3", (edge, middle(SHUNT_LINE))),
        "low_gain":       ("met2", (edge, middle(LOW_GAIN_LINE))),
        "vgate":          ("met2", (edge, TRACKS["vgate"])),
        "vcas":           ("met2", (edge, TRACKS["vcas"])),
        "vbleed":         ("met2", (edge, middle(VBLEED_LINE))),
        "vdd":            ("met3", (edge, middle(VDD_BAND))),
        "vss":            ("met3", (edge, middle(RAIL))),
    }
    for name, (layer, (x, y)) in pins.items():
        shapes.label(cell, layer, name, x, y)
    return cell, pins


if __name__ == "__main__":
    cell, pins = lna()
    shapes.write_gds(cell, ROOT / "build" / "layout" / "lna.gds")
    shapes.describe(cell, pins)
    print("ground paths to the vss pin")
    for name, ohms in ground_paths():
        print(f"  {name:16s} {ohms:6.3f} ohm")
