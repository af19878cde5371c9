# ---------------------------------------------------------------------------
# mos.py: MOS rows of two-finger units with taps and tracks
# ---------------------------------------------------------------------------
import math
from dataclasses import dataclass, field

from draftsizer import DesignError
from draftsizer.layout.layers import RULES
from draftsizer.layout.shapes import RING, cuts, rect, snap, tap_ring

DEVICES = {
    "nfet_01v8":     dict(kind="n", lvt=False, min_l=0.15),
    "nfet_01v8_lvt": dict(kind="n", lvt=True, min_l=0.15),
    "pfet_01v8_lvt": dict(kind="p", lvt=True, min_l=0.35),
}

SD           = 0.30    # source or drain stripe between gates
GAP          = 0.60    # diffusion to diffusion where sources differ
CONTACT_EDGE = 0.06    # diffusion around a contact column
BAR          = (-0.61, -0.28)    # poly bar under the diffusion, y span
POLY_CUT     = (-0.53, -0.36)    # its contact
POLY_OVER    = 0.13    # poly past the diffusion on top
STRAP        = 0.26    # met1 riser width
VIA1         = 0.15
VIA1_END     = 0.085   # met1 or met2 past a via1 along the wire
TRACK        = 0.30    # met2 track width
TRACK_PITCH  = 0.60
RING_IN      = 0.60    # diffusion or poly to the ring's inner edge
CHANNEL      = 0.50    # ring outer edge to its first track
IMPLANT      = 0.125   # nsdm or psdm past its diffusion
LVTN         = 0.18    # lvtn past the gates
NWELL        = 0.18    # nwell past p diffusion and n taps


@dataclass(frozen=True)
class Unit:
    """Two fingers that share their drain: source, gate, drain, gate, source."""
    device: str                    # instance name in the schematic, or "dummy"
    source: str
    drain: str
    gate: str


@dataclass
class Row:
    """A drawn row: where each net must be met, and its outline."""
    columns: list = field(default_factory=list)    # (x, net) of every source or drain stripe
    gates: list = field(default_factory=list)      # (x, net) of every gate contact
    units: list = field(default_factory=list)      # (x centre, device) in order
    left: float = 0.0
    right: float = 0.0
    bottom: float = 0.0            # outer edges of the tap ring
    top: float = 0.0


