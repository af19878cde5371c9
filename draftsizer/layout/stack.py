# ---------------------------------------------------------------------------
# stack.py: rows stacked bottom up, met2 tracks and met1 spines
# ---------------------------------------------------------------------------
from dataclasses import dataclass, field

import gdstk

from draftsizer import DesignError
from draftsizer.layout import mos
from draftsizer.layout.layers import RULES
from draftsizer.layout.shapes import cuts, label, rect, tap_ring
from draftsizer.layout.xpoly import segment

ROW_SPACE    = 1.0     # last track of one row to the first of the next
SPINE        = 0.40    # vertical met1 width
SPINE_PITCH  = 1.0
SPINE_START  = 1.2     # widest row to the first spine
RES_SPACE    = 1.0     # poly to poly in a resistor row
RES_RING     = 1.5     # resistor poly to its tap ring
DUMMY_STRAP  = 0.50    # met1 joining both heads of a dummy segment


@dataclass
class Block:
    """A drawn row with its tap ring and the met2 tracks on either side."""
    outline: mos.Row
    above: dict                    # net: track centre
    below: dict
    units: list = field(default_factory=list)    # (x centre, device) of a MOS row
    reach: dict = field(default_factory=dict)    # (side, net): leftmost riser on that track

    @property
    def tracks(self):
        return [self.above, self.below]

    def meet(self, side, net, x):
        key = (side, net)
        self.reach[key] = min(x, self.reach.get(key, x))

    def start(self, side, net):
        """Left end of a track, just past its leftmost riser."""
        return self.reach[side, net] - mos.VIA1 / 2 - mos.VIA1_END

    @property
    def top(self):
        return max([self.outline.top] + [y + mos.TRACK / 2 for y in self.above.values()])


def ordered(nets):
    seen = []
    for net in nets:
        if net not in seen:
            seen.append(net)
    return seen


def ring_riser(cell, outline, track_y):
    """Join the ring's top side to the rail track above, at both top corners; the left one's x."""
    for x in (outline.left + mos.RING / 2, outline.right - mos.RING / 2):
        low = outline.top - mos.RING
        cuts(cell, "mcon", x - 0.1, low + 0.05, x + 0.1, outline.top - 0.05,
             RULES["mcon"], RULES["mcon.space"])
        mos.riser(cell, x, low, track_y + mos.VIA1 / 2 + mos.VIA1_END)
        mos.via1(cell, x, track_y)
    return outline.left + mos.RING / 2


def next_level(block):
    return block.top + ROW_SPACE


# ---------------------------------------------------------------------------
# MOS row
# ---------------------------------------------------------------------------
def mos_row(cell, units, device, length, width, rail, level, x0=0.0):
    """A MOS row whose lowest gate track sits at level, with its risers drawn."""
    gates = ordered(unit.gate for unit in units)
    stripes = ordered([unit.source for unit in units] + [unit.drain for unit in units])
    ring_drop = -mos.BAR[0] + mos.RING_IN + mos.RING
    first_gate = level + mos.TRACK / 2 + (len(gates) - 1) * mos.TRACK_PITCH
    y0 = first_gate + mos.CHANNEL + ring_drop
    row = mos.draw_row(cell, x0 + mos.RING_IN + mos.RING, y0, units, device, length, width, rail)
    below = mos.track_heights(row.bottom, gates, -1)
    above = mos.track_heights(row.top, stripes, 1)

    block = Block(row, above, below, list(row.units))
    for x, net in row.columns:
        mos.riser(cell, x, y0 + mos.CONTACT_EDGE - 0.06, above[net] + mos.VIA1 / 2 + mos.VIA1_END)
        mos.via1(cell, x, above[net])
        block.meet(1, net, x)
    for x, net in row.gates:
        mos.riser(cell, x, y0 + mos.POLY_CUT[1] + 0.06, below[net] - mos.VIA1 / 2 - mos.VIA1_END)
        mos.via1(cell, x, below[net])
        block.meet(-1, net, x)
    block.meet(1, rail, ring_riser(cell, row, above[rail]))
    return block


ROW_AIM = 100.0        # widest row a matched group may take before it folds
MOST_ROWS = 6


