# =============================================================================
# nuthatch/synth.py    placement and routing in the loop of cuts and widenings
# =============================================================================

from dataclasses import dataclass

from nuthatch import SynthesisError
from nuthatch.place import arrangement, finger_key, place
from nuthatch.route import prepare, route, solve_routing
from nuthatch.solver import Infeasible, Ledger, LedgerSpent, SolverLimit

CUTS       = 4
WIDENINGS  = 4


@dataclass
class Try:
    sites: int
    widened: dict
    cuts: int
    status: str
    place_work: float
    route_work: float

    def line(self, number):
        widened = ", ".join(f"{key[1]}:{'/'.join(key[2:])}" for key in sorted(self.widened)) or "none"
        return (f"try {number}: {self.sites} sites, widened {widened}, cuts {self.cuts}, {self.status}, "
                f"place work {self.place_work:.2f}, route work {self.route_work:.2f}")


def metal_pitch(rules):
    return rules.nm("M1.a") + rules.nm("M1.b")


def reduce_core(placement, layout, core, ledger):
    """Least set of nets that stays infeasible. Only the model without net
    boxes decides, since a set that fails inside the boxes may still route
    without them; but proofs inside the boxes are cheap, so the conflict is
    reduced inside them first. When what is left routes without the boxes,
    the whole conflict is reduced again without them, with what was left
    first. Each reduction halves its candidates
    (QuickXplain). A solve that ends undecided proves nothing, so its set
    is never named."""
    def proven(nets, boxes):
        """Whether the nets are proven unroutable together."""
        try:
            solve_routing(layout, only=nets, boxes=boxes, ledger=ledger)
        except Infeasible:
            return True
        except SolverLimit:
            return False
        return False

    def inside(nets):
        return proven(nets, True)

    def infeasible(nets):
        return proven(nets, False)

    def quick(test, background, candidates, tested):
        """Least part of the candidates that, with the background, stays
        infeasible under the test."""
        if tested and test(background):
            return []
        if len(candidates) == 1:
            return list(candidates)
        half = len(candidates) // 2
        first, second = candidates[:half], candidates[half:]
        right = quick(test, background + first, second, True)
        left = quick(test, background + right, first, bool(right))
        return left + right

    # One net alone nearly always routes inside its box, the cheaper model.
    for net in core:
        if inside([net]) and infeasible([net]):
            return [net]
    # The whole conflict is infeasible inside the boxes, since it is
    # infeasible without them or was proven so inside them first. A set that
    # routes inside the boxes routes without them, so when nothing can be
    # dropped inside them nothing can be dropped at all.
    kept = quick(inside, [], list(core), False)
    if sorted(kept) == sorted(core) or infeasible(kept):
        return kept
    order = kept + [net for net in core if net not in kept]
    return quick(infeasible, [], order, False)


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

    def attempt(self, widened, cuts=(), sites=None):
        """One placement and its routing, or the conflict that stops it. With
        cuts in force the placement may be proven impossible, and then the
        placement is None."""
        spent = self.ledger.spent
        try:
            placement = place(self.circuit, self.rules, self.template, widened, self.ledger, cuts, sites)
        except Infeasible as error:
            if not cuts:
                raise
            self.record(sites, widened, cuts, "no placement left", self.ledger.spent - spent, 0.0)
            return None, None, None, error
        spent = self.ledger.spent
        layout = prepare(placement)
        try:
            self.last_conflict(layout)
            routing = route(placement, ledger=self.ledger, layout=layout)
        except Infeasible as error:
            self.record(placement.sites, widened, cuts, "unroutable", placement.work, self.ledger.spent - spent)
            return placement, layout, None, error
        except LedgerSpent:
            self.record(placement.sites, widened, cuts, "ledger spent", placement.work, self.ledger.spent - spent)
            raise
        self.record(placement.sites, widened, cuts, "routed", placement.work, self.ledger.spent - spent)
        routing.history = list(self.tries)
        routing.ledger = self.ledger
        return placement, layout, routing, None

    def last_conflict(self, layout):
        """Raise Infeasible when the nets of the last core still cannot be
        routed together, which proves the placement unroutable on a model of
        those nets alone. A solve that ends undecided leaves the question to
        the routing of every net."""
        if not self.core:
            return
        try:
            solve_routing(layout, only=self.core, boxes=False, ledger=self.ledger)
        except SolverLimit:
            pass

    def record(self, sites, widened, cuts, status, place_work, route_work):
        self.tries.append(Try(sites, dict(widened), len(cuts), status, place_work, route_work))
        self.log(self.tries[-1].line(len(self.tries)))

    def reduce(self, placement, layout, conflict):
        spent = self.ledger.spent
        self.core = conflict.core
        self.core = sorted(reduce_core(placement, layout, conflict.core, self.ledger))
        self.log(f"core of the last unroutable try: {' '.join(self.core)}, "
                 f"work {self.ledger.spent - spent:.2f}")

    def widen(self, placement, widened):
        """The widening after the tries at one width: the first ranked gap
        of the last core, one Metal1 pitch more."""
        ranked = ranked_gaps(placement, self.core, widened)
        if not ranked:
            raise SynthesisError(f"{self.circuit.path}: routing is infeasible and no gap holds a net of "
                                 f"the conflict {', '.join(self.core)}")
        key = ranked[0]
        return {**widened, key: widened.get(key, 0) + metal_pitch(self.rules)}

    def run(self, cuts=CUTS, widenings=WIDENINGS):
        """Place and route. While routing is proven infeasible, place again at
        the same width with a cut on the arrangement of the reduced core's
        fingers and its mirror image, up to the given number of cuts; then
        widen the first gap of the last core and try again in the same way."""
        path = self.circuit.path
        widened, last = {}, None
        try:
            for step in range(widenings + 1):
                if step:
                    widened = self.widen(last, widened)
                excluded, sites = [], None
                for _ in range(cuts + 1):
                    placement, layout, routing, conflict = self.attempt(widened, excluded, sites)
                    if routing is not None:
                        return routing
                    if placement is None:
                        break
                    last, sites = placement, placement.sites
                    self.reduce(placement, layout, conflict)
                    excluded.append(arrangement(placement, self.core))
        except LedgerSpent as error:
            core = ", ".join(self.core) or "none found yet"
            raise LedgerSpent(f"{path}: the work ledger of {self.ledger.total:g} is spent after "
                              f"{len(self.tries)} tries; last conflict between nets {core}") from error
        raise SynthesisError(f"{path}: routing still infeasible after {len(self.tries)} tries and "
                             f"{widenings} widenings; last reduced conflict between nets {', '.join(self.core)}")


def synthesise(circuit, rules, template, cuts=CUTS, widenings=WIDENINGS, ledger=None, log=None):
    return Synthesis(circuit, rules, template, ledger, log).run(cuts, widenings)
