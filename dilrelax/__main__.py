import sys

from dilrelax.cli import main

sys.exit(main())
