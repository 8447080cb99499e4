# ==============================================================================
# core.py
# Assembly of mirga_core from its drawn blocks
# ==============================================================================

import sys
from pathlib import Path

import gdstk

LAYOUT = Path(__file__).resolve().parent
ROOT = LAYOUT.parent
sys.path.insert(0, str(LAYOUT))

import buffer as buffer_block
import devices
import lna as lna_block
import shapes
import trim_array as trim_block
from shapes import rectangle, snap, stack_fill, wire

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The LNA takes the west side, with in and src on the core's west edge. East
# of it, across a routing channel, sit the trim array, level with the LNA's
# feedback pins, and then the buffer, level with its drain pin, so that the
# three RF nets run straight. Cvcm sits below the trim array. vss runs along
# the south edge and vdd along the north edge, both on met3, and the bias
# and trim lines go down the channel to the south edge.

STRAP_WIDTH   = 8.0      # vss and vdd straps
STRAP_GAP     = 6.0      # from a strap to the nearest block
WEST_MARGIN   = 2.0
EAST_MARGIN   = 2.0
CHANNEL       = 19.0     # from the LNA's east edge to the trim array
BUFFER_OFFSET = 77.0     # from the trim array's origin to the buffer's

# Channel tracks, from the LNA's east edge
VDD_RISER     = 3.0
BIAS_FIRST    = 5.5
BIAS_PITCH    = 1.5
TRIM_FIRST    = 11.6
TRIM_PITCH    = 0.8
FEEDBACK_JOG  = 16.5
FEEDBACK_VIA  = 18.0

# Widths
RF_WIDTH      = {"met2": 0.4, "met3": 0.6, "met4": 0.6}
TRIM_WIDTH    = 0.3
VDD_WIDTH     = 3.0
RF_OUT_WIDTH  = 2.0
SUPPLY_DROP   = 10.0     # the buffer's vss and vdd links to the straps

# Trim array, from its own origin
TRIM_BOTTOM   = -3.55
VCM_RISER_X   = 71.0

# Cvcm, from the trim array's origin
CVCM_X        = 30.0
CVCM_DROP     = 10.0     # below the trim array's bottom edge
CVCM_VIA_X    = 20.0     # vcm via and pin, from Cvcm's origin
CVCM_VIA_RISE = 3.5      # vcm via above the bottom plate

CVCM = devices.Device("mirga_core_cvcm", "sky130_fd_pr__cap_mim_m3_1", "w 30 l 30")

CORE_NETS = {"in", "src", "rf_out", "low_gain", "trim0", "trim1", "trim2", "trim3",
             "vgate", "vcas", "vcm", "vfollow", "vsink", "vdd", "vss",
             "drain", "feedback_drain", "feedback_gate"}

BIAS_NETS = ("vss", "low_gain", "vgate", "vcas")


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def via_square(cell, layer_a, layer_b, x, y, size=0.8):
    """Via stack between two conductors, in either order, filling a square on (x, y)."""
    if layer_a == layer_b:
        return
    lower, upper = sorted((layer_a, layer_b), key=shapes.STACK.index)
    half = size / 2
    stack_fill(cell, lower, upper, snap(x - half), snap(y - half), snap(x + half), snap(y + half))


def metal_at(cell, layer, point):
    """Bounding box of the largest polygon of a cell on a layer that holds a point."""
    number, datatype = shapes.LAYERS[layer]
    found = []
    for polygon in cell.get_polygons(layer=number, datatype=datatype):
        if polygon.contain(point):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append(((x1 - x0) * (y1 - y0), (x0, y0, x1, y1)))
    if not found:
        raise devices.LayoutError(f"no {layer} under {point} in {cell.name}")
    return max(found)[1]


def moved(pins, dx, dy):
    return {name: (layer, (snap(x + dx), snap(y + dy))) for name, (layer, (x, y)) in pins.items()}


def keep_core_labels(block):
    # A block's own port names that are not core nets (drain_end, gate_end)
    # would name a core net twice once the layout is flattened, so they go.
    for text in [label for label in block.labels if label.text not in CORE_NETS]:
        block.remove(text)


# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------

