import sys

from tensyn.cli import main

sys.exit(main())
