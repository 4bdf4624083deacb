"""Transmission gate: an NMOS and a PMOS in parallel from a to b, with half-size dummies on b
driven by the complementary phase. The NMOS sits in a substrate ring and the PMOS above it in
an n-well ring; Metal4 straps join the two rows."""

from pathlib import Path

from leamatch import fingers as rows
from leamatch import magic
from leamatch.fingers import Finger, Island, Row
from leamatch.kit import get_kit
from leamatch.layout import Cell, Port, Rect
from leamatch.primitives import guard_ring

PORTS = ("a", "b", "clk", "clkb", "vdd", "vss")

# the resonator's switch: 16 um of NMOS and 48 um of PMOS at the shortest lengths, the smallest
# pair that keeps more than 10 % under 200 ohm over 0.3 to 2.7 V at the typical corner
PLAN = {"w_n": 4.0, "w_p": 12.0, "l_n": 0.45, "l_p": 0.40, "fingers": 4, "dummies": True}

# each row: device, main gate and its side, dummy gate and its side
HALVES = {
    "nmos": ("sg13_hv_nmos", "clk", "top", "clkb", "bottom"),
    "pmos": ("sg13_hv_pmos", "clkb", "bottom", "clk", "top"),
}

RING_CLEARANCE = 1.0
RING_GAP = 1.0          # substrate ring Activ to the NWell of the n-well ring

# Metal4 straps from left to right, centred on the rows
STRAPS = ("a", "clk", "clkb", "b")
STRAP_PITCH = 0.9
STRAP_WIDTH = 0.4


class RequestError(ValueError):
    pass


def check_request(w_n, w_p, l_n, l_p, fingers, dummies, kit):
    for device, labels, w, l in (("sg13_hv_nmos", ("w_n", "l_n"), w_n, l_n),
                                 ("sg13_hv_pmos", ("w_p", "l_p"), w_p, l_p)):
        try:
            rows.check_device(device, w, l, kit, labels)
        except ValueError as err:
            raise RequestError(str(err)) from None
        least = 2 * kit.magic_via_area + rows.RAIL_SPACE + 2 * rows.RAIL_MARGIN
        if w < least - 1e-9:
            raise RequestError(f"{labels[0]}: {w} um is below the {least:.2f} um that the Metal3 rails "
                               f"of a and b need across a finger")
    if isinstance(fingers, bool) or not isinstance(fingers, int):
        raise RequestError(f"fingers: {fingers!r} is not a whole number of fingers a device")
    if fingers < 2:
        raise RequestError(f"fingers: {fingers} a device, at least 2 are needed")
    if fingers % 2:
        raise RequestError(f"fingers: {fingers} is odd; both ends of a row must be on b, where the "
                           f"dummies abut, so the count must be even")
    if not isinstance(dummies, bool):
        raise RequestError(f"dummies: {dummies!r} is not True or False")


def row_of(half, w, l, fingers, dummies):
    """Main fingers alternate b and a, starting and ending on b. The dummies take half the
    fingers, split between the two ends, with both diffusions on b."""
    device, gate, side, dummy_gate, dummy_side = HALVES[half]
    count = fingers // 2 if dummies else 0
    left = count // 2
    right = count - left
    row_fingers = [Finger(dummy_gate, dummy_side, dummy=True) for _ in range(left)]
    row_fingers += [Finger(gate, side) for _ in range(fingers)]
    row_fingers += [Finger(dummy_gate, dummy_side, dummy=True) for _ in range(right)]
    columns = ["b"] * left + ["b" if k % 2 == 0 else "a" for k in range(fingers + 1)] + ["b"] * right
    return Row(device, w, l, [Island(row_fingers, columns)], name=half)


def strap_x(net, kit):
    return kit.snap((STRAPS.index(net) - (len(STRAPS) - 1) / 2) * STRAP_PITCH)


def draw_half(half, row, yc, kit, names):
    """One row with its S/D rails, its gate rails reaching the straps, and the vias that the
    straps land on."""
    cell = Cell()
    x0 = kit.snap(-rows.row_width(row, kit) / 2)
    placed = rows.place_row(cell, row, x0, yc, kit, names, rail_order=["a", "b"],
                            railed=[HALVES[half][3]])
    half_via = kit.magic_via_area / 2

    # S/D rails, long enough for their straps
    for net, (y0, y1) in placed.rails.items():
        x = strap_x(net, kit)
        cell.shapes.append(Rect("m3", min(placed.x0, x - half_via), y0, max(placed.x1, x + half_via), y1))
        cell.shapes.append(Rect("via3", x - half_via, y0, x + half_via, y1))

    # gate rails out to their straps, and a via stack up to Metal4
    lands = {}
    for (net, side), rail in placed.gate_rails.items():
        x = strap_x(net, kit)
        reach = Rect("m1", min(rail.x0, x - half_via), rail.y0, max(rail.x1, x + half_via), rail.y1)
        cell.shapes.append(reach)
        y = kit.snap((rail.y0 + rail.y1) / 2)
        rows.via_stack(cell, x, y, "m1", "m4", kit)
        lands[net] = (y - half_via, y + half_via)
    for net, band in placed.rails.items():
        lands[net] = band
    return cell, placed, lands


