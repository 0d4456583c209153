import sys

from flow.bench import main

sys.exit(main())