def core(folder=ROOT / "build" / "layout" / "core_devices"):
    """The mirga_core cell, its blocks referenced from it."""
    folder = Path(folder)
    cell = gdstk.Cell("mirga_core")
    labels = {}

    lna, lna_pins = lna_block.lna(folder / "lna")
    trim, trim_pins = trim_block.trim_array(folder / "trim_array")
    buffer, buffer_pins = buffer_block.buffer(str(folder / "buffer"))
    cvcm = devices.generate([CVCM], folder / "core")[CVCM.name]
    for block in (lna, trim, buffer):
        keep_core_labels(block)

    # --------------------------------------------------------------------------
    # Block places
    # --------------------------------------------------------------------------

    (west, south), (east, north) = lna.bounding_box()
    lna_x = snap(WEST_MARGIN - west)
    lna_y = snap(STRAP_WIDTH + STRAP_GAP - south)
    lna_east = lna_x + east
    lna_pins = moved(lna_pins, lna_x, lna_y)
    cell.add(gdstk.Reference(lna, (lna_x, lna_y)))

    trim_x = snap(lna_east + CHANNEL)
    trim_y = snap(lna_pins["feedback_gate"][1][1] - trim_pins["gate_end"][1][1])
    buffer_x = snap(trim_x + BUFFER_OFFSET)
    buffer_y = snap(lna_pins["drain"][1][1] - buffer_pins["drain"][1][1])
    cvcm_x = snap(trim_x + CVCM_X)
    cvcm_y = snap(trim_y + TRIM_BOTTOM - CVCM_DROP - cvcm.bounding_box()[1][1])
    if min(trim_y + TRIM_BOTTOM, buffer_y, cvcm_y) < STRAP_WIDTH + STRAP_GAP:
        raise devices.LayoutError("the LNA's feedback and drain pins are too low for the east blocks")

    cell.add(gdstk.Reference(trim, (trim_x, trim_y)))
    cell.add(gdstk.Reference(buffer, (buffer_x, buffer_y)))
    cell.add(gdstk.Reference(cvcm, (cvcm_x, cvcm_y)))
    trim_pins = moved(trim_pins, trim_x, trim_y)
    buffer_pins = moved(buffer_pins, buffer_x, buffer_y)
    (_, _), (buffer_east, buffer_top) = buffer.bounding_box()

    width = snap(buffer_x + buffer_east + EAST_MARGIN)
    height = snap(max(lna_y + north, buffer_y + buffer_top) + STRAP_GAP + STRAP_WIDTH)

    # --------------------------------------------------------------------------
    # Supply straps
    # --------------------------------------------------------------------------

    vss_top = STRAP_WIDTH
    vdd_bottom = height - STRAP_WIDTH
    rectangle(cell, "met3", 0, 0, width, vss_top)
    rectangle(cell, "met3", 0, vdd_bottom, width, height)
    labels["vss"] = ("met3", (width / 2, STRAP_WIDTH / 2))
    labels["vdd"] = ("met3", (width / 2, height - STRAP_WIDTH / 2))

    # Buffer vss from the Cvfollow bottom plate, vdd from the follower drains
    half = SUPPLY_DROP / 2
    x, y = buffer_pins["vss"][1]
    rectangle(cell, "met3", x - half, vss_top - 0.5, x + half, buffer_y + 1.0)
    x, y = buffer_pins["vdd"][1]
    rectangle(cell, "met3", x - half, buffer_y + buffer_top - 1.0, x + half, vdd_bottom + 0.5)

    # --------------------------------------------------------------------------
    # RF nets
    # --------------------------------------------------------------------------
    # feedback_gate and drain run straight east. feedback_drain steps down to
    # the trim array's drain bus at the channel's east side, away from drain.

    layer, (x, y) = lna_pins["feedback_gate"]
    end_x, end_y = trim_pins["gate_end"][1]
    feedback_route(cell, layer, [(x, y), (lna_east + FEEDBACK_VIA, end_y)], end_x)

    layer, (x, y) = lna_pins["feedback_drain"]
    end_x, end_y = trim_pins["drain_end"][1]
    jog_x = lna_east + FEEDBACK_JOG
    feedback_route(cell, layer, [(x, y), (jog_x, y), (jog_x, end_y), (lna_east + FEEDBACK_VIA, end_y)], end_x)

    layer, (x, y) = lna_pins["drain"]
    end_layer, (end_x, end_y) = buffer_pins["drain"]
    via_square(cell, layer, end_layer, x, y)
    wire(cell, end_layer, [(x, y), (end_x, end_y)], RF_WIDTH[end_layer])

    # --------------------------------------------------------------------------
    # LNA pins
    # --------------------------------------------------------------------------

    for name in ("in", "src"):
        layer, (x, y) = lna_pins[name]
        _, y0, _, y1 = metal_at(lna, layer, (x - lna_x, y - lna_y))
        rectangle(cell, layer, 0, lna_y + y0, x + 0.5, lna_y + y1)
        labels[name] = (layer, (0.5, y))

    # Bias lines step down the channel, the lowest turning first, so that none
    # crosses another. vss lands on the strap and the rest on the south edge.
    bias = sorted(BIAS_NETS, key=lambda name: lna_pins[name][1][1])
    for index, name in enumerate(bias):
        layer, (x, y) = lna_pins[name]
        track_x = lna_east + BIAS_FIRST + index * BIAS_PITCH
        _, y0, _, y1 = metal_at(lna, layer, (x - lna_x, y - lna_y))
        line_width = min(y1 - y0, 1.2)
        wire(cell, layer, [(x, y), (track_x, y), (track_x, line_width / 2)], line_width)
        if name == "vss":
            stack_fill(cell, layer, "met3", track_x - line_width / 2, 1.0, track_x + line_width / 2, vss_top - 1.0)
            vss_track_x = track_x
        else:
            labels[name] = (layer, (track_x, 0.5))

    # vdd rises on met2 under the feedback_drain and drain routes
    layer, (x, y) = lna_pins["vdd"]
    riser_x = lna_east + VDD_RISER
    half = VDD_WIDTH / 2
    _, y0, _, y1 = metal_at(lna, layer, (x - lna_x, y - lna_y))
    rectangle(cell, layer, x - 0.5, lna_y + y0, riser_x + half, lna_y + y1)
    stack_fill(cell, "met2", layer, riser_x - half, lna_y + y0, riser_x + half, lna_y + y1)
    rectangle(cell, "met2", riser_x - half, lna_y + y0, riser_x + half, height - 1.0)
    stack_fill(cell, "met2", "met3", riser_x - half, vdd_bottom + 1.0, riser_x + half, height - 1.0)

    # --------------------------------------------------------------------------
    # Trim array bits, vss and vcm
    # --------------------------------------------------------------------------
    # Each bit line leaves the array's west end and turns down, the lowest
    # line first, east of the LNA's bias lines.

    bits = sorted((f"trim{bit}" for bit in range(4)), key=lambda name: -trim_pins[name][1][1])
    for index, name in enumerate(bits):
        _, (x, y) = trim_pins[name]
        track_x = lna_east + TRIM_FIRST + index * TRIM_PITCH
        wire(cell, "met2", [(x + 0.2, y), (track_x, y), (track_x, TRIM_WIDTH / 2)], TRIM_WIDTH)
        labels[name] = ("met2", (track_x, 0.5))

    # Array vss west in met1, under the bias lines, to the LNA's vss line
    _, (x, y) = trim_pins["vss"]
    wire(cell, "met1", [(x + 0.2, y), (vss_track_x, y)], 0.3)
    via_square(cell, "met1", "met2", vss_track_x, y, 0.6)

    # Cvcm's bottom plate drops to the vss strap
    rectangle(cell, "met3", cvcm_x, vss_top - 0.5, cvcm_x + CVCM_VIA_X - 5.0, cvcm_y + 1.0)

    # vcm from the hold strips round the array's east end to a via over Cvcm,
    # then on met4 through the top plate to the south edge
    _, (x, y) = trim_pins["vcm"]
    riser_x = trim_x + VCM_RISER_X
    via_x = cvcm_x + CVCM_VIA_X
    via_y = cvcm_y + cvcm.bounding_box()[1][1] + CVCM_VIA_RISE
    wire(cell, "met2", [(x, y), (riser_x, y), (riser_x, via_y), (via_x, via_y)], TRIM_WIDTH)
    via_square(cell, "met2", "met4", via_x, via_y, 1.0)
    wire(cell, "met4", [(via_x, via_y), (via_x, 0.5)], 1.0)
    labels["vcm"] = ("met4", (via_x, 0.5))

    # --------------------------------------------------------------------------
    # Buffer output and bias
    # --------------------------------------------------------------------------

    # rf_out drops from its tab to the south edge. The riser keeps 0.5 um
    # from the Cout plate, because with the tab it is wide metal (met4.5b).
    _, (x, y) = buffer_pins["rf_out"]
    tab = metal_at(buffer, "met4", (x - buffer_x, y - buffer_y))
    riser_x1 = buffer_x - 0.1
    rectangle(cell, "met4", riser_x1 - RF_OUT_WIDTH, 0, riser_x1, buffer_y + (tab[1] + tab[3]) / 2)
    labels["rf_out"] = ("met4", (riser_x1 - RF_OUT_WIDTH / 2, 0.5))

    for name in ("vfollow", "vsink"):
        layer, (x, y) = buffer_pins[name]
        rectangle(cell, layer, x - 0.5, y - 0.5, width, y + 0.5)
        labels[name] = (layer, (width - 0.5, y))

    # --------------------------------------------------------------------------
    # Labels
    # --------------------------------------------------------------------------

    for name, (layer, (x, y)) in labels.items():
        shapes.label(cell, layer, name, snap(x), snap(y))
    return cell


def feedback_route(cell, start_layer, points, bus_x):
    """An LNA feedback pin to a trim array bus: met3 across the channel, met2 onto the bus."""
    wire(cell, "met3", points, RF_WIDTH["met3"])
    via_square(cell, start_layer, "met3", *points[0])
    via_x, via_y = points[-1]
    via_square(cell, "met3", "met2", via_x, via_y, 0.8)
    wire(cell, "met2", [(via_x, via_y), (bus_x, via_y)], RF_WIDTH["met2"])


# ------------------------------------------------------------------------------
# GDS
# ------------------------------------------------------------------------------

if __name__ == "__main__":
    cell = core()
    shapes.write_gds(cell, ROOT / "build" / "layout" / "mirga_core.gds")
    pins = {label.text: (next(name for name, key in shapes.LABEL_TYPES.items() if key == (label.layer, label.texttype)),
                         tuple(label.origin)) for label in cell.labels}
    shapes.describe(cell, pins)
