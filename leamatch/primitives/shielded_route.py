"""Shielded differential route: two wires on one metal along a Manhattan path, vss shields beside
the pair on the same metal and a vss plane under it on the metal below."""

import math
from pathlib import Path

from leamatch import magic
from leamatch.kit import get_kit
from leamatch.layout import Cell, Port, Rect

# route metal: Magic's names of it, of the plane's metal and of the via between them
METALS = {
    "metal2": ("m2", "m1", "via1"),
    "metal3": ("m3", "m2", "via2"),
    "metal4": ("m4", "m3", "via3"),
    "metal5": ("m5", "m4", "via4"),
}
NETS = ("sa", "sb")
PORTS = ("sa", "sb", "vss")

# the resonator's summing-node pair: 150 um with two bends on Metal4 over a Metal3 plane
PLAN = {"path": ((0.0, 0.0), (60.0, 0.0), (60.0, 30.0), (120.0, 30.0)), "metal": "metal4",
        "width": 0.3, "space": 1.0, "shield_width": 0.4}

# Via strips stop this far short of the square where they would meet at a bend, so that Magic
# never cuts an L-shaped contact area, whose cut arrays need not keep their spacing across it.
VIA_CORNER_GAP = 0.5
PORT_LENGTH = 0.5


class RouteError(ValueError):
    pass


