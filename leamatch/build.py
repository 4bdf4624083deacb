"""Build the layouts of named cells: python -m leamatch.build CELL [CELL ...]"""

import argparse
import sys
from pathlib import Path

from leamatch.primitives import capacitor_array

CELLS = {name: {"counts": counts, "matched": capacitor_array.PATH_MATCHED}
         for name, counts in capacitor_array.RESONATOR_ARRAYS.items()}
CELLS.update(capacitor_array.LIMIT_ARRAYS)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m leamatch.build")
    parser.add_argument("cells", nargs="+", help=f"one or more of {', '.join(CELLS)}")
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--map", action="store_true", help="print each placement, top row first")
    args = parser.parse_args(argv)
    unknown = [c for c in args.cells if c not in CELLS]
    if unknown:
        parser.error(f"unknown cell {', '.join(unknown)}; known cells are {', '.join(CELLS)}")
    for cell in args.cells:
        placement, geometry, gds = capacitor_array.build(cell, build_dir=args.build, **CELLS[cell])
        print(f"{cell}: {placement.rows} x {placement.cols} units and a dummy ring, "
              f"{geometry.width:.2f} x {geometry.height:.2f} um of plates, {gds}")
        if args.map:
            print(placement.text())
            if placement.centred is False:
                print("the smallest matched pairs could not be kept nearest the centre")
    return 0


if __name__ == "__main__":
    sys.exit(main())
