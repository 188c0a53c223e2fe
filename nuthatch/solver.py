# =============================================================================
# nuthatch/solver.py    CP-SAT settings, work ledger and result rule
# =============================================================================

from ortools.sat.python import cp_model

from nuthatch import SynthesisError

SEED = 1

# Work limits are deterministic-time counts, so a result never depends on the
# load of the machine.
PLACE_WORK   = 20.0
ROUTE_WORK   = 20.0
SHORTEN_WORK = 5.0
CELL_WORK    = 60.0


class SolverLimit(SynthesisError):
    """The model was neither solved to optimum nor proven infeasible."""


class Infeasible(SynthesisError):
    """The model was proven infeasible."""

    def __init__(self, message, core=()):
        super().__init__(message)
        self.core = list(core)


class LedgerSpent(SynthesisError):
    """A cell used up its work over all its solves."""


class Ledger:
    """Solver work of one cell, counted over every solve of its synthesis."""

    def __init__(self, total=CELL_WORK):
        self.total = total
        self.spent = 0.0
        self.solves = []

    @property
    def left(self):
        return max(0.0, self.total - self.spent)

    def charge(self, what, work):
        self.spent += work
        self.solves.append((what, work))


def solve(model, work, what, ledger=None):
    """Solve to OPTIMAL or raise. A limit set by the ledger rather than by
    the model raises LedgerSpent. Infeasibility is proven on the model as
    given; the caller finds the conflict by solving smaller models, since
    proofs under assumptions ran to the work limit where the same model
    with the literals fixed was proven infeasible at once."""
    limit = work
    if ledger is not None:
        if ledger.left <= 0:
            raise LedgerSpent(f"{what}: the work ledger of {ledger.total:g} is spent")
        limit = min(work, ledger.left)
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = SEED
    solver.parameters.max_deterministic_time = limit
    solver.parameters.log_search_progress = False

    # Presolve probing took about three quarters of the work of a routing
    # proof, and with it the first routing of nq_tbufq_2 ran out its limit.
    solver.parameters.cp_model_probing_level = 0
    status = solver.Solve(model)
    if ledger is not None:
        ledger.charge(what, solver.deterministic_time)
    if status == cp_model.OPTIMAL:
        return solver
    if status == cp_model.INFEASIBLE:
        error = Infeasible(f"{what}: proven infeasible")
    elif limit < work:
        error = LedgerSpent(f"{what}: {solver.StatusName(status)} when the work ledger of "
                            f"{ledger.total:g} ran out")
    else:
        error = SolverLimit(f"{what}: {solver.StatusName(status)} after a work limit of {limit:g}"
                            " (only OPTIMAL gives a layout)")
    error.work = solver.deterministic_time
    raise error
