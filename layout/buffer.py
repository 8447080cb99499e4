# ==============================================================================
# buffer.py
# Layout of the source follower that drives the load
# ==============================================================================

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))

import devices
import shapes
from rows import finger_row, gate_bar, gate_pads, mim_grid, mim_unit, ring_sides, top_plate
from shapes import (array_ohms, boxes, cut_fill, fill_cuts, parallel_ohms, place, rectangle, snap,
                    stack_fill, strap_ohms)

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

FOLLOWER = devices.Device("buffer_follower", "sky130_fd_pr__nfet_01v8",
                          "w 5 l 0.15 nf 120 full_metal 1")
SINK     = devices.Device("buffer_sink", "sky130_fd_pr__nfet_01v8",
                          "w 5 l 0.5 nf 40 topc 0 botc 1 full_metal 1")
GATE_RES = devices.Device("buffer_gate_resistor", "sky130_fd_pr__res_high_po_1p41", "l 42.75")
MIM      = devices.Device("buffer_mim", "sky130_fd_pr__cap_mim_m3_1", "w 30 l 30")

DEEP_NWELL = (64, 18)

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The MIM units sit in a 7 x 3 grid, Cc in its west column under the drain
# tab. East of the grid, the follower row in its deep n-well runs along the
# north edge with the sink below it, and Rfg stands at the column's west
# side. vss takes the column's south part and leaves at the south edge.

MIM_PLATE  = 30.4     # bottom plate, 0.2 um around the 30 um top plate
MIM_PITCH  = 32.0
BRIDGE     = 10.0     # width of the plate-to-plate links
PIN_REACH  = 1.0      # how far the drain tab stands west of the grid

CC       = ("drain", "follow_gate")
COUT     = ("rf_out", "follow_source")
CVSINK   = ("vsink", "vss")
CVFOLLOW = ("vfollow", "vss")

GRID = {
    (0, 2): CC, (0, 1): CC, (0, 0): COUT,
    (6, 2): COUT, (6, 1): CVSINK, (6, 0): CVFOLLOW,
}
for column in range(1, 6):
    for row in range(3):
        GRID[(column, row)] = COUT

FOLLOWER_ORIGIN = (227.25, 86.1)
SINK_ORIGIN     = (255.8, 75.1)
RESISTOR_ORIGIN = (225.93, 18.4)

# Bands over the fingers, from the generated cell's origin. Sources take the
# lower band and drains the upper one, and met3 splits between them. The gap
# is 0.4 um because both met3 sides are wider than 3 um (met3.3d).
SOURCE_BAND = (0.9, 3.05)
DRAIN_BAND  = (3.45, 5.6)

# Deep n-well ring around the follower
WELL_MARGIN = 0.6     # from the follower's implant to the ring's hole
RING_WIDTH  = 2.0
DNWELL_IN   = 1.5     # deep n-well edge, outward from the ring's hole
TAP_WIDTH   = 0.5

ROUTE_Y     = 96.3    # follow_gate route from Cc to the follower
ROUTE_WIDTH = 1.0
TOP_EDGE    = 97.5
EAST_EDGE   = 289.5

VSS_WEST    = 228.7   # vss sheet, from the vias of Rfg's ring
VSS_NOTCH   = 252.4   # the sheet's top part starts east of the vsink stack
VSS_LINK    = 18.0    # top of the link to the bypass plates
VSINK_Y     = 50.0
VSINK_PAD   = (-5.8, -0.6, -4.3, 0.625)   # from the sink's origin
LINE_WIDTH  = 2.0     # vsink and vfollow on met4
RF_OUT_TAB  = (11.0, 19.0)                 # across the top plate of Cout (1, 2)

# Ring ties, from the device's origin. Each ring is tied along its sides,
# with contacts on the ring and vias just outside it down to the vss sheet.
SINK_RING      = (0.0, 0.0, 32.74)         # west, south and east side centre lines
RESISTOR_RING  = (0.0, 0.0, 2.54)
SINK_SOUTH_TIE = (0.3, 32.44)              # along the south side
SINK_WEST_TIE  = (0.9, 3.0)                # along the west side, clear of the gate bar
RESISTOR_SOUTH_TIE = (0.2, 2.34)
RESISTOR_TIE   = (0.3, 47.7)               # along Rfg's east side
TIE_REACH      = 0.9                       # met1 of a tie, out of the ring
TIE_VIAS       = 0.3                       # vias start this far out of the ring
CONTACT_PITCH  = 0.36


