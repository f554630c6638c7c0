"""Test setup."""

import sys
from pathlib import Path

# Put the repository root on the import path so that a bare pytest run finds cliprim
ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
