"""Interdigitated NMOS differential pair: ABBA columns of two fingers around a shared drain, a
dummy finger at each end, a common source, inside a substrate ring."""

from pathlib import Path

from leamatch import fingers as rows
from leamatch import magic
from leamatch.fingers import Finger, Island, Row
from leamatch.kit import get_kit
from leamatch.layout import Cell, Port, Rect
from leamatch.primitives import guard_ring

DEVICE = "sg13_hv_nmos"
PORTS = ("ga", "gb", "da", "db", "s", "vss")

# the plan's starting size: L 0.6 um and 0.35 mA a side at gm/Id near 10, which the kit's
# typical model gives at 120 um a side (12 fingers of 10 um)
PLAN = {"w": 10.0, "l": 0.6, "fingers": 12}

RING_CLEARANCE = 1.0


class RequestError(ValueError):
    pass


def check_request(w, l, fingers, kit):
    try:
        rows.check_device(DEVICE, w, l, kit)
    except ValueError as err:
        raise RequestError(str(err)) from None
    if isinstance(fingers, bool) or not isinstance(fingers, int):
        raise RequestError(f"fingers: {fingers!r} is not a whole number of fingers a side")
    if fingers <= 0:
        raise RequestError(f"fingers: {fingers} a side, at least 4 are needed (one ABBA group)")
    if fingers % 2:
        raise RequestError(f"fingers: {fingers} a side is odd; each column is two fingers around "
                           f"a shared drain, so the count must be even")
    if fingers % 4:
        raise RequestError(f"fingers: {fingers} a side gives {fingers // 2} columns a side; the ABBA "
                           f"pattern needs an even number, so the count must be a multiple of 4")


def pattern(fingers):
    """Column order, A and B, for a count of fingers a side."""
    return "ABBA" * (fingers // 4)


def row_of(w, l, fingers):
    gates = {"A": ("ga", "top", "da"), "B": ("gb", "bottom", "db")}
    row_fingers = [Finger("vss", "bottom", dummy=True)]
    columns = ["s", "s"]
    for column in pattern(fingers):
        gate, side, drain = gates[column]
        row_fingers += [Finger(gate, side), Finger(gate, side)]
        columns += [drain, "s"]
    row_fingers.append(Finger("vss", "top", dummy=True))
    columns.append("s")
    return Row(DEVICE, w, l, [Island(row_fingers, columns)], name="pair")


def draw(w=PLAN["w"], l=PLAN["l"], fingers=PLAN["fingers"], kit="ihp-sg13g2"):
    kit = get_kit(kit) if isinstance(kit, str) else kit
    check_request(w, l, fingers, kit)
    cell = Cell()
    row = row_of(w, l, fingers)
    names = rows.namer()
    try:
        placed = rows.place_row(cell, row, 0.0, 0.0, kit, names, rail_order=["da", "s", "db"],
                                even_rails=True)
    except ValueError as err:
        raise RequestError(str(err)) from None

    # S/D rails across the whole row
    for net, (y0, y1) in placed.rails.items():
        cell.shapes.append(Rect("m3", placed.x0, y0, placed.x1, y1))

    # ring around the devices, gate rails and dummy contacts
    box = rows.clear_box(cell, kit, RING_CLEARANCE)
    cell.ring_box = box
    ring = guard_ring.ring("substrate", box, kit)
    cell.shapes += ring.shapes
    rows.tie_pads(cell, placed, box, kit)
    try:
        rows.check_tie_distance(cell, box, kit, "w, l and fingers")
    except ValueError as err:
        raise RequestError(str(err)) from None

    # ports: gates on their Metal1 rails, drains and source on their Metal3 rails
    for net, side in (("ga", "top"), ("gb", "bottom")):
        rail = placed.gate_rails[(net, side)]
        cell.ports.append(Port("m1", rail.x0, rail.y0, rail.x1, rail.y1, name=net))
    for net in ("da", "db", "s"):
        y0, y1 = placed.rails[net]
        cell.ports.append(Port("m3", placed.x0, y0, placed.x1, y1, name=net))
    cell.ports += ring.ports
    cell.ports.sort(key=lambda port: PORTS.index(port.name))
    return cell


def build(cell="input_pair", w=PLAN["w"], l=PLAN["l"], fingers=PLAN["fingers"], build_dir=Path("build"),
          kit="ihp-sg13g2"):
    magic.check_cell(cell, RequestError)
    geometry = draw(w, l, fingers, kit)
    gds = magic.write_cell(cell, geometry, "leamatch.primitives.input_pair", build_dir)
    return geometry, gds