def folded(counts, nets, rail, length):
    """A matched group as rows of dummy-ended units, each row common-centroid.

    Every device gets the same share of units in each row, so its centroid
    across the rows lies on the middle row, and each row is centred in x
    when drawn. The group takes the fewest rows whose widest lies within
    ROW_AIM, or else the rows that give the narrowest.
    """
    best = None
    for rows in range(1, MOST_ROWS + 1):
        try:
            split = mos.split_rows(counts, rows)
        except DesignError:
            break
        orders = [singles(share, counts, index % 2) if set(share.values()) == {1}
                  else mos.common_centroid(share) for index, share in enumerate(split)]
        drawn = [dummy_row([name and mos.Unit(name, *nets[name]) for name in order], rail)
                 for order in orders]
        widest = max(mos.row_width(units, length) for units in drawn)
        # a row of single units cannot centre them all, so a fold whose rows
        # leave a device off the group's centre is passed over
        key = (off_centre(drawn) > 1.0, widest)
        if best is None or key < best[0]:
            best = (key, drawn)
        if key == (False, widest) and widest <= ROW_AIM:
            break
    return best[1]


def singles(share, counts, flip):
    """A row of one unit a device: the device of fewest units in the group at the
    middle, the others outward in turn, mirrored on alternate rows."""
    names = sorted(share, key=lambda name: (counts[name], list(counts).index(name)))
    slots = len(names)
    middle = (slots - 1) // 2
    positions = [middle]
    for step in range(1, slots):
        positions += [middle - step, middle + step]
    order = [None] * slots
    for name, position in zip(names, (item for item in positions if 0 <= item < slots)):
        order[position] = name
    return order[::-1] if flip else order


def off_centre(drawn):
    """The largest distance of a device's centroid from the rows' centre line, in units."""
    sums, counts = {}, {}
    for units in drawn:
        middle = (len(units) - 1) / 2
        for index, unit in enumerate(units):
            if unit.device != "dummy":
                sums[unit.device] = sums.get(unit.device, 0.0) + index - middle
                counts[unit.device] = counts.get(unit.device, 0) + 1
    return max((abs(sums[name] / counts[name]) for name in sums), default=0.0)


def dummy_row(units, rail):
    """Units with a dummy at each end and a filler (None) drawn as a dummy."""
    dummy = mos.Unit("dummy", rail, rail, rail)
    return [dummy] + [unit or dummy for unit in units] + [dummy]


# ---------------------------------------------------------------------------
# resistor row
# ---------------------------------------------------------------------------
HOP_LEVELS = (0.45, 1.05, 1.65)   # met2 hops in a head, from the body's end


def string_row(cell, width, length, strings, level, name, order=None, dummies=1):
    """Series strings of res_xhigh_po segments in one row, a dummy segment at each end.

    strings holds (start, end, count) for each string. order lists, left to
    right, the index of the string that owns each segment, or None for a
    dummy; by default the strings lie side by side. Each string runs through
    its segments from left to right. Links alternate bottom and top, so a
    string of even count has both ends on top and one of odd count ends at the
    bottom, on a track below the row. Neighbours are linked in met1, others by
    a met2 hop across the heads between them.
    """
    if dummies < 1:
        raise DesignError(f"a resistor row needs a dummy segment at each end, not {dummies}")
    for start, end, count in strings:
        if isinstance(count, bool) or not isinstance(count, int) or count <= 0:
            raise DesignError(f"string {start} to {end}: segment count must be a positive "
                              f"whole number, not {count!r}")
    if order is None:
        order = [index for index, (_, _, count) in enumerate(strings) for _ in range(count)]
    for index, (start, end, count) in enumerate(strings):
        if order.count(index) != count:
            raise DesignError(f"string {start} to {end}: {order.count(index)} segments placed "
                              f"for {count}")
    unit = segment(width, length, f"{name}_segment")
    pitch = width + RES_SPACE
    head = RULES["xpoly.head"]
    half = length / 2 + head
    low_ends = ordered(end for _, end, count in strings if count % 2)
    ring_low = level + (mos.CHANNEL + len(low_ends) * mos.TRACK_PITCH if low_ends else 0.0)
    y0 = ring_low + mos.RING + RES_RING
    centre_y = y0 + half

    plan = [None] * dummies + list(order) + [None] * dummies
    xs = [width / 2 + index * pitch for index in range(len(plan))]
    for x in xs:
        cell.add(gdstk.Reference(unit, (x, centre_y)))

    top_y, bottom_y = centre_y + length / 2 + 0.2, centre_y - length / 2 - 0.2
    heads = []                      # (x, y, net, side)
    for x, owner in zip(xs, plan):
        if owner is None:
            rect(cell, "met1", x - DUMMY_STRAP / 2, centre_y - half + 0.1,
                 x + DUMMY_STRAP / 2, centre_y + half - 0.1)
            heads.append((x, top_y, "vss", 1))

    hops = {1: [], -1: []}          # (x0, x1) taken on each level, a side
    for index, (start, end, count) in enumerate(strings):
        places = [slot for slot, owner in enumerate(plan) if owner == index]
        heads.append((xs[places[0]], top_y, start, 1))
        if count % 2:
            heads.append((xs[places[-1]], bottom_y, end, -1))
        else:
            heads.append((xs[places[-1]], top_y, end, 1))
        for position in range(count - 1):
            here, there = places[position], places[position + 1]
            side = 1 if position % 2 else -1
            if there == here + 1:
                y_low = centre_y + (length / 2 if side > 0 else -half) + 0.03
                y_high = centre_y + (half if side > 0 else -length / 2) - 0.03
                rect(cell, "met1", xs[here], y_low, xs[there], y_high)
            else:
                _hop(cell, xs[here], xs[there], centre_y + side * length / 2, side, hops[side])

    left, right = xs[0] - width / 2, xs[-1] + width / 2
    for layer, grow in (("urpm", RULES["urpm.poly"]), ("npc", RULES["npc.poly"]),
                        ("psdm", RULES["psdm.poly"])):
        rect(cell, layer, left - grow, y0 - grow, right + grow, y0 + 2 * half + grow)
    outline = mos.Row(left=left - RES_RING - mos.RING, bottom=ring_low,
                      right=right + RES_RING + mos.RING, top=y0 + 2 * half + RES_RING + mos.RING)
    tap_ring(cell, outline.left, outline.bottom, outline.right, outline.top, "psdm")

    above = mos.track_heights(outline.top, ordered([net for _, _, net, side in heads if side > 0]
                                                  + ["vss"]), 1)
    below = mos.track_heights(outline.bottom, low_ends, -1)
    block = Block(outline, above, below)
    for x, y, net, side in heads:
        track = above[net] if side > 0 else below[net]
        mos.riser(cell, x, y, track + side * (mos.VIA1 / 2 + mos.VIA1_END))
        mos.via1(cell, x, track)
        block.meet(side, net, x)
    block.meet(1, "vss", ring_riser(cell, outline, above["vss"]))
    return block


