# ---------------------------------------------------------------------------
# mim.py: cap_mim_m3_1 unit and the mso3_cap array
# ---------------------------------------------------------------------------
import gdstk

from draftsizer import DesignError
from draftsizer.arrays import cap_plan, check_cap_plan
from draftsizer.layout.layers import LAYERS, RULES
from draftsizer.layout.shapes import RING, cuts, label, rect, ring

GAP         = 1.2     # capm to capm
PLATE_INSET = 0.1     # met4 top plate inside capm
VIA3_INSET  = 0.3     # via3 field inside capm
VIA3_PITCH  = 1.0
VIA4_CLEAR  = 0.9     # half width of the via3-free column
MARGIN      = 2.0     # frame and bottom plate beyond the outer capm
TRUNK       = 2.0     # width of the met4 collectors
TRUNK_SPACE = 1.2
RING_SPACE  = 1.5     # bottom plate and collectors to the tap ring


def unit(size, name):
    """One MiM unit cell: capm, its met4 top plate and the via3 field between them."""
    cell = gdstk.Cell(name)
    rect(cell, "capm", 0, 0, size, size)
    rect(cell, "met4", PLATE_INSET, PLATE_INSET, size - PLATE_INSET, size - PLATE_INSET)

    # Magic splits a via3 field where a via4 stands over it, so the centre column
    # that carries the via4 landings is kept free of via3
    middle = size / 2
    for x0, x1 in ((VIA3_INSET, middle - VIA4_CLEAR), (middle + VIA4_CLEAR, size - VIA3_INSET)):
        cuts(cell, "via3", x0, VIA3_INSET, x1, size - VIA3_INSET,
             RULES["via3"], VIA3_PITCH - RULES["via3"])
    return cell


def track_offsets(phases, size):
    """Centres of the met5 tracks over a row of units, one a stage."""
    pitch = RULES["met5"] + RULES["met5.space"]
    span = (phases - 1) * pitch + RULES["met5"]
    if span > size - 2 * PLATE_INSET:
        raise DesignError(f"{phases} met5 tracks need {span:.1f} um, more than a "
                          f"{size} um MiM unit gives")
    return [size / 2 + (k - (phases - 1) / 2) * pitch for k in range(phases)]


def build(design, sized, name="mso3_cap"):
    phases, size = design.phases, design.cap.unit_um
    plan = cap_plan(phases, sized["cap"]["units"])
    check_cap_plan(plan, phases)
    tracks = track_offsets(phases, size)
    pitch = size + GAP
    cell = gdstk.Cell(name)

    # units
    unit_cell = unit(size, f"{name}_unit")
    for r in range(plan.rows):
        for c in range(plan.columns):
            cell.add(gdstk.Reference(unit_cell, (c * pitch, r * pitch)))

    # bottom plate and the dummy frame, both on vss
    width = plan.columns * pitch - GAP
    height = plan.rows * pitch - GAP
    rect(cell, "met3", -MARGIN - 0.2, -MARGIN - 0.2, width + MARGIN + 0.2, height + MARGIN + 0.2)
    outer = gdstk.rectangle((-MARGIN, -MARGIN), (width + MARGIN, height + MARGIN))
    inner = gdstk.rectangle((pitch - PLATE_INSET - GAP, pitch - PLATE_INSET - GAP),
                            (width - pitch + GAP + PLATE_INSET, height - pitch + GAP + PLATE_INSET))
    number, datatype = LAYERS["met4"]
    for polygon in gdstk.boolean(outer, inner, "not", layer=number, datatype=datatype):
        cell.add(polygon)
    via_space = RULES["via3.space"] * 2
    for x0, y0, x1, y1 in ((-MARGIN, -MARGIN, width + MARGIN, -0.7),
                           (-MARGIN, height + 0.7, width + MARGIN, height + MARGIN),
                           (-MARGIN, -0.7, -0.7, height + 0.7),
                           (width + 0.7, -0.7, width + MARGIN, height + 0.7)):
        cuts(cell, "via3", x0 + 0.3, y0 + 0.3, x1 - 0.3, y1 - 0.3, RULES["via3"], via_space)
    label(cell, "met3", "vss", -MARGIN - 0.1, height / 2)

    # met5 tracks over each row, one a stage, tied by via4 to their own units
    trunk_x = [width + MARGIN + 1.5 + k * (TRUNK + TRUNK_SPACE) for k in range(phases)]
    half = RULES["met5"] / 2
    rows_used = {k: [] for k in range(1, phases + 1)}
    for r in range(1, plan.rows - 1):
        for stage in range(1, phases + 1):
            columns = [c for c, s in enumerate(plan.grid[r]) if s == stage]
            if not columns:
                continue
            y = r * pitch + tracks[(stage - 1 + r) % phases]
            x_end = trunk_x[stage - 1] + TRUNK
            rect(cell, "met5", pitch - 0.5, y - half, x_end, y + half)
            for c in columns:
                x = c * pitch + size / 2
                rect(cell, "via4", x - 0.4, y - 0.4, x + 0.4, y + 0.4)
            xt = trunk_x[stage - 1] + TRUNK / 2
            rect(cell, "via4", xt - 0.4, y - 0.4, xt + 0.4, y + 0.4)
            rows_used[stage].append(y)

    # met4 collectors, one a stage, beyond the frame
    for stage, ys in rows_used.items():
        x0 = trunk_x[stage - 1]
        rect(cell, "met4", x0, min(ys) - half, x0 + TRUNK, max(ys) + half)
        label(cell, "met4", f"z{stage}", x0 + TRUNK / 2, min(ys))

    # substrate tap ring, tied to the bottom plate on the left side
    edge = MARGIN + 0.2 + RING_SPACE
    x0, y0 = -edge - RING, -edge - RING
    x1, y1 = trunk_x[-1] + TRUNK + RING_SPACE + RING, height + edge + RING
    ring(cell, x0, y0, x1, y1)
    middle = height / 2
    rect(cell, "met3", x0, middle - 2, -MARGIN, middle + 2)
    rect(cell, "met2", x0, middle - 2, x0 + RING + 1.0, middle + 2)
    cuts(cell, "via1", x0 + 0.085, middle - 1.9, x0 + RING - 0.085, middle + 1.9,
         RULES["via1"], RULES["via1.space"])
    cuts(cell, "via2", x0 + RING + 0.35, middle - 1.9, x0 + RING + 0.9, middle + 1.9,
         RULES["via2"], RULES["via2.space"])
    return cell, plan
