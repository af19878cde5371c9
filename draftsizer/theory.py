# ---------------------------------------------------------------------------
# theory.py: oscillation conditions of the VD-DIBA ring
# ---------------------------------------------------------------------------
import cmath
import math
from dataclasses import dataclass, replace

import numpy

from draftsizer import DesignError

SEARCH_STEPS = 56          # most steps of a root search
ROOT_TOLERANCE = 1e-13     # of the root, where the false-position search stops
SCAN_POINTS = 240          # log grid of the phase scan
SCAN_DECADES = 3.0         # either side of the ideal frequency
RATIO_LIMIT = 100.0        # largest R1/R2 the threshold search tries


# ---------------------------------------------------------------------------
# input checks
# ---------------------------------------------------------------------------
def phases(n):
    if isinstance(n, bool) or not isinstance(n, int):
        raise DesignError(f"the phase count must be a whole number, not {n!r}")
    if n < 3:
        raise DesignError(f"the phase count must be 3 or more, not {n} (tan(pi/2) is not finite, "
                          "and one stage is no ring)")
    if n % 2 == 0:
        raise DesignError(f"the phase count must be odd, not {n} (an even ring latches)")
    return n


def positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{name} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise DesignError(f"{name} must be finite, not {value}")
    if value <= 0:
        raise DesignError(f"{name} must be positive, not {value}")
    return float(value)


