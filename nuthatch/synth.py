# =============================================================================
# nuthatch/synth.py    placement and routing in the loop of cuts and widenings
# =============================================================================

from dataclasses import dataclass

from nuthatch import SynthesisError
from nuthatch.place import arrangement, place
from nuthatch.route import prepare, route, solve_routing
from nuthatch.solver import Infeasible, Ledger, LedgerSpent, SolverLimit

CUTS       = 4
WIDENINGS  = 4


@dataclass
class Try:
    sites: int
    room: dict
    cuts: int
    status: str
    place_work: float
    route_work: float
    density: int = None
    swaps: int = None
    size: dict = None

    def line(self, number):
        room = ", ".join(f"{net} {amount}" for net, amount in sorted(self.room.items())) or "none"
        density, swaps = ("-" if value is None else value for value in (self.density, self.swaps))
        text = (f"try {number}: {self.sites} sites, density {density}, swaps {swaps}, room {room}, "
                f"cuts {self.cuts}, {self.status}, place work {self.place_work:.2f}, "
                f"route work {self.route_work:.2f}")
        if self.size:
            size = self.size
            text += (f", {size['poly']} poly nodes, {size['metal']} Metal1 nodes, {size['pads']} pads, "
                     f"{size['pairs']} spacing pairs, table {size['table']:.1f} s")
        return text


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


def passed_nets(fixed, core):
    """Nets with a contact column inside the span of a net of the core,
    other than that net itself."""
    passed = set()
    for net in core:
        xs = [column.x for column in fixed.gates if column.net == net]
        xs += [contact.x for contact in fixed.contacts if contact.net == net]
        if len(xs) < 2:
            continue
        low, high = min(xs), max(xs)
        passed |= {contact.net for contact in fixed.contacts if low < contact.x < high and contact.net != net}
    return sorted(passed)


class Synthesis:
    """Tries of one cell, each a placement and its routing, on one ledger."""

    def __init__(self, circuit, rules, template, ledger=None, log=None):
        self.circuit, self.rules, self.template = circuit, rules, template
        self.ledger = ledger or Ledger()
        self.log = log or (lambda line: None)
        self.tries = []
        self.core = ()
        self.widenings = []

    def attempt(self, room, cuts=(), sites=None):
        """One placement and its routing, or the conflict that stops it. With
        cuts in force the placement may be proven impossible, and then the
        placement is None. A conflict raised by the last core alone carries
        repeated = True."""
        spent = self.ledger.spent
        try:
            placement = place(self.circuit, self.rules, self.template, room, self.ledger, cuts, sites)
        except Infeasible as error:
            if not cuts:
                raise
            self.record(Try(sites, dict(room), len(cuts), "no placement left", self.ledger.spent - spent, 0.0))
            return None, None, None, error
        except LedgerSpent:
            self.record(Try(sites, dict(room), len(cuts), "ledger spent in placement", self.ledger.spent - spent, 0.0))
            raise
        spent = self.ledger.spent
        layout = prepare(placement)

        def record(status):
            self.record(Try(placement.sites, dict(room), len(cuts), status, placement.work,
                            self.ledger.spent - spent, placement.density, placement.swaps, layout.size()))
        try:
            if self.last_conflict(layout):
                record("unroutable, last core")
                error = Infeasible("the last core is still unroutable", core=self.core)
                error.repeated = True
                return placement, layout, None, error
            routing = route(placement, ledger=self.ledger, layout=layout)
        except Infeasible as error:
            record("unroutable")
            error.repeated = False
            return placement, layout, None, error
        except LedgerSpent:
            record("ledger spent")
            raise
        record("routed")
        routing.history = list(self.tries)
        routing.ledger = self.ledger
        return placement, layout, routing, None

    def last_conflict(self, layout):
        """Whether the nets of the last core are proven unroutable together on
        a model of those nets alone. A solve that ends undecided leaves the
        question to the routing of every net."""
        if not self.core:
            return False
        try:
            solve_routing(layout, only=self.core, boxes=False, ledger=self.ledger)
        except Infeasible:
            return True
        except SolverLimit:
            pass
        return False

    def record(self, attempt):
        self.tries.append(attempt)
        self.log(attempt.line(len(self.tries)))

    def reduce(self, placement, layout, conflict):
        """The least core of a new conflict. Returns whether it repeats the last one."""
        spent = self.ledger.spent
        last = list(self.core)
        self.core = conflict.core
        self.core = sorted(reduce_core(placement, layout, conflict.core, self.ledger))
        self.log(f"core of the last unroutable try: {' '.join(self.core)}, "
                 f"work {self.ledger.spent - spent:.2f}")
        return self.core == last

    def widen(self, layout, room):
        """One Metal1 pitch more room at the contact columns of every net
        whose contacts the last core's nets had to pass."""
        nets = passed_nets(layout.grid.fixed, self.core)
        if not nets:
            raise SynthesisError(f"{self.circuit.path}: routing is infeasible and the nets of the conflict "
                                 f"{', '.join(self.core)} pass no contact column")
        pitch = metal_pitch(self.rules)
        self.widenings.append(self.ledger.spent)
        self.log(f"widening {len(self.widenings)}: room at the contacts of {' '.join(nets)}, "
                 f"work so far {self.ledger.spent:.2f}")
        return {**room, **{net: room.get(net, 0) + pitch for net in nets}}

    def run(self, cuts=CUTS, widenings=WIDENINGS):
        """Place and route. While routing is proven infeasible with a new
        core, place again at the same width with a cut on the arrangement of
        the core's fingers and its mirror image. When the core repeats, when
        the cuts leave no placement, or after the last cut, give the core's
        passed nets more room and start again."""
        path = self.circuit.path
        room, excluded, sites, last = {}, [], None, None
        try:
            while True:
                placement, layout, routing, conflict = self.attempt(room, excluded, sites)
                if routing is not None:
                    return routing
                repeated = placement is None
                if placement is not None:
                    last, sites = layout, placement.sites
                    repeated = conflict.repeated or self.reduce(placement, layout, conflict)
                if not repeated and len(excluded) < cuts:
                    excluded.append(arrangement(placement, self.core))
                    continue
                if len(self.widenings) == widenings:
                    break
                room, excluded, sites = self.widen(last, room), [], None
        except LedgerSpent as error:
            core = ", ".join(self.core) or "none found yet"
            raise LedgerSpent(f"{path}: the work ledger of {self.ledger.total:g} is spent after "
                              f"{len(self.tries)} tries; last conflict between nets {core}") from error
        raise SynthesisError(f"{path}: routing still infeasible after {len(self.tries)} tries and "
                             f"{widenings} widenings; last reduced conflict between nets {', '.join(self.core)}")


def synthesise(circuit, rules, template, cuts=CUTS, widenings=WIDENINGS, ledger=None, log=None):
    return Synthesis(circuit, rules, template, ledger, log).run(cuts, widenings)
