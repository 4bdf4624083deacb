"""Read MOS primitives back from their GDS: transistors with their nets and places, the finger
pattern and centroids, the guard ring and the distance of every NMOS to a substrate tie."""

import math
from dataclasses import dataclass

from leamatch.gds import GdsError, read_cell
from leamatch.kit import get_kit

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "via1": (19, 0),
    "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0),
    "psd": (14, 0), "nwell": (31, 0),
}
TEXTS = {"metal1": (8, 25), "metal3": (30, 25), "metal4": (50, 25)}
STACK = ("metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4")

# contacts along a ring: none of its centre line may be farther than this from a cut
CONTACT_REACH = 0.5
SAMPLE_STEP = 0.5


class LayoutCheckError(AssertionError):
    pass


@dataclass
class Transistor:
    kind: str
    x: float
    y: float
    w: float
    l: float
    gate: str
    diffusions: tuple

    def connects(self, gate, diffusions):
        return self.gate == gate and sorted(self.diffusions) == sorted(diffusions)


@dataclass
class Readback:
    transistors: list
    taps: dict          # "substrate" or "nwell" -> kdb.Region of tap Activ, in database units
    metal1: object
    cont: object
    nmos_activ: object
    pmos_activ: object
    tap_nets: dict      # "substrate" or "nwell" -> set of net names on the taps
    dbu: float
    extraction: object = None   # the regions above live in its store


def point_inside(polygon):
    piece = polygon.decompose_convex()[0]
    return piece.bbox().center()


def read(gds, cell):
    """Transistors, taps and their nets, from the flattened cell and the labels of its top level."""
    import klayout.db as kdb

    try:
        layout, top = read_cell(gds, cell)
    except GdsError as err:
        raise LayoutCheckError(str(err)) from None

    # labels of the top cell alone; the generator's device cells carry labels of their own
    labels = []
    for metal, (layer, datatype) in TEXTS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.append((metal, shape.text_string, shape.text.x, shape.text.y))
    if not labels:
        raise LayoutCheckError(f"{gds}: {cell} has no net labels")
    top.flatten(-1, True)

    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            index = layout.insert_layer(kdb.LayerInfo(layer, datatype))
        layers[name] = l2n.make_polygon_layer(index, name)

    activ, poly, psd, nwell = layers["activ"], layers["gatpoly"], layers["psd"], layers["nwell"]
    gate = activ & poly
    transistor_activ = activ.interacting(gate)
    tap = activ - transistor_activ
    nsd = transistor_activ - poly - psd - nwell
    psd_fet = (transistor_activ - poly) & psd & nwell
    ngate, pgate = gate - nwell, gate & nwell
    substrate_tap = (tap & psd) - nwell
    nwell_tap = (tap - psd) & nwell
    for name, layer in (("nsd", nsd), ("psd_fet", psd_fet), ("ngate", ngate), ("pgate", pgate),
                        ("substrate_tap", substrate_tap), ("nwell_tap", nwell_tap)):
        l2n.register(layer, name)

    l2n.extract_devices(kdb.DeviceExtractorMOS3Transistor("NMOS"), {"SD": nsd, "G": ngate, "P": poly})
    l2n.extract_devices(kdb.DeviceExtractorMOS3Transistor("PMOS"), {"SD": psd_fet, "G": pgate, "P": poly})

    for conductor in (poly, nsd, psd_fet, substrate_tap, nwell_tap):
        l2n.connect(conductor)
        l2n.connect(conductor, layers["cont"])
    l2n.connect(layers["cont"])
    l2n.connect(layers["cont"], layers["metal1"])
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(layers[lower])
        l2n.connect(layers[lower], layers[upper])
    l2n.connect(layers["metal4"])
    l2n.extract_netlist()

    dbu = layout.dbu
    names = {}
    for metal, text, x, y in labels:
        net = l2n.probe_net(layers[metal], kdb.Point(x, y))
        if net is None:
            raise LayoutCheckError(f"{gds}: label {text} lies on no {metal}")
        if names.get(net.cluster_id, text) != text:
            raise LayoutCheckError(f"{gds}: labels {names[net.cluster_id]} and {text} name one net")
        names[net.cluster_id] = text

    def net_name(net):
        return names.get(net.cluster_id, f"?{net.cluster_id}") if net is not None else "?open"

    circuit = l2n.netlist().circuit_by_name(cell) or next(l2n.netlist().each_circuit_top_down())
    transistors = []
    for device in circuit.each_device():
        box = device.trans.disp
        transistors.append(Transistor(
            kind=device.device_class().name, x=round(box.x, 4), y=round(box.y, 4),
            w=round(device.parameter("W"), 4), l=round(device.parameter("L"), 4),
            gate=net_name(device.net_for_terminal("G")),
            diffusions=(net_name(device.net_for_terminal("S")), net_name(device.net_for_terminal("D")))))

    tap_nets = {}
    for kind, layer in (("substrate", substrate_tap), ("nwell", nwell_tap)):
        nets = set()
        for polygon in layer.merged().each():
            net = l2n.probe_net(layer, point_inside(polygon))
            nets.add(net_name(net))
        tap_nets[kind] = nets

    return Readback(
        transistors=sorted(transistors, key=lambda t: (t.y, t.x)),
        taps={"substrate": substrate_tap.merged(),
              "nwell": nwell_tap.merged()},
        metal1=layers["metal1"].merged(),
        cont=layers["cont"],
        nmos_activ=transistor_activ.merged() - nwell,
        pmos_activ=transistor_activ.merged() & nwell,
        tap_nets=tap_nets, dbu=dbu, extraction=l2n)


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


