# ==============================================================================
# trim_array.py
# Layout of the binary res_high_po feedback trim array
# ==============================================================================

from pathlib import Path

import gdstk

import devices
import shapes
from shapes import grown, rectangle, shifted, via, wire

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

PITCH        = 3.06    # column pitch, the width of one switch with its ring
STRIP_WIDTH  = 1.0
HEAD         = 2.08    # contact head at each end of a strip
UNIT_LENGTH  = 7.1
BASE_LENGTH  = 48.1
HOLD_LENGTH  = 9.6

SWITCH = devices.Device("trim_array_switch", "sky130_fd_pr__nfet_01v8", "w 4.5 l 0.15 nf 4")

# Columns from left to right. The nineteen middle columns share one centroid
# for every bit and for the base strips (B).
ORDER = ["dummy",
         "B", 3, 2, 3, 1, 3, "B", 2, 3, 0, 3, 2, "B", 3, 1, 3, 2, 3, "B",
         "dummy", "hold_gate", "hold_drain"]

# ------------------------------------------------------------------------------
# Heights
# ------------------------------------------------------------------------------
# The switch rings sit at y = 0 to 6.07. Units rise from above the rings to the
# drain bus, while the base, dummy and gate hold strips start at the gate bus.
# The base strips run on past the drain bus and come back to it on a strap,
# which puts the extra metal on drain_end rather than on the LNA gate side.

UNIT_BOTTOM  = 6.95
UNIT_TOP     = UNIT_BOTTOM + 2 * HEAD + UNIT_LENGTH
LOW_BOTTOM   = -2.0
DRAIN_BUS_Y  = 17.2
GATE_BUS_Y   = -0.55
BUS_WIDTH    = 0.4
TRIM_Y       = {0: -1.6, 1: -2.2, 2: -2.8, 3: -3.4}
TRIM_WIDTH   = 0.3
VSS_Y        = 6.07
VSS_WIDTH    = 0.23
INNER_VIA_Y  = UNIT_BOTTOM + 0.65
VCM_Y        = 10.7
PIN_X        = 0.3

# Switch terminals, from the generated cell's origin
SOURCE_X     = (0.57, 1.53, 2.49)
DRAIN_X      = (1.05, 2.01)
SOURCE_VIA_Y = 5.125
DRAIN_VIA_Y  = 0.945
GATE_EXIT    = (0.665, 0.395, 0.955, 0.625)
GATE_BAR     = (0.645, 0.345, 2.325, 0.675)
GATE_PADS    = ((0.665, 0.395, 1.915, 0.625), (1.145, 5.445, 2.395, 5.675))
RING_TIES_X  = (0.5, 2.56)


# ------------------------------------------------------------------------------
# Strips
# ------------------------------------------------------------------------------

def strip(cell, x_center, bottom, length):
    """A w = 1 res_high_po strip with a head at each end; returns the two head centres."""
    half = STRIP_WIDTH / 2
    top = bottom + 2 * HEAD + length
    body = (x_center - half, bottom, x_center + half, top)

    rectangle(cell, "poly", *body)
    rectangle(cell, "polyres", x_center - half, bottom + HEAD, x_center + half, top - HEAD)
    rectangle(cell, "rpm", *grown(body, 0.2))
    rectangle(cell, "psdm", *grown(body, 0.2))
    rectangle(cell, "npc", *grown(body, 0.095))

    # Heads, as the kit's generator draws them at other widths
    for end, direction in ((bottom, 1), (top, -1)):
        def span(near, far):
            a, b = end + direction * near, end + direction * far
            return min(a, b), max(a, b)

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

    return (x_center, bottom + HEAD / 2), (x_center, top - HEAD / 2)


def substrate_tie(cell, x_center, y_center):
    rectangle(cell, "tap", x_center - 0.355, y_center - 0.085, x_center + 0.355, y_center + 0.085)
    rectangle(cell, "licon", x_center - 0.085, y_center - 0.085, x_center + 0.085, y_center + 0.085)
    rectangle(cell, "li", x_center - 0.355, y_center - 0.085, x_center + 0.355, y_center + 0.085)
    rectangle(cell, "psdm", x_center - 0.7, y_center - 0.21, x_center + 0.7, y_center + 0.21)


def dummy(cell, x_center):
    low = LOW_BOTTOM
    high = LOW_BOTTOM + 2 * HEAD + BASE_LENGTH
    strip(cell, x_center, low, BASE_LENGTH)

    # Both heads to the substrate, so that LVS drops the strip
    for head_end, tie_y in ((low, low - 0.615), (high, high + 0.615)):
        substrate_tie(cell, x_center, tie_y)
        y0, y1 = sorted((head_end, tie_y))
        rectangle(cell, "li", x_center - 0.355, y0, x_center + 0.355, y1)
        rectangle(cell, "psdm", x_center - 0.7, y0, x_center + 0.7, y1)


# ------------------------------------------------------------------------------
# Unit column
# ------------------------------------------------------------------------------

