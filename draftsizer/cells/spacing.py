# ---------------------------------------------------------------------------
# spacing.py: phase-spacing budget of the stages' own spreads
# ---------------------------------------------------------------------------
import cmath
import math
from dataclasses import dataclass, replace

import numpy

from draftsizer import DesignError, number, outside, theory

BUDGET_DEG = 2.0           # worst spacing error of the samples, from the stages' spreads
SAMPLES = 20
SEED = 20117               # fixed, so that every run draws the same samples
STAGES = 3
STEP = 1e-4                # relative, of the central differences

# The control device takes the slope of R1/R2, since its spread is given as a
# relative spread of R1/R2 at the operating point.
SLOPES = ("gm/C", "buffer gain", "R1/R2")
PARTS = {"gm/C": "gm/C", "buffer gain": "buffer gain", "R1/R2": "R1/R2", "control": "R1/R2"}


# ---------------------------------------------------------------------------
# input checks
# ---------------------------------------------------------------------------
def parts_of(values, names, what):
    """values as floats by name; refuses a missing, unknown or non-finite part."""
    if not isinstance(values, dict) or not values:
        raise DesignError(f"spacing: no {what} given")
    missing = [name for name in names if name not in values]
    if missing:
        raise DesignError(f"spacing: {what} lack {', '.join(missing)}")
    unknown = [str(name) for name in values if name not in names]
    if unknown:
        raise DesignError(f"spacing: {what} hold unknown parts {', '.join(unknown)}")
    return {name: number(values[name], f"{what} of {name}", "spacing") for name in names}


def whole(value, name, least):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise DesignError(f"spacing: {name} must be a whole number of at least {least}, "
                          f"not {value!r}")
    return value


# ---------------------------------------------------------------------------
# one stage's phase against its parts
# ---------------------------------------------------------------------------
def scaled(stage, part, factor):
    if part == "gm/C":
        return replace(stage, gm=stage.gm * factor)
    if part == "buffer gain":
        return replace(stage, beta_v=stage.beta_v * factor, beta_z=stage.beta_z * factor)
    return replace(stage, r1=stage.r1 * factor)


def phase_sensitivities(stage, n):
    """Degrees of one stage's phase, arg(-H), per unit relative change of each part.

    Taken at the ring's own frequency. gm/C is moved through gm alone, with the
    mirror's pole and the loss at z held. A buffer gain error scales beta_v and
    beta_z together, and only beta_v moves the phase, through the stage gain
    that closes the buffer's own pole. R1/R2 is moved through R1.
    """
    if not isinstance(stage, theory.Stage):
        raise DesignError(f"spacing: a theory.Stage is needed, not {stage!r}")
    frequency = theory.ring_frequency(stage, n)[0]
    s = 2j * math.pi * frequency
    found = {}
    for part in SLOPES:
        # the phase of the ratio of the two responses, to avoid a wrap at 180 degrees
        ratio = (theory.response(scaled(stage, part, 1 + STEP), s)
                 / theory.response(scaled(stage, part, 1 - STEP), s))
        found[part] = number(math.degrees(cmath.phase(ratio)) / (2 * STEP),
                             f"the phase slope of {part}", "spacing")
    return found


# ---------------------------------------------------------------------------
# the ring of unequal stages
# ---------------------------------------------------------------------------
def spacing_errors(deltas):
    """Each spacing's error, in degrees, from each stage's own phase move.

    The ring's frequency moves until the phases again sum to the ring's need,
    which takes the mean move off every stage.
    """
    try:
        deltas = list(deltas)
    except TypeError:
        raise DesignError(f"spacing: the phase moves must be a sequence, not {deltas!r}") from None
    if not deltas:
        raise DesignError("spacing: no phase moves given")
    theory.phases(len(deltas))
    moves = [number(delta, f"the phase move of stage {index}", "spacing")
             for index, delta in enumerate(deltas)]
    mean = sum(moves) / len(moves)
    return tuple(move - mean for move in moves)