def draw(w_n=PLAN["w_n"], w_p=PLAN["w_p"], l_n=PLAN["l_n"], l_p=PLAN["l_p"], fingers=PLAN["fingers"],
         dummies=PLAN["dummies"], kit="ihp-sg13g2"):
    kit = get_kit(kit) if isinstance(kit, str) else kit
    check_request(w_n, w_p, l_n, l_p, fingers, dummies, kit)
    names = rows.namer()
    nmos_row = row_of("nmos", w_n, l_n, fingers, dummies)
    pmos_row = row_of("pmos", w_p, l_p, fingers, dummies)

    # NMOS on the origin, PMOS above it with the two rings apart by RING_GAP
    nmos, _, nmos_lands = draw_half("nmos", nmos_row, 0.0, kit, names)
    nmos_box = rows.clear_box(nmos, kit, RING_CLEARANCE)
    trial, _, _ = draw_half("pmos", pmos_row, 0.0, kit, rows.namer())
    trial_box = rows.clear_box(trial, kit, RING_CLEARANCE)
    nwell_outer = 2 * kit.nwell_tie_enclosure + guard_ring.RING_WIDTH
    lift = nmos_box[3] + guard_ring.RING_WIDTH + RING_GAP + nwell_outer - trial_box[1]
    pmos, _, pmos_lands = draw_half("pmos", pmos_row, kit.snap(lift + kit.grid / 2), kit, names)
    pmos_box = rows.clear_box(pmos, kit, RING_CLEARANCE)

    # rings of one width
    left, right = min(nmos_box[0], pmos_box[0]), max(nmos_box[2], pmos_box[2])
    nmos_box = (left, nmos_box[1], right, nmos_box[3])
    pmos_box = (left, pmos_box[1], right, pmos_box[3])
    substrate = guard_ring.ring("substrate", nmos_box, kit)
    nwell = guard_ring.ring("nwell", pmos_box, kit, filled=True)

    cell = Cell(devices=nmos.devices + pmos.devices, shapes=nmos.shapes + pmos.shapes)
    cell.ring_box = (nmos_box, pmos_box)
    try:
        rows.check_tie_distance(cell, nmos_box, kit, "w_n, l_n and fingers", "substrate")
        rows.check_tie_distance(cell, pmos_box, kit, "w_p, l_p and fingers", "nwell")
    except ValueError as err:
        raise RequestError(str(err)) from None
    cell.shapes += substrate.shapes + nwell.shapes

    # Metal4 straps join the rows; without dummies the clock straps reach one row each
    for net in STRAPS:
        bands = [lands[net] for lands in (nmos_lands, pmos_lands) if net in lands]
        x = strap_x(net, kit)
        y0, y1 = min(b[0] for b in bands), max(b[1] for b in bands)
        short = kit.metal_area_min / STRAP_WIDTH - (y1 - y0)
        if short > 0:
            grow = kit.snap(short / 2 + kit.grid / 2)
            y0, y1 = y0 - grow, y1 + grow
        cell.shapes.append(Rect("m4", x - STRAP_WIDTH / 2, y0, x + STRAP_WIDTH / 2, y1))
        cell.ports.append(Port("m4", x - STRAP_WIDTH / 2, y0, x + STRAP_WIDTH / 2, y1, name=net))
    cell.ports += nwell.ports + substrate.ports
    cell.ports.sort(key=lambda port: PORTS.index(port.name))
    return cell


def build(cell="transmission_gate", w_n=PLAN["w_n"], w_p=PLAN["w_p"], l_n=PLAN["l_n"], l_p=PLAN["l_p"],
          fingers=PLAN["fingers"], dummies=PLAN["dummies"], build_dir=Path("build"), kit="ihp-sg13g2"):
    magic.check_cell(cell, RequestError)
    geometry = draw(w_n, w_p, l_n, l_p, fingers, dummies, kit)
    gds = magic.write_cell(cell, geometry, "leamatch.primitives.transmission_gate", build_dir)
    return geometry, gds
