"""Draw cells into build/gds"""

import argparse
import sys
import time

from layout import generator


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run each cell's wiring script and write its GDS.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--to", default="build/gds")
    args = parser.parse_args(argv)
    for name in args.cells:
        start = time.time()
        cell = generator.build(name)
        path = f"{args.to}/{name}.gds"
        cell.write(path)
        print(f"drew {name} in {cell.sites} sites to {path} ({time.time() - start:.1f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
