# ==============================================================================
# lna.py
# Layout of the shunt-feedback cascode LNA
# ==============================================================================

import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))

import devices
import shapes
from rows import fingers, gate_pads, mim_grid, mim_unit, ring_sides, top_plate
from shapes import CUTS, LAYERS, boxes, cut_array, cut_fill, place, rectangle, snap, stack_fill

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# M1 and the cascodes carry a dummy finger at each end. The switches and the
# pass keep the generator's metal on three sides of their rings.

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
RING_METAL = "viagb 100 viagt 100 viagr 100 viagl 0"

INPUT_ROW    = devices.Device("lna_input_row", NFET, "w 5 l 0.15 nf 170 full_metal 1")
CASCODE_A    = devices.Device("lna_cascode_a", NFET, "w 5 l 0.15 nf 50 full_metal 1")
CASCODE_B    = devices.Device("lna_cascode_b", NFET, "w 5 l 0.15 nf 62 full_metal 1")
BLEED        = devices.Device("lna_bleed", PFET, "w 5 l 0.35 nf 60 full_metal 1")
PASS         = devices.Device("lna_pass", PFET, f"w 5 l 0.15 nf 8 full_metal 1 {RING_METAL}")
SMALL_SWITCH = devices.Device("lna_small_switch", NFET, f"w 2 l 0.15 nf 1 full_metal 1 {RING_METAL}")
LOW_SWITCH   = devices.Device("lna_low_switch", NFET, f"w 5 l 0.15 nf 10 full_metal 1 {RING_METAL}")
SHUNT_SWITCH = devices.Device("lna_shunt_switch", NFET, f"w 5 l 0.15 nf 24 full_metal 1 {RING_METAL}")
LOAD         = devices.Device("lna_load", "sky130_fd_pr__res_high_po_5p73", "l 2.5")
LOW_RES      = devices.Device("lna_low_resistor", "sky130_fd_pr__res_high_po_5p73", "l 2.4")
SHUNT_RES    = devices.Device("lna_shunt_resistor", "sky130_fd_pr__res_high_po_2p85", "l 0.3")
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

FIELD_TOP  = (len(FIELD_ROWS) - 1) * MIM_PITCH + MIM_PLATE
CAPM_INSET = 0.2                # capm inside its met3 plate
CAPM_CLEAR = 1.34               # unrelated met3 from a capm (capm.11)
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
# roof spans both. The plate runs on east as the rail, which takes the
# bottom plates of the bypass units and ends on the east edge as the vss pin.

INPUT_PLATE   = (INPUT_Y - 0.8, INPUT_Y + 8.0)
CASCODE_PLATE = (CASCODE_Y - 0.3, CASCODE_Y + 8.6)
ROOF          = (INPUT_PLATE[0], CASCODE_PLATE[1])
ROOF_EAST     = 87.3
INPUT_PLATE_EAST = 88.2
RAIL          = (F - 0.4, F + 14.0)
RAIL_WEST     = 86.8            # where the rail leaves the input plate
RAIL_DROP     = 95.6            # east of Cin's capm, the rail meets the bypass plates
RAIL_STEP     = GATE_STACK[1] + 0.4
WRAP_EAST     = 4.6             # cascode plate down to the input plate, west of the mid bands
ROOF_VIA_ROWS = 2

# Ties, from the ring's centre lines
ISLAND_STEP   = 4               # a tie at every fourth strip on the north and south sides
SIDE_REACH    = 0.86            # side ties reach this far out of the ring
SIDE_INNER    = 0.29            # and this far in, short of the end strips
SIDE_VIA_IN   = 0.25
INPUT_WEST_TIE    = (0.34, 5.805)
INPUT_EAST_TIE    = (0.765, 6.21)
CASCODE_FREE_TIE  = (0.3, 6.3)
CASCODE_JOIN_TIE  = (0.765, 6.21)
CASCODE_WEST_TIE = (0.34, 5.805)
CASCODE_GAP   = CASCODE_B_X - CASCODE_A_X - 25.14
GAP_INNER     = 0.1             # keeps the shared tie under 3 um of met1 (met1.3b)

# Sheet and via figures for ground_paths
SHEET = {"met1": 0.125, "met2": 0.125, "met3": 0.047, "met4": 0.047}
CUT_OHMS = {"mcon": 9.3, "via": 4.5, "via2": 3.41, "via3": 3.41}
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


def split_pads(device_cell, origin):
    pads = [moved(pad, origin) for pad in gate_pads(device_cell)]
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


def side_cuts(y0, y1, x0=None, x1=None, outward=1):
    """Cut counts of a side tie, as side_tie draws it."""
    li, _, vias = side_boxes(0.0, y0, y1, outward)
    if x0 is not None:
        li, vias = (x0, y0, x1, y1), (x0, y0, x1, y1)
    return {"mcon": fill_count("li", "met1", li[2] - li[0], y1 - y0),
            "via": fill_count("met1", "met2", vias[2] - vias[0], y1 - y0),
            "via2": fill_count("met2", "met3", vias[2] - vias[0], y1 - y0)}


# ------------------------------------------------------------------------------
# Input row
# ------------------------------------------------------------------------------

# M1 pairs of fingers, west to east, each pair around one drain strip. The
# M1a pairs are spread through the row, one among every three or four.
PAIRS = "babbbab" * 12


def input_islands(strips):
    """Strip indices of the south ties (drains) and the north ties (sources)."""
    south = list(range(2, len(strips) - 5, ISLAND_STEP))
    north = list(range(3, len(strips) - 5, ISLAND_STEP))
    return south, north


