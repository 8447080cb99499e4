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
from rows import mim_unit, top_plate
from shapes import rectangle, snap, stack_fill, strap_ohms, wire

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The LNA takes the west side, with in and src on the core's west edge and
# every other pin on its east edge. East of it, across a routing channel,
# the trim array sits on the vss strap along the south edge and the buffer
# sits on the trim array, so the two stack to the LNA's height. Cvcm and
# the buffer's vss drop share the strip east of the trim array, where the
# buffer is wider. The LNA's vss drops to the strap in a column down the
# channel, and the vdd strap runs along the north edge, over the buffer.

WEST_MARGIN   = 1.0
SOUTH_MARGIN  = 1.0      # below the LNA
SOUTH_STRAP   = 12.0     # vss, met3 to met5, the trim array on top
NORTH_STRAP   = 8.0      # vdd, met3 to met5
STRAP_GAP     = 1.0      # from the buffer's top edge to the vdd strap
BLOCK_GAP     = 2.0      # trim array to buffer, clear of both capm layers (capm.11)
CHANNEL       = 27.5     # from the LNA's east edge to the trim array

# Channel tracks, from the LNA's east edge
BIAS_FIRST    = 1.0      # bias lines on met2, the highest pin westmost
BIAS_PITCH    = 1.6
BIAS_WIDTH    = 0.8
VSS_COLUMN    = (0.6, 16.6)
VDD_COLUMN    = (8.6, 16.6)
GATE_VIA      = -1.0     # feedback_gate steps down to met2 on the LNA's own tab
GATE_TRACK    = 18.5
SHUNT_VIA     = 18.0     # shunt steps up to met4 west of the drain track
DRAIN_TRACK   = 21.5
SHUNT_TRACK   = 24.5

# Widths
RF_WIDTH      = 2.0      # feedback and shunt lines across the channel
PIN_WIDTH     = 0.4      # the trim array's met2 feedback pins
ENTRY         = 0.8      # last stretch of a feedback line at the pin's width
DRAIN_WIDTH   = 4.0

# East strip: Cvcm and the buffer's vss drop
STRIP_WEST    = 4.5      # vss sheet, from the trim array's east edge
VCM_RISER     = 2.5      # vcm met2 riser, 1.2 um clear of plates (capm.2b)
VCM_Y         = 5.0      # vcm met2 line inside the vss strap
CVCM_X        = 6.5      # from the trim array's east edge
CVCM_RISE     = 4.0      # above the vss strap

CVCM = devices.Device("mirga_core_cvcm", "sky130_fd_pr__cap_mim_m3_1", "w 30 l 30")

CORE_NETS = {"in", "src", "rf_out", "low_gain", "trim0", "trim1", "trim2", "trim3",
             "vgate", "vcas", "vcm", "vfollow", "vsink", "vbleed", "vdd", "vss",
             "drain", "feedback_drain", "feedback_gate", "shunt"}

BIAS_NETS = ("vgate", "vcas", "low_gain", "vbleed")

# Straps whose width a ground path estimate may replace
STRAP_NAMES = ("strap", "column", "strip")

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


def feedback_route(cell, start, points, pin_x):
    """An LNA feedback pin across the channel on met3 and onto a trim array pin on met2."""
    via_square(cell, start, "met3", *points[0])
    wire(cell, "met3", points, RF_WIDTH)
    entry(cell, points[-1], pin_x)


def entry(cell, start, pin_x):
    """From a met3 line down to met2 and east onto a trim array pin."""
    via_x, via_y = start
    via_square(cell, "met3", "met2", via_x, via_y, 1.0)
    wire(cell, "met2", [(via_x, via_y), (pin_x - ENTRY, via_y)], 1.0)
    wire(cell, "met2", [(pin_x - ENTRY, via_y), (pin_x + 0.3, via_y)], PIN_WIDTH)


# ------------------------------------------------------------------------------
# Block places
# ------------------------------------------------------------------------------

