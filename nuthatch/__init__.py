# =============================================================================
# nuthatch/__init__.py    layout synthesiser for the nq cell library
# =============================================================================

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TECH = ROOT / "tech"


class SynthesisError(Exception):
    """Raised for any input or solver result that gives no layout."""
