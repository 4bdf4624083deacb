"""Guard rings and shields, which RC extraction cannot see, held against a committed list.

The list (layout/guards.toml) names for each cell the rings that must close around its devices or
a box, with their kind and net, and the routes whose wires must be shielded on both sides and have
a plane below. We read the built GDS back with KLayout and print one line for each failure.

python -m leamatch.checks.guards [--build DIR] [--list FILE] [CELL ...]
"""

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from leamatch.checks import report
from leamatch.checks.readback import (METAL_NAMES, METALS, TAP_DIFFUSIONS, LayoutCheckError,
                                      point_inside, read)

KINDS = ("substrate", "nwell")
TARGETS = {"nmos": "NMOS", "pmos": "PMOS"}

# contacts along a ring: none of its centre line may be farther than this from a cut
CONTACT_REACH = 0.5

# sizing that bridges the gaps of an open ring, smallest first, in um; a gap up to twice as wide closes
BRIDGES = (0.005, 0.05, 0.5, 2.5, 5.0)


class GuardListError(ValueError):
    pass


@dataclass(frozen=True)
class Ring:
    kind: str
    net: str
    encloses: object    # "nmos", "pmos" or (x0, y0, x1, y1) in um


@dataclass(frozen=True)
class Shield:
    nets: tuple
    metal: str
    net: str
    distance: float


@dataclass
class Guards:
    rings: list
    shields: list


# the list

def fields(entry, where, required):
    if not isinstance(entry, dict):
        raise GuardListError(f"{where} is not a table")
    unknown = sorted(set(entry) - set(required))
    if unknown:
        raise GuardListError(f"{where}: unknown key {unknown[0]!r}, the keys are {', '.join(required)}")
    missing = [key for key in required if key not in entry]
    if missing:
        raise GuardListError(f"{where}: no {missing[0]}")
    return [entry[key] for key in required]


def net_name(value, where):
    if not isinstance(value, str) or not value.strip():
        raise GuardListError(f"{where}: {value!r} is not a net name")
    return value


