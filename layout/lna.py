# ==============================================================================
# lna.py
# Layout of the shunt-feedback cascode LNA
# ==============================================================================

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))

import devices
import shapes
from rows import finger_row, fingers, gate_pads, mim_grid, mim_unit, ring_sides, top_plate
from shapes import boxes, cut_array, cut_fill, place, rectangle, snap, stack_fill

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

NFET = "sky130_fd_pr__nfet_01v8"

INPUT_ROW  = devices.Device("lna_input_row", NFET, "w 5 l 0.15 nf 114 full_metal 1")
CASCODE_A  = devices.Device("lna_cascode_a", NFET, "w 5 l 0.15 nf 32 full_metal 1")
CASCODE_B  = devices.Device("lna_cascode_b", NFET, "w 5 l 0.15 nf 40 full_metal 1")
PASS       = devices.Device("lna_pass", "sky130_fd_pr__pfet_01v8", "w 5 l 0.15 nf 8 full_metal 1")
SELECT     = devices.Device("lna_select", NFET, "w 2 l 0.15 nf 1 full_metal 1")
LOW_SWITCH = devices.Device("lna_low_switch", NFET, "w 5 l 0.15 nf 10 full_metal 1")
LOAD       = devices.Device("lna_load", "sky130_fd_pr__res_high_po_5p73", "l 1.36")
GATE_BIAS  = devices.Device("lna_gate_bias", "sky130_fd_pr__res_high_po_1p41", "l 7.49")
LOW_RES    = devices.Device("lna_low_resistor", "sky130_fd_pr__res_high_po_2p85", "l 1.9")
MIM        = devices.Device("lna_mim", "sky130_fd_pr__cap_mim_m3_1", "w 30 l 30")

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The gate MIMs fill a 6 x 6 grid, with the three bias bypass units in the
# middle of its top row. The M1 row sits above the grid's west end with M2
# over it, and Cfd runs along the north edge. The bias switches and
# resistors sit east of the rows, over the bypass units.

MIM_PLATE = 30.4
MIM_PITCH = 32.0
BRIDGE    = 10.0
WEST      = -1.0
EAST      = 192.4
CFD_Y     = 232.0

CIN     = ("gate", "in")
CFG     = ("gate", "feedback_gate")
CFD     = ("drain", "feedback_drain")
CVGATE  = ("vgate", "vss")
CVCAS   = ("vcas", "vss")
CSEL    = ("gate_b", "vss")

FIELD = {}
for column in range(6):
    for row in range(5):
        FIELD[(column, row)] = CIN if column < 4 else CFG
FIELD.update({(0, 5): CIN, (1, 5): CIN, (2, 5): CVGATE, (3, 5): CVCAS, (4, 5): CSEL, (5, 5): CFG})
CFD_ROW = {(column, 0): CFD for column in range(6)}

# M1 pairs of fingers, west to east, each pair around one drain strip. The
# sixteen M1a pairs share the row's centre, one among every three or four.
PAIRS = "babbbabbabbbabbabbbabbabbbabbabbbabbabbbabbabbbabbabbbab"

# The cascodes sit an odd number of finger pitches from M1, so their source
# stubs fall between M1's drain stubs where both cross the mid bands.
FINGER_PITCH = 0.48
INPUT_ORIGIN = (3.5, 202.5)
CASCODE_Y    = 216.5
CASCODE_A_X  = INPUT_ORIGIN[0] + 31 * FINGER_PITCH
CASCODE_B_X  = CASCODE_A_X + 38 * FINGER_PITCH

PASS_ORIGIN       = (123.5, 212.0)
SELECT_ORIGIN     = (135.0, 212.0)
LOW_SWITCH_ORIGIN = (165.0, 203.0)
LOW_RES_ORIGIN    = (172.5, 206.0)
LOAD_ORIGIN       = (182.5, 224.0)
GATE_BIAS_ORIGIN  = (63.0, 200.5)

# ------------------------------------------------------------------------------
# Heights
# ------------------------------------------------------------------------------
# Unrelated met3 keeps 1.34 um from a MIM's capm (capm.11), so nothing on
# met3 comes below 191.7 over the field's top row.

