# ---------------------------------------------------------------------------
# shapes.py: rectangles, via arrays and GDS output
# ---------------------------------------------------------------------------
import datetime
import math
import os
import tempfile
from pathlib import Path

import gdstk

from draftsizer.layout.layers import LAYERS, RULES

GRID = 0.005
RING = 0.41          # substrate tap ring width
STAMP = datetime.datetime(2000, 1, 1)


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=number, datatype=datatype))


def label(cell, layer, text, x, y):
    number, texttype = LAYERS[layer + ".label"]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=texttype))


def cuts(cell, layer, x0, y0, x1, y1, size, space):
    """Fill a box with square cuts, centred, as many as fit."""
    pitch = size + space
    nx = int(math.floor((x1 - x0 - size) / pitch + 1e-9)) + 1
    ny = int(math.floor((y1 - y0 - size) / pitch + 1e-9)) + 1
    if nx < 1 or ny < 1:
        raise ValueError(f"no {layer} cut fits in {x1 - x0:.3f} x {y1 - y0:.3f} um")
    sx = snap((x0 + x1 - (nx - 1) * pitch - size) / 2)
    sy = snap((y0 + y1 - (ny - 1) * pitch - size) / 2)
    for i in range(nx):
        for j in range(ny):
            x = sx + i * pitch
            y = sy + j * pitch
            rect(cell, layer, x, y, x + size, y + size)
    return nx * ny


def write(cell, path):
    """Write a cell and its subcells to GDS through a temporary file, so a failure leaves none."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *sorted(cell.dependencies(True), key=lambda sub: sub.name))
    handle, temporary = tempfile.mkstemp(dir=path.parent, suffix=".part")
    os.close(handle)
    try:
        library.write_gds(temporary, timestamp=STAMP)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    finally:
        if os.path.exists(temporary):
            os.unlink(temporary)


def _ring_sides(x0, y0, x1, y1):
    """The four sides of a ring, RING wide, corners held by the top and bottom."""
    return ((x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1),
            (x0, y0 + RING, x0 + RING, y1 - RING), (x1 - RING, y0 + RING, x1, y1 - RING))


def tap_ring(cell, x0, y0, x1, y1, implant="psdm"):
    """Tap ring of tap and li, RING wide, outer edge on the given box, contacted all round."""
    grow = RULES["psdm.tap"]
    for bx0, by0, bx1, by1 in _ring_sides(x0, y0, x1, y1):
        rect(cell, "tap", bx0, by0, bx1, by1)
        rect(cell, "li", bx0, by0, bx1, by1)
        rect(cell, implant, bx0 - grow, by0 - grow, bx1 + grow, by1 + grow)
    inset = RULES["tap.licon"]
    for bx0, by0, bx1, by1 in ((x0 + RING, y0, x1 - RING, y0 + RING),
                               (x0 + RING, y1 - RING, x1 - RING, y1),
                               (x0, y0 + RING, x0 + RING, y1 - RING),
                               (x1 - RING, y0 + RING, x1, y1 - RING)):
        cuts(cell, "licon", bx0 + inset, by0 + inset, bx1 - inset, by1 - inset,
             RULES["licon"], RULES["licon.space"])


def ring(cell, x0, y0, x1, y1):
    """Substrate tap ring strapped in met1 all round, outer edge on the given box."""
    tap_ring(cell, x0, y0, x1, y1)
    # full-height sides, so that each met1 side overlaps its neighbours
    for box in ((x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1),
                (x0, y0, x0 + RING, y1), (x1 - RING, y0, x1, y1)):
        rect(cell, "met1", *box)
    for bx0, by0, bx1, by1 in ((x0 + RING, y0, x1 - RING, y0 + RING),
                               (x0 + RING, y1 - RING, x1 - RING, y1),
                               (x0, y0 + RING, x0 + RING, y1 - RING),
                               (x1 - RING, y0 + RING, x1, y1 - RING)):
        cuts(cell, "mcon", bx0 + 0.12, by0 + 0.12, bx1 - 0.12, by1 - 0.12,
             RULES["mcon"], RULES["mcon.space"])
