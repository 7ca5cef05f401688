"""doorstep entry point."""

import sys

from doorstep.cli import main

sys.exit(main())
