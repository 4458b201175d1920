"""Lets the tests import the project's pyrac package from the work tree,
whichever folder pytest is started from."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
