"""Post step of the tdc bench: python3 -m benches.tdc_measure, run from the project's root."""

import sys

from namsan.detector import main

if __name__ == "__main__":
    sys.exit(main(sys.argv))
