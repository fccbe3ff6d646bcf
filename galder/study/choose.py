from dataclasses import dataclass, field

from .grid import Point
from .margins import Margins

TYPICAL = "tt_025C_1v80"
# DATA-edge delays this close to the fastest count as a tie, which the narrower cell takes
TIE = 0.01


@dataclass
class Outcome:
    point: Point
    status: str = "ok"      # ok, or the step that failed
    reason: str = ""
    sites: int = None
    data: dict = field(default_factory=dict)        # corner -> the slowest DATA-edge arc, s
    arcs: dict = field(default_factory=dict)        # corner -> the inputs of that arc
    other: dict = field(default_factory=dict)       # corner -> the other edge, s
    energy: float = None                            # J per cycle at the typical corner
    margins: Margins = None
    seconds: float = 0.0
    front: bool = False
    chosen: bool = False

    @property
    def ok(self):
        return self.status == "ok"

    @property
    def delay(self):
        return self.data[TYPICAL]

    @property
    def qualifies(self):
        return self.ok and not self.margins.failures


def beats(one, other):
    """No worse in DATA delay at tt, tightest margin and width, and better in one of them."""
    ours, theirs = one.margins.tightest[0], other.margins.tightest[0]
    if one.delay > other.delay or ours < theirs or one.sites > other.sites:
        return False
    return one.delay < other.delay or ours > theirs or one.sites < other.sites


def mark_front(outcomes):
    judged = [outcome for outcome in outcomes if outcome.ok]
    for outcome in outcomes:
        outcome.front = outcome.ok and not any(beats(other, outcome) for other in judged if other is not outcome)


def choose(outcomes):
    """The fastest point that meets the rule, ties within TIE going to the narrower; none if none meets it. Also
    the points of the tie."""
    qualifying = [outcome for outcome in outcomes if outcome.qualifies]
    for outcome in outcomes:
        outcome.chosen = False
    if not qualifying:
        return None, []
    fastest = min(outcome.delay for outcome in qualifying)
    tied = [outcome for outcome in qualifying if outcome.delay <= fastest * (1 + TIE)]
    chosen = min(tied, key=lambda outcome: (outcome.sites, outcome.delay, outcome.point.name))
    chosen.chosen = True
    return chosen, tied
