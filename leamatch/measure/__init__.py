"""Measurements on netlists, each against a figure it must meet."""

from leamatch.ngspice import finite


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
