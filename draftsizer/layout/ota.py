# ---------------------------------------------------------------------------
# ota.py: the mso3_ota cell, three MOS rows and the degeneration string
# ---------------------------------------------------------------------------
import gdstk

from draftsizer.layout import mos, stack

PORTS  = ("inp", "inn", "out", "ibias", "vdd", "vss")
SPINES = ("vss", "ibias", "s1", "s2", "inp", "inn", "d1", "out", "vdd")


def rows_of(record):
    """Unit order and nets of each row, common-centroid, dummies at both ends."""
    size, devices, lengths = record["size"], record["drawn"]["devices"], record["drawn"]["lengths_um"]
    def row(counts, nets, rail):
        return stack.dummy_row([name and mos.Unit(name, *nets[name])
                                for name in mos.common_centroid(counts)], rail)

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


def build(design, sized, name="mso3_ota"):
    record = sized["ota"]
    width = record["drawn"]["finger_um"]
    cell = gdstk.Cell(name)

    # degeneration string at the bottom, the MOS rows above it
    blocks = [stack.string_row(cell, design.res.width_um, design.res.length_um,
                               [("s1", "s2", 2 * record["size"]["degeneration_units"])],
                               0.0, f"{name}_rd")]
    for device, length, units, rail in rows_of(record):
        blocks.append(stack.mos_row(cell, units, device, length, width, rail,
                                    stack.next_level(blocks[-1])))
    stack.spines(cell, blocks, SPINES, PORTS)
    return cell
