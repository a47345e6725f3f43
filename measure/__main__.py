# ------------------------------------------------------------------------------
# __main__.py: python3 -m measure BENCH [--dir PATH]
# ------------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

from . import MeasureError
from .benches import BENCHES


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure",
                                     description="Print the figures of one sign-off bench run.")
    parser.add_argument("bench", choices=list(BENCHES))
    parser.add_argument("--dir", type=Path, help="run folder, in place of $SIGNOFF_DIR")
    args = parser.parse_args(argv)

    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("measure: no run folder: set SIGNOFF_DIR or give --dir", file=sys.stderr)
        return 2

    try:
        lines = BENCHES[args.bench](Path(folder))
    except (MeasureError, OSError) as error:
        print(f"measure {args.bench}: {error}", file=sys.stderr)
        return 1

    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