# ---------------------------------------------------------------------------
# budget over fixed samples
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Share:
    sigma: float               # relative, one sigma a stage
    slope: float               # degrees per unit relative change
    alone: float               # degrees, worst of the samples with this part alone
    share: float               # of the spacing error's variance

    @property
    def per_sigma(self):
        return self.slope * self.sigma


@dataclass(frozen=True)
class Budget:
    worst: float               # degrees, largest spacing error of the samples
    sigma: float               # degrees, one sigma of a spacing error
    factor: float              # worst over sigma
    samples: int
    parts: dict                # part -> Share

    @property
    def largest(self):
        return max(self.parts, key=lambda part: self.parts[part].share)


def worst_error(moves):
    """Largest spacing error of samples x stages phase moves, degrees."""
    return float(numpy.abs(moves - moves.mean(axis=1, keepdims=True)).max())


def budget(sensitivities, sigmas, samples=SAMPLES, seed=SEED, n=STAGES):
    """Worst spacing error of samples draws of every part's spread in every stage."""
    slopes = parts_of(sensitivities, SLOPES, "sensitivities")
    spreads = parts_of(sigmas, tuple(PARTS), "sigmas")
    negative = [part for part, value in spreads.items() if value < 0]
    if negative:
        raise DesignError(f"spacing: sigmas of {', '.join(negative)} are negative")
    samples = whole(samples, "the sample count", 1)
    seed = whole(seed, "the seed", 0)
    n = theory.phases(n)

    # one normal draw a part, stage and sample
    draws = numpy.random.default_rng(seed).standard_normal((len(PARTS), samples, n))
    moves = {part: slopes[PARTS[part]] * spreads[part] * draw
             for part, draw in zip(PARTS, draws)}
    worst = worst_error(sum(moves.values()))

    # each spacing keeps (n - 1)/n of the variance of a stage's own move
    variances = {part: (slopes[PARTS[part]] * spreads[part]) ** 2 for part in PARTS}
    total = sum(variances.values())
    sigma = math.sqrt(total * (n - 1) / n)
    parts = {part: Share(spreads[part], slopes[PARTS[part]], worst_error(moves[part]),
                         variances[part] / total if total > 0 else 0.0)
             for part in PARTS}
    return Budget(worst, sigma, worst / sigma if sigma > 0 else 0.0, samples, parts)


def checked(result):
    if not isinstance(result, Budget):
        raise DesignError(f"spacing: a budget is needed, not {result!r}")
    return result


def judge(result):
    """A miss naming the part to reduce where the worst spacing error passes the budget."""
    result = checked(result)
    if outside(result.worst, high=BUDGET_DEG):
        largest = result.largest
        return (f"miss: phase spacing error {result.worst:.2f} deg (worst of {result.samples} "
                f"samples) from the stages' own spreads, over the {BUDGET_DEG:g} deg budget; "
                f"reduce {largest}, {100 * result.parts[largest].share:.0f} % of the variance")
    return ""


# ---------------------------------------------------------------------------
# report
# ---------------------------------------------------------------------------
def report(result):
    result = checked(result)
    lines = [f"spacing: worst error {result.worst:.2f} deg of {result.samples} samples, "
             f"{result.factor:.2f} x one sigma of {result.sigma:.3f} deg; budget "
             f"{BUDGET_DEG:g} deg",
             f"{'part':12s} {'sigma %':>8s} {'deg/unit':>9s} {'deg/sigma':>10s} "
             f"{'alone deg':>10s} {'share %':>8s}"]
    for part, share in result.parts.items():
        lines.append(f"{part:12s} {100 * share.sigma:8.3f} {share.slope:9.3f} "
                     f"{share.per_sigma:10.4f} {share.alone:10.3f} {100 * share.share:8.1f}")
    lines.append(f"spacing: largest part {result.largest}; control as a spread of R1/R2, gm/C "
                 f"through gm")
    return lines
