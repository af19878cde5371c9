# ---------------------------------------------------------------------------
# draftsizer: sizing tool for VD-DIBA odd-phase oscillators
# ---------------------------------------------------------------------------
import math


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