def check_device(device, length, width, fingers=2):
    if device not in DEVICES:
        raise DesignError(f"no MOS generator for {device} (devices: {', '.join(DEVICES)})")
    for name, value in (("width", width), ("length", length)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DesignError(f"{device}: {name} must be a finite number, not {value!r}")
        if value <= 0:
            raise DesignError(f"{device}: {name} must be positive, not {value}")
    if length < DEVICES[device]["min_l"] - 1e-9:
        raise DesignError(f"{device}: length {length} um is below the kit's minimum of "
                          f"{DEVICES[device]['min_l']} um")
    if width < 0.42 - 1e-9:
        raise DesignError(f"{device}: finger width {width} um is below 0.42 um")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers <= 0:
        raise DesignError(f"{device}: finger count must be a positive whole number, not {fingers!r}")
    if fingers % 2:
        raise DesignError(f"{device}: {fingers} fingers cannot be drawn as two-finger units")


SEARCH_NODES = 200_000         # placements tried for one tolerance of the centroid search
TOLERANCES   = (0.0, 0.25, 0.5, 1.0, 2.0)    # centroid off the centre, in units


def interleave(counts):
    """Order of units for matched devices: ABBA for two even counts, else round robin."""
    _check_counts(counts)
    names = list(counts)
    if len(names) == 2 and counts[names[0]] == counts[names[1]] and counts[names[0]] % 2 == 0:
        a, b = names
        return [a, b, b, a] * (counts[a] // 2)
    left = dict(counts)
    order = []
    while any(left.values()):
        for name in names:
            if left[name]:
                order.append(name)
                left[name] -= 1
    return order


def _check_counts(counts):
    if not counts:
        raise DesignError("no devices to arrange")
    for name, count in counts.items():
        if isinstance(count, bool) or not isinstance(count, int) or count <= 0:
            raise DesignError(f"unit counts must be positive whole numbers: {counts}")


def split_rows(counts, rows):
    """Each device's units spread over rows, the remainder placed symmetric about the middle row."""
    _check_counts(counts)
    if isinstance(rows, bool) or not isinstance(rows, int) or rows < 1:
        raise DesignError(f"rows must be a positive whole number, not {rows!r}")
    split = [dict() for _ in range(rows)]
    for name, count in counts.items():
        base, extra = divmod(count, rows)
        order = []
        if extra % 2 and rows % 2:
            order.append(rows // 2)
        for offset in range(rows // 2):
            order += [offset, rows - 1 - offset]
        if extra % 2 and not rows % 2:
            order.append(rows // 2)
        chosen = set(order[:extra])
        for index in range(rows):
            units = base + (index in chosen)
            if units:
                split[index][name] = units
    if any(not row for row in split):
        raise DesignError(f"{counts} cannot fill {rows} rows")
    return split


def row_width(units, length):
    """Outer width of a drawn row of units, tap ring included."""
    width = len(units) * (3 * SD + 2 * length)
    for before, after in zip(units, units[1:]):
        width += GAP if before.source != after.source else -SD
    return width + 2 * (RING_IN + RING)


def centroid_offsets(order):
    """Each device's centroid less the row's centre, in units; None marks a filler."""
    centre = (len(order) - 1) / 2
    places = {}
    for index, name in enumerate(order):
        if name is not None:
            places.setdefault(name, []).append(index - centre)
    return {name: sum(found) / len(found) for name, found in places.items()}


def common_centroid(counts):
    """Unit order that puts every device's centroid at the row's centre, or as near as the counts allow.

    Even counts are mirrored about the centre, the first half in round robin.
    Odd counts are placed by a bounded search. Where the total is even and a
    count is odd, no order can centre that device, so one filler unit (None)
    takes the middle and the row draws it as a dummy.
    """
    _check_counts(counts)
    names = list(counts)
    if all(count % 2 == 0 for count in counts.values()):
        if len(names) == 2 and counts[names[0]] == counts[names[1]]:
            return interleave(counts)
        half = interleave({name: count // 2 for name, count in counts.items()})
        return half + half[::-1]
    total = sum(counts.values())
    filler = total % 2 == 0
    slots = total + filler
    for tolerance in TOLERANCES:
        order = _search(counts, slots, filler, tolerance)
        if order:
            return order
    raise DesignError(f"no arrangement of {counts} within {TOLERANCES[-1]} units of the centre")


def _search(counts, slots, filler, tolerance):
    """Depth-first placement, left to right, pruned by the centroid each device can still reach."""
    names = list(counts)
    centre = (slots - 1) / 2
    middle = (slots - 1) // 2 if filler else None
    left = dict(counts)
    sums = dict.fromkeys(names, 0.0)
    order = [None] * slots
    nodes = 0

    def reachable(position):
        free = [index - centre for index in range(position, slots) if index != middle]
        for name in names:
            room = tolerance * counts[name] + 1e-9
            need = -sums[name]
            count = left[name]
            if count == 0:
                if abs(need) > room:
                    return False
            elif need + room < sum(free[:count]) or need - room > sum(free[-count:]):
                return False
        return True

    def visit(position, previous):
        nonlocal nodes
        nodes += 1
        if nodes > SEARCH_NODES:
            return False
        if position == slots:
            return True
        if position == middle:
            return visit(position + 1, None)
        if not reachable(position):
            return False
        ranked = sorted((name for name in names if left[name]),
                        key=lambda name: (name == previous, -left[name], names.index(name)))
        for name in ranked:
            order[position] = name
            left[name] -= 1
            sums[name] += position - centre
            if visit(position + 1, name):
                return True
            left[name] += 1
            sums[name] -= position - centre
        order[position] = None
        return False

    return list(order) if visit(0, None) else None


def draw_row(cell, x0, y0, units, device, length, width, rail):
    """A row of units along x from x0, diffusion from y0 to y0 + width, with its tap ring."""
    check_device(device, length, width)
    info = DEVICES[device]
    row = Row()
    unit_span = 3 * SD + 2 * length
    x = x0
    islands = []
    previous = None
    for unit in units:
        shared = previous is not None and previous.source == unit.source
        if previous is not None and not shared:
            x += GAP
        start = x - SD if shared else x
        if shared:
            islands[-1][1] = x - SD + unit_span
        else:
            islands.append([start, start + unit_span])
        left_source = start + SD / 2
        gate_one = start + SD
        drain = gate_one + length + SD / 2
        gate_two = drain + SD / 2
        right_source = gate_two + length + SD / 2
        if not shared:
            row.columns.append((left_source, unit.source))
        row.columns += [(drain, unit.drain), (right_source, unit.source)]
        row.gates.append((drain, unit.gate))
        row.units.append((drain, unit.device))

        # gates and the poly bar that joins them under the drain
        for gate_x in (gate_one, gate_two):
            rect(cell, "poly", gate_x, y0 + BAR[0], gate_x + length, y0 + width + POLY_OVER)
        rect(cell, "poly", gate_one, y0 + BAR[0], gate_two + length, y0 + BAR[1])
        x = start + unit_span
        previous = unit

    # diffusion, contacts and implants
    for left, right in islands:
        rect(cell, "diff", left, y0, right, y0 + width)
    for column_x, _ in row.columns:
        _contact_column_at(cell, column_x, y0, width)
    for gate_x, _ in row.gates:
        _gate_contact_at(cell, gate_x, y0)
    device_implant = "nsdm" if info["kind"] == "n" else "psdm"
    tap_implant = "psdm" if info["kind"] == "n" else "nsdm"
    first, last = islands[0][0], islands[-1][1]
    rect(cell, device_implant, first - IMPLANT, y0 - IMPLANT, last + IMPLANT, y0 + width + IMPLANT)
    if info["lvt"]:
        rect(cell, "lvtn", first - LVTN, y0 - LVTN, last + LVTN, y0 + width + LVTN)

    # tap ring
    inner = (first - RING_IN, y0 + BAR[0] - RING_IN, last + RING_IN, y0 + width + POLY_OVER + RING_IN)
    outer = (inner[0] - RING, inner[1] - RING, inner[2] + RING, inner[3] + RING)
    tap_ring(cell, *outer, tap_implant)
    if info["kind"] == "p":
        rect(cell, "nwell", outer[0] - NWELL, outer[1] - NWELL, outer[2] + NWELL, outer[3] + NWELL)
    row.left, row.bottom, row.right, row.top = outer
    row.rail = rail
    return row


def _contact_column_at(cell, x, y0, width):
    half = RULES["licon"] / 2
    cuts(cell, "licon", x - half, y0 + CONTACT_EDGE, x + half, y0 + width - CONTACT_EDGE,
         RULES["licon"], RULES["licon.space"])
    rect(cell, "li", x - half, y0 + CONTACT_EDGE - 0.08, x + half, y0 + width - CONTACT_EDGE + 0.08)
    cuts(cell, "mcon", x - half, y0 + CONTACT_EDGE, x + half, y0 + width - CONTACT_EDGE,
         RULES["mcon"], RULES["mcon.space"])


def _gate_contact_at(cell, x, y0):
    half = RULES["licon"] / 2
    low, high = y0 + POLY_CUT[0], y0 + POLY_CUT[1]
    rect(cell, "licon", x - half, low, x + half, high)
    rect(cell, "npc", x - half - 0.1, low - 0.1, x + half + 0.1, high + 0.1)
    rect(cell, "li", x - half, low - 0.08, x + half, high + 0.08)
    rect(cell, "mcon", x - half, low, x + half, high)


# ---------------------------------------------------------------------------
# tracks and risers
# ---------------------------------------------------------------------------
def via1(cell, x, y):
    rect(cell, "via1", x - VIA1 / 2, y - VIA1 / 2, x + VIA1 / 2, y + VIA1 / 2)


def riser(cell, x, y_from, y_to):
    """met1 riser of STRAP width between two heights, ends covered for a via1."""
    low, high = min(y_from, y_to), max(y_from, y_to)
    rect(cell, "met1", x - STRAP / 2, low, x + STRAP / 2, high)


def track_heights(base, nets, direction):
    """Centre of each net's met2 track, stepping away from the row."""
    return {net: snap(base + direction * (CHANNEL + TRACK / 2 + index * TRACK_PITCH))
            for index, net in enumerate(nets)}


def wire_row(cell, row, y0, width, above, below, right_end):
    """Risers from every stripe to its track above and every gate to its track below.

    above and below map nets to track centres; each track runs from the row's
    left edge to right_end, where the spines meet it.
    """
    for heights in (above, below):
        for net, y in heights.items():
            rect(cell, "met2", row.left, y - TRACK / 2, right_end, y + TRACK / 2)
    for x, net in row.columns:
        if net not in above:
            raise DesignError(f"no track above the row for {net}")
        y = above[net]
        riser(cell, x, y0 + CONTACT_EDGE - 0.06, y + VIA1 / 2 + VIA1_END)
        via1(cell, x, y)
    for x, net in row.gates:
        if net not in below:
            raise DesignError(f"no track below the row for {net}")
        y = below[net]
        riser(cell, x, y0 + POLY_CUT[1] + 0.06, y - VIA1 / 2 - VIA1_END)
        via1(cell, x, y)
