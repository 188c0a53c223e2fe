# =============================================================================
# nuthatch/solver.py    CP-SAT settings and result rule
# =============================================================================

from ortools.sat.python import cp_model

from nuthatch import SynthesisError

SEED = 1

# Work limits are deterministic-time counts, so a result never depends on the
# load of the machine.
PLACE_WORK = 20.0
ROUTE_WORK = 60.0


class SolverLimit(SynthesisError):
    """The model was neither solved to optimum nor proven infeasible."""


class Infeasible(SynthesisError):
    """The model was proven infeasible."""

    def __init__(self, message, core=()):
        super().__init__(message)
        self.core = list(core)


def solve(model, work, what, assumptions=(), names=None):
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = SEED
    solver.parameters.max_deterministic_time = work
    solver.parameters.log_search_progress = False
    model.ClearAssumptions()
    if assumptions:
        model.AddAssumptions(list(assumptions))
    status = solver.Solve(model)
    if status == cp_model.OPTIMAL:
        return solver
    if status == cp_model.INFEASIBLE:
        core = []
        if assumptions:
            core = list(solver.SufficientAssumptionsForInfeasibility())
            if names is not None:
                core = sorted(names.get(index, index) for index in core)
        raise Infeasible(f"{what}: proven infeasible", core)
    raise SolverLimit(f"{what}: {solver.StatusName(status)} after a work limit of {work}"
                      " (only OPTIMAL gives a layout)")
