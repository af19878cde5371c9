# ---------------------------------------------------------------------------
# draftsizer: sizing tool for VD-DIBA odd-phase oscillators
# ---------------------------------------------------------------------------
import math
from pathlib import Path


class DesignError(Exception):
    """A design input that the tool refuses, with the reason."""


def number(text, name, where):
    """A printed figure as a float; refuses text that is no number or not finite."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DesignError(f"{where}: {name} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DesignError(f"{where}: {name} is {text}, not a finite number")
    return value


def read_printed(path, pattern, what):
    """The figures that a log prints as 'name = value', by name.

    pattern finds (name, value) pairs. A missing log, a name printed twice and
    a value that is no finite number are refused.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DesignError(f"{path}: no {what}") from None
    found = {}
    for name, value in pattern.findall(text):
        if name in found:
            raise DesignError(f"{path}: {name} is printed twice")
        found[name] = number(value, name, path)
    return found


def outside(value, low=None, high=None):
    """True where value is no finite number or does not lie within its bounds.

    Every judge asks this rather than comparing with < or > alone, since nan
    compares false with every bound and would pass as met; a bound of nan
    fails too.
    """
    try:
        if not math.isfinite(value):
            return True
    except TypeError:
        return True
    return (low is not None and not value >= low) or (high is not None and not value <= high)
