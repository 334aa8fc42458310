"""Loop benches: python3 -m benches.loop MODE"""

import sys

from benches.loop.loop import main

sys.exit(main(sys.argv))
