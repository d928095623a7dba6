import sys

from unacyc.cli import main

sys.exit(main())
