# ---------------------------------------------------------------------------
# spice.py: ngspice runs, one folder and one thread each
# ---------------------------------------------------------------------------
import multiprocessing
import os
import re
import subprocess
import threading
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from draftsizer import DesignError, read_printed

PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE)
PRINTED = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
RUNS_A_BATCH = 64


def with_params(deck, values):
    """Deck text with the named .param lines set, each name required once."""
    lines, found = [], set()
    for line in Path(deck).read_text().splitlines():
        match = PARAM.match(line)
        if match and match.group(1).lower() in values:
            name = match.group(1).lower()
            if name in found:
                raise DesignError(f"{deck}: .param {name} is set twice")
            found.add(name)
            line = f".param {name} = {float(values[name]):.12g}"
        lines.append(line)
    missing = sorted(set(values) - found)
    if missing:
        raise DesignError(f"{deck}: no .param line for {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def run(deck, values, folder, output):
    """Run deck in its own folder with the values set; the path of its output file."""
    return run_text(with_params(deck, values), Path(deck).name, folder, output)


def run_text(text, name, folder, output):
    """Run a deck given as text in its own folder; the path of its output file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / name
    target.write_text(text)
    for stale in (folder / output, folder / "ngspice.log"):
        stale.unlink(missing_ok=True)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    # No wall-clock limit: every deck bounds itself by its stop time, step and
    # ngspice's iteration limits, and a run that stops short fails below.
    try:
        result = subprocess.run(["ngspice", "-b", target.name], cwd=folder, env=environment,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise DesignError("missing on PATH: ngspice") from None
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if "error" in line.lower()]
    if result.returncode != 0 or errors or not (folder / output).is_file():
        detail = errors[0] if errors else f"exit {result.returncode}, no {output}"
        raise DesignError(f"{target}: {detail} (see {folder / 'ngspice.log'})")
    return folder / output


def threaded():
    """Whether this process runs more than one thread, its own or a library's."""
    try:
        return len(os.listdir("/proc/self/task")) > 1
    except OSError:
        return threading.active_count() > 1


def run_all(jobs, workers=None):
    """Run (function, arguments) pairs in a process pool; results in the given order."""
    if len(jobs) > RUNS_A_BATCH:
        raise DesignError(f"{len(jobs)} runs in one batch, at most {RUNS_A_BATCH}")
    workers = workers or os.cpu_count() or 1
    # A fork from a process with threads (a pytest-xdist worker, or the BLAS
    # threads that numpy starts) can deadlock the child, so such a caller's
    # workers are spawned. A spawned worker is the caller's child, so its CPU
    # time and its runs' count in the caller's, as .ci/run reads them; a fork
    # server's workers are not, and their time is lost.
    context = multiprocessing.get_context("spawn" if threaded() else "fork")
    with ProcessPoolExecutor(max_workers=workers, mp_context=context) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in jobs]
        return [future.result() for future in futures]


def ac_points(frequencies, response, source, prefix):
    """Control lines of one-point AC runs: the response as {prefix}r and {prefix}i, and
    the capacitance that the source drives as ci, each numbered by its frequency."""
    lines = []
    for index, frequency in enumerate(frequencies):
        lines += [f"ac lin 1 {frequency:g} {frequency:g}",
                  f"let {prefix}r{index} = real({response})",
                  f"let {prefix}i{index} = imag({response})",
                  f"let ci{index} = -imag(i({source})) / (2 * pi * {frequency:g})",
                  f"echo {prefix}r{index} = $&{prefix}r{index}",
                  f"echo {prefix}i{index} = $&{prefix}i{index}",
                  f"echo ci{index} = $&ci{index}"]
    return lines


def wired(subcircuit, capacitances, ground="vss"):
    """A subcircuit's text with a wiring capacitor from each named net to ground.

    The extracted nets of a drawn cell keep their schematic names, so the
    small-signal runs of the schematic carry the drawn cell's wiring this way.
    """
    lines = [f"cwire_{net} {net} {ground} {value:.6g}"
             for net, value in capacitances.items() if value > 0]
    if subcircuit.count(".ends") != 1:
        raise DesignError("the subcircuit to wire holds no single .ends")
    return subcircuit.replace(".ends", "\n".join(["* drawn cell's wiring", *lines, ".ends"]))


def printed(folder):
    """The numbers that a run in folder printed as 'name = value', each once."""
    return read_printed(Path(folder) / "ngspice.log", PRINTED, "ngspice log")
