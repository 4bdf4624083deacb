"""Read MOS primitives back from their GDS: transistors with their nets and places, the finger
pattern and centroids, the guard ring and the distance of every NMOS to a substrate tie."""

from leamatch.checks.guards import Ring, check_ring
from leamatch.checks.readback import LayoutCheckError, read
from leamatch.kit import get_kit


# finger pattern and centroids

def row_pattern(transistors, letters):
    """One letter for each transistor from left to right, by its gate net; '?' for any other."""
    ordered = sorted(transistors, key=lambda t: t.x)
    return "".join(letters.get(t.gate, "?") for t in ordered)


def check_pattern(readback, letters, expected, kind="NMOS"):
    found = row_pattern([t for t in readback.transistors if t.kind == kind], letters)
    if found != expected:
        raise LayoutCheckError(f"finger pattern: {found} in the layout, {expected} expected")
    return found


def centroid(transistors):
    weight = sum(t.w for t in transistors)
    return (sum(t.x * t.w for t in transistors) / weight, sum(t.y * t.w for t in transistors) / weight)


def check_common_centroid(groups, tolerance=0.001):
    """Every group of transistors must have its centroid where the first group has it, within
    tolerance um in x and y."""
    empty = [name for name, members in groups.items() if not members]
    if empty:
        raise LayoutCheckError(f"common centroid: no transistor found for {', '.join(empty)}")
    centres = {name: centroid(members) for name, members in groups.items()}
    first = next(iter(centres))
    for name, (x, y) in centres.items():
        dx, dy = x - centres[first][0], y - centres[first][1]
        if abs(dx) > tolerance or abs(dy) > tolerance:
            raise LayoutCheckError(f"common centroid: {name} lies ({dx:+.4f}, {dy:+.4f}) um from "
                                   f"{first}, beyond {tolerance} um")
    return centres


def members(readback, gate, diffusions, kind="NMOS"):
    return [t for t in readback.transistors if t.kind == kind and t.connects(gate, diffusions)]


# tie distance

def check_tie_distance(readback, limit, ring="substrate"):
    """Every part of every NMOS Activ within limit um of a substrate tap (LU.b), or of every PMOS
    Activ within limit um of an n-well tap (LU.a)."""
    dbu = readback.dbu
    kind, rule = ("NMOS", "LU.b") if ring == "substrate" else ("PMOS", "LU.a")
    activ = readback.nmos_activ if ring == "substrate" else readback.pmos_activ
    taps = readback.taps[ring]
    if not activ.is_empty() and taps.is_empty():
        raise LayoutCheckError(f"tie distance: {kind} Activ and no {ring} tap")
    far = activ - taps.sized(round(limit / dbu))
    if not far.is_empty():
        box = far.bbox()
        raise LayoutCheckError(f"tie distance: {kind} Activ at ({box.left * dbu:.2f}, "
                               f"{box.bottom * dbu:.2f}) um lies more than {limit} um from a {ring} "
                               f"tap ({rule})")


# transmission gate

SWITCH_PHASES = {"NMOS": ("clk", "clkb"), "PMOS": ("clkb", "clk")}    # main gate, dummy gate
SWITCH_RINGS = {"NMOS": Ring("substrate", "vss", "nmos"), "PMOS": Ring("nwell", "vdd", "pmos")}


def describe(transistor):
    return f"{transistor.kind} at ({transistor.x:.2f}, {transistor.y:.2f}) um, gate {transistor.gate}, " \
           f"diffusions {' and '.join(transistor.diffusions)}"


