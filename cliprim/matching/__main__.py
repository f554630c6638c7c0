"""Command line of the matching check."""

import sys

from cliprim.matching import main

sys.exit(main())
