# ----------------------------------------------------------------------
# __main__.py  Entry point for python -m eisdrive
# ----------------------------------------------------------------------

import sys

from eisdrive.cli import main

sys.exit(main())