def is_length(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def check_request(path, metal, width, space, shield_width, kit):
    if metal not in METALS:
        raise RouteError(f"metal: {metal!r} is not one of {', '.join(METALS)}")
    for label, value in (("width", width), ("space", space), ("shield_width", shield_width)):
        if not is_length(value):
            raise RouteError(f"{label}: {value!r} is not a length in um")
        if not kit.on_grid(value):
            raise RouteError(f"{label}: {value} um is off the {kit.grid} um grid")
    name = metal.capitalize()
    if width < kit.metal_width_min - 1e-9:
        raise RouteError(f"width: {width} um is below the {kit.metal_width_min:.2f} um minimum width "
                         f"of {name} (Mn.a)")
    least_shield = max(kit.metal_width_min, kit.magic_via_area)
    if shield_width < least_shield - 1e-9:
        raise RouteError(f"shield_width: {shield_width} um is below the {least_shield:.2f} um of the "
                         f"via strip that ties a shield to the plane")
    least_space, rule = kit.metal_space_min, "Mn.b"
    if max(width, shield_width) > kit.metal_mid_width + 1e-9:
        least_space, rule = kit.metal_space_mid, "Mn.e"
    if space < least_space - 1e-9:
        raise RouteError(f"space: {space} um is below the {least_space:.2f} um minimum space of {name} "
                         f"({rule})")
    if not kit.on_grid(space / 2):
        raise RouteError(f"space: {space} um is not a whole number of {2 * kit.grid:g} um steps, so "
                         f"the pair cannot sit on the grid either side of the path")

    if not isinstance(path, (list, tuple)) or len(path) < 2:
        raise RouteError(f"path: {path!r} is not a list of at least two points")
    for point in path:
        if not isinstance(point, (list, tuple)) or len(point) != 2 or not all(map(is_length, point)):
            raise RouteError(f"path: {point!r} is not a point (x, y) in um")
        if not all(kit.on_grid(v) for v in point):
            raise RouteError(f"path: point {tuple(point)} is off the {kit.grid} um grid")
    across = route_width(width, space, shield_width)
    for k, (a, b) in enumerate(zip(path, path[1:]), 1):
        dx, dy = b[0] - a[0], b[1] - a[1]
        if dx and dy:
            raise RouteError(f"path: segment {k} from {tuple(a)} to {tuple(b)} is diagonal; every "
                             f"segment must be horizontal or vertical")
        length = abs(dx) + abs(dy)
        if length < across - 1e-9:
            raise RouteError(f"path: segment {k} from {tuple(a)} to {tuple(b)} is {length:g} um long, "
                             f"below the {across:g} um width of the route")
    units = directions(path)
    for k, (u, v) in enumerate(zip(units, units[1:]), 2):
        if u[0] * v[0] + u[1] * v[1] < 0:
            raise RouteError(f"path: point {k} at {tuple(path[k - 1])} turns the route back on itself")

    # segments that are not neighbours keep the wide-metal space; the legs of an S-bend are
    # joined by its middle segment
    outer = bands(width, space, shield_width)["plane"]
    boxes = band_boxes([tuple(point) for point in path], *outer)
    for i in range(len(boxes)):
        for j in range(i + 2, len(boxes)):
            if j == i + 2 and turn(units[i], units[i + 1]) != turn(units[i + 1], units[i + 2]):
                continue
            gap = box_distance(boxes[i], boxes[j])
            if gap < kit.metal_space_mid - 1e-9:
                raise RouteError(f"path: segment {j + 1} comes within {gap:.3f} um of segment {i + 1}, "
                                 f"below the {kit.metal_space_mid:.2f} um space of {name} (Mn.e)")


def turn(u, v):
    """+1 for a left turn from u to v, -1 for a right one."""
    return 1 if u[0] * v[1] - u[1] * v[0] > 0 else -1


def box_distance(a, b):
    dx = max(b[0] - a[2], a[0] - b[2], 0.0)
    dy = max(b[1] - a[3], a[1] - b[3], 0.0)
    return math.hypot(dx, dy)


def route_width(width, space, shield_width):
    """Outer edge to outer edge of the shields."""
    return 2 * (shield_width + space + width) + space


def directions(path):
    units = []
    for a, b in zip(path, path[1:]):
        dx, dy = b[0] - a[0], b[1] - a[1]
        length = abs(dx) + abs(dy)
        units.append((dx / length, dy / length))
    return units


def bands(width, space, shield_width):
    """Offsets (low, high) from the path, along its left normal, of each drawn band."""
    inner = space / 2
    wire = inner + width
    shield = wire + space
    outer = shield + shield_width
    return {"sa": (inner, wire), "sb": (-wire, -inner),
            "shield_left": (shield, outer), "shield_right": (-outer, -shield),
            "plane": (-outer, outer)}


def band_boxes(path, low, high, stop=None):
    """Rectangles of a band between the offsets low and high along the path. At a bend each
    segment reaches across the corner square that the two segments share, so that the band is
    closed; with stop, it ends that far short of that square instead."""
    units = directions(path)
    boxes = []
    for k, (a, b) in enumerate(zip(path, path[1:])):
        u = units[k]
        n = (-u[1], u[0])
        length = abs(b[0] - a[0]) + abs(b[1] - a[1])
        start, end = 0.0, length
        if k > 0:
            previous = (-units[k - 1][1], units[k - 1][0])
            reach = [s * (previous[0] * u[0] + previous[1] * u[1]) for s in (low, high)]
            start = min(reach) if stop is None else max(reach) + stop
        if k < len(units) - 1:
            following = (-units[k + 1][1], units[k + 1][0])
            reach = [s * (following[0] * u[0] + following[1] * u[1]) for s in (low, high)]
            end = length + (max(reach) if stop is None else min(reach) - stop)
        corners = [(a[0] + t * u[0] + s * n[0], a[1] + t * u[1] + s * n[1])
                   for t in (start, end) for s in (low, high)]
        xs, ys = [c[0] for c in corners], [c[1] for c in corners]
        boxes.append((min(xs), min(ys), max(xs), max(ys)))
    return boxes


def end_box(path, low, high, at_start, length):
    """A box of the band over the first (or last) length um of the path."""
    a, b = (path[0], path[1]) if at_start else (path[-1], path[-2])
    u = directions([a, b])[0]
    n = (-u[1], u[0]) if at_start else (u[1], -u[0])
    corners = [(a[0] + t * u[0] + s * n[0], a[1] + t * u[1] + s * n[1])
               for t in (0.0, length) for s in (low, high)]
    xs, ys = [c[0] for c in corners], [c[1] for c in corners]
    return (min(xs), min(ys), max(xs), max(ys))


def draw(path=PLAN["path"], metal=PLAN["metal"], width=PLAN["width"], space=PLAN["space"],
         shield_width=PLAN["shield_width"], kit="ihp-sg13g2"):
    kit = get_kit(kit) if isinstance(kit, str) else kit
    check_request(path, metal, width, space, shield_width, kit)
    path = [tuple(float(v) for v in point) for point in path]
    route, plane, via = METALS[metal]
    offsets = bands(width, space, shield_width)
    cell = Cell()

    for band in ("sa", "sb", "shield_left", "shield_right"):
        cell.shapes += [Rect(route, *box) for box in band_boxes(path, *offsets[band])]
    cell.shapes += [Rect(plane, *box) for box in band_boxes(path, *offsets["plane"])]

    # via strips along the middle of each shield
    half = kit.magic_via_area / 2
    for band in ("shield_left", "shield_right"):
        middle = kit.snap(sum(offsets[band]) / 2)
        for box in band_boxes(path, middle - half, middle + half, VIA_CORNER_GAP):
            if min(box[2] - box[0], box[3] - box[1]) > kit.magic_via_area - 1e-6:
                cell.shapes.append(Rect(via, *box))

    # ports at the start, names again at the far end, vss on the plane between the wires
    for net in NETS:
        low, high = offsets[net]
        cell.ports.append(Port(route, *end_box(path, low, high, True, PORT_LENGTH), name=net))
        cell.labels.append(Port(route, *end_box(path, low, high, False, PORT_LENGTH), name=net))
    gap = offsets["sa"][0]
    cell.ports.append(Port(plane, *end_box(path, -gap, gap, True, PORT_LENGTH), name="vss"))
    return cell


def length(path):
    return sum(abs(b[0] - a[0]) + abs(b[1] - a[1]) for a, b in zip(path, path[1:]))


def build(cell="shielded_route", path=PLAN["path"], metal=PLAN["metal"], width=PLAN["width"],
          space=PLAN["space"], shield_width=PLAN["shield_width"], build_dir=Path("build"), kit="ihp-sg13g2"):
    magic.check_cell(cell, RouteError)
    geometry = draw(path, metal, width, space, shield_width, kit)
    gds = magic.write_cell(cell, geometry, "leamatch.primitives.shielded_route", build_dir)
    return geometry, gds
