# ---------------------------------------------------------------------------
# wiring.py: stage-node capacitance from signoff's extracted netlists
# ---------------------------------------------------------------------------
import math
import os
import tempfile
from dataclasses import dataclass
from pathlib import Path

from draftsizer import DesignError
from draftsizer import design as design_file

# Nets read from each drawn cell. A stage node may span several nets of one
# cell (the OTA's output and its inverting input are both z), and a coupling
# between two nets of one node is no load.
OTA_NODES = {"z": ("out", "inn"), "w_in": ("inp",)}
OTA_INNER = ("d1", "s1", "s2")
BUF_NODES = {"v": ("v",), "z": ("z",), "w": ("w",)}
BUF_INNER = ("xa", "xb", "cm", "s1a", "s1b", "s2a", "s2b")
CELLS = ("mso3_cap", "mso3_res", "mso3_ota", "mso3_buf")
FEMTO = 1e-15


@dataclass(frozen=True)
class Netlist:
    path: Path
    ports: tuple
    capacitors: tuple              # (first net, second net, F, line number)

    def nets(self):
        found = set(self.ports)
        for first, second, _, _ in self.capacitors:
            found.update((first, second))
        return found


def read(path, cell):
    """The capacitors of one cell's extracted subcircuit, every line checked."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DesignError(f"{path}: no extracted netlist of {cell}") from None
    ports, capacitors, inside, ended = None, [], False, False
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        if head == ".subckt":
            if inside or ports is not None or len(fields) < 2 or fields[1] != cell:
                raise DesignError(f"{path}:{number}: expected one .subckt {cell}, found "
                                  f"'{line.strip()}'")
            ports, inside = tuple(fields[2:]), True
        elif head == ".ends":
            if not inside:
                raise DesignError(f"{path}:{number}: .ends outside the subcircuit")
            inside, ended = False, True
        elif not inside:
            raise DesignError(f"{path}:{number}: '{line.strip()}' outside the subcircuit")
        elif head.startswith("+"):
            raise DesignError(f"{path}:{number}: a continued line, which the reader does not take")
        elif head.startswith("c"):
            try:
                if len(fields) != 4:
                    raise ValueError
                value = float(fields[3])
            except ValueError:
                raise DesignError(f"{path}:{number}: not a capacitor in '{line.strip()}'") from None
            if not math.isfinite(value) or value < 0:
                raise DesignError(f"{path}:{number}: capacitance {fields[3]} is negative or "
                                  f"not finite")
            capacitors.append((fields[1], fields[2], value, number))
        elif head[0] not in "xrm":
            raise DesignError(f"{path}:{number}: an element the reader does not know in "
                              f"'{line.strip()}'")
    if ports is None or not ended:
        raise DesignError(f"{path}: no complete .subckt {cell}")
    return Netlist(path, ports, tuple(capacitors))


def added(netlist, nets, cell):
    """Capacitance from a node (a set of nets) to every other net, counted to ground."""
    missing = [net for net in nets if net not in netlist.nets()]
    if missing:
        raise DesignError(f"{netlist.path}: net {', '.join(missing)} of {cell} not found")
    nets = set(nets)
    return sum(value for first, second, value, _ in netlist.capacitors
               if (first in nets) != (second in nets))


def couplings(netlist, node, others, cell):
    """The sum of a node's couplings to the other phases' nodes."""
    missing = [net for net in (node, *others) if net not in netlist.nets()]
    if missing:
        raise DesignError(f"{netlist.path}: net {', '.join(missing)} of {cell} not found")
    return sum(value for first, second, value, _ in netlist.capacitors
               if {first, second} & {node} and {first, second} & set(others))


def coupled(netlist, node, others, cell):
    """The in-phase load of couplings to the other phases of a balanced ring.

    Against a phase 120 degrees away a coupling Cc draws Cc (1 - cos 120)
    = 1.5 Cc in phase, so equal couplings to both others load a node as 3 Cc.
    """
    return 1.5 * couplings(netlist, node, others, cell)


def stage_nodes(folder, phases):
    """Wiring of every stage node and inner node in F, each with where it came from."""
    folder = Path(folder)
    netlists = {cell: read(folder / f"{cell}.spice", cell) for cell in CELLS}
    cap, res, ota, buf = (netlists[cell] for cell in CELLS)
    ota_z = added(ota, OTA_NODES["z"], "mso3_ota")
    ota_w = added(ota, OTA_NODES["w_in"], "mso3_ota")
    buf_nodes = {node: added(buf, nets, "mso3_buf") for node, nets in BUF_NODES.items()}

    stages = []
    for stage in range(1, phases + 1):
        zs = [f"z{other}" for other in range(1, phases + 1) if other != stage]
        between = couplings(cap, f"z{stage}", zs, "mso3_cap")
        parts = {
            "z": [("mso3_cap", f"z{stage} to ground",
                   added(cap, (f"z{stage}",), "mso3_cap") - between),
                  ("mso3_cap", f"z{stage} to the other phases", 1.5 * between),
                  ("mso3_ota", "out and inn", ota_z), ("mso3_buf", "z", buf_nodes["z"])],
            "v": [("mso3_res", f"v{stage}", added(res, (f"v{stage}",), "mso3_res")),
                  ("mso3_buf", "v", buf_nodes["v"])],
            "w": [("mso3_res", f"w{stage}", added(res, (f"w{stage}",), "mso3_res")),
                  ("mso3_buf", "w", buf_nodes["w"]), ("mso3_ota", "inp", ota_w)],
            "m": [("mso3_res", f"m{stage}", added(res, (f"m{stage}",), "mso3_res"))],
        }
        stages.append(parts)
    inner = {"ota": {net: added(ota, (net,), "mso3_ota") for net in OTA_INNER},
             "buffer": {net: added(buf, (net,), "mso3_buf") for net in BUF_INNER}}
    return stages, inner


def text(stages, inner, choices, sources):
    """The wiring file: a table a stage and the cells' inner nodes, in pF."""
    rule = "# " + "-" * 75
    beside_c = [sum(value for cell, _, value in parts["z"] if cell != "mso3_ota")
                for parts in stages]
    ota_out = next(value for cell, _, value in stages[0]["z"] if cell == "mso3_ota")

    cap_part = [sum(value for cell, _, value in parts["z"] if cell == "mso3_cap")
                for parts in stages]

    def mean(node):
        return sum(sum(value for *_, value in parts[node]) for parts in stages) / len(stages)

    lines = [rule, "# mso3_wiring.toml: wiring capacitance at the stage nodes", rule,
             "# Written by python -m draftsizer wiring from signoff's extracted netlists",
             f"# of {', '.join(sources)}.",
             "# Renew it with the same command after a layout change, not by hand.", "",
             "# the size step's z wiring beside C, the mean of the stages, and the OTA's own",
             f"z_pf       = {sum(beside_c) / len(beside_c) / 1e-12:.5f}",
             f"ota_out_pf = {ota_out / 1e-12:.5f}",
             "# mso3_cap's share of z_pf, which grows with the MiM count",
             f"z_cap_pf   = {sum(cap_part) / len(cap_part) / 1e-12:.5f}",
             "# v and w, the means of the stages, each with every cell on the node",
             f"v_pf       = {mean('v') / 1e-12:.5f}",
             f"w_pf       = {mean('w') / 1e-12:.5f}",
             "", "# design choices of the extracted cells", "[choices]"]
    lines += [f"{key:24s} = {value}" for key, value in sorted(choices.items())]
    for index, parts in enumerate(stages, start=1):
        lines += ["", f"[stage{index}]"]
        for node, items in parts.items():
            total = sum(value for _, _, value in items)
            where = ", ".join(f"{cell} {net} {value / FEMTO:.1f} fF" for cell, net, value in items)
            lines.append(f"{node}_pf = {total / 1e-12:.5f}    # {where}")
    for cell, nets in inner.items():
        lines += ["", f"[{cell}_inner]"]
        lines += [f"{net}_pf = {value / 1e-12:.5f}" for net, value in nets.items()]
    return "\n".join(lines) + "\n"


