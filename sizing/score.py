"""Figure of merit with weighted, clipped constraint penalties.

FoM(x) = w0 * f0(x) + sum_i min(1, max(0, w_i * f_i(x)))  (Joint Optimization of Sizing and Layout for AMS
Designs, section 2.1, equation 2). A constraint f_i <= 0 is met; max() makes every design that meets it equal,
and min() keeps one violation from dominating the sum.
"""
import math
from dataclasses import dataclass


@dataclass(frozen=True)
class Constraint:
    name: str
    limit: float        # the figure must not exceed this
    weight: float       # per unit of the figure's own unit
    absolute: float = None   # when set, the figure is |value - absolute| before the limit applies

    def violation(self, figures):
        value = figures[self.name]
        if self.absolute is not None:
            value = abs(value - self.absolute)
        return value - self.limit


@dataclass(frozen=True)
class Objective:
    name: str
    weight: float


def penalty(weight, violation):
    return min(1.0, max(0.0, weight * violation))


def figure_of_merit(figures, objective, constraints):
    """Lower is better. A missing or non-finite figure is an error, never a zero."""
    for name in [objective.name] + [c.name for c in constraints]:
        if name not in figures:
            raise KeyError(f"figure {name} is missing")
        if not math.isfinite(figures[name]):
            raise ValueError(f"figure {name} is not finite: {figures[name]}")
    total = objective.weight * figures[objective.name]
    for constraint in constraints:
        total += penalty(constraint.weight, constraint.violation(figures))
    return total