GATE_STACK    = (191.7, 193.9)
SOURCE_STRAP  = (194.5, 200.2)
MID_B_BAND    = (210.9, 213.4)
MID_A_BAND    = (213.9, 216.4)
GATE_B_LINE   = (220.0, 221.0)
VCAS_LINE     = (224.0, 225.0)
DRAIN_BAND    = (225.5, 230.5)
INPUT_TIE     = (205.0, 206.5)
CASCODE_TIE   = (218.0, 219.0)
VDD_LINE      = (222.0, 222.8)
PLATE_REACH   = 185.0           # straps reach this far down into a top plate

BAR_DROP      = 2.0             # gate bars reach below the bottom pads
INPUT_BAR_TOP = 7.9             # from the row's origin
CASCODE_TOP   = 7.2
JOIN_GAP      = 0.6
JOIN_WIDTH    = 2.0
STUB_WIDTH    = 0.32

# Bias tracks on met2 along the east half, out to the east edge
TRACKS = {
    "vss":      (191.7, 192.9),
    "low_gain": (193.5, 194.3),
    "vgate":    (194.9, 195.7),
    "vcas":     (196.3, 197.1),
}

SPINE        = (67.0, 69.0)     # vss on met3, up from the bypass plates
VGATE_STRAP  = (63.6, 66.0)
VCAS_STRAP   = (120.0, 123.0)
GATE_B_STRAP = (130.0, 133.0)
PASS_JOIN    = (122.4, 122.9)
LOW_JOIN     = (163.9, 164.4)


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


def drop(cell, x_span, track):
    """From a met4 strap down to a met2 track."""
    x0, x1 = x_span
    y0, y1 = TRACKS[track]
    cut_fill(cell, "met2", "met3", x0, y0, x1, y1)
    rectangle(cell, "met3", x0, y0, x1, y1)
    cut_fill(cell, "met3", "met4", x0, y0, x1, y1)


def heads(device_cell, origin):
    """The two met1 contact heads of a generated resistor, south first."""
    south, north = sorted(boxes(device_cell, "met1"), key=lambda box: box[1])
    return moved(south, origin), moved(north, origin)


def split_pads(device_cell, origin):
    pads = [moved(pad, origin) for pad in gate_pads(device_cell)]
    bottom = sorted(pad for pad in pads if pad[1] - origin[1] < 1)
    top = sorted(pad for pad in pads if pad[1] - origin[1] >= 1)
    return bottom, top


# ------------------------------------------------------------------------------
# Input row
# ------------------------------------------------------------------------------

def input_row(cell, device):
    """M1a and M1b interleaved in one row, with a dummy finger at each end.
    Returns the x span of the east gate join."""
    ox, oy = INPUT_ORIGIN
    place(cell, device, INPUT_ORIGIN)
    strips = [snap(ox + x) for x in fingers(device)]
    bottom, top = split_pads(device, INPUT_ORIGIN)
    ring_west, ring_east = (snap(ox + x) for x in ring_sides(device))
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

    for band in (MID_A_BAND, MID_B_BAND):
        rectangle(cell, "met3", strips[2] - 0.4, band[0], strips[-1] + 0.4, band[1])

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

    # Gate bars, joined outside the ring at both ends
    west_join = (ring_west - JOIN_GAP - JOIN_WIDTH, ring_west - JOIN_GAP)
    east_join = (ring_east + JOIN_GAP, ring_east + JOIN_GAP + JOIN_WIDTH)
    bar_low, bar_high = oy - BAR_DROP, oy + INPUT_BAR_TOP
    rectangle(cell, "met1", bottom[1][0], bar_low, east_join[1], bottom[1][3])
    rectangle(cell, "met1", west_join[0], bar_low, bottom[1][0], first[1] - 0.195)
    rectangle(cell, "met1", west_join[0], top[0][1], top[-2][2], bar_high)
    rectangle(cell, "met1", top[-2][2], final[3] + 0.175, east_join[1], bar_high)

    # Both joins down to the Cin plates below the strap
    for x0, x1 in (west_join, east_join):
        rectangle(cell, "met1", x0, GATE_STACK[0], x1, bar_high)
        stack_fill(cell, "met1", "met4", x0, GATE_STACK[0], x1, GATE_STACK[1])
        rectangle(cell, "met4", x0, PLATE_REACH, x1, GATE_STACK[1])

    # Ring to vss on its east side
    tie = (ring_east - 0.15, oy + 1.5, ring_east + 0.15, oy + 5.0)
    rectangle(cell, "li", tie[0] + 0.01, tie[1], tie[2] - 0.01, tie[3])
    cut_fill(cell, "li", "met1", *tie)
    cut_fill(cell, "met1", "met2", tie[0], INPUT_TIE[0], tie[2], INPUT_TIE[1])
    rectangle(cell, "met2", tie[0], INPUT_TIE[0], SPINE[1], INPUT_TIE[1])
    return east_join


