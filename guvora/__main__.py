import sys

from guvora.cli import main

sys.exit(main())
