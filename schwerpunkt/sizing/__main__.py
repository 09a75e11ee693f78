import sys

from .sensor import main

sys.exit(main())