class Plan:
    """Block origins and the core's outline, from the blocks' sizes and pins."""

    def __init__(self, lna, lna_pins, trim, trim_pins, buffer, buffer_pins):
        (west, south), (east, north) = lna.bounding_box()
        self.lna = (snap(WEST_MARGIN - west), snap(SOUTH_MARGIN - south))
        self.lna_east = snap(self.lna[0] + east)
        self.lna_top = snap(self.lna[1] + north)

        (west, south), (east, north) = trim.bounding_box()
        self.trim = (snap(self.lna_east + CHANNEL - west), snap(SOUTH_STRAP - south))
        self.trim_east = snap(self.trim[0] + east)
        self.trim_top = snap(self.trim[1] + north)

        (west, south), (east, north) = buffer.bounding_box()
        self.buffer = (snap(self.trim[0] - west), snap(self.trim_top + BLOCK_GAP - south))
        self.buffer_top = snap(self.buffer[1] + north)
        self.width = snap(self.buffer[0] + east)

        self.north_strap = snap(max(self.lna_top, self.buffer_top) + STRAP_GAP)
        self.height = snap(self.north_strap + NORTH_STRAP)

        self.lna_pins = moved(lna_pins, *self.lna)
        self.trim_pins = moved(trim_pins, *self.trim)
        self.buffer_pins = moved(buffer_pins, *self.buffer)
        self.cvcm = (snap(self.trim_east + CVCM_X), snap(SOUTH_STRAP + CVCM_RISE))

    def track(self, offset):
        return snap(self.lna_east + offset)

    def strip_x0(self):
        return snap(self.trim_east + STRIP_WEST)

    def feet(self, widths=None):
        """{block: (ohms, x)}: from each block's vss pin down to the vss strap's
        centre line, and where it lands on that line."""
        widths = shapes.strap_widths(widths, STRAP_NAMES)
        column = widths.get("column", VSS_COLUMN[1] - VSS_COLUMN[0])
        strip = widths.get("strip", self.width - self.strip_x0())
        rail_y = self.lna_pins["vss"][1][1]
        buffer_x, buffer_y = self.buffer_pins["vss"][1]
        return {
            "lna": (strap_ohms(rail_y - SOUTH_STRAP / 2, met3=column, met4=column, met5=column),
                    self.track(sum(VSS_COLUMN) / 2)),
            "trim_array": (0.0, self.trim_pins["vss"][1][0]),
            "buffer": (strap_ohms(buffer_y - SOUTH_STRAP / 2, met3=strip, met5=strip),
                       (self.strip_x0() + self.width) / 2),
        }

    def vss_paths(self, label_x=None, widths=None):
        """{block: ohms} from each block's vss pin to the core's vss pin, through
        the core's metal. Each joint between stacked metals is a full via array
        along the strap, so the metals count as parallel sheets."""
        label_x = self.vss_label_x() if label_x is None else label_x
        strap = dict(widths or {}).get("strap", SOUTH_STRAP)
        return {block: ohms + strap_ohms(abs(label_x - x), met3=strap, met4=strap, met5=strap)
                for block, (ohms, x) in self.feet(widths).items()}

    def vss_label_x(self):
        """The vss pin's place along the strap where the worst path from a ring is least."""
        worst = {block: max((ohms for _, ohms in paths), default=0.0) for block, paths in block_paths().items()}
        places = [x for _, x in self.feet().values()]
        steps = int((max(places) - min(places)) / 0.5) + 1
        candidates = [snap(min(places) + 0.5 * step) for step in range(steps)]
        return min(candidates, key=lambda x: max(worst[block] + ohms
                                                 for block, ohms in self.vss_paths(x).items()))

    def ground_paths(self, widths=None):
        """[(name, ohms)] from each ring and bottom plate of the blocks to the
        core's vss pin."""
        core = self.vss_paths(widths=widths)
        return [(f"{block} {name}", ohms + core[block])
                for block, block_list in block_paths().items() for name, ohms in block_list]