# ------------------------------------------------------------------------------
# Deep n-well ring
# ------------------------------------------------------------------------------

def add_rectangle(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer[0], datatype=layer[1]))


def well_ring(cell, hole):
    """N-well ring with an n+ tap, over the edge of a deep n-well."""
    hx0, hy0, hx1, hy1 = hole
    outer = (hx0 - RING_WIDTH, hy0 - RING_WIDTH, hx1 + RING_WIDTH, hy1 + RING_WIDTH)
    frame(cell, shapes.LAYERS["nwell"], outer, RING_WIDTH)
    add_rectangle(cell, DEEP_NWELL, hx0 - DNWELL_IN, hy0 - DNWELL_IN, hx1 + DNWELL_IN, hy1 + DNWELL_IN)

    middle = RING_WIDTH / 2
    tap = (hx0 - middle - TAP_WIDTH / 2, hy0 - middle - TAP_WIDTH / 2,
           hx1 + middle + TAP_WIDTH / 2, hy1 + middle + TAP_WIDTH / 2)
    frame(cell, shapes.LAYERS["tap"], tap, TAP_WIDTH)
    frame(cell, shapes.LAYERS["nsdm"], grown_box(tap, 0.125), TAP_WIDTH + 0.25)
    frame(cell, shapes.LAYERS["li"], grown_box(tap, -0.08), TAP_WIDTH - 0.16)

    # Contacts all round, on the tap's centre line
    tx0, ty0, tx1, ty1 = grown_box(tap, -TAP_WIDTH / 2)
    for x0, y0, x1, y1 in ((tx0 + 0.5, ty0, tx1 - 0.5, ty0), (tx0 + 0.5, ty1, tx1 - 0.5, ty1),
                           (tx0, ty0 + 0.5, tx0, ty1 - 0.5), (tx1, ty0 + 0.5, tx1, ty1 - 0.5)):
        contact_line(cell, x0, y0, x1, y1)
    return outer, tap


def frame(cell, layer, box, width):
    x0, y0, x1, y1 = box
    add_rectangle(cell, layer, x0, y0, x1, y0 + width)
    add_rectangle(cell, layer, x0, y1 - width, x1, y1)
    add_rectangle(cell, layer, x0, y0 + width, x0 + width, y1 - width)
    add_rectangle(cell, layer, x1 - width, y0 + width, x1, y1 - width)


def grown_box(box, margin):
    x0, y0, x1, y1 = box
    return (x0 - margin, y0 - margin, x1 + margin, y1 + margin)


