import sys

from ubmorph.cli import main

sys.exit(main())
