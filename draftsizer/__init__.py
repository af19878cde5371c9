# ---------------------------------------------------------------------------
# draftsizer: sizing tool for VD-DIBA odd-phase oscillators
# ---------------------------------------------------------------------------

class DesignError(Exception):
    """A design input that the tool refuses, with the reason."""