def not_negative(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{name} must be a number, not {value!r}")
    if math.isnan(value) or value < 0:
        raise DesignError(f"{name} must be zero or positive, not {value}")
    return float(value)


# ---------------------------------------------------------------------------
# ideal ring, paper equations 12, 13 and 9
# ---------------------------------------------------------------------------
def ideal_frequency(gm, c, n):
    """Oscillation frequency in Hz of an ideal n-stage ring."""
    n = phases(n)
    return positive("gm", gm) / positive("C", c) * math.tan(math.pi / n) / (2 * math.pi)


def least_gain(n):
    """Smallest stage gain k = 1 + R1/R2 that sustains the ring."""
    return 1 / math.cos(math.pi / phases(n))


def ideal_threshold(n):
    """Smallest R1/R2 of an ideal ring."""
    return least_gain(n) - 1


def stage_gain(r1, r2):
    return 1 + positive("R1", r1) / positive("R2", r2)


def phase_step(n):
    """Lead of each stage's output over its input, in degrees."""
    n = phases(n)
    return 180.0 * (n - 1) / n


# ---------------------------------------------------------------------------
# buffer transfer errors, paper section 5 (equations 17, 18 and 20)
# ---------------------------------------------------------------------------
def transfer_gain(r1, r2, beta_v, beta_z):
    """Stage gain from the terminal equations: w = beta_v v - beta_z z."""
    r1, r2 = positive("R1", r1), positive("R2", r2)
    beta_v, beta_z = positive("beta_v", beta_v), positive("beta_z", beta_z)
    denominator = r1 + r2 - beta_v * r1
    if denominator <= 0:
        raise DesignError(f"beta_v R1/(R1 + R2) = {beta_v * r1 / (r1 + r2):.4g} reaches 1, "
                          "so the buffer latches")
    return beta_z * (r1 + r2) / denominator


def printed_gain(r1, r2, beta_v, beta_z):
    """Stage gain of equation 18 as printed, kept for comparison only."""
    r1, r2 = positive("R1", r1), positive("R2", r2)
    beta_v, beta_z = positive("beta_v", beta_v), positive("beta_z", beta_z)
    return (r1 + r2) / (beta_z * ((r1 + r2) * beta_v - r1))


def transfer_threshold(n, beta_v, beta_z):
    """Smallest R1/R2 with the tool's form of the transfer-error gain."""
    least = least_gain(n)
    beta_v, beta_z = positive("beta_v", beta_v), positive("beta_z", beta_z)
    denominator = beta_z - least * (1 - beta_v)
    if denominator <= 0:
        raise DesignError(f"beta_v = {beta_v:.4g} with beta_z = {beta_z:.4g} never reaches the "
                          f"gain {least:.4g}")
    return (least - beta_z) / denominator


def printed_threshold(n, beta_v, beta_z):
    """Smallest R1/R2 from equation 18 as printed."""
    least = least_gain(n)
    beta_v, beta_z = positive("beta_v", beta_v), positive("beta_z", beta_z)
    return (least * beta_z * beta_v - 1) / (1 + least * beta_z * (1 - beta_v))


# ---------------------------------------------------------------------------
# stage with parasitics, paper equations 21 to 31
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Stage:
    gm: float                      # OTA transconductance, S
    c: float                       # capacitor at z, F
    r1: float                      # v to vcm, Ohm
    r2: float                      # w to v, Ohm
    g_z: float = 0.0               # G- + Gz, conductance at z, S
    c_z: float = 0.0               # C- + Cz, parasitic capacitance at z, F
    g_v: float = 0.0               # Gv, conductance at v, S
    c_v: float = 0.0               # Cv, capacitance at v, F
    beta_v: float = 1.0
    beta_z: float = 1.0
    f_buffer: float = math.inf     # buffer's own pole, Hz
    buffer_a2: float = 0.0         # s^2 term of the buffer's denominator, s^2
    f_mirror: float = math.inf     # pole of the OTA's mirror, Hz

    def checked(self):
        for name in ("gm", "c", "r1", "r2", "beta_v", "beta_z", "f_buffer", "f_mirror"):
            value = getattr(self, name)
            if name in ("f_buffer", "f_mirror") and value == math.inf:
                continue
            positive(name, value)
        for name in ("g_z", "c_z", "g_v", "c_v", "buffer_a2"):
            not_negative(name, getattr(self, name))
        return self

    def with_ratio(self, ratio):
        return replace(self, r1=ratio * self.r2)


def response(stage, s):
    """Stage transfer w/vin at complex frequency s (rad/s).

    Equation 27 extended with the transfer errors of equation 17, a buffer of
    denominator 1 + s / (2 pi f_buffer) + s^2 buffer_a2 and the pole of the
    OTA's mirror.
    """
    # half the OTA's output current comes through its mirror
    gm = stage.gm * (1 + 1 / (1 + s / (2 * math.pi * stage.f_mirror))) / 2
    z_gain = gm / (gm + stage.g_z + s * (stage.c + stage.c_z))
    g2 = 1 / stage.r2
    divider = g2 / (g2 + 1 / stage.r1 + stage.g_v + s * stage.c_v)
    buffer = 1 + s / (2 * math.pi * stage.f_buffer) + s * s * stage.buffer_a2
    return -stage.beta_z * z_gain / (buffer - stage.beta_v * divider)


def _lag(stage, omega, n):
    """Phase of -response past the ring's need: zero where it lags by pi/n."""
    return cmath.phase(-response(stage, 1j * omega)) + math.pi / n


def _root(function, low, high):
    """Root of a smooth function that changes sign between low and high.

    False position with the Illinois step, which halves the kept end's value
    when one end stays put, so it converges in about ten calls where
    bisection takes SEARCH_STEPS; it stops within ROOT_TOLERANCE of the
    bracket or after SEARCH_STEPS calls.
    """
    f_low, f_high = function(low), function(high)
    if f_low == 0:
        return low
    if f_high == 0:
        return high
    if (f_low > 0) == (f_high > 0):
        raise DesignError("the root search was given no change of sign")
    side = 0
    for _ in range(SEARCH_STEPS):
        middle = (low * f_high - high * f_low) / (f_high - f_low)
        if not low < middle < high:
            middle = 0.5 * (low + high)
        f_middle = function(middle)
        if f_middle == 0:
            return middle
        if (f_middle > 0) == (f_low > 0):
            low, f_low = middle, f_middle
            if side == -1:
                f_high /= 2
            side = -1
        else:
            high, f_high = middle, f_middle
            if side == 1:
                f_low /= 2
            side = 1
        if high - low <= ROOT_TOLERANCE * abs(high):
            break
    return 0.5 * (low + high)


def ring_frequency(stage, n):
    """Frequency in Hz at which each stage lags by pi/n, and the stage gain there."""
    n = phases(n)
    stage.checked()
    centre = (stage.gm / stage.c) * math.tan(math.pi / n)
    low = centre * 10 ** -SCAN_DECADES
    # the whole scan in one array, then the first grid step that crosses
    omegas = low * 10 ** (2 * SCAN_DECADES * numpy.arange(SCAN_POINTS + 1) / SCAN_POINTS)
    lags = numpy.angle(-response(stage, 1j * omegas)) + math.pi / n
    if lags[0] <= 0:
        raise DesignError("the stage lags by pi/n already at a thousandth of the ideal frequency")
    crossed = numpy.nonzero(lags <= 0)[0]
    if not len(crossed):
        raise DesignError(f"the stage never lags by pi/{n} within {SCAN_DECADES:g} decades "
                          "of the ideal frequency")
    index = int(crossed[0])
    root = _root(lambda w: _lag(stage, w, n), float(omegas[index - 1]), float(omegas[index]))
    return root / (2 * math.pi), abs(response(stage, 1j * root))


@dataclass(frozen=True)
class Prediction:
    frequency: float               # Hz, at the threshold
    threshold: float               # R1/R2 with R2 held


def predict(stage, n):
    """Threshold R1/R2 (R2 held) and the frequency there, from the exact stage response."""
    n = phases(n)
    stage.checked()
    highest = RATIO_LIMIT
    if stage.beta_v > 1:
        highest = min(highest, 0.999 / (stage.beta_v - 1))

    def excess(ratio):
        return math.log(ring_frequency(stage.with_ratio(ratio), n)[1])

    if excess(highest) <= 0:
        raise DesignError(f"no R1/R2 up to {highest:.4g} meets the gain condition")
    low = 1e-3
    if excess(low) > 0:
        raise DesignError("the ring meets the gain condition with R1 near zero, so it cannot be "
                          "held at threshold")
    ratio = _root(excess, low, highest)
    return Prediction(ring_frequency(stage.with_ratio(ratio), n)[0], ratio)


def parasitic_prediction(stage, n):
    """Equations 30 and 31 for n stages: no Cv, no transfer errors, no buffer pole."""
    n = phases(n)
    stage.checked()
    g = stage.gm + stage.g_z
    frequency = g / (stage.c + stage.c_z) * math.tan(math.pi / n) / (2 * math.pi)
    r1_over_r2 = least_gain(n) * g / stage.gm - 1
    # R1 // Rv over R2 meets that ratio; solve for R1 with R2 held
    target = r1_over_r2 * stage.r2
    if stage.g_v > 0:
        if target * stage.g_v >= 1:
            raise DesignError(f"Rv = {1 / stage.g_v:.4g} Ohm is below the R1 // Rv that the ring "
                              "needs")
        target = target / (1 - target * stage.g_v)
    return Prediction(frequency, target / stage.r2)


# ---------------------------------------------------------------------------
# buffer lag, about atan(k f / f_buffer) a stage
# ---------------------------------------------------------------------------
def buffer_lag(k, frequency, f_buffer):
    """Phase lag in radians of a buffer of bandwidth f_buffer closed to gain k."""
    return math.atan(positive("k", k) * positive("frequency", frequency)
                     / positive("f_buffer", f_buffer))


def lag_prediction(gm, c, n, f_buffer):
    """Threshold and frequency of an otherwise ideal ring with a buffer pole.

    The OTA pole gives pi/n less the buffer lag, and the gain k cos(theta_ota)
    cos(theta_buffer) meets 1. Solved by fixed-point iteration on k.
    """
    n = phases(n)
    gm, c = positive("gm", gm), positive("C", c)
    f_buffer = positive("f_buffer", f_buffer)
    k = least_gain(n)
    frequency = ideal_frequency(gm, c, n)
    for _ in range(SEARCH_STEPS):
        lag = buffer_lag(k, frequency, f_buffer)
        if lag >= math.pi / n:
            raise DesignError(f"the buffer alone lags by pi/{n} at {frequency:.4g} Hz")
        frequency = gm / c * math.tan(math.pi / n - lag) / (2 * math.pi)
        k = 1 / (math.cos(math.pi / n - lag) * math.cos(lag))
    return Prediction(frequency, k - 1)