def length(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise GuardListError(f"{where}: {value!r} is not a length in um")
    return float(value)


def parse_ring(entry, where):
    kind, net, encloses = fields(entry, where, ("kind", "net", "encloses"))
    if kind not in KINDS:
        raise GuardListError(f"{where}: unknown kind {kind!r}, not {' or '.join(KINDS)}")
    if isinstance(encloses, list):
        if len(encloses) != 4:
            raise GuardListError(f"{where}: encloses {encloses!r} is not [x0, y0, x1, y1] in um")
        x0, y0, x1, y1 = (length(value, f"{where}: encloses") for value in encloses)
        if x1 <= x0 or y1 <= y0:
            raise GuardListError(f"{where}: encloses {encloses!r} has no area")
        encloses = (x0, y0, x1, y1)
    elif encloses not in TARGETS:
        raise GuardListError(f"{where}: encloses {encloses!r} is not nmos, pmos or [x0, y0, x1, y1]")
    return Ring(kind, net_name(net, f"{where}: net"), encloses)


def parse_shield(entry, where):
    nets, metal, net, distance = fields(entry, where, ("nets", "metal", "net", "distance"))
    if not isinstance(nets, list) or not nets:
        raise GuardListError(f"{where}: nets {nets!r} is not a list of net names")
    nets = tuple(net_name(name, f"{where}: nets") for name in nets)
    if len(set(nets)) != len(nets):
        raise GuardListError(f"{where}: nets {list(nets)} names a net twice")
    if metal not in METALS[1:]:
        raise GuardListError(f"{where}: metal {metal!r} is not one of {', '.join(METALS[1:])}")
    net = net_name(net, f"{where}: net")
    if net in nets:
        raise GuardListError(f"{where}: the shield net {net} is one of the shielded nets")
    distance = length(distance, f"{where}: distance")
    if distance <= 0:
        raise GuardListError(f"{where}: distance {distance} um is not positive")
    return Shield(nets, metal, net, distance)


def parsed(entry, key, parse, where):
    items = entry.get(key, [])
    if not isinstance(items, list):
        raise GuardListError(f"{where}: {key} is not a list")
    return [parse(item, f"{where} {key} {number}") for number, item in enumerate(items, 1)]


def load(path):
    """Cell name -> Guards, from a guard list."""
    path = Path(path)
    if not path.is_file():
        raise GuardListError("no guard list")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as err:
        raise GuardListError(f"cannot be parsed: {err}") from None
    if not data:
        raise GuardListError("lists no cell")

    listed = {}
    for cell, entry in data.items():
        where = f"[{cell}]"
        if not isinstance(entry, dict):
            raise GuardListError(f"{where} is not a table")
        unknown = sorted(set(entry) - {"rings", "shields"})
        if unknown:
            raise GuardListError(f"{where}: unknown key {unknown[0]!r}, the keys are rings and shields")
        guards = Guards(parsed(entry, "rings", parse_ring, where),
                        parsed(entry, "shields", parse_shield, where))
        if not guards.rings and not guards.shields:
            raise GuardListError(f"{where} lists no ring and no shield")
        listed[cell] = guards
    return listed


# geometry

def flat(region):
    import klayout.db as kdb

    return kdb.Region(list(region.each())).merged()


def um(dbu, x, y):
    return f"({x * dbu:.3f}, {y * dbu:.3f})"


def span(dbu, box):
    return f"{um(dbu, box.left, box.bottom)} to {um(dbu, box.right, box.top)} um"


def hull_of(polygon):
    import klayout.db as kdb

    return kdb.Polygon(list(polygon.each_point_hull()))


def holes_of(polygon):
    import klayout.db as kdb

    return [kdb.Polygon(list(polygon.each_point_hole(index))) for index in range(polygon.holes())]


def closed_rings(region, target):
    """(ring, hole, the target outside the hole) for every hole of region that meets the target."""
    import klayout.db as kdb

    for polygon in region.each():
        for hole in holes_of(polygon):
            if not (target & kdb.Region(hole)).is_empty():
                yield polygon, hole, target - kdb.Region(hole)


# rings

def target_of(readback, ring):
    import klayout.db as kdb

    if ring.encloses in TARGETS:
        kind = TARGETS[ring.encloses]
        region = flat(readback.nmos_activ if kind == "NMOS" else readback.pmos_activ)
        if region.is_empty():
            raise LayoutCheckError(f"{ring.kind} ring: no {kind} in the cell to enclose")
        return region, f"the {kind} Activ"
    box = kdb.Box(*(round(value / readback.dbu) for value in ring.encloses))
    return kdb.Region(box), f"the box {span(readback.dbu, box)}"


def ring_failures(readback, ring):
    """Why the listed ring is missing, open, of the wrong kind, not enclosing or not tied; empty
    if it is none of these."""
    import klayout.db as kdb

    dbu = readback.dbu
    name = f"{ring.kind} ring"
    target, what = target_of(readback, ring)
    right = flat(readback.taps[ring.kind])

    # closed and enclosing
    outside = None
    for polygon, hole, beyond in closed_rings(right, target):
        if beyond.is_empty():
            return tie_failures(readback, ring, polygon, hole)
        if outside is None:
            outside = beyond
    if outside is not None:
        return [f"{name} does not enclose {what}: {span(dbu, outside.bbox())} lies outside its hole"]

    # open: the smallest bridge that closes it shows the gaps
    activ = flat(readback.layers["activ"])
    transistors = flat(readback.transistor_activ)
    for bridge in BRIDGES:
        size = round(bridge / dbu)
        for polygon, hole, _ in closed_rings(right.sized(size).sized(-size), target):
            return [gap_failure(readback, ring, what, piece, activ, transistors)
                    for piece in gaps(polygon, hole, right)]

    # closed, but of another implant or well
    taps = right + (activ - transistors)
    for polygon, _, _ in closed_rings(taps.merged(), target):
        found = [words for words, region in readback.diffusions.items()
                 if not (flat(region) & kdb.Region(polygon)).is_empty()]
        return [f"wrong kind: the closed ring around {what} is {' and '.join(found)}, the listed {name} "
                f"must be {TAP_DIFFUSIONS[ring.kind]}"]

    place = f", {span(dbu, target.bbox())}" if ring.encloses in TARGETS else ""
    return [f"missing {name} around {what}{place}"]


def gaps(polygon, hole, right):
    """The pieces of a bridged ring that cut across its band."""
    import klayout.db as kdb

    pieces = (kdb.Region(polygon) - right).merged()
    outer, inner = kdb.Region(hull_of(polygon)).edges(), kdb.Region(hole).edges()
    across = pieces.interacting(outer).interacting(inner)
    return list((across if not across.is_empty() else pieces).each())


def gap_failure(readback, ring, what, piece, activ, transistors):
    import klayout.db as kdb

    dbu = readback.dbu
    piece = kdb.Region(piece)
    bare = piece - activ
    if not bare.is_empty():
        return f"open {ring.kind} ring: gap at {span(dbu, bare.bbox())}"
    if not (piece & transistors).is_empty():
        return (f"{ring.kind} ring does not enclose {what}: transistor Activ crosses it at "
                f"{span(dbu, piece.bbox())}")
    found = [words for words, region in readback.diffusions.items()
             if not (flat(region) & piece).is_empty()]
    return (f"wrong kind: the {ring.kind} ring is {' and '.join(found)} at {span(dbu, piece.bbox())}, "
            f"not {TAP_DIFFUSIONS[ring.kind]}")


def centre_line(polygon, hole):
    """The middle of the band between the ring's outer edge and its hole, as four edges."""
    import klayout.db as kdb

    hull, inner = polygon.bbox(), hole.bbox()
    left, right = (hull.left + inner.left) // 2, (hull.right + inner.right) // 2
    bottom, top = (hull.bottom + inner.bottom) // 2, (hull.top + inner.top) // 2
    corners = [kdb.Point(left, bottom), kdb.Point(right, bottom), kdb.Point(right, top),
               kdb.Point(left, top)]
    return kdb.Edges([kdb.Edge(a, b) for a, b in zip(corners, corners[1:] + corners[:1])])


def tie_failures(readback, ring, polygon, hole):
    """Metal1 over the whole ring, a contact near every point of its centre line, and the net."""
    import klayout.db as kdb

    dbu = readback.dbu
    name = f"{ring.kind} ring"
    band = kdb.Region(polygon)
    failures = [f"{name} lacks Metal1 from {span(dbu, piece.bbox())}"
                for piece in (band - flat(readback.layers["metal1"])).each()]

    cuts = flat(readback.layers["cont"]) & band
    reached = cuts.sized(round(CONTACT_REACH / dbu))
    for edge in centre_line(polygon, hole).outside_part(reached).merged().each():
        failures.append(f"{name} has no contact within {CONTACT_REACH} um of its centre line from "
                        f"{span(dbu, edge.bbox())}")

    net = readback.extraction.probe_net(readback.layers[f"{ring.kind}_tap"], point_inside(polygon))
    found = readback.net_name(net)
    if found != ring.net:
        where = "reach no label" if found.startswith("?") else f"are on {found}"
        failures.append(f"{name} not tied to {ring.net}: its taps {where}")
    return failures


def check_ring(readback, ring):
    failures = ring_failures(readback, ring)
    if failures:
        raise LayoutCheckError("; ".join(failures))


# shields

@dataclass
class Side:
    edge: object
    concave_start: bool
    concave_end: bool
    cover: list     # (start, end, distance) along the edge from its first point, in database units


def direction(edge):
    length = edge.length()
    return (edge.dx() / length, edge.dy() / length)


def sides(polygon):
    """The edges of a wire that are not its ends, each with whether the turn at its start and at
    its end is concave. A hull runs clockwise and a hole anticlockwise, so the wire always lies to
    the right of an edge. An end is an edge no longer than the wire is wide, and the width is the
    shortest hull edge that turns outward at both of its corners."""
    contours = [list(polygon.each_edge(contour)) for contour in range(polygon.holes() + 1)]
    turns = []
    for edges in contours:
        if any(edge.dx() and edge.dy() for edge in edges):
            raise LayoutCheckError(f"a wire edge at {edges[0]} is not Manhattan")
        turns.append([edges[i - 1].dx() * edges[i].dy() - edges[i - 1].dy() * edges[i].dx() < 0
                      for i in range(len(edges))])
    hull, convex = contours[0], turns[0]
    width = min(edge.length() for i, edge in enumerate(hull) if convex[i] and convex[(i + 1) % len(hull)])
    return [(edge, not convex[i], not convex[(i + 1) % len(edges)])
            for edges, convex in zip(contours, turns)
            for i, edge in enumerate(edges) if edge.length() > width]


def strip(edge, start, end, depth):
    """The box beside an edge from start to end along it, reaching depth away from the wire."""
    import klayout.db as kdb

    ux, uy = direction(edge)
    nx, ny = -uy, ux
    x0, y0 = edge.p1.x + ux * start, edge.p1.y + uy * start
    x1, y1 = edge.p1.x + ux * end + nx * depth, edge.p1.y + uy * end + ny * depth
    return kdb.Box(round(min(x0, x1)), round(min(y0, y1)), round(max(x0, x1)), round(max(y0, y1)))


def cover_of(edge, cover, depth):
    import klayout.db as kdb

    ux, uy = direction(edge)
    nx, ny = -uy, ux
    found = []
    for piece in (cover & kdb.Region(strip(edge, 0, edge.length(), depth))).each():
        box = piece.bbox()
        corners = [(x - edge.p1.x, y - edge.p1.y)
                   for x in (box.left, box.right) for y in (box.bottom, box.top)]
        along = [x * ux + y * uy for x, y in corners]
        across = [x * nx + y * ny for x, y in corners]
        found.append((min(along), max(along), min(across)))
    return found


def uncovered(length, cover):
    """Stretches of 0 .. length that no cover reaches."""
    stretches, reached = [], 0
    for start, end, _ in sorted(cover):
        if start > reached:
            stretches.append((reached, start))
        reached = max(reached, end)
    if reached < length:
        stretches.append((reached, length))
    return stretches


def channel_width(side, at_start):
    """How far from the side its cover lies at the end of its own bare stretch at one corner."""
    bare = uncovered(side.edge.length(), side.cover)
    length = side.edge.length()
    if at_start:
        point = bare[0][1] if bare and bare[0][0] == 0 else 0
    else:
        point = bare[-1][0] if bare and bare[-1][1] == length else length
    near = [distance for start, end, distance in side.cover if start <= point <= end]
    return min(near) if near else 0


def side_failures(readback, shield, name, wire, cover):
    """Stretches of the wire's sides with no cover within the shield's distance. Near a concave
    corner the side looks into the channel of the side round the corner, which holds no metal,
    so a stretch there passes when it is no longer than that channel is wide."""
    import klayout.db as kdb

    dbu = readback.dbu
    # the strip reaches one database unit past distance, so that a shield at exactly distance counts
    depth = round(shield.distance / dbu) + 1
    foreign = flat(readback.layers[shield.metal]) - cover - wire
    failures = []
    for polygon in wire.each():
        found = [Side(edge, start, end, []) for edge, start, end in sides(polygon)]
        for side in found:
            side.cover = cover_of(side.edge, cover, depth)
        for index, side in enumerate(found):
            length = side.edge.length()
            before, after = found[index - 1], found[(index + 1) % len(found)]
            for start, end in uncovered(length, side.cover):
                if side.concave_start and start == 0 and before.edge.p2 == side.edge.p1:
                    start = min(end, channel_width(before, at_start=False))
                if side.concave_end and end == length and after.edge.p1 == side.edge.p2:
                    end = max(start, length - channel_width(after, at_start=True))
                if end <= start:
                    continue
                place = strip(side.edge, start, end, 0)
                there = foreign & kdb.Region(strip(side.edge, start, end, depth))
                failures.append(f"shield missing beside {name} from {span(dbu, place)}, "
                                f"{(end - start) * dbu:.3f} um{foreign_words(readback, shield, there)}")
    return failures


def foreign_words(readback, shield, there):
    """What lies where the shield should be, if anything."""
    layer = readback.layers[shield.metal]
    nets = {readback.net_name(readback.extraction.probe_net(layer, point_inside(piece)))
            for piece in there.each()}
    if not nets:
        return ""
    named = sorted(net for net in nets if not net.startswith("?"))
    words = f"net {', '.join(named)}" if named else "an unnamed net"
    return f" ({METAL_NAMES[shield.metal]} of {words} lies there, not {shield.net})"


def shield_failures(readback, shield):
    """Why the listed route is open, not shielded at its sides or without its plane; empty if none."""
    dbu = readback.dbu
    failures = [f"no net is labelled {name}" for name in shield.nets + (shield.net,)
                if not readback.nets_named(name)]
    for name in shield.nets:
        pieces = readback.nets_named(name)
        if len(pieces) > 1:
            places = [um(dbu, label.x, label.y) for label in readback.labels if label.text == name]
            failures.append(f"{name} open: its labels lie on {len(pieces)} pieces, at "
                            f"{', '.join(places)} um")

    below = METALS[METALS.index(shield.metal) - 1]
    plane = readback.shapes(shield.net, below)
    for name in shield.nets:
        if not readback.nets_named(name):
            continue
        wire = readback.shapes(name, shield.metal)
        if wire.is_empty():
            failures.append(f"{name} has no {METAL_NAMES[shield.metal]}")
            continue
        cover = readback.shapes(shield.net, shield.metal)
        for other in shield.nets:
            if other != name:
                cover += readback.shapes(other, shield.metal)
        failures += side_failures(readback, shield, name, wire, cover.merged())
        for piece in (wire - plane).each():
            box = piece.bbox()
            along = max(box.width(), box.height()) * dbu
            failures.append(f"plane missing under {name} over {along:.3f} um, {span(dbu, box)}, "
                            f"no {METAL_NAMES[below]} on {shield.net}")
    return failures


# the built cells, for make check-guards

def cell_failures(build, cell, guards):
    gds = Path(build) / "gds" / f"{cell}.gds"
    if not gds.is_file():
        return [f"not built ({gds} is missing); make layout builds it"]
    try:
        readback = read(gds, cell, dangling=True)
    except LayoutCheckError as err:
        return [str(err)]
    failures = list(readback.dangling)
    for check, items in ((ring_failures, guards.rings), (shield_failures, guards.shields)):
        for item in items:
            try:
                failures += check(readback, item)
            except LayoutCheckError as err:
                failures.append(str(err))
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m leamatch.checks.guards",
                                     description="guard rings and shields against the committed list")
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--list", type=Path, default=Path("layout/guards.toml"))
    parser.add_argument("cells", nargs="*", metavar="CELL")
    args = parser.parse_args(argv)

    try:
        listed = load(args.list)
    except GuardListError as err:
        print(f"{args.list}: FAIL {err}")
        return 1

    failed = 0
    for cell in args.cells or listed:
        if cell not in listed:
            failures = [f"not listed in {args.list}"]
        else:
            failures = cell_failures(args.build, cell, listed[cell])
        failed += report(cell, failures)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
