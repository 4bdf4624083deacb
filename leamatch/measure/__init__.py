"""Measurements on netlists, each against a figure it must meet."""

import argparse
import os
import sys
from pathlib import Path

from leamatch.ngspice import NgspiceError, finite


def check_within(measured, reference, tolerance, error, name, unit, scale):
    """Relative error of measured against reference, raised as error beyond tolerance (a
    fraction). scale turns both figures into unit for the message."""
    finite(f"measured {name}", measured, error)
    finite(f"reference {name}", reference, error)
    finite("tolerance", tolerance, error)
    if not reference > 0:
        raise error(f"reference {name} {reference * scale:.4g} {unit} is not positive")
    relative = measured / reference - 1
    if abs(relative) > tolerance:
        raise error(f"measured {name} {measured * scale:.4g} {unit} is {relative:+.2%} off "
                    f"{reference * scale:.4g} {unit}, beyond {tolerance:.0%}")
    return relative


def post_script(bench, description, figures_of, argv=None):
    """The command of a bench's post script: the figures that figures_of gives for the run folder named
    in argv, or else in $SIGNOFF_DIR, printed as `name = value`. Returns 0, or 1 with the error on
    stderr."""
    parser = argparse.ArgumentParser(prog=f"python -m leamatch.measure.{bench}", description=description)
    parser.add_argument("run_dir", type=Path, nargs="?", help="the run's folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    run_dir = args.run_dir or os.environ.get("SIGNOFF_DIR")
    try:
        if not run_dir:
            raise ValueError("no run folder given and SIGNOFF_DIR is not set")
        figures = figures_of(run_dir)
    except (ValueError, NgspiceError, OSError) as error:
        print(f"{bench}: {' '.join(str(error).split())}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
