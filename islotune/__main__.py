import sys

from islotune.cli import main

sys.exit(main())
