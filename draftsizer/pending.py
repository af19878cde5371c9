# ---------------------------------------------------------------------------
# pending.py: keys of the project's pending list
# ---------------------------------------------------------------------------
import re
from pathlib import Path

from draftsizer import DesignError

PENDING = Path(__file__).resolve().parent.parent / "signoff" / "pending"
KEY = re.compile(r"\w+(:(\w+(/\w+)?\*?|\*))+")   # a trailing * names a group, /schematic an item


def keys(path=None):
    """Keys in the first column of the pending list, the project's by default."""
    path = Path(path or PENDING)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DesignError(f"{path}: no such pending list") from None
    found = set()
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if not KEY.fullmatch(fields[0]):
            raise DesignError(f"{path}:{number}: not a pending key in '{line.strip()}'")
        found.add(fields[0])
    return found