# ------------------------------------------------------------------------------
# Cascodes
# ------------------------------------------------------------------------------

def cascode(cell, device, origin, mid_band):
    """Place one cascode with its sources on a mid band and drains on the drain band."""
    ox, oy = origin
    place(cell, device, origin)
    strips = [snap(ox + x) for x in fingers(device)]
    for index, x in enumerate(strips):
        strip_vias(cell, x, oy + 0.9, oy + 5.67)
        if index % 2 == 0:
            stub(cell, x, mid_band[0] + 0.1, oy + 5.785)
            band_via(cell, x, mid_band)
        else:
            stub(cell, x, oy + 0.785, DRAIN_BAND[1] - 0.1)
            band_via(cell, x, DRAIN_BAND)
    return strips


def cascodes(cell, device_a, device_b, gate_b_end, vcas_end):
    origin_a, origin_b = (CASCODE_A_X, CASCODE_Y), (CASCODE_B_X, CASCODE_Y)
    strips_a = cascode(cell, device_a, origin_a, MID_A_BAND)
    strips_b = cascode(cell, device_b, origin_b, MID_B_BAND)
    oy = CASCODE_Y

    # Drain band, up into the Cfd plates above
    band = (strips_a[1] - 0.3, DRAIN_BAND[0], strips_b[-2] + 0.3, DRAIN_BAND[1])
    rectangle(cell, "met3", *band)
    rectangle(cell, "met4", *band)
    cut_fill(cell, "met3", "met4", *band)
    rectangle(cell, "met4", band[0], band[3] - 0.5, band[2], CFD_Y + 1.0)

    # M2a gate, joined on the west, with the vcas line east over M2b
    bottom, top = split_pads(device_a, origin_a)
    west_a, _ = (snap(CASCODE_A_X + x) for x in ring_sides(device_a))
    join = (west_a - JOIN_GAP - JOIN_WIDTH, west_a - JOIN_GAP)
    rectangle(cell, "met1", join[0], oy - BAR_DROP, join[1], VCAS_LINE[1])
    rectangle(cell, "met1", join[0], oy - BAR_DROP, bottom[-1][2], bottom[-1][3])
    rectangle(cell, "met1", join[0], top[0][1], top[-1][2], VCAS_LINE[1])
    rectangle(cell, "met1", top[-1][0], VCAS_LINE[0], vcas_end, VCAS_LINE[1])

    # M2b gate, joined on the east, with the gate_b line east
    bottom, top = split_pads(device_b, origin_b)
    _, east_b = (snap(CASCODE_B_X + x) for x in ring_sides(device_b))
    join = (east_b + JOIN_GAP, east_b + JOIN_GAP + JOIN_WIDTH)
    rectangle(cell, "met1", join[0], oy - BAR_DROP, join[1], oy + CASCODE_TOP)
    rectangle(cell, "met1", bottom[0][0], oy - BAR_DROP, join[1], bottom[0][3])
    rectangle(cell, "met1", top[0][0], top[0][1], join[1], oy + CASCODE_TOP)
    rectangle(cell, "met1", join[0], GATE_B_LINE[0], gate_b_end, GATE_B_LINE[1])

    # Rings joined in li across the gap, and to vss from M2b's east side
    _, east_a = (snap(CASCODE_A_X + x) for x in ring_sides(device_a))
    west_b, _ = (snap(CASCODE_B_X + x) for x in ring_sides(device_b))
    rectangle(cell, "li", east_a - 0.085, oy + 1.5, west_b + 0.085, oy + 5.0)
    tie = (east_b - 0.15, CASCODE_TIE[0], east_b + 0.15, CASCODE_TIE[1])
    rectangle(cell, "li", tie[0] + 0.01, tie[1], tie[2] - 0.01, tie[3])
    cut_fill(cell, "li", "met1", *tie)
    cut_fill(cell, "met1", "met2", *tie)
    rectangle(cell, "met2", tie[0], tie[1], SPINE[1], tie[3])


