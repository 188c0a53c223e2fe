# =============================================================================
# nuthatch/synth.py    placement and routing with the widening retry
# =============================================================================

from dataclasses import dataclass

from nuthatch import SynthesisError
from nuthatch.place import finger_key, place
from nuthatch.route import prepare, route, solve_routing
from nuthatch.solver import Infeasible, Ledger, LedgerSpent, SolverLimit

RETRIES = 4
TRIALS  = 3


@dataclass
class Try:
    sites: int
    widened: dict
    status: str
    place_work: float
    route_work: float

    def line(self, number):
        widened = ", ".join(f"{key[1]}:{'/'.join(key[2:])}" for key in sorted(self.widened)) or "none"
        return (f"try {number}: {self.sites} sites, widened {widened}, {self.status}, "
                f"place work {self.place_work:.2f}, route work {self.route_work:.2f}")


def metal_pitch(rules):
    return rules.nm("M1.a") + rules.nm("M1.b")


def reduce_core(placement, layout, core, ledger):
    """Least set of nets that stays infeasible: one net alone where that
    fails, otherwise the set left by dropping one net at a time while it
    stays infeasible. Only the model without net boxes decides, since a set
    that fails inside the boxes may still route without them. A net whose
    solve ends undecided stays in the core."""
    def infeasible(nets, boxes=False):
        try:
            solve_routing(layout, only=nets, boxes=boxes, ledger=ledger)
        except Infeasible:
            return not boxes or infeasible(nets)
        except SolverLimit:
            return False
        return False

    # One net alone nearly always routes inside its box, the cheaper model.
    for net in core:
        if infeasible([net], boxes=True):
            return [net]
    kept = list(core)
    for net in list(core):
        trial = [other for other in kept if other != net]
        if len(trial) > 1 and infeasible(trial):
            kept = trial
    return kept


def gaps(placement):
    """Every gap of a placement, tied to the fingers on either side of it."""
    found = []
    for kind in ("p", "n"):
        slots = placement.rows[kind]
        first, last = slots[0], slots[-1]
        found.append((("end", kind, finger_key(first.finger), first.left), {first.left, first.gate}))
        for left, right in zip(slots, slots[1:]):
            key = ("pair", kind, *sorted((finger_key(left.finger), finger_key(right.finger))))
            found.append((key, {left.right, right.left, left.gate, right.gate}))
        found.append((("end", kind, finger_key(last.finger), last.right), {last.right, last.gate}))
    return found


def ranked_gaps(placement, core, widened):
    """Gaps that hold a net of the core, most such nets first, then those not
    yet widened, then row order."""
    ranked = []
    for order, (key, nets) in enumerate(gaps(placement)):
        score = len(nets & set(core))
        if score:
            ranked.append((-score, widened.get(key, 0), order, key))
    return [key for *_, key in sorted(ranked)]


class Synthesis:
    """Tries of one cell, each a placement and its routing, on one ledger."""

    def __init__(self, circuit, rules, template, ledger=None, log=None):
        self.circuit, self.rules, self.template = circuit, rules, template
        self.ledger = ledger or Ledger()
        self.log = log or (lambda line: None)
        self.tries = []
        self.core = ()

    def attempt(self, widened):
        """One placement and its routing, or the conflict that stops it."""
        placement = place(self.circuit, self.rules, self.template, widened, self.ledger)
        spent = self.ledger.spent
        layout = prepare(placement)
        try:
            routing = route(placement, ledger=self.ledger, layout=layout)
        except Infeasible as error:
            self.record(placement, widened, "unroutable", self.ledger.spent - spent)
            return placement, layout, None, error
        except LedgerSpent:
            self.record(placement, widened, "ledger spent", self.ledger.spent - spent)
            raise
        self.record(placement, widened, "routed", self.ledger.spent - spent)
        routing.history = list(self.tries)
        routing.ledger = self.ledger
        return placement, layout, routing, None

    def record(self, placement, widened, status, work):
        self.tries.append(Try(placement.sites, dict(widened), status, placement.work, work))
        self.log(self.tries[-1].line(len(self.tries)))

    def run(self, retries=RETRIES, trials=TRIALS):
        """Place and route, widening one gap at a time while routing is
        infeasible. Each step tries the best few gaps of the reduced conflict
        and keeps the first that routes; when none does, the best gap stays
        widened."""
        path = self.circuit.path
        widened = {}
        try:
            placement, layout, routing, conflict = self.attempt(widened)
            if routing is not None:
                return routing
            for step in range(retries):
                spent = self.ledger.spent
                self.core = conflict.core
                self.core = reduce_core(placement, layout, conflict.core, self.ledger)
                self.log(f"core of the last unroutable try: {' '.join(self.core)}, "
                         f"work {self.ledger.spent - spent:.2f}")
                candidates = ranked_gaps(placement, self.core, widened)[:trials]
                if not candidates:
                    raise SynthesisError(f"{path}: routing is infeasible and no gap holds a net of "
                                         f"the conflict {', '.join(self.core)}") from conflict
                first = None
                for key in candidates:
                    trial = dict(widened)
                    trial[key] = trial.get(key, 0) + metal_pitch(self.rules)
                    trial_placement, trial_layout, routing, error = self.attempt(trial)
                    if routing is not None:
                        return routing
                    if first is None:
                        first = (trial, trial_placement, trial_layout, error)
                widened, placement, layout, conflict = first
        except LedgerSpent as error:
            core = ", ".join(self.core) or "none found yet"
            raise LedgerSpent(f"{path}: the work ledger of {self.ledger.total:g} is spent after "
                              f"{len(self.tries)} tries; last conflict between nets {core}") from error
        raise SynthesisError(f"{path}: routing still infeasible after {retries} widenings; "
                             f"last reduced conflict between nets {', '.join(self.core)}") from conflict


def synthesise(circuit, rules, template, retries=RETRIES, trials=TRIALS, ledger=None, log=None):
    return Synthesis(circuit, rules, template, ledger, log).run(retries, trials)
