# ---------------------------------------------------------------------------
# buf.py: the mso3_buf cell, MOS rows, strings and Cc
# ---------------------------------------------------------------------------
import math

import gdstk

from draftsizer import DesignError
from draftsizer.layout import mim, mos, stack
from draftsizer.layout.layers import RULES
from draftsizer.layout.shapes import rect

PORTS  = ("v", "z", "vcm", "w", "ibias", "vdd", "vss")
SPINES = ("vss", "ibias", "s1a", "s1b", "s2a", "s2b", "v", "z", "vcm", "xb", "xa", "vdd", "w", "cm")
CC_SIDE_UM = (2.0, 30.0)   # the kit's cap_mim_m3_1 side

PAD         = 0.60     # met2 and met3 landing of a via stack
CC_RISE     = 1.0      # port labels to the via stacks under Cc
CC_CLEAR    = 1.75     # via stack to the capm edge, past the 1.34 um rule to other met3
PLATE_GROW  = 0.30     # bottom plate met3 beyond capm

FINGERS = {
    "pair":   ("pair_fingers",),
    "tail":   ("tail_fingers", "ref_fingers", "sink_fingers"),
    "mirror": ("mirror_fingers", "output_fingers"),
}


def check_size(record):
    """Refuse a buffer size that the generators cannot draw."""
    size, drawn = record["size"], record["drawn"]
    for role, keys in FINGERS.items():
        for key in keys:
            mos.check_device(drawn["devices"][role], drawn["lengths_um"][role], drawn["finger_um"],
                             size[key])
    for key in ("degeneration_units", "nulling_units"):
        count = size[key]
        if isinstance(count, bool) or not isinstance(count, int) or count <= 0:
            raise DesignError(f"mso3_buf: {key} must be a positive whole number, not {count!r}")
    side = size["cc_side_um"]
    low, high = CC_SIDE_UM
    if not isinstance(side, (int, float)) or not math.isfinite(side) or not low <= side <= high:
        raise DesignError(f"mso3_buf: Cc side {side!r} um lies outside the kit's "
                          f"cap_mim_m3_1 range of {low:g} to {high:g} um")


def rows_of(record):
    """Each drawn MOS row, bottom up: its group, device, length, units and rail."""
    check_size(record)
    size, devices, lengths = record["size"], record["drawn"]["devices"], record["drawn"]["lengths_um"]
    tail_units = size["tail_fingers"] // 2
    pair_units = size["pair_fingers"] // 2
    groups = [
        ("tail", "tail", {"m5a": tail_units, "m6a": tail_units, "m5b": tail_units,
                          "m6b": tail_units, "m9": size["ref_fingers"] // 2},
         {"m5a": ("vss", "s1a", "ibias"), "m5b": ("vss", "s1b", "ibias"),
          "m6a": ("vss", "s2a", "ibias"), "m6b": ("vss", "s2b", "ibias"),
          "m9": ("vss", "ibias", "ibias")}, "vss"),
        ("sink", "tail", {"m8": size["sink_fingers"] // 2}, {"m8": ("vss", "w", "ibias")}, "vss"),
        ("pair", "pair", {"m1a": pair_units, "m2a": pair_units, "m1b": pair_units, "m2b": pair_units},
         {"m1a": ("s1a", "xa", "v"), "m1b": ("s1b", "xb", "z"),
          "m2a": ("s2a", "xb", "w"), "m2b": ("s2b", "xa", "vcm")}, "vss"),
        ("mirror", "mirror", {"m3": size["mirror_fingers"] // 2, "m4": size["mirror_fingers"] // 2,
                              "m7": size["output_fingers"] // 2},
         {"m3": ("vdd", "xb", "xb"), "m4": ("vdd", "xa", "xb"), "m7": ("vdd", "w", "xa")}, "vdd"),
    ]
    rows = []
    for group, role, counts, nets, rail in groups:
        for units in stack.folded(counts, nets, rail, lengths[role]):
            rows.append((group, devices[role], lengths[role], units, rail))
    return rows


def strings_of(record):
    """The two degeneration strings and the nulling resistor, and the order of their segments.

    The two strings set the gain between them, so their segments are
    interleaved about one centroid; the nulling resistor follows a dummy.
    """
    size = record["size"]
    count = 2 * size["degeneration_units"]
    strings = [("s1a", "s1b", count), ("s2a", "s2b", count), ("xa", "cm", size["nulling_units"])]
    order = mos.common_centroid({0: count, 1: count}) + [None] + [2] * size["nulling_units"]
    return strings, order


def _stack_up(cell, x, y, top_metal):
    """via1 and via2 at (x, y) from a met1 spine up to met3, with met2 and met3 landings."""
    half = PAD / 2
    mos.via1(cell, x, y)
    rect(cell, "met2", x - half, y - half, x + half, y + half)
    via = RULES["via2"] / 2
    rect(cell, "via2", x - via, y - via, x + via, y + via)
    if top_metal:
        rect(cell, "met3", x - half, y - half, x + half, y + half)


def miller_cap(cell, side, x_w, x_cm, y_stack, name):
    """Cc above the spines: bottom plate on w, capm and its met4 on cm."""
    bottom = y_stack + CC_CLEAR
    left = x_w - 1.0
    cell.add(gdstk.Reference(mim.unit(side, f"{name}_cc"), (left, bottom)))

    # bottom plate with a tab down to the w stack
    rect(cell, "met3", left - PLATE_GROW, bottom - PLATE_GROW, left + side + PLATE_GROW,
         bottom + side + PLATE_GROW)
    rect(cell, "met3", x_w - PAD / 2, y_stack - PAD / 2, x_w + PAD / 2, bottom)
    _stack_up(cell, x_w, y_stack, False)

    # top plate: met3 island, via3 and a met4 strip up onto the plate
    _stack_up(cell, x_cm, y_stack, True)
    via = RULES["via3"] / 2
    rect(cell, "via3", x_cm - via, y_stack - via, x_cm + via, y_stack + via)
    rect(cell, "met4", x_cm - PAD / 2, y_stack - PAD / 2, x_cm + PAD / 2, bottom + 1.0)


def build(design, sized, name="mso3_buf"):
    return draw(design, sized, name)[0]


def draw(design, sized, name="mso3_buf"):
    """The cell and its blocks: the string row, then the MOS rows in the order of rows_of."""
    record = sized["buffer"]
    rows = rows_of(record)
    width = record["drawn"]["finger_um"]
    cell = gdstk.Cell(name)

    # strings at the bottom, the MOS rows above them
    strings, order = strings_of(record)
    blocks = [stack.string_row(cell, design.strings.width_um, design.strings.length_um,
                               strings, 0.0, f"{name}_rd", order)]
    widest = max(mos.row_width(units, length) for _, _, length, units, _ in rows)
    for _, device, length, units, rail in rows:
        blocks.append(stack.mos_row(cell, units, device, length, width, rail,
                                    stack.next_level(blocks[-1]),
                                    (widest - mos.row_width(units, length)) / 2))

    # Cc over the last two spines, whose tops carry the via stacks
    high = max(block.top for block in blocks) + mos.TRACK
    y_stack = high + CC_RISE
    spine_x, _ = stack.spines(cell, blocks, SPINES, PORTS,
                              reach={"w": y_stack + mos.VIA1 / 2 + mos.VIA1_END,
                                     "cm": y_stack + mos.VIA1 / 2 + mos.VIA1_END})
    miller_cap(cell, record["size"]["cc_side_um"], spine_x["w"], spine_x["cm"], y_stack, name)
    return cell, blocks