# ---------------------------------------------------------------------------
# spines
# ---------------------------------------------------------------------------
def spines(cell, blocks, order, ports, reach=None):
    """met1 spines right of every block, one a net, each with a via1 on each of its tracks.

    Port spines run up to the top and carry the port's label; reach lifts a
    spine's top to a given height, for a device placed above the rows.
    """
    reach = reach or {}
    nets = {net for block in blocks for track in block.tracks for net in track}
    missing = sorted(nets - set(order))
    if missing:
        raise DesignError(f"no spine for {', '.join(missing)}")
    widest = max(block.outline.right for block in blocks)
    spine_x = {net: widest + SPINE_START + index * SPINE_PITCH for index, net in enumerate(order)}
    right_end = {net: x + SPINE / 2 + mos.VIA1_END for net, x in spine_x.items()}

    for block in blocks:
        for side, track in ((1, block.above), (-1, block.below)):
            for net, y in track.items():
                rect(cell, "met2", block.start(side, net), y - mos.TRACK / 2, right_end[net],
                     y + mos.TRACK / 2)

    high = max(block.top for block in blocks) + mos.TRACK
    for net, x in spine_x.items():
        heights = [track[net] for block in blocks for track in block.tracks if net in track]
        if not heights and net not in reach:
            raise DesignError(f"spine {net} meets no track")
        bottom = min(heights) - mos.VIA1 / 2 - mos.VIA1_END if heights else high
        top = max(heights) + mos.VIA1 / 2 + mos.VIA1_END if heights else high
        if net in ports:
            top = max(top, high)
        top = max(top, reach.get(net, top))
        rect(cell, "met1", x - SPINE / 2, bottom, x + SPINE / 2, top)
        for y in heights:
            mos.via1(cell, x, y)
        if net in ports:
            label(cell, "met1", net, x, high - 0.3)
    return spine_x, high


def _hop(cell, x0, x1, body_end, side, taken):
    """A met2 link between two heads on one side, on the first free level."""
    for level, offset in enumerate(HOP_LEVELS):
        clash = any(lev == level and x0 - 1.0 < b and a < x1 + 1.0 for lev, a, b in taken)
        if not clash:
            break
    else:
        raise DesignError(f"no free hop level between x = {x0:.2f} and {x1:.2f} um")
    taken.append((level, x0, x1))
    y = body_end + side * offset
    reach = mos.VIA1 / 2 + mos.VIA1_END
    rect(cell, "met2", x0 - reach, y - mos.TRACK / 2, x1 + reach, y + mos.TRACK / 2)
    for x in (x0, x1):
        mos.via1(cell, x, y)