# ------------------------------------------------------------------------------
# Bias switches and resistors
# ------------------------------------------------------------------------------

def gate_bias(cell, device, gate_join):
    """Rgb, from the M1 gate join up to the vgate strap."""
    place(cell, device, GATE_BIAS_ORIGIN)
    south, north = heads(device, GATE_BIAS_ORIGIN)
    rectangle(cell, "met1", gate_join[0], south[1] + 0.1, south[2], south[3] - 0.1)
    stack_fill(cell, "met1", "met4", *north)
    rectangle(cell, "met4", VGATE_STRAP[0], PLATE_REACH, VGATE_STRAP[1], north[3])
    drop(cell, VGATE_STRAP, "vgate")


def switched_gate(cell, device, origin, join):
    """Gate bars on both sides, joined on the west and run down to low_gain."""
    bottom, top = split_pads(device, origin)
    for pads in (bottom, top):
        rectangle(cell, "met1", join[0], pads[0][1], pads[-1][2], pads[0][3])
    rectangle(cell, "met1", join[0], TRACKS["low_gain"][0], join[1], top[0][3])
    cut_fill(cell, "met1", "met2", join[0], TRACKS["low_gain"][0], join[1], TRACKS["low_gain"][1])


def pass_switch(cell, device):
    """Mpass, vcas to gate_b, in its own n-well tied to vdd."""
    source, drain = finger_row(cell, device, PASS_ORIGIN, (0.9, 3.05), (3.45, 5.6), tie=False)
    switched_gate(cell, device, PASS_ORIGIN, PASS_JOIN)

    rectangle(cell, "met3", VCAS_STRAP[0], source[1], source[0] + 1.0, source[3])
    cut_fill(cell, "met3", "met4", VCAS_STRAP[0], source[1], VCAS_STRAP[1], source[3])
    rectangle(cell, "met3", drain[2] - 1.0, drain[1], GATE_B_STRAP[1], drain[3])
    cut_fill(cell, "met3", "met4", GATE_B_STRAP[0], drain[1], GATE_B_STRAP[1], drain[3])

    # Well ring to the vdd line
    _, ring_east = ring_sides(device)
    x = snap(PASS_ORIGIN[0] + ring_east)
    tie = (x - 0.15, PASS_ORIGIN[1] + 1.5, x + 0.15, PASS_ORIGIN[1] + 5.0)
    rectangle(cell, "li", tie[0] + 0.01, tie[1], tie[2] - 0.01, tie[3])
    cut_fill(cell, "li", "met1", *tie)
    cut_fill(cell, "met1", "met2", *tie)
    rectangle(cell, "met2", tie[0], tie[1], tie[2], VDD_LINE[1])
    return tie[0]


def select_switch(cell, device):
    """Msel, gate_b to vss."""
    ox, oy = SELECT_ORIGIN
    place(cell, device, SELECT_ORIGIN)
    drain_x, source_x = (snap(ox + x) for x in fingers(device))
    route = (oy + 1.3, oy + 2.3)
    strip_vias(cell, drain_x, oy + 0.9, oy + 2.67)
    strip_vias(cell, source_x, oy + 0.9, oy + 2.67)

    # Drain west to the gate_b strap
    rectangle(cell, "met2", GATE_B_STRAP[0] + 1.0, route[0], drain_x + 0.13, route[1])
    drop_box = (GATE_B_STRAP[0] + 1.0, route[0], GATE_B_STRAP[1], route[1])
    cut_fill(cell, "met2", "met3", *drop_box)
    rectangle(cell, "met3", *drop_box)
    cut_fill(cell, "met3", "met4", *drop_box)

    # Source east and down to the vss track
    down = (source_x + 1.5, source_x + 2.5)
    rectangle(cell, "met2", source_x - 0.13, route[0], down[1], route[1])
    cut_fill(cell, "met2", "met3", down[0], route[0], down[1], route[1])
    rectangle(cell, "met3", down[0], TRACKS["vss"][0], down[1], route[1])
    cut_fill(cell, "met2", "met3", down[0], TRACKS["vss"][0], down[1], TRACKS["vss"][1])

    # Gate from the south pad down to low_gain. The north pad is stretched
    # up to the least met1 area.
    (pad,), (north,) = split_pads(device, SELECT_ORIGIN)
    rectangle(cell, "met1", north[0], north[1], north[2], north[3] + 0.1)
    rectangle(cell, "met1", pad[0], TRACKS["low_gain"][0], pad[2], pad[3])
    cut_fill(cell, "met1", "met2", pad[0], TRACKS["low_gain"][0], pad[2], TRACKS["low_gain"][1])


