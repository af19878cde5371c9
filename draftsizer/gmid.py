# ---------------------------------------------------------------------------
# gmid.py: device tables from kit sweeps, and their lookups
# ---------------------------------------------------------------------------
import math
import subprocess
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

import numpy

from draftsizer import DesignError
from draftsizer.machine import kit_root

DEVICES = {
    "nfet_01v8":     ("sky130_fd_pr__nfet_01v8", 1),
    "nfet_01v8_lvt": ("sky130_fd_pr__nfet_01v8_lvt", 1),
    "pfet_01v8_lvt": ("sky130_fd_pr__pfet_01v8_lvt", -1),
}

# name: (process, temperature); ss_cold serves the headroom check
CORNERS = {
    "tt":      ("tt", 27),
    "ss_hot":  ("ss", 85),
    "ff_cold": ("ff", -40),
    "ss_cold": ("ss", -40),
}

LENGTHS_UM = (0.5, 1.0, 2.0, 4.0)
WIDTH_UM = 5.0
VGS_STEP, VGS_TOP = 0.025, 1.8
VDS_STEP, VDS_LOW, VDS_TOP = 0.05, 0.05, 1.8
COLUMNS = ("l_um", "vgs", "vds", "id", "gm", "gds", "cgg")
FIGURES = ("id", "gm", "gds", "cgg")


def grid(step, low, top):
    count = round((top - low) / step)
    return tuple(round(low + index * step, 6) for index in range(count + 1))


VGS = grid(VGS_STEP, 0.0, VGS_TOP)
VDS = grid(VDS_STEP, VDS_LOW, VDS_TOP)


# ---------------------------------------------------------------------------
# sweeps
# ---------------------------------------------------------------------------
def deck(device, corner):
    model, sign = DEVICES[device]
    process, temperature = CORNERS[corner]
    lines = [f"* gm/ID sweep of {device} at {corner}",
             f".lib {kit_root()}/libs.tech/combined/sky130.lib.spice {process}",
             f".temp {temperature}", ".option tnom=27",
             "vd d 0 0", "vg g 0 0"]
    saves = []
    for index, length in enumerate(LENGTHS_UM, start=1):
        lines.append(f"XM{index} d g 0 0 {model} W={WIDTH_UM} L={length} nf=1")
        saves += [f"@m.xm{index}.m{model}[{figure}]" for figure in FIGURES]
    sweep = (f"dc vg 0 {sign * VGS_TOP} {sign * VGS_STEP} "
             f"vd {sign * VDS_LOW} {sign * VDS_TOP} {sign * VDS_STEP}")
    lines += [".save " + " ".join(saves), ".control", "set num_threads=1", sweep,
              "set wr_singlescale", "wrdata sweep.out " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(device, corner, folder):
    """One corner of one device: every length over the whole grid."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sweep.sp").write_text(deck(device, corner))
    (folder / "sweep.out").unlink(missing_ok=True)
    started = time.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=600)
    except FileNotFoundError:
        raise DesignError("missing on PATH: ngspice") from None
    except subprocess.TimeoutExpired:
        raise DesignError(f"{folder}/sweep.sp: ngspice ran past 600 s") from None
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (folder / "sweep.out").is_file():
        raise DesignError(f"{folder}/sweep.sp: ngspice failed (see {folder}/ngspice.log)")

    data = _read_sweep(folder / "sweep.out")
    rows = []
    for vds_index, vds in enumerate(VDS):
        for vgs_index, vgs in enumerate(VGS):
            line = data[vds_index * len(VGS) + vgs_index]
            for index, length in enumerate(LENGTHS_UM):
                values = line[1 + index * len(FIGURES):1 + (index + 1) * len(FIGURES)]
                rows.append((length, vgs, vds, *[abs(value) for value in values]))
    rows.sort()
    return device, corner, rows, time.monotonic() - started


def _read_sweep(path):
    """wrdata of a nested dc sweep, which repeats the time column's value."""
    expected = 1 + len(LENGTHS_UM) * len(FIGURES)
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
    if len(lines) != len(VGS) * len(VDS):
        raise DesignError(f"{path}: {len(lines)} points, expected {len(VGS) * len(VDS)}")
    return lines


def write_table(device, corner, rows, folder):
    path = Path(folder) / f"{device}_{corner}.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    text = [f"# {device} at {corner}, W = {WIDTH_UM} um, VSB = 0, magnitudes in V, A, S and F",
            ",".join(COLUMNS)]
    text += [f"{length:g},{vgs:.3f},{vds:.3f},{id_:.6e},{gm:.6e},{gds:.6e},{cgg:.6e}"
             for length, vgs, vds, id_, gm, gds, cgg in rows]
    path.write_text("\n".join(text) + "\n")
    return path


