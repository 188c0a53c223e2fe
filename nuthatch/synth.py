# =============================================================================
# nuthatch/synth.py    placement and routing with the widening retry
# =============================================================================

from nuthatch import SynthesisError
from nuthatch.place import finger_key, place
from nuthatch.route import route
from nuthatch.solver import Infeasible

RETRIES = 4
TRIALS  = 3


def metal_pitch(rules):
    return rules.nm("M1.a") + rules.nm("M1.b")


def reduce_core(placement, core):
    """Drop one net at a time from an infeasible set while it stays infeasible."""
    kept = list(core)
    for net in list(core):
        trial = [other for other in kept if other != net]
        if not trial:
            continue
        try:
            route(placement, only=trial)
        except Infeasible:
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


def attempt(circuit, rules, template, widened, history):
    """One placement and its routing, or the conflict that stops it."""
    placement = place(circuit, rules, template, widened)
    try:
        routing = route(placement)
    except Infeasible as error:
        return placement, None, error
    routing.history = history
    return placement, routing, None


def synthesise(circuit, rules, template, retries=RETRIES, trials=TRIALS):
    """Place and route, widening one gap at a time while routing is infeasible.

    Each step tries the best few gaps of the reduced conflict and keeps the
    first that routes; when none does, the best gap stays widened."""
    widened, history = {}, []
    placement, routing, conflict = attempt(circuit, rules, template, widened, history)
    if routing is not None:
        return routing
    for step in range(retries):
        core = reduce_core(placement, conflict.core)
        candidates = ranked_gaps(placement, core, widened)[:trials]
        if not candidates:
            raise SynthesisError(f"{circuit.path}: routing is infeasible and no gap holds a net of "
                                 f"the conflict {', '.join(core)}") from conflict
        history.append((placement.sites, core, candidates))
        first = None
        for key in candidates:
            trial = dict(widened)
            trial[key] = trial.get(key, 0) + metal_pitch(rules)
            trial_placement, routing, error = attempt(circuit, rules, template, trial, history)
            if routing is not None:
                return routing
            if first is None:
                first = (trial, trial_placement, error)
        widened, placement, conflict = first
    raise SynthesisError(f"{circuit.path}: routing still infeasible after {retries} widenings; "
                         f"last conflict between nets {', '.join(conflict.core)}") from conflict
