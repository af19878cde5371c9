# ---------------------------------------------------------------------------
# ota.py: the mso3_ota cell, three MOS rows and the degeneration string
# ---------------------------------------------------------------------------
import gdstk

from draftsizer.layout import mos
from draftsizer.layout.layers import RULES
from draftsizer.layout.shapes import cuts, label, rect, tap_ring
from draftsizer.layout.xpoly import segment

ROW_SPACE    = 1.0     # last track of one row to the first of the next
SPINE        = 0.40    # vertical met1 width
SPINE_PITCH  = 1.0
SPINE_START  = 1.2     # widest row to the first spine
RES_SPACE    = 1.0     # poly to poly in the degeneration string
RES_RING     = 1.5     # resistor poly to its tap ring
PORTS        = ("inp", "inn", "out", "ibias", "vdd", "vss")
SPINES       = ("vss", "ibias", "s1", "s2", "inp", "inn", "d1", "out", "vdd")


def rows_of(record):
    """Unit order and nets of each row, dummies at both ends."""
    size, devices, lengths = record["size"], record["drawn"]["devices"], record["drawn"]["lengths_um"]
    def row(counts, nets, rail):
        order = mos.interleave(counts)
        dummy = mos.Unit("dummy", rail, rail, rail)
        return [dummy] + [mos.Unit(name, *nets[name]) for name in order] + [dummy]

    tail = row({"m5": size["tail_fingers"] // 2, "m7": size["ref_fingers"] // 2,
                "m6": size["tail_fingers"] // 2},
               {"m5": ("vss", "s1", "ibias"), "m6": ("vss", "s2", "ibias"),
                "m7": ("vss", "ibias", "ibias")}, "vss")
    pair = row({"m1": size["pair_fingers"] // 2, "m2": size["pair_fingers"] // 2},
               {"m1": ("s1", "d1", "inp"), "m2": ("s2", "out", "inn")}, "vss")
    mirror = row({"m3": size["mirror_fingers"] // 2, "m4": size["mirror_fingers"] // 2},
                 {"m3": ("vdd", "d1", "d1"), "m4": ("vdd", "out", "d1")}, "vdd")
    return [(devices[role], lengths[role], units, rail)
            for role, units, rail in (("tail", tail, "vss"), ("pair", pair, "vss"),
                                      ("mirror", mirror, "vdd"))]


def _ordered(nets):
    seen = []
    for net in nets:
        if net not in seen:
            seen.append(net)
    return seen


def _ring_riser(cell, row, track_y):
    """Join the ring's top side to the rail track above, at both top corners."""
    for x in (row.left + mos.RING / 2, row.right - mos.RING / 2):
        low = row.top - mos.RING
        cuts(cell, "mcon", x - 0.1, low + 0.05, x + 0.1, row.top - 0.05,
             RULES["mcon"], RULES["mcon.space"])
        mos.riser(cell, x, low, track_y + mos.VIA1 / 2 + mos.VIA1_END)
        mos.via1(cell, x, track_y)


def degeneration(cell, design, count, y0):
    """Series string of count res_xhigh_po units from s1 to s2, both ends on top."""
    width, length = design.res.width_um, design.res.length_um
    unit = segment(width, length, "mso3_ota_rd")
    pitch = width + RES_SPACE
    head = RULES["xpoly.head"]
    half = length / 2 + head
    centre_y = y0 + half
    xs = [width / 2 + index * pitch for index in range(count)]
    for x in xs:
        cell.add(gdstk.Reference(unit, (x, centre_y)))

    # links alternate bottom and top so that both ends stay on top
    for index in range(count - 1):
        top = index % 2 == 1
        y_low = centre_y + (length / 2 if top else -half) + 0.03
        y_high = centre_y + (half if top else -length / 2) - 0.03
        rect(cell, "met1", xs[index], y_low, xs[index + 1], y_high)

    left, right = xs[0] - width / 2, xs[-1] + width / 2
    for layer, grow in (("urpm", RULES["urpm.poly"]), ("npc", RULES["npc.poly"]),
                        ("psdm", RULES["psdm.poly"])):
        rect(cell, layer, left - grow, y0 - grow, right + grow, y0 + 2 * half + grow)
    outer = (left - RES_RING - mos.RING, y0 - RES_RING - mos.RING,
             right + RES_RING + mos.RING, y0 + 2 * half + RES_RING + mos.RING)
    tap_ring(cell, *outer, "psdm")
    ends = {"s1": xs[0], "s2": xs[-1]}
    return ends, centre_y + length / 2 + 0.2, outer


def build(design, sized, name="mso3_ota"):
    size = sized["ota"]["size"]
    cell = gdstk.Cell(name)
    width = sized["ota"]["drawn"]["finger_um"]

    # degeneration string at the bottom, its tracks above it
    ends, head_y, ring = degeneration(cell, design, 2 * size["degeneration_units"], 0.0)
    above = mos.track_heights(ring[3], ["s1", "s2", "vss"], 1)
    tracks = [above]
    string = mos.Row(left=ring[0], bottom=ring[1], right=ring[2], top=ring[3])
    risers = [(x, head_y, net) for net, x in ends.items()]
    level = max(above.values()) + mos.TRACK / 2 + ROW_SPACE

    rows = []
    for device, length, units, rail in rows_of(sized["ota"]):
        gates = _ordered(unit.gate for unit in units)
        stripes = _ordered([unit.source for unit in units] + [unit.drain for unit in units])
        # the ring's outer bottom lies 0.61 + RING_IN + RING below the diffusion
        ring_drop = -mos.BAR[0] + mos.RING_IN + mos.RING
        first_gate = level + mos.TRACK / 2 + (len(gates) - 1) * mos.TRACK_PITCH
        y0 = first_gate + mos.CHANNEL + ring_drop
        row = mos.draw_row(cell, 0.0, y0, units, device, length, width, rail)
        below = mos.track_heights(row.bottom, gates, -1)
        top_tracks = mos.track_heights(row.top, stripes, 1)
        rows.append((row, y0, top_tracks, below))
        tracks += [below, top_tracks]
        level = max(top_tracks.values()) + mos.TRACK / 2 + ROW_SPACE

    # spines to the right of everything
    widest = max([string.right] + [row.right for row, *_ in rows])
    spine_x = {net: widest + SPINE_START + index * SPINE_PITCH for index, net in enumerate(SPINES)}
    right_end = {net: x + SPINE / 2 + mos.VIA1_END for net, x in spine_x.items()}

    for row, y0, top_tracks, below in rows:
        for heights in (top_tracks, below):
            for net, y in heights.items():
                rect(cell, "met2", row.left, y - mos.TRACK / 2, right_end[net], y + mos.TRACK / 2)
        for x, net in row.columns:
            mos.riser(cell, x, y0 + mos.CONTACT_EDGE - 0.06,
                      top_tracks[net] + mos.VIA1 / 2 + mos.VIA1_END)
            mos.via1(cell, x, top_tracks[net])
        for x, net in row.gates:
            mos.riser(cell, x, y0 + mos.POLY_CUT[1] + 0.06,
                      below[net] - mos.VIA1 / 2 - mos.VIA1_END)
            mos.via1(cell, x, below[net])
        _ring_riser(cell, row, top_tracks[row.rail])

    for net, y in above.items():
        rect(cell, "met2", string.left, y - mos.TRACK / 2, right_end[net], y + mos.TRACK / 2)
    for x, y, net in risers:
        mos.riser(cell, x, y, above[net] + mos.VIA1 / 2 + mos.VIA1_END)
        mos.via1(cell, x, above[net])
    _ring_riser(cell, string, above["vss"])

    # spines, each with a via1 on every track of its net
    high = max(max(heights.values()) for heights in tracks if heights) + mos.TRACK
    for net, x in spine_x.items():
        heights = [track[net] for track in tracks if net in track]
        if not heights:
            continue
        bottom = min(heights) - mos.VIA1 / 2 - mos.VIA1_END
        top = max(heights) + mos.VIA1 / 2 + mos.VIA1_END
        if net in PORTS:
            top = high
        rect(cell, "met1", x - SPINE / 2, bottom, x + SPINE / 2, top)
        for y in heights:
            mos.via1(cell, x, y)
        if net in PORTS:
            label(cell, "met1", net, x, top - 0.3)
    return cell
