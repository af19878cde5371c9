# ---------------------------------------------------------------------------
# arrays.py: unit placement of the MiM and resistor arrays
# ---------------------------------------------------------------------------
from dataclasses import dataclass

from draftsizer import DesignError


# ---------------------------------------------------------------------------
# MiM array
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class CapPlan:
    rows: int
    columns: int
    grid: tuple          # grid[row][column]: stage number from 1, or 0 for a dummy
    units: int           # a stage

    def positions(self, stage):
        return [(r, c) for r, line in enumerate(self.grid)
                for c, s in enumerate(line) if s == stage]


def _near_square(total):
    best = None
    for rows in range(1, total + 1):
        if total % rows == 0:
            columns = total // rows
            if rows <= columns and (best is None or columns - rows < best[1] - best[0]):
                best = (rows, columns)
    return best


def cap_plan(phases, units):
    """Point-symmetric assignment of phases x units MiM units, with a dummy ring."""
    if units < 1:
        raise DesignError(f"MiM units a stage must be at least 1, not {units}")
    total = phases * units
    if total % 2:
        raise DesignError(f"{phases} x {units} MiM units cannot be placed point-symmetric")
    rows, columns = _near_square(total)
    active = [[0] * columns for _ in range(rows)]
    pairs = [0] * phases

    for index in range(total // 2):
        r, c = divmod(index, columns)
        stage = (r + c) % phases
        while pairs[stage] >= units // 2:
            stage = (stage + 1) % phases
        pairs[stage] += 1
        active[r][c] = stage + 1
        active[rows - 1 - r][columns - 1 - c] = stage + 1

    grid = [[0] * (columns + 2) for _ in range(rows + 2)]
    for r in range(rows):
        for c in range(columns):
            grid[r + 1][c + 1] = active[r][c]
    return CapPlan(rows=rows + 2, columns=columns + 2,
                   grid=tuple(tuple(line) for line in grid), units=units)


def centroid_error(plan, stage):
    """Distance of a stage's unit centroid from the array centre, in unit pitches."""
    cells = plan.positions(stage)
    if not cells:
        raise DesignError(f"stage {stage} has no MiM unit")
    row = sum(r for r, _ in cells) / len(cells)
    column = sum(c for _, c in cells) / len(cells)
    centre_row = (plan.rows - 1) / 2
    centre_column = (plan.columns - 1) / 2
    return ((row - centre_row) ** 2 + (column - centre_column) ** 2) ** 0.5


def check_cap_plan(plan, phases):
    ring = [plan.grid[0], plan.grid[-1],
            [line[0] for line in plan.grid], [line[-1] for line in plan.grid]]
    if any(s != 0 for side in ring for s in side):
        raise DesignError("the dummy ring of the MiM array is not complete")
    for stage in range(1, phases + 1):
        count = len(plan.positions(stage))
        if count != plan.units:
            raise DesignError(f"C{stage} has {count} units, not {plan.units}")
        error = centroid_error(plan, stage)
        if error > 0.5:
            raise DesignError(f"C{stage} centroid lies {error:.2f} unit pitches "
                              f"from the array centre, more than 0.5")


# ---------------------------------------------------------------------------
# Resistor array
# ---------------------------------------------------------------------------
RESISTORS = ("r2", "r1a", "r1b")


@dataclass(frozen=True)
class Segment:
    resistor: str        # r2, r1a, r1b, or "" for a dummy
    stage: int           # from 1, 0 for a dummy
    unit: int            # position in its string, from 1
    top: str             # net at the upper head
    bottom: str          # net at the lower head


def _spread(counts):
    """Order of resistor kinds over a row, each as evenly spread as it can be."""
    total = sum(counts.values())
    used = dict.fromkeys(counts, 0)
    order = []
    for slot in range(total):
        def lag(kind):
            return (slot + 1) * counts[kind] / total - used[kind]
        kind = max((k for k in counts if used[k] < counts[k]), key=lambda k: (lag(k), -RESISTORS.index(k)))
        used[kind] += 1
        order.append(kind)
    return order


def terminals(resistor, stage):
    return {"r2": (f"w{stage}", f"v{stage}"),
            "r1a": (f"v{stage}", f"m{stage}"),
            "r1b": (f"m{stage}", "vcm")}[resistor]


def res_plan(phases, counts, dummies):
    """Mirror-symmetric interdigitation of every stage's R2, R1a and R1b."""
    for kind in RESISTORS:
        if counts[kind] < 1:
            raise DesignError(f"{kind} units must be at least 1, not {counts[kind]}")
        if counts[kind] % 2:
            raise DesignError(f"{kind} units must be even, not {counts[kind]}")
    if dummies < 1:
        raise DesignError(f"dummies must be at least 1 at each end, not {dummies}")

    half = _spread({k: counts[k] // 2 for k in RESISTORS})
    slots = [(kind, stage) for kind in half for stage in range(1, phases + 1)]
    slots = slots + slots[::-1]

    # series strings run left to right, alternating between the lower and upper heads
    segments = [None] * len(slots)
    for kind in RESISTORS:
        for stage in range(1, phases + 1):
            places = [i for i, s in enumerate(slots) if s == (kind, stage)]
            first, last = terminals(kind, stage)
            joints = [f"{kind}_{stage}_{j}" for j in range(1, len(places))]
            nodes = [first] + joints + [last]
            for unit, place in enumerate(places, start=1):
                a, b = nodes[unit - 1], nodes[unit]
                top, bottom = (a, b) if unit % 2 else (b, a)
                segments[place] = Segment(kind, stage, unit, top, bottom)

    dummy = Segment("", 0, 0, "vss", "vss")
    return tuple([dummy] * dummies + segments + [dummy] * dummies)


def check_res_plan(plan, phases, counts):
    active = [s for s in plan if s.stage]
    for kind in RESISTORS:
        for stage in range(1, phases + 1):
            places = [i for i, s in enumerate(plan) if (s.resistor, s.stage) == (kind, stage)]
            if len(places) != counts[kind]:
                raise DesignError(f"{kind} of stage {stage} has {len(places)} units, "
                                  f"not {counts[kind]}")
            centre = (len(plan) - 1) / 2
            offset = sum(places) / len(places) - centre
            if abs(offset) > 0.5:
                raise DesignError(f"{kind} of stage {stage} centroid lies {offset:+.2f} "
                                  f"pitches from the array centre")
    if plan[0].stage or plan[-1].stage:
        raise DesignError("the resistor array has no dummy at one end")
    return len(active)


def counts_of(sized):
    """Unit counts of every resistor from the size step's record."""
    try:
        res = sized["res"]
        return {kind: res[f"{kind}_units"] for kind in RESISTORS}
    except (KeyError, TypeError):
        raise DesignError("the sized design has no 'res' entry with r2, r1a and r1b units "
                          "(run python -m draftsizer size)") from None