def contact_line(cell, x0, y0, x1, y1):
    """A row of licons along a horizontal or vertical centre line."""
    size, pitch = 0.17, 0.34
    length = max(x1 - x0, y1 - y0)
    count = int((length - size) // pitch) + 1
    start = (length - (count - 1) * pitch) / 2
    for index in range(count):
        offset = start + index * pitch
        cx, cy = (x0 + offset, y0) if y1 == y0 else (x0, y0 + offset)
        add_rectangle(cell, shapes.LAYERS["licon"], cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)


# ------------------------------------------------------------------------------
# Ring ties
# ------------------------------------------------------------------------------

def contacts(length):
    return int((length - 0.17) / CONTACT_PITCH + 1e-6) + 1


def south_tie(cell, x0, x1, y):
    """Contacts along a ring's south side on y, and vias below it up to met3."""
    shapes.cut_array(cell, "li", "met1", (x0 + x1) / 2, y, columns=contacts(x1 - x0))
    rectangle(cell, "met1", x0, y - TIE_REACH, x1, y + 0.115)
    for lower, upper in (("met1", "met2"), ("met2", "met3")):
        cut_fill(cell, lower, upper, x0, y - TIE_REACH, x1, y - TIE_VIAS)


def upright_tie(cell, x, y0, y1, outward):
    """Contacts along an upright ring side on x, and vias outside it (outward -1 west, 1 east)."""
    shapes.cut_array(cell, "li", "met1", x, (y0 + y1) / 2, rows=contacts(y1 - y0 - 0.12))
    rectangle(cell, "met1", x - 0.115 * outward, y0, x + TIE_REACH * outward, y1)
    via_x0, via_x1 = sorted((x + TIE_VIAS * outward, x + TIE_REACH * outward))
    for lower, upper in (("met1", "met2"), ("met2", "met3")):
        cut_fill(cell, lower, upper, via_x0, y0, via_x1, y1)


def tie_ohms(count, via_box):
    """One side's tie: its contacts, then its vias up to met3."""
    x0, y0, x1, y1 = via_box
    return (array_ohms("li", "met1", count)
            + array_ohms("met1", "met2", fill_cuts("met1", "met2", x0, y0, x1, y1))
            + array_ohms("met2", "met3", fill_cuts("met2", "met3", x0, y0, x1, y1)))


def check_ring(device_cell, ring):
    """The generated ring must be where the ties and ground_paths take it."""
    west, east = ring_sides(device_cell)
    south = min(boxes(device_cell, "li"), key=lambda box: box[1])
    found = (west, snap((south[1] + south[3]) / 2), east)
    if any(abs(a - b) > 0.001 for a, b in zip(found, ring)):
        raise devices.LayoutError(f"{device_cell.name} has its ring sides at {found}, not {ring}")


# ------------------------------------------------------------------------------
# Buffer cell
# ------------------------------------------------------------------------------

def buffer(folder=ROOT / "build" / "layout" / "buffer_devices"):
    """The buffer cell and its pin table {name: (layer, (x, y))}."""
    generated = devices.generate([FOLLOWER, SINK, GATE_RES, MIM], folder)
    follower, sink = generated[FOLLOWER.name], generated[SINK.name]
    resistor = generated[GATE_RES.name]
    cell = gdstk.Cell("buffer")

    unit = mim_unit(generated[MIM.name], "buffer_mim_unit", MIM_PLATE)
    mim_grid(cell, unit, GRID, MIM_PITCH, BRIDGE)
    plate_x0, plate_y0, plate_x1, plate_y1 = top_plate(unit)
    grid_east = 6 * MIM_PITCH + MIM_PLATE

    # Follower row in its deep n-well
    fx, fy = FOLLOWER_ORIGIN
    follower_source, follower_drain = finger_row(cell, follower, FOLLOWER_ORIGIN, SOURCE_BAND, DRAIN_BAND)
    join = (-0.3, 0.2)
    bar_end = max(pad[2] for pad in gate_pads(follower))
    bottom_pads = gate_bar(cell, follower, FOLLOWER_ORIGIN, "bottom", join[0], bar_end)
    top_pads = gate_bar(cell, follower, FOLLOWER_ORIGIN, "top", join[0], bar_end)
    gate_low = min(pad[1] for pad in bottom_pads)
    gate_high = max(pad[3] for pad in top_pads)
    rectangle(cell, "met1", fx + join[0], fy + gate_low, fx + join[1], fy + gate_high)

    (implant_x0, implant_y0), (implant_x1, implant_y1) = follower.bounding_box()
    hole = (fx + implant_x0 - WELL_MARGIN, fy + implant_y0 - WELL_MARGIN,
            fx + implant_x1 + WELL_MARGIN, fy + implant_y1 + WELL_MARGIN)
    _, ring_tap = well_ring(cell, hole)

    # The ring's north side goes up to vdd
    tap_y = ring_tap[3] - TAP_WIDTH / 2
    tie = (follower_drain[0], tap_y - 0.25, follower_drain[2], tap_y + 0.25)
    cut_fill(cell, "li", "met1", *tie)
    stack_fill(cell, "met1", "met3", tie[0], tie[1] - 0.05, tie[2], tie[3] + 0.05)

    # Sink row below it
    sx, sy = SINK_ORIGIN
    sink_source, sink_drain = finger_row(cell, sink, SINK_ORIGIN, SOURCE_BAND, DRAIN_BAND)
    gate_bar(cell, sink, SINK_ORIGIN, "bottom", VSINK_PAD[0], max(pad[2] for pad in gate_pads(sink)))

    # Sink ring ties on the south and west sides, beside finger_row's on the east
    check_ring(sink, SINK_RING)
    south_tie(cell, sx + SINK_SOUTH_TIE[0], sx + SINK_SOUTH_TIE[1], sy + SINK_RING[1])
    upright_tie(cell, sx + SINK_RING[0], sy + SINK_WEST_TIE[0], sy + SINK_WEST_TIE[1], -1)

    # Follower gate lead on met2, west over the ring and north to the route
    lead_x0, lead_x1 = fx + join[0] - 1.5, fx + join[1]
    cut_fill(cell, "met1", "met2", fx + join[0], fy + gate_high - 1.2, fx + join[1], fy + gate_high)
    rectangle(cell, "met2", lead_x0, fy + gate_high - 1.2, lead_x1, fy + gate_high)
    rectangle(cell, "met2", lead_x0, fy + gate_high - 1.2, lead_x0 + ROUTE_WIDTH, ROUTE_Y + ROUTE_WIDTH / 2)

    # follow_gate route along the north edge, from the Cc plates to the lead
    route = (5.0, ROUTE_Y - ROUTE_WIDTH / 2, lead_x0 + ROUTE_WIDTH, ROUTE_Y + ROUTE_WIDTH / 2)
    rectangle(cell, "met2", *route)
    cc_tab = (5.0, 2 * MIM_PITCH + MIM_PLATE - 0.5, 10.0, route[3])
    rectangle(cell, "met3", *cc_tab)
    cut_fill(cell, "met2", "met3", cc_tab[0], route[1], cc_tab[2], route[3])

    # Rfg, its north end up to the foot of the follower's gate join
    rx, ry = RESISTOR_ORIGIN
    place(cell, resistor, RESISTOR_ORIGIN)
    south, north = sorted(boxes(resistor, "met1"), key=lambda box: box[1])
    north = (rx + north[0], ry + north[1], rx + north[2], ry + north[3])
    south = (rx + south[0], ry + south[1], rx + south[2], ry + south[3])
    foot = (fx + join[0], fy + gate_low, fx + join[1], fy + gate_low + 1.2)
    cut_fill(cell, "met1", "met2", *north)
    cut_fill(cell, "met1", "met2", *foot)
    rectangle(cell, "met2", north[0], north[1], north[2], north[3])
    rectangle(cell, "met2", foot[0], north[1], foot[2], foot[3])

    # Rfg's ring, its south side down to the vss link and its east side into the sheet
    check_ring(resistor, RESISTOR_RING)
    south_tie(cell, rx + RESISTOR_SOUTH_TIE[0], rx + RESISTOR_SOUTH_TIE[1], ry + RESISTOR_RING[1])
    upright_tie(cell, rx + RESISTOR_RING[2], ry + RESISTOR_TIE[0], ry + RESISTOR_TIE[1], 1)

    # vfollow from the south end into Cvfollow and east to the pin
    stack_fill(cell, "met1", "met4", *south)
    vfollow_y = snap((south[1] + south[3]) / 2)
    half = LINE_WIDTH / 2
    rectangle(cell, "met4", 6 * MIM_PITCH + plate_x1 - 1.0, vfollow_y - half, EAST_EDGE, vfollow_y + half)

    # vsink from the west end of the sink's gate bar, down into Cvsink and east to the pin
    pad = (sx + VSINK_PAD[0], sy + VSINK_PAD[1], sx + VSINK_PAD[2], sy + VSINK_PAD[3])
    stack_fill(cell, "met1", "met4", *pad)
    rectangle(cell, "met4", pad[0], VSINK_Y - half, pad[2], pad[3])
    rectangle(cell, "met4", 6 * MIM_PITCH + plate_x1 - 1.0, VSINK_Y - half, EAST_EDGE, VSINK_Y + half)

    # follow_source on met3, from the follower's sources down to the sink's
    # drains and west into the Cout plates
    rectangle(cell, "met3", grid_east - 0.4, sink_drain[1], follower_source[2], follower_source[3])

    # vdd on met3, over the follower's drains up to the north edge
    rectangle(cell, "met3", follower_drain[0], follower_drain[1], follower_drain[2], TOP_EDGE)

    # vss on met3, from the sink's sources down to the south edge and west
    # into the bypass plates
    rectangle(cell, "met3", VSS_WEST, 0.0, EAST_EDGE, pad[1] - 0.5)
    rectangle(cell, "met3", VSS_NOTCH, pad[1] - 0.5, EAST_EDGE, sink_source[3])
    rectangle(cell, "met3", grid_east - 0.4, 0.0, VSS_WEST, VSS_LINK)

    # Drain tab along the west edge of the Cc plates, and rf_out north from Cout (1, 2)
    drain_tab = (-PIN_REACH, MIM_PITCH + plate_y0 + 1.0, plate_x0 + 1.0, TOP_EDGE)
    rectangle(cell, "met4", *drain_tab)
    rf_out_x0, rf_out_x1 = MIM_PITCH + plate_x0 + RF_OUT_TAB[0], MIM_PITCH + plate_x0 + RF_OUT_TAB[1]
    rectangle(cell, "met4", rf_out_x0, 2 * MIM_PITCH + plate_y1 - 0.5, rf_out_x1, TOP_EDGE)

    pins = {
        "drain":   ("met4", (-PIN_REACH / 2, snap((drain_tab[1] + drain_tab[3]) / 2))),
        "rf_out":  ("met4", (snap((rf_out_x0 + rf_out_x1) / 2), TOP_EDGE - 0.5)),
        "vfollow": ("met4", (EAST_EDGE - 0.5, vfollow_y)),
        "vsink":   ("met4", (EAST_EDGE - 0.5, VSINK_Y)),
        "vdd":     ("met3", (snap((follower_drain[0] + follower_drain[2]) / 2), TOP_EDGE - 0.5)),
        "vss":     ("met3", (snap((VSS_NOTCH + EAST_EDGE) / 2), 0.5)),
    }
    for name, (layer, (x, y)) in pins.items():
        shapes.label(cell, layer, name, x, y)
    return cell, pins


# ------------------------------------------------------------------------------
# Ground paths
# ------------------------------------------------------------------------------
# Resistance from each vss ring and bypass plate to the vss pin, worked out
# from the constants that draw them, as the LNA's estimate is. A ring's sides
# are taken in parallel, each through its own ties. The sheet is crossed
# upright at its full width and then sideways at the height of its full-width
# part, from the far end of a ring.

def ground_paths():
    """[(name, ohms)] from each vss ring and bypass plate to the vss pin."""
    pin_x = (VSS_NOTCH + EAST_EDGE) / 2
    sx, sy = SINK_ORIGIN
    rx, ry = RESISTOR_ORIGIN
    sheet_height = sy + VSINK_PAD[1] - 0.5
    grid_east = 6 * MIM_PITCH + MIM_PLATE

    def sheet(x, y):
        return (strap_ohms(y, met3=EAST_EDGE - VSS_WEST)
                + strap_ohms(abs(x - pin_x), met3=sheet_height))

    def south_side(span, y):
        return tie_ohms(contacts(span[1] - span[0]), (span[0], y - TIE_REACH, span[1], y - TIE_VIAS))

    def upright_side(x, span, outward):
        via_x0, via_x1 = sorted((x + TIE_VIAS * outward, x + TIE_REACH * outward))
        return tie_ohms(contacts(span[1] - span[0] - 0.12), (via_x0, span[0], via_x1, span[1]))

    # Ms: south, west and east sides, then the sheet
    west, south, east = SINK_RING
    band = (east - 0.15, SOURCE_BAND[0], east + 0.15, SOURCE_BAND[1])
    east_side = (array_ohms("li", "met1", fill_cuts("li", "met1", *band))
                 + array_ohms("met1", "met2", fill_cuts("met1", "met2", *band))
                 + array_ohms("met2", "met3", fill_cuts("met2", "met3", 0.5, SOURCE_BAND[0] + 0.1,
                                                        east + 0.1, SOURCE_BAND[1] - 0.1)))
    sink = parallel_ohms(south_side(SINK_SOUTH_TIE, south), upright_side(west, SINK_WEST_TIE, -1), east_side)
    paths = [("Ms ring", sink + sheet(sx + west, sy + south))]

    # Rfg: south side into the link and east side into the sheet, from its far end
    west, south, east = RESISTOR_RING
    ring = parallel_ohms(south_side(RESISTOR_SOUTH_TIE, south), upright_side(east, RESISTOR_TIE, 1))
    paths.append(("Rfg ring", ring + sheet(VSS_WEST, ry + RESISTOR_TIE[1])))

    # Bypass plates: Cvfollow's half plate and the link, and Cvsink above it
    square = strap_ohms(MIM_PLATE, met3=MIM_PLATE)
    link = strap_ohms(VSS_WEST - grid_east, met3=VSS_LINK) + sheet(VSS_WEST, VSS_LINK / 2)
    bridge = strap_ohms(MIM_PITCH - MIM_PLATE + 1.0, met3=BRIDGE)
    paths.append(("Cvfollow plate", square / 2 + link))
    paths.append(("Cvsink plate", square / 2 + bridge + square + link))
    return paths


if __name__ == "__main__":
    cell, pins = buffer()
    shapes.write_gds(cell, ROOT / "build" / "layout" / "buffer.gds")
    shapes.describe(cell, pins)
    for name, ohms in ground_paths():
        print(f"  vss path from {name}: {ohms:.3f} ohm")
