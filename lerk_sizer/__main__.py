# lerk-sizer entry point

import sys

from .cli import main

# Print progress a line at a time, also into a pipe
sys.stdout.reconfigure(line_buffering=True)

sys.exit(main())