def build(folder, runs, workers=None, report=print):
    """Every device at every corner; the tables and the time taken."""
    started = time.monotonic()
    jobs = [(device, corner) for device in DEVICES for corner in CORNERS]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(sweep, device, corner, Path(runs) / f"{device}_{corner}")
                   for device, corner in jobs]
        for future in as_completed(futures):
            device, corner, rows, seconds = future.result()
            path = write_table(device, corner, rows, folder)
            report(f"gmid: {device} {corner}: {len(rows)} points in {seconds:.1f} s, wrote {path}")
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
        data = numpy.array(rows) if rows else numpy.zeros((0, len(COLUMNS)))

        self.lengths = tuple(sorted(set(data[:, 0].tolist())))
        self.vgs = numpy.array(VGS)
        self.vds = numpy.array(VDS)
        self.figures = {}
        shape = (len(self.vgs), len(self.vds))
        for length in self.lengths:
            block = data[data[:, 0] == length]
            if len(block) != shape[0] * shape[1]:
                raise DesignError(f"{self.path}: L = {length:g} um has {len(block)} points, "
                                  f"expected {shape[0] * shape[1]}")
            order = numpy.lexsort((block[:, 2], block[:, 1]))
            block = block[order]
            if not (numpy.allclose(block[:, 1].reshape(shape)[:, 0], self.vgs)
                    and numpy.allclose(block[:, 2].reshape(shape)[0], self.vds)):
                raise DesignError(f"{self.path}: L = {length:g} um is not on the sweep grid")
            self.figures[length] = {name: block[:, 3 + index].reshape(shape)
                                    for index, name in enumerate(FIGURES)}
        if not self.lengths:
            raise DesignError(f"{self.path}: no points")

    # grid checks
    def _length(self, length):
        for known in self.lengths:
            if abs(known - length) < 1e-9:
                return known
        raise DesignError(f"{self.path}: L = {length:g} um is not in the table "
                          f"(lengths {', '.join(f'{value:g}' for value in self.lengths)})")

    def _inside(self, name, value, axis):
        if not axis[0] <= value <= axis[-1]:
            raise DesignError(f"{self.path}: {name} = {value:.4g} V lies outside the table's "
                              f"{axis[0]:g} to {axis[-1]:g} V")

    def _column(self, length, vds, figure):
        """A figure along VGS at one VDS, linear in VDS between grid lines."""
        self._inside("VDS", vds, self.vds)
        values = self.figures[self._length(length)][figure]
        upper = min(int(numpy.searchsorted(self.vds, vds)), len(self.vds) - 1)
        lower = max(upper - 1, 0)
        if upper == lower:
            return values[:, upper]
        share = (vds - self.vds[lower]) / (self.vds[upper] - self.vds[lower])
        return values[:, lower] * (1 - share) + values[:, upper] * share

    @staticmethod
    def _along(vgs, axis, column, logarithmic):
        if logarithmic:
            return float(numpy.exp(numpy.interp(vgs, axis, numpy.log(numpy.maximum(column, 1e-30)))))
        return float(numpy.interp(vgs, axis, column))

    # lookups
    def at(self, length, vgs, vds, width=WIDTH_UM):
        """Drain current, gm, gds and Cgg of a device of the given width."""
        self._inside("VGS", vgs, self.vgs)
        scale = width / WIDTH_UM
        result = {}
        for figure in FIGURES:
            column = self._column(length, vds, figure)
            result[figure] = scale * self._along(vgs, self.vgs, column, figure != "cgg")
        return result

    def vgs_for(self, length, density, vds):
        """Gate-source voltage at a current density in A/um."""
        column = self._column(length, vds, "id") / WIDTH_UM
        if not column[0] < density <= column[-1]:
            raise DesignError(f"{self.path}: current density {density:.4g} A/um lies outside the "
                              f"table's {column[0]:.3g} to {column[-1]:.3g} A/um at L = {length:g} um")
        if numpy.any(numpy.diff(column) <= 0):
            raise DesignError(f"{self.path}: drain current does not rise with VGS at L = {length:g} um")
        return float(numpy.interp(math.log(density), numpy.log(column), self.vgs))

    def by_density(self, length, density, vds):
        """gm/ID, gds/ID, Cgg/W and VGS at a current density in A/um."""
        vgs = self.vgs_for(length, density, vds)
        point = self.at(length, vgs, vds)
        return dict(vgs=vgs, gm_id=point["gm"] / point["id"], gds_id=point["gds"] / point["id"],
                    cgg_w=point["cgg"] / WIDTH_UM)


def table(folder, device, corner):
    if device not in DEVICES:
        raise DesignError(f"no table for device {device} (devices: {', '.join(DEVICES)})")
    if corner not in CORNERS:
        raise DesignError(f"no table for corner {corner} (corners: {', '.join(CORNERS)})")
    return Table(Path(folder) / f"{device}_{corner}.csv")