def unit(cell, switch, x_left, bit):
    """A switch in its ring with the unit strip above it."""
    x_center = x_left + PITCH / 2
    cell.add(gdstk.Reference(switch, (x_left, 0)))

    # Gates
    # The generator contacts the fingers alternately at the top and bottom, and
    # each of its gate pads is under the least metal 1 area, so the fingers are
    # joined in poly and the pads in pairs.
    rectangle(cell, "poly", *shifted(GATE_BAR, x_left))
    for pads in GATE_PADS:
        rectangle(cell, "met1", *shifted(pads, x_left))
    x0, _, x1, y1 = shifted(GATE_EXIT, x_left)
    rectangle(cell, "met1", x0, TRIM_Y[bit], x1, y1)
    via(cell, "met1", "met2", (x0 + x1) / 2, TRIM_Y[bit])

    # Inner diffusions down to the gate bus
    for x in DRAIN_X:
        via(cell, "met1", "met2", x_left + x, DRAIN_VIA_Y)
        wire(cell, "met2", [(x_left + x, DRAIN_VIA_Y), (x_left + x, GATE_BUS_Y)], 0.26)

    # Outer diffusions up to the strip
    for x in SOURCE_X:
        via(cell, "met1", "met2", x_left + x, SOURCE_VIA_Y)
    wire(cell, "met2", [(x_left + SOURCE_X[0], SOURCE_VIA_Y), (x_left + SOURCE_X[-1], SOURCE_VIA_Y)], 0.26)
    wire(cell, "met2", [(x_center, SOURCE_VIA_Y), (x_center, INNER_VIA_Y)], 0.3)

    # Strip
    strip(cell, x_center, UNIT_BOTTOM, UNIT_LENGTH)
    via(cell, "met1", "met2", x_center, INNER_VIA_Y)
    via(cell, "met1", "met2", x_center, DRAIN_BUS_Y, columns=2)

    # Ring to the vss line
    for x in RING_TIES_X:
        via(cell, "li", "met1", x_left + x, VSS_Y)


# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------

def trim_array(folder=ROOT / "build" / "layout" / "trim_array_devices"):
    """The trim_array cell and its pin table {name: (layer, (x, y))}."""
    switch = devices.generate([SWITCH], folder)[SWITCH.name]
    cell = gdstk.Cell("trim_array")

    for index, kind in enumerate(ORDER):
        x_left = index * PITCH
        x_center = x_left + PITCH / 2
        if isinstance(kind, int):
            unit(cell, switch, x_left, kind)
        elif kind == "B":
            _, top_head = strip(cell, x_center, LOW_BOTTOM, BASE_LENGTH)
            via(cell, "met1", "met2", x_center, GATE_BUS_Y, columns=2)
            strap_x = x_left + 0.4
            via(cell, "met1", "met2", *top_head)
            wire(cell, "met2", [top_head, (strap_x, top_head[1]), (strap_x, DRAIN_BUS_Y)], 0.3)
        elif kind == "dummy":
            dummy(cell, x_center)
        elif kind == "hold_gate":
            strip(cell, x_center, LOW_BOTTOM, HOLD_LENGTH)
            via(cell, "met1", "met2", x_center, GATE_BUS_Y, columns=2)
            via(cell, "met1", "met2", x_center, VCM_Y)
            vcm_start = (x_center, VCM_Y)
        elif kind == "hold_drain":
            vcm_head, _ = strip(cell, x_center, UNIT_TOP - 2 * HEAD - HOLD_LENGTH, HOLD_LENGTH)
            via(cell, "met1", "met2", x_center, DRAIN_BUS_Y, columns=2)
            via(cell, "met1", "met2", *vcm_head)
            vcm_corner = (x_center, VCM_Y)
            wire(cell, "met2", [vcm_start, vcm_corner, vcm_head], 0.3)

    # Buses and lines
    # The vss line stops short of the hold columns, whose drain hold strip
    # reaches down past it.
    drain_bus_end = column_center("hold_drain") + 0.3
    gate_bus_end = column_center("hold_gate") + 0.3
    trim_end = (max(i for i, kind in enumerate(ORDER) if isinstance(kind, int)) + 1) * PITCH
    vss_end = ORDER.index("hold_gate") * PITCH
    rectangle(cell, "met2", 0, DRAIN_BUS_Y - BUS_WIDTH / 2, drain_bus_end, DRAIN_BUS_Y + BUS_WIDTH / 2)
    rectangle(cell, "met2", 0, GATE_BUS_Y - BUS_WIDTH / 2, gate_bus_end, GATE_BUS_Y + BUS_WIDTH / 2)
    for y in TRIM_Y.values():
        rectangle(cell, "met2", 0, y - TRIM_WIDTH / 2, trim_end, y + TRIM_WIDTH / 2)
    rectangle(cell, "met1", 0, VSS_Y - VSS_WIDTH / 2, vss_end, VSS_Y + VSS_WIDTH / 2)

    # Pins
    pins = {
        "drain_end": ("met2", (PIN_X, DRAIN_BUS_Y)),
        "gate_end":  ("met2", (PIN_X, GATE_BUS_Y)),
        "vcm":       ("met2", vcm_corner),
        "trim0":     ("met2", (PIN_X, TRIM_Y[0])),
        "trim1":     ("met2", (PIN_X, TRIM_Y[1])),
        "trim2":     ("met2", (PIN_X, TRIM_Y[2])),
        "trim3":     ("met2", (PIN_X, TRIM_Y[3])),
        "vss":       ("met1", (PIN_X, VSS_Y)),
    }
    for name, (layer, (x, y)) in pins.items():
        shapes.label(cell, layer, name, x, y)
    return cell, pins


def column_center(kind):
    return ORDER.index(kind) * PITCH + PITCH / 2


if __name__ == "__main__":
    cell, pins = trim_array()
    shapes.write_gds(cell, ROOT / "build" / "layout" / "trim_array.gds")
    shapes.describe(cell, pins)
