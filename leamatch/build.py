"""Build the layouts of named cells: python -m leamatch.build CELL [CELL ...]"""

import argparse
import sys
from pathlib import Path

from leamatch.primitives import (capacitor_array, cascode_mirror, guard_ring, input_pair, shielded_route,
                                 transmission_gate)

ARRAYS = {name: {"counts": counts, "matched": capacitor_array.PATH_MATCHED}
          for name, counts in capacitor_array.RESONATOR_ARRAYS.items()}
ARRAYS.update(capacitor_array.LIMIT_ARRAYS)

MOS_CELLS = {
    "input_pair": lambda build: input_pair.build("input_pair", build_dir=build),
    "cascode_mirror": lambda build: cascode_mirror.build("cascode_mirror", build_dir=build),
    "cascode_mirror_p": lambda build: cascode_mirror.build("cascode_mirror_p", variant="pmos",
                                                           build_dir=build),
    "ring_substrate": lambda build: guard_ring.build("ring_substrate", "substrate", build_dir=build),
    "ring_nwell": lambda build: guard_ring.build("ring_nwell", "nwell", build_dir=build),
    "transmission_gate": lambda build: transmission_gate.build("transmission_gate", build_dir=build),
    "shielded_route": lambda build: shielded_route.build("shielded_route", build_dir=build),
}

CELLS = [*ARRAYS, *MOS_CELLS]


def build_array(cell, build, show_map):
    placement, geometry, gds = capacitor_array.build(cell, build_dir=build, **ARRAYS[cell])
    print(f"{cell}: {placement.rows} x {placement.cols} units and a dummy ring, "
          f"{geometry.width:.2f} x {geometry.height:.2f} um of plates, {gds}")
    if show_map:
        print(placement.text())
        if placement.centred is False:
            print("the smallest matched pairs could not be kept nearest the centre")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m leamatch.build")
    parser.add_argument("cells", nargs="+", help=f"one or more of {', '.join(CELLS)}")
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--map", action="store_true", help="print each array's placement, top row first")
    args = parser.parse_args(argv)
    unknown = [c for c in args.cells if c not in CELLS]
    if unknown:
        parser.error(f"unknown cell {', '.join(unknown)}; known cells are {', '.join(CELLS)}")
    for cell in args.cells:
        if cell in ARRAYS:
            build_array(cell, args.build, args.map)
        else:
            geometry, gds = MOS_CELLS[cell](args.build)
            print(f"{cell}: {len(geometry.devices)} devices, {gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
