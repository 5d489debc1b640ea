"""A plain block deck run through the corner's header and cells, with its CPU time."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import at_code  # noqa: E402

if __name__ == "__main__":
    sys.exit(at_code.main(sys.argv, search=False))