# guard ring

def hole_box(polygon, index):
    import klayout.db as kdb

    return kdb.Polygon(list(polygon.each_point_hole(index))).bbox()


def check_ring(readback, kind, net, inside):
    """A closed ring of taps of the kind around the box inside (x0, y0, x1, y1 in um), under
    Metal1 over its whole length, with a contact near every point of its centre line and the
    net's label."""
    import klayout.db as kdb

    dbu = readback.dbu
    x0, y0, x1, y1 = (round(v / dbu) for v in inside)
    closed = [p for p in readback.taps[kind].each()
              if any(hole_box(p, h).contains(kdb.Point(x0, y0)) and hole_box(p, h).contains(kdb.Point(x1, y1))
                     for h in range(p.holes()))]
    if not closed:
        raise LayoutCheckError(f"ring: no closed {kind} ring around ({inside[0]:.2f}, {inside[1]:.2f}) "
                               f"to ({inside[2]:.2f}, {inside[3]:.2f}) um")
    ring = closed[0]
    uncovered = kdb.Region(ring) - readback.metal1
    if not uncovered.is_empty():
        box = uncovered.bbox()
        raise LayoutCheckError(f"ring: the {kind} ring lacks Metal1 at ({box.left * dbu:.2f}, "
                               f"{box.bottom * dbu:.2f}) um")

    hull = ring.bbox()
    hole = hole_box(ring, 0)
    left, right = (hull.left + hole.left) / 2, (hull.right + hole.right) / 2
    bottom, top = (hull.bottom + hole.bottom) / 2, (hull.top + hole.top) / 2
    reach = round(CONTACT_REACH / dbu)
    step = SAMPLE_STEP / dbu
    corners = [(left, bottom), (right, bottom), (right, top), (left, top), (left, bottom)]
    for (ax, ay), (bx, by) in zip(corners, corners[1:]):
        count = max(1, math.ceil(math.hypot(bx - ax, by - ay) / step))
        for k in range(count + 1):
            x = round(ax + (bx - ax) * k / count)
            y = round(ay + (by - ay) * k / count)
            probe = kdb.Region(kdb.Box(x - reach, y - reach, x + reach, y + reach))
            if readback.cont.interacting(probe).is_empty():
                raise LayoutCheckError(f"ring: no contact within {CONTACT_REACH} um of "
                                       f"({x * dbu:.2f}, {y * dbu:.2f}) um on the {kind} ring")
    if net not in readback.tap_nets[kind]:
        raise LayoutCheckError(f"ring: the {kind} taps are on {sorted(readback.tap_nets[kind])}, "
                               f"not on {net}")
    return ring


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
SWITCH_RINGS = {"NMOS": ("substrate", "vss"), "PMOS": ("nwell", "vdd")}


def box_of(transistors):
    return (min(t.x for t in transistors), min(t.y for t in transistors),
            max(t.x for t in transistors), max(t.y for t in transistors))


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
        check_ring(readback, *SWITCH_RINGS[kind], box_of(main + dummy))
    check_tie_distance(readback, TIE_DISTANCE, "substrate")
    check_tie_distance(readback, TIE_DISTANCE, "nwell")


# the built cells, for make check-layout

PAIR_LETTERS = {"ga": "A", "gb": "B", "vss": "D"}
MIRRORS = {"cascode_mirror": ("NMOS", "vss", "substrate"), "cascode_mirror_p": ("PMOS", "vdd", "nwell")}
RINGS = {"ring_substrate": ("substrate", "vss"), "ring_nwell": ("nwell", "vdd")}
TIE_DISTANCE = get_kit("ihp-sg13g2").substrate_tie_distance_max


def device_box(readback):
    xs = [t.x for t in readback.transistors]
    ys = [t.y for t in readback.transistors]
    return (min(xs), min(ys), max(xs), max(ys))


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
    check_ring(readback, "substrate", "vss", device_box(readback))
    check_tie_distance(readback, TIE_DISTANCE)


def check_mirror(readback, kind, rail, ring):
    check_common_centroid(mirror_groups(readback, kind, rail))
    check_ring(readback, ring, rail, device_box(readback))
    check_tie_distance(readback, TIE_DISTANCE, ring)


def main(argv=None):
    import argparse
    from pathlib import Path

    from leamatch.primitives import guard_ring, input_pair

    parser = argparse.ArgumentParser(prog="python -m leamatch.checks.mos_layout")
    parser.add_argument("--build", type=Path, default=Path("build"))
    args = parser.parse_args(argv)
    gds = args.build / "gds"
    checks = [("input_pair", lambda r: check_pair(r, input_pair.PLAN["fingers"])),
              ("transmission_gate", check_switch)]
    checks += [(cell, lambda r, spec=spec: check_mirror(r, *spec)) for cell, spec in MIRRORS.items()]
    checks += [(cell, lambda r, spec=spec: check_ring(r, *spec, (0.0, 0.0, *guard_ring.OTA_BOX)))
               for cell, spec in RINGS.items()]
    failed = 0
    for cell, check in checks:
        try:
            check(read(gds / f"{cell}.gds", cell))
        except LayoutCheckError as err:
            print(f"{cell}: FAIL {err}")
            failed += 1
        else:
            print(f"{cell}: ok")
    return 1 if failed else 0


if __name__ == "__main__":
    import sys

    sys.exit(main())