def input_row(cell, device):
    """M1a and M1b interleaved in one row, with a dummy finger at each end.
    Returns the x spans of the west and east gate joins."""
    ox, oy = INPUT_ORIGIN
    place(cell, device, INPUT_ORIGIN)
    strips = [snap(ox + x) for x in fingers(device)]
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
    south, north = input_islands(strips)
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
    strips = [snap(ox + x) for x in fingers(device)]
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
    for index in range(2, last - 4, ISLAND_STEP):
        island(cell, strips[index], south)
        holes.append(island_hole(strips[index], south))
    for index in range(3, last - 4, ISLAND_STEP):
        island(cell, strips[index], north)
        holes.append(island_hole(strips[index], north))
    return strips, bottom, top, holes


def cascodes(cell, device_a, device_b):
    """M2a gated by vcas from the west, M2b gated by gate_b from the east.
    Returns the east ends of the vcas and gate_b lines."""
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
DRAIN_LINE   = (F + 20.0, F + 23.0)
VDD_BAND     = (F + 32.0, F + 39.6)
VDD_WEST     = 94.2
DRAIN_JOG    = (88.0, 92.0)
DRAIN_EAST   = DRAIN_JOG[1]
VCAS_STACK   = (92.4, 93.4)
GATE_B_STACK = (94.0, 95.0)
GATE_BIAS_ORIGIN = (90.5, F + 14.0)

BLEED_ORIGIN = (96.3, F + 23.8)
BLEED_TIE_STEP = 4              # a vdd tie over every other drain strip
LOAD_X       = (139.5, 147.3)
LOAD_Y       = F + 23.8
BLEED_GATE_LINE = (F + 27.2, F + 28.2)

# Bypass straps, each into its own track
STRAP_WIDTH = 2.0
STRAPS = {
    (3, 4): ("vcas", 104.0),
    (4, 4): ("gate_b", 140.0),
    (5, 4): ("range", 172.0),
    (6, 4): ("vgate", 204.0),
}


def track(name):
    y = TRACKS[name]
    return snap(y - TRACK_WIDTH / 2), snap(y + TRACK_WIDTH / 2)


def drop_to_track(cell, x0, x1, name):
    """From a met4 strap down to a met2 track."""
    y0, y1 = track(name)
    stack_fill(cell, "met2", "met4", x0, y0, x1, y1)


def turned(device_cell, name):
    """A generated cell turned a quarter clockwise, its south head now west."""
    (_, _), (x1, _) = device_cell.bounding_box()
    cell = gdstk.Cell(name)
    for polygon in device_cell.polygons:
        cell.add(polygon.copy().rotate(-1.5707963267948966).translate(0, x1 - 0.21))
    return cell


def heads(device_cell, origin):
    """The two met1 contact heads of a generated resistor, west or south first."""
    found = sorted(boxes(device_cell, "met1"), key=lambda box: (box[0] + box[1]))
    return moved(found[0], origin), moved(found[-1], origin)


def channel(cell, generated, east_join):
    """Tracks, bypass straps, Rgb and the vcas and gate_b drops."""
    starts = {"vgate": GATE_BIAS_END, "range": STRAPS[(5, 4)][1], "vcas": VCAS_STACK[0],
              "gate_b": GATE_B_STACK[0]}
    ends = {"vgate": EAST, "range": RANGE_END, "vcas": EAST, "gate_b": GATE_B_END}
    for name, start in starts.items():
        rectangle(cell, "met2", start, *track(name)[:1], ends[name], track(name)[1])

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


GATE_BIAS_END = 101.0
RANGE_END     = 205.0
GATE_B_END    = 170.0


def drain_and_supply(cell, generated):
    """Drain jog and line, the bleed, RL and the vdd band."""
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
    strips = [snap(ox + x) for x in fingers(device)]
    for index, x in enumerate(strips):
        strip_vias(cell, x, oy + 0.95, oy + 5.71)
        if index % 2 == 0:
            stub(cell, x, oy + 0.83, VDD_BAND[1] - 0.1)
            band_via(cell, x, VDD_BAND)
        else:
            stub(cell, x, DRAIN_LINE[0] + 0.1, oy + 5.83)
            band_via(cell, x, DRAIN_LINE)

    # Gate bar on the top pads, out through the east side and up to Cbleed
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


# ------------------------------------------------------------------------------
# LNA cell
# ------------------------------------------------------------------------------

def lna(folder=ROOT / "build" / "layout" / "lna_devices"):
    """The lna cell and its pin table {name: (layer, (x, y))}."""
    generated = devices.generate(GENERATED, folder)
    cell = gdstk.Cell("lna")

    # MIM field and the rows above the band
    unit = mim_unit(generated[MIM.name], "lna_mim_unit", MIM_PLATE)
    mim_grid(cell, unit, FIELD, MIM_PITCH, BRIDGE)
    mim_grid(cell, unit, TOP, MIM_PITCH, BRIDGE, origin=(0.0, TOP_Y))

    # Rows and the vss mesh
    west_join, east_join, input_strips = input_row(cell, generated[INPUT_ROW.name])
    strips_a, strips_b, cascode_east = cascodes(cell, generated[CASCODE_A.name], generated[CASCODE_B.name])
    mid_bands(cell, input_strips, strips_a, strips_b)
    vss_plates(cell, cascode_east + SIDE_REACH)
    channel(cell, generated, east_join)
    drain_and_supply(cell, generated)

    pins = {}
    for name, (layer, (x, y)) in pins.items():
        shapes.label(cell, layer, name, x, y)
    return cell, pins


if __name__ == "__main__":
    cell, pins = lna()
    shapes.write_gds(cell, ROOT / "build" / "layout" / "lna.gds")
    shapes.describe(cell, pins)
