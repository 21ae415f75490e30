import sys

from zirc.cli import main

sys.exit(main())
