import sys

from benches.crossing.bench import main

sys.exit(main())
