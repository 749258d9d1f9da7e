"""Bisection of a timing limit"""

from dataclasses import dataclass

from charz.spice import SimulationError


@dataclass
class Bracket:
    """A span of gaps in ns with a passing end and a failing end, in either order"""
    passing: float
    failing: float

    @property
    def width(self):
        return abs(self.passing - self.failing)

    def middle(self):
        return (self.passing + self.failing) / 2


def bisect(brackets, judge, steps, label):
    """Passing ends of the brackets after a fixed count of halvings.

    The judge takes a list of (bracket number, gap) and returns whether each gap passes, from one
    ngspice run. It is called once to confirm both ends of every bracket and once for each step.
    """
    if isinstance(steps, bool) or not isinstance(steps, int) or steps < 1:
        raise ValueError(f"a bisection takes a whole number of steps, not {steps!r}")
    brackets = [Bracket(bracket.passing, bracket.failing) for bracket in brackets]

    # Confirm a pass and a fail at the ends
    ends = [(number, gap) for number, bracket in enumerate(brackets)
            for gap in (bracket.passing, bracket.failing)]
    verdicts = judge(ends)
    if len(verdicts) != len(ends):
        raise SimulationError(f"{label}: {len(verdicts)} verdicts came back for {len(ends)} gaps")
    for number, bracket in enumerate(brackets):
        passed, failed = verdicts[2 * number], not verdicts[2 * number + 1]
        if not (passed and failed):
            raise SimulationError(f"{label}, search {number}: the bracket from {bracket.passing:g} ns to "
                                  f"{bracket.failing:g} ns does not hold a pass and a fail "
                                  f"(the first end {'passes' if passed else 'fails'}, "
                                  f"the second {'fails' if failed else 'passes'})")

    # Halve every bracket at once
    for _ in range(steps):
        middles = [(number, bracket.middle()) for number, bracket in enumerate(brackets)]
        verdicts = judge(middles)
        if len(verdicts) != len(middles):
            raise SimulationError(f"{label}: {len(verdicts)} verdicts came back for {len(middles)} gaps")
        for (number, gap), passed in zip(middles, verdicts):
            if passed:
                brackets[number].passing = gap
            else:
                brackets[number].failing = gap
    return [bracket.passing for bracket in brackets]
