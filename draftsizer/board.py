# ---------------------------------------------------------------------------
# board.py: the anchor paper's own cases against the ideal equations
# ---------------------------------------------------------------------------
from dataclasses import dataclass

from draftsizer import DesignError, theory


@dataclass(frozen=True)
class Case:
    name: str
    gm: float                      # S
    c: float                       # F
    expected: float                # Hz, as the paper gives it
    limit: float                   # percent


# paper section 6: the experiment, then the simulation at 50 uA (and 91 uS)
CASES = (
    Case("board",          1.9e-3,   1e-9,  524.01e3, 0.1),
    Case("simulation",     91.77e-6, 20e-12, 1.26e6,  1.0),
    Case("simulation 91u", 91e-6,    20e-12, 1.26e6,  1.0),
)


@dataclass(frozen=True)
class Result:
    case: Case
    frequency: float               # Hz
    error: float                   # percent, signed

    @property
    def ok(self):
        return within(self.frequency, self.case.expected, self.case.limit)


def within(value, expected, limit):
    """True where value lies within limit percent of expected."""
    if not expected > 0 or not limit > 0:
        raise DesignError(f"expected {expected} and limit {limit} must be positive")
    return abs(value / expected - 1) * 100 <= limit


def check(cases=CASES, n=3):
    return [Result(case, frequency, 100 * (frequency / case.expected - 1))
            for case in cases
            for frequency in [theory.ideal_frequency(case.gm, case.c, n)]]


def worst(results):
    """The result with the largest error for its limit."""
    if not results:
        raise DesignError("no board cases")
    return max(results, key=lambda result: abs(result.error) / result.case.limit)


def report(results):
    lines = []
    for result in results:
        case = result.case
        lines.append(f"{case.name:15s} gm {case.gm * 1e6:8.2f} uS  C {case.c * 1e12:7.1f} pF  "
                     f"{result.frequency / 1e3:9.2f} kHz  paper {case.expected / 1e3:9.2f} kHz  "
                     f"error {result.error:+.3f} %  limit {case.limit:g} %  "
                     f"{'ok' if result.ok else 'miss'}")
    missed = [result for result in results if not result.ok]
    top = worst(results)
    if missed:
        lines.append(f"board check missed: {len(missed)} of {len(results)} cases outside their "
                     f"limits, worst {top.case.name} at {top.error:+.3f} %")
    else:
        lines.append(f"board check: {len(results)} cases within their limits, worst "
                     f"{top.case.name} at {top.error:+.3f} % of {top.case.limit:g} %")
    return lines, not missed