def choices_of(design, sized):
    """The design choices that the extracted cells were drawn from."""
    ota, buf = sized["ota"]["size"], sized["buffer"]["size"]
    return {"vcm_fraction": sized["target"]["vcm_fraction"],
            "cap_units": sized["cap"]["units"], "cap_unit_um": design.cap.unit_um,
            "r2_units": sized["res"]["r2_units"], "r1a_units": sized["res"]["r1a_units"],
            "r1b_units": sized["res"]["r1b_units"],
            "ota_pair_l": ota["pair_l"], "ota_mirror_l": ota["mirror_l"],
            "ota_ref_fingers": ota["ref_fingers"],
            "buffer_pair_l": buf["pair_l"],
            "ota_pair_fingers": ota["pair_fingers"], "ota_mirror_fingers": ota["mirror_fingers"],
            "ota_tail_fingers": ota["tail_fingers"],
            "ota_degeneration_units": ota["degeneration_units"],
            "buffer_pair_fingers": buf["pair_fingers"], "buffer_tail_fingers": buf["tail_fingers"],
            "buffer_degeneration_units": buf["degeneration_units"],
            "buffer_output_fingers": buf["output_fingers"], "buffer_cc_side_um": buf["cc_side_um"]}


def write(design, sized, folder, out):
    """Read every cell, then write the file whole, or nothing on any refusal."""
    stages, inner = stage_nodes(folder, design.phases)
    content = text(stages, inner, choices_of(design, sized), CELLS)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=out.parent, suffix=".part")
    with os.fdopen(handle, "w") as stream:
        stream.write(content)
    os.chmod(temporary, 0o644)
    os.replace(temporary, out)
    return stages, inner