def low_range(cell, switch, resistor):
    """Mlow from the Cfg plates to low_mid, and Rlow from low_mid to the Cfd plates."""
    source, drain = finger_row(cell, switch, LOW_SWITCH_ORIGIN, (0.9, 3.05), (3.45, 5.6), tie=False)
    switched_gate(cell, switch, LOW_SWITCH_ORIGIN, LOW_JOIN)

    # feedback_gate down into the Cfg plate below
    rectangle(cell, "met3", source[0] + 0.1, PLATE_REACH, source[0] + 2.1, source[3])

    # Ring to the vss track
    _, ring_east = ring_sides(switch)
    x = snap(LOW_SWITCH_ORIGIN[0] + ring_east)
    tie = (x - 0.15, LOW_SWITCH_ORIGIN[1] + 1.0, x + 0.15, LOW_SWITCH_ORIGIN[1] + 2.5)
    rectangle(cell, "li", tie[0] + 0.01, tie[1], tie[2] - 0.01, tie[3])
    cut_fill(cell, "li", "met1", *tie)
    rectangle(cell, "met1", tie[0], TRACKS["vss"][0], tie[2], tie[3])
    cut_fill(cell, "met1", "met2", tie[0], TRACKS["vss"][0], tie[2], TRACKS["vss"][1])

    # Rlow, low_mid at its south head and feedback_drain at its north head
    place(cell, resistor, LOW_RES_ORIGIN)
    south, north = heads(resistor, LOW_RES_ORIGIN)
    stack_fill(cell, "met1", "met3", *south)
    rectangle(cell, "met3", drain[2] - 1.0, drain[1], south[2], drain[3])
    stack_fill(cell, "met1", "met3", *north)
    rectangle(cell, "met3", north[0] + 0.4, north[1], north[0] + 2.4, CFD_Y + 3.0)


def load(cell, device, vdd_start):
    """RL, vdd at its south head and the Cfd plates at its north head."""
    place(cell, device, LOAD_ORIGIN)
    south, north = heads(device, LOAD_ORIGIN)
    stack_fill(cell, "met1", "met4", *north)
    rectangle(cell, "met4", north[0], north[1], north[2], CFD_Y + 3.0)

    stack_fill(cell, "met1", "met3", *south)
    tab = (south[0], VDD_LINE[0], EAST, south[3])
    rectangle(cell, "met3", *tab)
    rectangle(cell, "met2", vdd_start, VDD_LINE[0], south[0] + 1.5, VDD_LINE[1])
    cut_fill(cell, "met2", "met3", south[0] + 0.2, VDD_LINE[0], south[0] + 1.5, VDD_LINE[1])
    return tab


# ------------------------------------------------------------------------------
# LNA cell
# ------------------------------------------------------------------------------

