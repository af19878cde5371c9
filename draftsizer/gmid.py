# ---------------------------------------------------------------------------
# gmid.py: device tables from kit sweeps, and their lookups
# ---------------------------------------------------------------------------
import math
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

import numpy

from draftsizer import DesignError
from draftsizer.corners import CORNERS, header
from draftsizer.spice import run_text

DEVICES = {
    "nfet_01v8":     ("sky130_fd_pr__nfet_01v8", 1),
    "nfet_01v8_lvt": ("sky130_fd_pr__nfet_01v8_lvt", 1),
    "pfet_01v8_lvt": ("sky130_fd_pr__pfet_01v8_lvt", -1),
}

# the pair's source rides above the substrate, so its device gets a body axis
# that reaches past the highest source of any vcm the sizing may choose
BODY_V = {
    "nfet_01v8":     (0.0,),
    "nfet_01v8_lvt": (0.0, 0.2, 0.4, 0.6, 0.8),
    "pfet_01v8_lvt": (0.0,),
}

LENGTHS_UM = (0.5, 1.0, 2.0, 4.0)
WIDTH_UM = 2.0             # one finger; every device is drawn from such fingers
VGS_STEP, VGS_TOP = 0.01, 1.8
# VDS in two sweeps: fine below the saturation knees, where the headroom test reads
VDS_SWEEPS = ((0.01, 0.30, 0.01), (0.35, 1.80, 0.05))   # low, top, step
FIGURES = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "vdsat")
CAPACITANCES = ("cgg", "cgs", "cgd")
LINEAR = CAPACITANCES + ("vdsat",)    # interpolated as they stand, not in their logarithm
CACHE_POINTS = 400_000     # table lookups kept a table, at about 1 kB each
COLUMNS = ("l_um", "vsb", "vgs", "vds") + FIGURES

# BSIM4's operating-point capacitances leave out the gate overlaps, about a
# third of a weak-inversion gate, so the sweep saves them and adds them in
SAVED = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cgso", "cgdo", "cgbo", "vdsat")


def grid(step, low, top):
    count = round((top - low) / step)
    return tuple(round(low + index * step, 6) for index in range(count + 1))


VGS = grid(VGS_STEP, 0.0, VGS_TOP)
VDS_PARTS = tuple(grid(step, low, top) for low, top, step in VDS_SWEEPS)
VDS = sum(VDS_PARTS, ())


