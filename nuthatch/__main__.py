# =============================================================================
# nuthatch/__main__.py    entry point for python -m nuthatch
# =============================================================================

import sys

from nuthatch.cli import main

sys.exit(main())
