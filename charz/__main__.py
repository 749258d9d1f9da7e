"""Characteriser command line"""

import argparse
import os
import sys
import time
from pathlib import Path

from charz import cells, characterise, corners, liberty
from charz.cells import CellError
from charz.corners import CornerError
from charz.liberty import LibertyError
from charz.spice import SimulationError


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise cells on their extracted netlists and "
                                                 "write one Liberty file for each corner.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", action="append", help="corner of the locked limits (default: all)")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--runs", default="build/charz")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)
    command = "python3 -m charz " + " ".join(args.cells)

    start = time.time()
    try:
        known = corners.load()
        unknown = [name for name in args.corner or [] if name not in known]
        if unknown:
            raise CornerError(f"there is no corner {', '.join(unknown)} in the locked limits")
        chosen = [known[name] for name in (args.corner or known)]
        described = cells.load(args.cells, args.extracted, args.lef)
        results = characterise.characterise(described, chosen, args.runs, args.workers)
        for corner in chosen:
            path = Path(args.out) / f"crawl_{corner.name}.lib"
            liberty.write(path, f"crawl_{corner.name}", corner,
                          [results[corner.name, cell.name] for cell in described], command)
            print(f"wrote {path}")
    except (CellError, CornerError, LibertyError, SimulationError) as error:
        print(f"charz: {error}", file=sys.stderr)
        return 1
    print(f"characterised {len(described)} cells at {len(chosen)} corners in {time.time() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