# ---------------------------------------------------------------------------
# sweeps
# ---------------------------------------------------------------------------
def deck(device, corner, vsb):
    model, sign = DEVICES[device]
    lines = [f"* gm/ID sweep of {device} at {corner}, VSB = {vsb:g} V", *header(corner),
             "vd d 0 0", "vg g 0 0", f"vb b 0 {-sign * vsb:g}"]
    saves = []
    for index, length in enumerate(LENGTHS_UM, start=1):
        lines.append(f"XM{index} d g 0 b {model} W={WIDTH_UM} L={length} nf=1")
        saves += [f"@m.xm{index}.m{model}[{figure}]" for figure in SAVED]
    lines += [".save " + " ".join(saves), ".control", "set num_threads=1", "set wr_singlescale"]
    for index, (low, top, step) in enumerate(VDS_SWEEPS):
        lines += [f"dc vg 0 {sign * VGS_TOP} {sign * VGS_STEP} vd {sign * low} {sign * top} "
                  f"{sign * step}", f"wrdata sweep{index}.out " + " ".join(saves)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(device, corner, vsb, folder):
    """One device at one corner and body voltage: every length over the grid."""
    started = time.monotonic()
    for index in range(len(VDS_SWEEPS)):
        (Path(folder) / f"sweep{index}.out").unlink(missing_ok=True)
    last = f"sweep{len(VDS_SWEEPS) - 1}.out"
    output = run_text(deck(device, corner, vsb), "sweep.sp", folder, last)
    data = []
    for index, part in enumerate(VDS_PARTS):
        data += _read_sweep(output.parent / f"sweep{index}.out", len(part))
    rows = []
    for vds_index, vds in enumerate(VDS):
        for vgs_index, vgs in enumerate(VGS):
            line = data[vds_index * len(VGS) + vgs_index]
            for index, length in enumerate(LENGTHS_UM):
                values = line[1 + index * len(SAVED):1 + (index + 1) * len(SAVED)]
                rows.append((length, vsb, vgs, vds, *with_overlaps(dict(zip(SAVED, values)))))
    return rows, time.monotonic() - started


def with_overlaps(saved):
    """Table figures of one point: magnitudes, with the overlaps in the gate capacitances."""
    figures = {name: abs(saved[name]) for name in ("id", "gm", "gds", "gmbs", "vdsat")}
    figures["cgg"] = abs(saved["cgg"]) + saved["cgso"] + saved["cgdo"] + saved["cgbo"]
    figures["cgs"] = abs(saved["cgs"]) + saved["cgso"]
    figures["cgd"] = abs(saved["cgd"]) + saved["cgdo"]
    return [figures[name] for name in FIGURES]


def _read_sweep(path, vds_points):
    """wrdata of a nested dc sweep: the inner source, then every saved figure."""
    expected = 1 + len(LENGTHS_UM) * len(SAVED)
    lines = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != expected:
            raise DesignError(f"{path}:{number}: {len(fields)} fields, expected {expected}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise DesignError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise DesignError(f"{path}:{number}: value not finite")
        lines.append(values)
    if len(lines) != len(VGS) * vds_points:
        raise DesignError(f"{path}: {len(lines)} points, expected {len(VGS) * vds_points}")
    return lines


def write_table(device, corner, rows, folder):
    path = Path(folder) / f"{device}_{corner}.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    text = [f"# {device} at {corner}, one finger W = {WIDTH_UM} um, magnitudes in V, A, S and F",
            ",".join(COLUMNS)]
    text += [f"{length:g},{vsb:g},{vgs:.3f},{vds:.3f}," + ",".join(f"{value:.6e}" for value in rest)
             for length, vsb, vgs, vds, *rest in sorted(rows)]
    path.write_text("\n".join(text) + "\n")
    return path


def build(folder, runs, workers=None, report=print):
    """Every device at every corner; the tables and the time taken."""
    started = time.monotonic()
    jobs = {(device, corner): [] for device in DEVICES for corner in CORNERS}
    seconds = {key: 0.0 for key in jobs}
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {}
        for device, corner in jobs:
            for vsb in BODY_V[device]:
                folder_name = f"{device}_{corner}_vsb{vsb:g}"
                future = pool.submit(sweep, device, corner, vsb, Path(runs) / folder_name)
                futures[future] = (device, corner)
        left = {key: len(BODY_V[key[0]]) for key in jobs}
        for future in as_completed(futures):
            key = futures[future]
            rows, taken = future.result()
            jobs[key] += rows
            seconds[key] += taken
            left[key] -= 1
            if left[key] == 0:
                path = write_table(*key, jobs[key], folder)
                report(f"gmid: {key[0]} {key[1]}: {len(jobs[key])} points in "
                       f"{seconds[key]:.1f} s of ngspice, wrote {path}")
    return time.monotonic() - started


# ---------------------------------------------------------------------------
# lookups
# ---------------------------------------------------------------------------
class Table:
    """One device at one corner, read from its CSV and checked line by line."""

    def __init__(self, path):
        self.path = Path(path)
        try:
            lines = self.path.read_text().splitlines()
        except FileNotFoundError:
            raise DesignError(f"{self.path}: no such table (run python -m draftsizer gmid)") from None
        if len(lines) < 2 or not lines[0].startswith("#") or lines[1] != ",".join(COLUMNS):
            raise DesignError(f"{self.path}:2: header is not '{','.join(COLUMNS)}'")
        data = self._parsed(lines)

        self.vgs = numpy.array(VGS)
        self.vds = numpy.array(VDS)
        self._found = {}
        self.lengths = tuple(sorted(set(data[:, 0].tolist())))
        self.body = tuple(sorted(set(data[:, 1].tolist())))
        shape = (len(self.vgs), len(self.vds))
        self.figures = {}
        for length in self.lengths:
            for vsb in self.body:
                block = data[(data[:, 0] == length) & (data[:, 1] == vsb)]
                if len(block) != shape[0] * shape[1]:
                    raise DesignError(f"{self.path}: L = {length:g} um, VSB = {vsb:g} V has "
                                      f"{len(block)} points, expected {shape[0] * shape[1]}")
                block = block[numpy.lexsort((block[:, 3], block[:, 2]))]
                if not (numpy.allclose(block[:, 2].reshape(shape)[:, 0], self.vgs)
                        and numpy.allclose(block[:, 3].reshape(shape)[0], self.vds)):
                    raise DesignError(f"{self.path}: L = {length:g} um, VSB = {vsb:g} V is not "
                                      "on the sweep grid")
                self.figures[length, vsb] = {
                    name: (block[:, 4 + index].reshape(shape) if name in LINEAR
                           else numpy.log(numpy.maximum(block[:, 4 + index].reshape(shape), 1e-30)))
                    for index, name in enumerate(FIGURES)}

    def _parsed(self, lines):
        """The table's rows as an array; a bad line fails with its number."""
        try:
            data = numpy.loadtxt(lines[2:], delimiter=",", ndmin=2)
            if data.shape[1] == len(COLUMNS) and numpy.all(numpy.isfinite(data)) and len(data):
                return data
        except ValueError:
            pass
        rows = []
        for number, line in enumerate(lines[2:], start=3):
            fields = line.split(",")
            if len(fields) != len(COLUMNS):
                raise DesignError(f"{self.path}:{number}: {len(fields)} fields, "
                                  f"expected {len(COLUMNS)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise DesignError(f"{self.path}:{number}: not a number in '{line}'") from None
            if not all(math.isfinite(value) for value in values):
                raise DesignError(f"{self.path}:{number}: value not finite in '{line}'")
            rows.append(values)
        if not rows:
            raise DesignError(f"{self.path}: no points")
        return numpy.array(rows)

    # grid checks
    def _length(self, length):
        for known in self.lengths:
            if abs(known - length) < 1e-9:
                return known
        raise DesignError(f"{self.path}: L = {length:g} um is not in the table "
                          f"(lengths {', '.join(f'{value:g}' for value in self.lengths)})")

    def _inside(self, name, value, axis):
        if not axis[0] - 1e-12 <= value <= axis[-1] + 1e-12:
            raise DesignError(f"{self.path}: {name} = {value:.4g} V lies outside the table's "
                              f"{axis[0]:g} to {axis[-1]:g} V")

    @staticmethod
    def _pair(axis, value):
        """Grid neighbours of value and the share of the upper one."""
        upper = min(max(int(numpy.searchsorted(axis, value)), 1), len(axis) - 1) if len(axis) > 1 else 0
        if upper == 0:
            return 0, 0, 0.0
        lower = upper - 1
        return lower, upper, (value - axis[lower]) / (axis[upper] - axis[lower])

    def _stored(self, length, vds, vsb, figure):
        """A figure along VGS as stored, its logarithm for currents and conductances.

        Linear in VDS and VSB between grid lines; currents and conductances blend
        in their logarithm, since they move exponentially with a threshold shift
        in weak inversion.
        """
        self._inside("VDS", vds, self.vds)
        self._inside("VSB", vsb, numpy.array(self.body))
        length = self._length(length)
        body_low, body_high, body_share = self._pair(numpy.array(self.body), vsb)
        vds_low, vds_high, vds_share = self._pair(self.vds, vds)
        column = 0
        for body_index, body_weight in ((body_low, 1 - body_share), (body_high, body_share)):
            values = self.figures[length, self.body[body_index]][figure]
            along = values[:, vds_low] * (1 - vds_share) + values[:, vds_high] * vds_share
            column = column + body_weight * along
        return column

    # lookups
    def at(self, length, vgs, vds, width=WIDTH_UM, vsb=0.0):
        """Every figure of a device of the given width; VDSAT does not scale with it.

        Trilinear in VGS, VDS and VSB between grid points, in the logarithm for
        currents and conductances. The searches ask for the same points many
        times over, so each is kept once for one finger.
        """
        key = (length, vgs, vds, vsb)
        finger = self._found.get(key)
        if finger is None:
            finger = self._at(length, vgs, vds, vsb)
            if len(self._found) < CACHE_POINTS:
                self._found[key] = finger
        scale = width / WIDTH_UM
        return {figure: value if figure == "vdsat" else value * scale
                for figure, value in finger.items()}

    def _at(self, length, vgs, vds, vsb):
        self._inside("VGS", vgs, self.vgs)
        self._inside("VDS", vds, self.vds)
        self._inside("VSB", vsb, numpy.array(self.body))
        length = self._length(length)
        points = []
        for body_index, body_weight in zip(self._pair(numpy.array(self.body), vsb)[:2],
                                           self._shares(numpy.array(self.body), vsb)):
            for vgs_index, vgs_weight in zip(self._pair(self.vgs, vgs)[:2], self._shares(self.vgs, vgs)):
                for vds_index, vds_weight in zip(self._pair(self.vds, vds)[:2],
                                                 self._shares(self.vds, vds)):
                    weight = body_weight * vgs_weight * vds_weight
                    if weight:
                        points.append((self.figures[length, self.body[body_index]], vgs_index,
                                       vds_index, weight))
        found = {}
        for figure in FIGURES:
            value = sum(weight * block[figure][vgs_index, vds_index]
                        for block, vgs_index, vds_index, weight in points)
            found[figure] = float(value if figure in LINEAR else math.exp(value))
        return found

    @classmethod
    def _shares(cls, axis, value):
        """Weights of the lower and upper grid neighbours."""
        share = cls._pair(axis, value)[2]
        return 1 - share, share

    def vgs_for(self, length, density, vds, vsb=0.0):
        """Gate-source voltage at a current density in A/um."""
        key = ("vgs", length, density, vds, vsb)
        if key not in self._found:
            found = self._vgs_for(length, density, vds, vsb)
            if len(self._found) >= CACHE_POINTS:
                return found
            self._found[key] = found
        return self._found[key]

    def _vgs_for(self, length, density, vds, vsb):
        logs = self._stored(length, vds, vsb, "id") - math.log(WIDTH_UM)
        if not logs[0] < math.log(density) <= logs[-1]:
            raise DesignError(f"{self.path}: current density {density:.4g} A/um lies outside the "
                              f"table's {math.exp(logs[0]):.3g} to {math.exp(logs[-1]):.3g} A/um "
                              f"at L = {length:g} um")
        if numpy.any(numpy.diff(logs) <= 0):
            raise DesignError(f"{self.path}: drain current does not rise with VGS at L = {length:g} um")
        return float(numpy.interp(math.log(density), logs, self.vgs))

    def current_curve(self, length, vds, vsb=0.0):
        """VGS grid and drain current a finger along it, for inverse lookups in bulk."""
        return self.vgs, numpy.exp(self._stored(length, vds, vsb, "id"))

    def current_along_vds(self, length, vgs, vsb=0.0):
        """Drain current of one finger at every VDS of the grid, at one VGS."""
        self._inside("VGS", vgs, self.vgs)
        self._inside("VSB", vsb, numpy.array(self.body))
        length = self._length(length)
        body_low, body_high, body_share = self._pair(numpy.array(self.body), vsb)
        low, high, share = self._pair(self.vgs, vgs)
        total = 0
        for body_index, body_weight in ((body_low, 1 - body_share), (body_high, body_share)):
            values = self.figures[length, self.body[body_index]]["id"]
            total = total + body_weight * (values[low] * (1 - share) + values[high] * share)
        return numpy.exp(total)

    def by_density(self, length, density, vds, vsb=0.0):
        """gm/ID, gds/ID, gmbs/gm, Cgg/W and VGS at a current density in A/um."""
        vgs = self.vgs_for(length, density, vds, vsb)
        point = self.at(length, vgs, vds, vsb=vsb)
        return dict(vgs=vgs, gm_id=point["gm"] / point["id"], gds_id=point["gds"] / point["id"],
                    gmbs_gm=point["gmbs"] / point["gm"], cgg_w=point["cgg"] / WIDTH_UM)


def table(folder, device, corner):
    if device not in DEVICES:
        raise DesignError(f"no table for device {device} (devices: {', '.join(DEVICES)})")
    if corner not in CORNERS:
        raise DesignError(f"no table for corner {corner} (corners: {', '.join(CORNERS)})")
    return Table(Path(folder) / f"{device}_{corner}.csv")
