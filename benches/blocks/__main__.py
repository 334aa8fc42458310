"""Model bench: python3 -m benches.blocks"""

import sys

from benches.blocks.bench import main

sys.exit(main())