def check_switch(readback, dummies=True, tolerance=0.01):
    """The main devices from a to b on their phase, and the dummies with both diffusions on b on
    the other phase, half the main width and the main length; each kind in its own ring."""
    for kind, (phase, other_phase) in SWITCH_PHASES.items():
        main = members(readback, phase, ("a", "b"), kind)
        dummy = members(readback, other_phase, ("b", "b"), kind)
        if not main:
            raise LayoutCheckError(f"switch: no {kind} from a to b with its gate on {phase}")
        stray = [t for t in readback.transistors if t.kind == kind and t not in main and t not in dummy]
        if stray:
            raise LayoutCheckError(f"dummies: {len(stray)} {kind} transistors are neither main devices "
                                   f"nor dummies on b, the first a {describe(stray[0])}")
        width = sum(t.w for t in main)
        if not dummies:
            if dummy:
                raise LayoutCheckError(f"dummies: {len(dummy)} {kind} dummies found where none are drawn")
        elif not dummy:
            raise LayoutCheckError(f"dummies: no {kind} dummy on b with its gate on {other_phase}")
        elif abs(sum(t.w for t in dummy) - width / 2) > tolerance:
            raise LayoutCheckError(f"dummies: the {kind} dummies have {sum(t.w for t in dummy):g} um of "
                                   f"width, half of the main {width:g} um is {width / 2:g} um")
        lengths = {t.l for t in main + dummy}
        if len(lengths) > 1:
            raise LayoutCheckError(f"dummies: the {kind} devices have lengths {sorted(lengths)} um, "
                                   f"the dummies must have the main length")
        check_ring(readback, SWITCH_RINGS[kind])
    check_tie_distance(readback, TIE_DISTANCE, "substrate")
    check_tie_distance(readback, TIE_DISTANCE, "nwell")


# the built cells, for make check-layout

PAIR_LETTERS = {"ga": "A", "gb": "B", "vss": "D"}
MIRRORS = {"cascode_mirror": ("NMOS", "vss", "substrate"), "cascode_mirror_p": ("PMOS", "vdd", "nwell")}
RINGS = {"ring_substrate": ("substrate", "vss"), "ring_nwell": ("nwell", "vdd")}
TIE_DISTANCE = get_kit("ihp-sg13g2").substrate_tie_distance_max


def mirror_groups(readback, kind="NMOS", rail="vss"):
    return {"mirror reference": members(readback, "iin", (rail, "x1"), kind),
            "mirror output": members(readback, "iin", (rail, "x2"), kind),
            "cascode reference": members(readback, "gc", ("iin", "x1"), kind),
            "cascode output": members(readback, "gc", ("out", "x2"), kind)}


def pair_pattern(fingers):
    """The pair's fingers from left to right: ABBA groups of two-finger columns between two
    dummies. Written here apart from the generator, so that a generator fault cannot move both."""
    return "D" + "AABBBBAA" * (fingers // 4) + "D"


def check_pair(readback, fingers):
    check_pattern(readback, PAIR_LETTERS, pair_pattern(fingers))
    check_common_centroid({"A": members(readback, "ga", ("s", "da")),
                           "B": members(readback, "gb", ("s", "db"))})
    check_ring(readback, Ring("substrate", "vss", "nmos"))
    check_tie_distance(readback, TIE_DISTANCE)


def check_mirror(readback, kind, rail, ring):
    check_common_centroid(mirror_groups(readback, kind, rail))
    check_ring(readback, Ring(ring, rail, kind.lower()))
    check_tie_distance(readback, TIE_DISTANCE, ring)


def main(argv=None):
    import argparse
    from pathlib import Path

    from leamatch.checks import report
    from leamatch.primitives import guard_ring, input_pair

    parser = argparse.ArgumentParser(prog="python -m leamatch.checks.mos_layout")
    parser.add_argument("--build", type=Path, default=Path("build"))
    args = parser.parse_args(argv)
    gds = args.build / "gds"
    checks = [("input_pair", lambda r: check_pair(r, input_pair.PLAN["fingers"])),
              ("transmission_gate", check_switch)]
    checks += [(cell, lambda r, spec=spec: check_mirror(r, *spec)) for cell, spec in MIRRORS.items()]
    checks += [(cell, lambda r, spec=spec: check_ring(r, Ring(*spec, (0.0, 0.0, *guard_ring.OTA_BOX))))
               for cell, spec in RINGS.items()]
    failed = 0
    for cell, check in checks:
        try:
            check(read(gds / f"{cell}.gds", cell))
        except LayoutCheckError as err:
            failed += report(cell, [err])
        else:
            report(cell, [])
    return 1 if failed else 0


if __name__ == "__main__":
    import sys

    sys.exit(main())