def lna(folder=ROOT / "build" / "layout" / "lna_devices"):
    """The lna cell and its pin table {name: (layer, (x, y))}."""
    generated = devices.generate([INPUT_ROW, CASCODE_A, CASCODE_B, PASS, SELECT, LOW_SWITCH,
                                  LOAD, GATE_BIAS, LOW_RES, MIM], folder)
    cell = gdstk.Cell("lna")

    # MIM field and the Cfd row
    unit = mim_unit(generated[MIM.name], "lna_mim_unit", MIM_PLATE)
    mim_grid(cell, unit, FIELD, MIM_PITCH, BRIDGE)
    mim_grid(cell, unit, CFD_ROW, MIM_PITCH, BRIDGE, origin=(0.0, CFD_Y))
    _, _, plate_x1, _ = top_plate(unit)

    # Transistor rows
    gate_join = input_row(cell, generated[INPUT_ROW.name])
    cascodes(cell, generated[CASCODE_A.name], generated[CASCODE_B.name], GATE_B_STRAP[1], VCAS_STRAP[1])
    gate_bias(cell, generated[GATE_BIAS.name], gate_join)

    # Bias straps from the bypass plates, and the tracks to the east edge
    for strap, top in ((VCAS_STRAP, VCAS_LINE[1]), (GATE_B_STRAP, GATE_B_LINE[1])):
        rectangle(cell, "met4", strap[0], PLATE_REACH, strap[1], top)
    stack_fill(cell, "met1", "met4", VCAS_STRAP[0], VCAS_LINE[0], VCAS_STRAP[1], VCAS_LINE[1])
    stack_fill(cell, "met1", "met4", GATE_B_STRAP[0], GATE_B_LINE[0], GATE_B_STRAP[1], GATE_B_LINE[1])
    drop(cell, VCAS_STRAP, "vcas")

    starts = {"vss": SPINE[0], "low_gain": PASS_JOIN[0], "vgate": VGATE_STRAP[0], "vcas": VCAS_STRAP[0]}
    for name, (y0, y1) in TRACKS.items():
        rectangle(cell, "met2", starts[name], y0, EAST, y1)

    # vss spine from the bypass plates past both ring ties
    rectangle(cell, "met3", SPINE[0], PLATE_REACH, SPINE[1], CASCODE_TIE[1] + 0.5)
    for y0, y1 in (TRACKS["vss"], INPUT_TIE, CASCODE_TIE):
        cut_fill(cell, "met2", "met3", SPINE[0], y0, SPINE[1], y1)

    # Switches and resistors
    vdd_start = pass_switch(cell, generated[PASS.name])
    select_switch(cell, generated[SELECT.name])
    low_range(cell, generated[LOW_SWITCH.name], generated[LOW_RES.name])
    vdd_tab = load(cell, generated[LOAD.name], vdd_start)

    # Pin tabs on the plates at the edges
    fifth = 5 * MIM_PITCH
    tabs = {
        "in":             ("met3", (WEST, 2 * MIM_PITCH + 6.0, 1.0, 2 * MIM_PITCH + 24.0)),
        "feedback_gate":  ("met3", (fifth + MIM_PLATE - 1.0, fifth + 18.0, EAST, fifth + 28.0)),
        "feedback_drain": ("met3", (fifth + MIM_PLATE - 1.0, CFD_Y + 4.0, EAST, CFD_Y + 12.0)),
        "drain":          ("met4", (fifth + plate_x1 - 1.0, CFD_Y + 18.0, EAST, CFD_Y + 26.0)),
    }
    for layer, box in tabs.values():
        rectangle(cell, layer, *box)

    def middle(span):
        return snap((span[0] + span[1]) / 2)

    pins = {
        "in":             ("met3", (WEST + 0.5, middle(tabs["in"][1][1::2]))),
        "src":            ("met3", (WEST + 0.5, middle(SOURCE_STRAP))),
        "drain":          ("met4", (EAST - 0.5, middle(tabs["drain"][1][1::2]))),
        "feedback_drain": ("met3", (EAST - 0.5, middle(tabs["feedback_drain"][1][1::2]))),
        "feedback_gate":  ("met3", (EAST - 0.5, middle(tabs["feedback_gate"][1][1::2]))),
        "low_gain":       ("met2", (EAST - 0.5, middle(TRACKS["low_gain"]))),
        "vgate":          ("met2", (EAST - 0.5, middle(TRACKS["vgate"]))),
        "vcas":           ("met2", (EAST - 0.5, middle(TRACKS["vcas"]))),
        "vdd":            ("met3", (EAST - 0.5, middle(vdd_tab[1::2]))),
        "vss":            ("met2", (EAST - 0.5, middle(TRACKS["vss"]))),
    }
    for name, (layer, (x, y)) in pins.items():
        shapes.label(cell, layer, name, x, y)
    return cell, pins


if __name__ == "__main__":
    cell, pins = lna()
    shapes.write_gds(cell, ROOT / "build" / "layout" / "lna.gds")
    shapes.describe(cell, pins)
