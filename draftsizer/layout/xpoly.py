# ---------------------------------------------------------------------------
# xpoly.py: res_xhigh_po segment and the mso3_res array
# ---------------------------------------------------------------------------
import math

import gdstk

from draftsizer.arrays import check_res_plan, counts_of, res_plan
from draftsizer.layout.layers import RULES
from draftsizer.layout.shapes import RING, cuts, label, rect, ring

SPACE        = 1.0     # poly to poly between segments
STUB         = 0.32    # met1 riser from a head to its track
TRACK        = 0.32    # met2 track width
TRACK_SPACE  = 0.3
TRACK_START  = 0.8     # first track beyond the poly end
RING_SPACE   = 1.2     # last track to the tap ring
PORT_REACH   = 2.0     # port tracks beyond the ring


def segment(width, length, name):
    """One res_xhigh_po segment cell centred on the origin, heads up and down."""
    cell = gdstk.Cell(name)
    head = RULES["xpoly.head"]
    half = length / 2
    rect(cell, "polyres", -width / 2, -half, width / 2, half)
    rect(cell, "poly", -width / 2, -half - head, width / 2, half + head)

    slot, slot_len = RULES["xpoly.slot"], RULES["xpoly.slot.len"]
    pitch = slot + RULES["xpoly.slot.space"]
    slots = max(1, int(math.floor((width - 2 * RULES["xpoly.slot.edge"] - slot) / pitch + 1e-9)) + 1)
    for sign in (1, -1):
        inner, outer = sign * half, sign * (half + head)
        low, high = min(inner, outer), max(inner, outer)
        for i in range(slots):
            cx = (i - (slots - 1) / 2) * pitch
            y0 = half if sign > 0 else -half - slot_len
            rect(cell, "licon", cx - slot / 2, y0, cx + slot / 2, y0 + slot_len)
        rect(cell, "li", -width / 2, low - (0.08 if sign > 0 else 0),
             width / 2, high + (0 if sign > 0 else 0.08))
        rect(cell, "met1", -width / 2 + 0.05, low + 0.025, width / 2 - 0.05, high - 0.03)
        cuts(cell, "mcon", -width / 2 + 0.12, low + 0.09, width / 2 - 0.12, high - 0.09,
             RULES["mcon"], RULES["mcon.space"])
    return cell


def assign_tracks(spans):
    """Left-edge track assignment: spans is {net: (x0, x1)}, returns {net: track}."""
    ends = []
    tracks = {}
    for net, (x0, x1) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        for index, end in enumerate(ends):
            if end + TRACK + TRACK_SPACE <= x0:
                ends[index] = x1
                tracks[net] = index
                break
        else:
            tracks[net] = len(ends)
            ends.append(x1)
    return tracks, len(ends)


def build(design, sized, name="mso3_res"):
    phases = design.phases
    width, length = design.res.width_um, design.res.length_um
    counts = counts_of(sized)
    plan = res_plan(phases, counts, design.res.dummies)
    check_res_plan(plan, phases, counts)
    cell = gdstk.Cell(name)

    pitch = width + SPACE
    xs = [i * pitch for i in range(len(plan))]
    head = RULES["xpoly.head"]
    poly_end = length / 2 + head
    unit_cell = segment(width, length, f"{name}_unit")
    for x in xs:
        cell.add(gdstk.Reference(unit_cell, (x, 0)))

    # implants over the whole row
    left, right = xs[0] - width / 2, xs[-1] + width / 2
    for layer, grow in (("urpm", RULES["urpm.poly"]), ("npc", RULES["npc.poly"]),
                        ("psdm", RULES["psdm.poly"])):
        rect(cell, layer, left - grow, -poly_end - grow, right + grow, poly_end + grow)

    # met2 tracks above and below the heads
    ports = sorted({n for s in plan for n in (s.top, s.bottom) if not n.startswith("r") and n != "vss"})
    track_pitch = TRACK + TRACK_SPACE
    sides = {}
    for sign, pick in ((1, lambda s: s.top), (-1, lambda s: s.bottom)):
        spans = {}
        for x, s in zip(xs, plan):
            net = pick(s)
            if net == "vss":
                continue
            x0, x1 = spans.get(net, (x, x))
            spans[net] = (min(x0, x), max(x1, x))
        for net in ports:
            if net in spans:
                spans[net] = (-math.inf, spans[net][1])
        tracks, count = assign_tracks(spans)
        sides[sign] = (spans, tracks, count)

    most = max(count for _, _, count in sides.values())
    ring_in = poly_end + TRACK_START + most * track_pitch + RING_SPACE
    ring_left = left - SPACE - 2.0
    ring_right = right + SPACE + 2.0
    port_x = ring_left - RING - PORT_REACH

    for sign, (spans, tracks, _) in sides.items():
        for net, (x0, x1) in spans.items():
            y = sign * (poly_end + TRACK_START + tracks[net] * track_pitch + TRACK / 2)
            start = port_x if x0 == -math.inf else x0 - TRACK / 2
            rect(cell, "met2", start, y - TRACK / 2, x1 + TRACK / 2, y + TRACK / 2)
            if x0 == -math.inf:
                label(cell, "met2", net, port_x + 0.2, y)
        for x, s in zip(xs, plan):
            net = s.top if sign > 0 else s.bottom
            base = sign * (poly_end - 0.2)
            if net == "vss":
                tip = sign * (ring_in + RING)
            else:
                tip = sign * (poly_end + TRACK_START + tracks[net] * track_pitch + TRACK)
                yv = tip - sign * TRACK / 2
                rect(cell, "via1", x - 0.075, yv - 0.075, x + 0.075, yv + 0.075)
            rect(cell, "met1", x - STUB / 2, min(base, tip), x + STUB / 2, max(base, tip))

    # tap ring on vss
    ring(cell, ring_left - RING, -ring_in - RING, ring_right + RING, ring_in + RING)
    label(cell, "met1", "vss", ring_right + RING / 2, 0)
    return cell, plan