# ---------------------------------------------------------------------------
# Comparison of two wiring files
# ---------------------------------------------------------------------------
TABLE = object()


@dataclass(frozen=True)
class Comparison:
    differences: tuple
    count: int                     # values found in both files
    largest_ff: float              # largest capacitance difference
    largest_key: str


def load(path):
    """A parsed wiring file whose every capacitance is a number."""
    path = Path(path)
    data = design_file.read_toml(path, "wiring file")
    for key, value in flat(data).items():
        if not capacitance(key):
            continue
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value < 0:
            raise DesignError(f"{path}: {key} = {value!r} is not a capacitance in pF")
    return data


def flat(data, prefix=""):
    """Every value by its dotted key, each table marked as TABLE ahead of its keys."""
    values = {}
    for key, value in data.items():
        if isinstance(value, dict):
            values[prefix + key] = TABLE
            values.update(flat(value, f"{prefix}{key}."))
        else:
            values[prefix + key] = value
    return values


def capacitance(key):
    return key.endswith("_pf") and not key.startswith("choices.")


def comparison(committed, fresh, tolerance_pct=1.0, floor_ff=0.5, choices_only=False):
    """Differences of a freshly written wiring file from the committed one."""
    for name, value in (("tolerance", tolerance_pct), ("floor", floor_ff)):
        if not math.isfinite(value) or value < 0:
            raise DesignError(f"wiring comparison: {name} {value} must be a number of 0 or more")
    files = (Path(committed), Path(fresh))
    old, new = (flat(load(path)) for path in files)
    if choices_only:
        old, new = ({key: value for key, value in values.items()
                     if key == "choices" or key.startswith("choices.")} for values in (old, new))

    differences, missing_tables = [], []
    count, largest_ff, largest_key = 0, 0.0, ""
    for path, values in zip(files, (old, new)):
        if values.get("choices") is not TABLE:
            differences.append(f"[choices]: no such table in {path}")
            missing_tables.append("choices")
    for key in list(old) + [key for key in new if key not in old]:
        if any(key == table or key.startswith(table + ".") for table in missing_tables):
            continue
        before, after = old.get(key), new.get(key)

        # a key or a table on one side only
        if key not in old or key not in new:
            there, absent = (files[0], files[1]) if key in old else (files[1], files[0])
            if (before if key in old else after) is TABLE:
                differences.append(f"[{key}]: table in {there}, missing from {absent}")
                missing_tables.append(key)
            else:
                value = before if key in old else after
                differences.append(f"{key}: {value!r} in {there}, missing from {absent}")
            continue
        if (before is TABLE) != (after is TABLE):
            differences.append(f"{key}: a table in one of {files[0]} and {files[1]}, "
                               f"a value in the other")
            missing_tables.append(key)
            continue
        if before is TABLE:
            continue
        count += 1

        # capacitance within the tolerance, anything else exactly
        if capacitance(key):
            apart_ff = abs(after - before) * 1e3
            allowed_ff = max(tolerance_pct / 100 * abs(before) * 1e3, floor_ff)
            if apart_ff > largest_ff or not largest_key:
                largest_ff, largest_key = apart_ff, key
            if apart_ff > allowed_ff:
                differences.append(f"{key}: {before} pF in {files[0]}, {after} pF in {files[1]}, "
                                   f"{apart_ff:.2f} fF apart against {allowed_ff:.2f} fF allowed")
        elif before != after or type(before) is not type(after):
            differences.append(f"{key}: {before!r} in {files[0]}, {after!r} in {files[1]}")
    return Comparison(tuple(differences), count, largest_ff, largest_key)


def compare(committed, fresh, tolerance_pct=1.0, floor_ff=0.5, choices_only=False):
    """Each difference of the fresh file from the committed one, an empty list if none."""
    return list(comparison(committed, fresh, tolerance_pct, floor_ff, choices_only).differences)