def block_paths():
    """Each block's own estimate from its rings and plates to its vss pin."""
    return {"lna": lna_block.ground_paths(), "trim_array": trim_block.ground_paths(),
            "buffer": buffer_block.ground_paths()}


# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------

def blocks(folder):
    folder = Path(folder)
    lna, lna_pins = lna_block.lna(folder / "lna")
    trim, trim_pins = trim_block.trim_array(folder / "trim_array")
    buffer, buffer_pins = buffer_block.buffer(folder / "buffer")
    cvcm = mim_unit(devices.generate([CVCM], folder / "core")[CVCM.name], "mirga_core_cvcm_unit")
    return lna, lna_pins, trim, trim_pins, buffer, buffer_pins, cvcm


def core(folder=ROOT / "build" / "layout" / "core_devices"):
    """The mirga_core cell, its blocks referenced from it, and its plan."""
    lna, lna_pins, trim, trim_pins, buffer, buffer_pins, cvcm = blocks(folder)
    for block in (lna, trim, buffer):
        keep_core_labels(block)
    plan = Plan(lna, lna_pins, trim, trim_pins, buffer, buffer_pins)
    lna_pins, trim_pins, buffer_pins = plan.lna_pins, plan.trim_pins, plan.buffer_pins
    lna_x, lna_y = plan.lna
    buffer_x, buffer_y = plan.buffer
    width, height = plan.width, plan.height
    track = plan.track

    cell = gdstk.Cell("mirga_core")
    cell.add(gdstk.Reference(lna, plan.lna))
    cell.add(gdstk.Reference(trim, plan.trim))
    cell.add(gdstk.Reference(buffer, plan.buffer))
    labels = {}

    def lna_metal(name):
        layer, (x, y) = lna_pins[name]
        x0, y0, x1, y1 = metal_at(lna, layer, (x - lna_x, y - lna_y))
        return layer, (x, y), (lna_x + x0, lna_y + y0, lna_x + x1, lna_y + y1)

    # --------------------------------------------------------------------------
    # vss: south strap, LNA column and east strip
    # --------------------------------------------------------------------------

    column_x0, column_x1 = track(VSS_COLUMN[0]), track(VSS_COLUMN[1])
    stack_fill(cell, "met3", "met5", column_x0, 0, width, SOUTH_STRAP)
    for layer in ("met3", "met4", "met5"):
        rectangle(cell, layer, column_x0, SOUTH_STRAP - 0.5, column_x1, SOUTH_STRAP + 1.0)

    # The LNA's rail runs into the column, which drops to the strap on met3 to met5
    _, _, rail = lna_metal("vss")
    rectangle(cell, "met3", plan.lna_east - 0.5, rail[1], column_x1, rail[3])
    stack_fill(cell, "met3", "met5", column_x0, SOUTH_STRAP + 1.0, column_x1, rail[3])

    # East strip: met3 and met5 from the strap up to the buffer's vss sheet,
    # around Cvcm's bottom plate, and met4 as well above Cvcm
    strip_x0 = plan.strip_x0()
    cvcm_top = plan.cvcm[1] + cvcm.bounding_box()[1][1]
    rectangle(cell, "met3", strip_x0, SOUTH_STRAP - 0.5, width, buffer_y + 1.0)
    rectangle(cell, "met5", strip_x0, SOUTH_STRAP - 0.5, width, buffer_y - 0.5)
    stack_fill(cell, "met3", "met5", strip_x0, cvcm_top + 1.0, width, buffer_y - 0.5)
    cell.add(gdstk.Reference(cvcm, plan.cvcm))

    labels["vss"] = ("met3", (plan.vss_label_x(), 0.5))

    # --------------------------------------------------------------------------
    # vdd: north strap and LNA column
    # --------------------------------------------------------------------------
    # met4 of the strap leaves a gap for rf_out, which crosses it to the
    # north edge

    north = plan.north_strap
    layer, (rf_out_x, rf_out_y) = buffer_pins["rf_out"]
    tab = metal_at(buffer, layer, (rf_out_x - buffer_x, rf_out_y - buffer_y))
    gap = (buffer_x + tab[0] - 1.0, buffer_x + tab[2] + 1.0)
    stack_fill(cell, "met3", "met5", track(VSS_COLUMN[0]), north, gap[0], height)
    stack_fill(cell, "met3", "met5", gap[1], north, width, height)
    rectangle(cell, "met3", track(VSS_COLUMN[0]), north, width, height)
    rectangle(cell, "met5", track(VSS_COLUMN[0]), north, width, height)
    rectangle(cell, layer, buffer_x + tab[0], buffer_y + tab[3] - 0.5, buffer_x + tab[2], height)
    labels["rf_out"] = (layer, (rf_out_x, height - 0.5))
    labels["vdd"] = ("met3", (snap((track(VDD_COLUMN[0]) + width) / 2), height - 0.5))

    # Buffer vdd up into the strap
    layer, (x, y) = buffer_pins["vdd"]
    band = metal_at(buffer, layer, (x - buffer_x, y - buffer_y))
    rectangle(cell, "met3", buffer_x + band[0], plan.buffer_top - 0.5, buffer_x + band[2], north + 0.5)

    # LNA vdd east into the channel and up on met5
    _, _, band = lna_metal("vdd")
    rectangle(cell, "met3", plan.lna_east - 0.5, band[1], track(VDD_COLUMN[1]), band[3])
    stack_fill(cell, "met3", "met5", track(VDD_COLUMN[0]), band[1], track(VDD_COLUMN[1]), band[3])
    rectangle(cell, "met5", track(VDD_COLUMN[0]), band[1], track(VDD_COLUMN[1]), north + 1.0)

    # --------------------------------------------------------------------------
    # RF nets
    # --------------------------------------------------------------------------
    # feedback_gate passes under the vss column on met2 and turns down the
    # westmost track, feedback_drain the next, so neither crosses the other.
    # shunt leaves its pin above the array's drain pin, so it crosses
    # feedback_drain once, on met4.

    layer, (x, y), _ = lna_metal("feedback_gate")
    end_x, end_y = trim_pins["gate_end"][1]
    via_x, track_x = track(GATE_VIA), track(GATE_TRACK)
    via_square(cell, layer, "met2", via_x, y, 1.0)
    wire(cell, "met2", [(via_x, y), (track_x, y)], RF_WIDTH)
    via_square(cell, "met2", "met3", track_x, y, 1.0)
    wire(cell, "met3", [(track_x, y), (track_x, end_y)], RF_WIDTH)
    entry(cell, (track_x, end_y), end_x)

    layer, (x, y), _ = lna_metal("feedback_drain")
    end_x, end_y = trim_pins["drain_end"][1]
    feedback_route(cell, layer, [(x, y), (track(DRAIN_TRACK), y), (track(DRAIN_TRACK), end_y)], end_x)

    layer, (x, y), _ = lna_metal("shunt")
    end_layer, (end_x, end_y) = trim_pins["shunt"]
    rectangle(cell, layer, x - 0.5, y - 0.5, track(SHUNT_VIA) + 1.0, y + 0.5)
    via_square(cell, layer, end_layer, track(SHUNT_VIA), y, 1.0)
    wire(cell, end_layer, [(track(SHUNT_VIA), y), (track(SHUNT_TRACK), y), (track(SHUNT_TRACK), end_y),
                           (end_x, end_y)], RF_WIDTH)

    # drain runs straight east onto the buffer's drain tab
    layer, (x, y), _ = lna_metal("drain")
    end_layer, (end_x, _) = buffer_pins["drain"]
    tab = metal_at(buffer, end_layer, (end_x - buffer_x, buffer_pins["drain"][1][1] - buffer_y))
    if not buffer_y + tab[1] + DRAIN_WIDTH / 2 <= y <= buffer_y + tab[3] - DRAIN_WIDTH / 2:
        raise devices.LayoutError(f"the LNA's drain pin at y {y} misses the buffer's drain tab")
    via_square(cell, layer, end_layer, x, y)
    wire(cell, end_layer, [(x - 0.5, y), (end_x, y)], DRAIN_WIDTH)

    # --------------------------------------------------------------------------
    # LNA pins
    # --------------------------------------------------------------------------

    for name in ("in", "src"):
        layer, (x, y), box = lna_metal(name)
        rectangle(cell, layer, 0, box[1], x + 0.5, box[3])
        labels[name] = (layer, (0.5, y))

    # Bias lines run up the channel to the north edge, the lowest pin
    # turning furthest east, so that none crosses another
    bias = sorted(BIAS_NETS, key=lambda name: -lna_pins[name][1][1])
    for index, name in enumerate(bias):
        layer, (x, y) = lna_pins[name]
        track_x = track(BIAS_FIRST + index * BIAS_PITCH)
        wire(cell, layer, [(x - 0.5, y), (track_x, y), (track_x, height - BIAS_WIDTH / 2)], BIAS_WIDTH)
        labels[name] = (layer, (track_x, height - 0.5))

    # --------------------------------------------------------------------------
    # Trim array pins and Cvcm
    # --------------------------------------------------------------------------
    # The bit lines and vcm run down through the strap on met1. vcm also turns
    # east inside the strap on met2, and rises to Cvcm's top plate between
    # the trim array and the vss sheet.

    for name in ("trim0", "trim1", "trim2", "trim3", "vcm"):
        layer, (x, y) = trim_pins[name]
        x0, _, x1, _ = metal_at(trim, layer, (x - plan.trim[0], y - plan.trim[1]))
        rectangle(cell, layer, plan.trim[0] + x0, 0, plan.trim[0] + x1, y + 0.5)
        labels[name] = (layer, (x, 0.25))

    vcm_x = trim_pins["vcm"][1][0]
    riser_x = plan.trim_east + VCM_RISER
    plate = top_plate(cvcm)
    plate_y = plan.cvcm[1] + (plate[1] + plate[3]) / 2
    shapes.via(cell, "met1", "met2", vcm_x, VCM_Y)
    wire(cell, "met2", [(vcm_x, VCM_Y), (riser_x, VCM_Y), (riser_x, plate_y)], 0.5)
    via_square(cell, "met2", "met4", riser_x, plate_y, 0.8)
    wire(cell, "met4", [(riser_x, plate_y), (plan.cvcm[0] + plate[0] + 1.0, plate_y)], 2.0)

    # --------------------------------------------------------------------------
    # Buffer bias pins on the east edge
    # --------------------------------------------------------------------------

    for name in ("vfollow", "vsink"):
        labels[name] = buffer_pins[name]

    # --------------------------------------------------------------------------
    # Labels
    # --------------------------------------------------------------------------

    for name, (layer, (x, y)) in labels.items():
        shapes.label(cell, layer, name, snap(x), snap(y))
    return cell, plan


# ------------------------------------------------------------------------------
# GDS
# ------------------------------------------------------------------------------

if __name__ == "__main__":
    cell, plan = core()
    shapes.write_gds(cell, ROOT / "build" / "layout" / "mirga_core.gds")
    pins = {label.text: (next(name for name, key in shapes.LABEL_TYPES.items() if key == (label.layer, label.texttype)),
                         tuple(label.origin)) for label in cell.labels}
    shapes.describe(cell, pins)
    print(f"  vss pin at x {plan.vss_label_x():.2f} um on the south edge")
    for name, ohms in plan.ground_paths():
        print(f"  vss path from {name:24s} {ohms:6.3f} ohm")
