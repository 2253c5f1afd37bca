"""henlay command line."""

import sys

from henlay.draw import main

if __name__ == "__main__":
    sys.exit(main())
