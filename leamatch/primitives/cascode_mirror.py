"""Cascoded current mirror with the reference and output devices common-centroid, inside its ring.

The mirror devices take the two middle rows and the cascodes the outer two. The second row of
each pair is the first reversed, so every device is point-symmetric about the centre. The
reference is diode-connected through its cascode (iin drives the mirror gates), and the cascode
gates come out on gc."""

from pathlib import Path

from leamatch import fingers, magic
from leamatch.fingers import Finger, Island, Row
from leamatch.kit import get_kit
from leamatch.layout import Cell, Port, Rect
from leamatch.primitives import guard_ring

VARIANTS = {
    "nmos": {"device": "sg13_hv_nmos", "ring": "substrate", "rail": "vss"},
    "pmos": {"device": "sg13_hv_pmos", "ring": "nwell", "rail": "vdd"},
}

# the plan's NMOS tail mirror: 0.7 mA from a 50 uA reference, units of 25 uA (two 5 um
# fingers at L 1 um, about 0.2 V of overdrive on the kit's typical model)
PLAN = {"ratio": (2, 28), "w": 5.0, "l": 1.0, "variant": "nmos"}

ROW_GAP = 0.8
SHARED_GATE_GAP = 1.3
RING_CLEARANCE = 1.0
STRAP_WIDTH = 0.5

# two straps a net, symmetric about the centre, where the rows are wide enough, else one
PAIRED_STRAPS = (1.2, [("x1", 0), ("iin", -1), ("iin", 1), ("x2", -2), ("x2", 2), ("out", -3), ("out", 3),
                       ("gc", -4), ("gc", 4)])
SINGLE_STRAPS = (0.8, [("gc", -2), ("out", -1), ("x1", 0), ("iin", 1), ("x2", 2)])


class RequestError(ValueError):
    pass


def ports_of(variant):
    return ("iin", "out", "gc", VARIANTS[variant]["rail"])


def check_request(ratio, w, l, variant, kit):
    if variant not in VARIANTS:
        raise RequestError(f"variant: {variant!r} is not one of {', '.join(VARIANTS)}")
    try:
        fingers.check_device(VARIANTS[variant]["device"], w, l, kit)
    except ValueError as err:
        raise RequestError(str(err)) from None
    if not isinstance(ratio, (list, tuple)) or len(ratio) != 2:
        raise RequestError(f"ratio: {ratio!r} is not (reference units, output units)")
    for label, count in zip(("reference", "output"), ratio):
        if isinstance(count, bool) or not isinstance(count, int):
            raise RequestError(f"ratio: {count!r} {label} units is not a whole number")
        if count <= 0:
            raise RequestError(f"ratio: {count} {label} units, at least 2 are needed")
        if count % 2:
            raise RequestError(f"ratio: {count} {label} units is odd; the two mirror rows hold "
                               f"half each, so the count must be even")


def row_units(ratio):
    """Unit order of the first mirror row, R for reference and O for output, reference in the
    middle. The second row is this one reversed."""
    reference, output = ratio[0] // 2, ratio[1] // 2
    left = (output + 1) // 2
    return "O" * left + "R" * reference + "O" * (output - left)


def mirror_row(units, device, w, l, side, rail, name):
    """One continuous Activ: sources on the rail net, drains x1 (reference) and x2 (output)."""
    row_fingers = [Finger("iin", side, dummy=True)]
    columns = [rail, rail]
    for unit in units:
        row_fingers += [Finger("iin", side), Finger("iin", side)]
        columns += ["x1" if unit == "R" else "x2", rail]
    row_fingers.append(Finger("iin", side, dummy=True))
    columns.append(rail)
    return Row(device, w, l, [Island(row_fingers, columns)], name=name)


def cascode_row(units, device, w, l, side, name):
    """One island for each run of equal units, since the reference and output cascodes share no
    source; each island ends in a dummy on its own source net."""
    islands = []
    run = ""
    for unit in units + " ":
        if run and unit != run[-1]:
            source, drain = ("x1", "iin") if run[-1] == "R" else ("x2", "out")
            row_fingers = [Finger("gc", side, dummy=True)]
            columns = [source, source]
            for _ in run:
                row_fingers += [Finger("gc", side), Finger("gc", side)]
                columns += [drain, source]
            row_fingers.append(Finger("gc", side, dummy=True))
            columns.append(source)
            islands.append(Island(row_fingers, columns))
            run = ""
        run += unit
    return Row(device, w, l, islands, name=name)


def strap_slots(placed, bottom_gate, top_gate, kit):
    """Every strap must land on the rails of its net in every row, so all of them must lie
    within the narrowest row's rails and the cascode gate rails. The single straps fit even the
    smallest request, (2, 2) units at the shortest length."""
    half = kit.magic_via_area / 2
    low = max([row.x0 for row in placed] + [bottom_gate.x0, top_gate.x0]) + half
    high = min([row.x1 for row in placed] + [bottom_gate.x1, top_gate.x1]) - half
    pitch, straps = PAIRED_STRAPS
    if max(abs(slot) for _, slot in straps) * pitch + STRAP_WIDTH / 2 <= min(-low, high) + 1e-9:
        return PAIRED_STRAPS
    return SINGLE_STRAPS


def draw(ratio=PLAN["ratio"], w=PLAN["w"], l=PLAN["l"], variant=PLAN["variant"], kit="ihp-sg13g2"):
    kit = get_kit(kit) if isinstance(kit, str) else kit
    check_request(ratio, w, l, variant, kit)
    device, rail = VARIANTS[variant]["device"], VARIANTS[variant]["rail"]
    first = row_units(ratio)
    second = first[::-1]
    rows = [cascode_row(first, device, w, l, "bottom", "cascode_bottom"),
            mirror_row(first, device, w, l, "top", rail, "mirror_bottom"),
            mirror_row(second, device, w, l, "bottom", rail, "mirror_top"),
            cascode_row(second, device, w, l, "top", "cascode_top")]
    gaps = [ROW_GAP, SHARED_GATE_GAP, ROW_GAP]

    cell = Cell()
    names = fingers.namer()
    placed = []
    yc = 0.0
    try:
        for k, row in enumerate(rows):
            if k:
                yc += rows[k - 1].w / 2 + gaps[k - 1] + row.w / 2
            x0 = kit.snap(-fingers.row_width(row, kit) / 2)
            order = ["iin", "x1", "x2", "out"] if row.name.startswith("cascode") else ["x1", rail, "x2"]
            placed.append(fingers.place_row(cell, row, x0, kit.snap(yc), kit, names, rail_order=order))
    except ValueError as err:
        raise RequestError(str(err)) from None

    # S/D rails across each row
    for row in placed:
        for net, (y0, y1) in row.rails.items():
            cell.shapes.append(Rect("m3", row.x0, y0, row.x1, y1))

    # the mirror gates of the two middle rows as one Metal1 block
    lower, upper = placed[1].gate_rails[("iin", "top")], placed[2].gate_rails[("iin", "bottom")]
    gate_block = Rect("m1", min(lower.x0, upper.x0), lower.y0, max(lower.x1, upper.x1), upper.y1)
    cell.shapes.append(gate_block)

    box = fingers.clear_box(cell, kit, RING_CLEARANCE)
    cell.ring_box = box
    ring = guard_ring.ring(VARIANTS[variant]["ring"], box, kit, filled=variant == "pmos")
    cell.shapes += ring.shapes
    try:
        fingers.check_tie_distance(cell, box, kit, "ratio, w and l", VARIANTS[variant]["ring"])
    except ValueError as err:
        raise RequestError(str(err)) from None

    # mirror sources out to the ring on both sides
    middle = kit.snap(guard_ring.RING_WIDTH / 2 + (kit.nwell_tie_enclosure if variant == "pmos" else 0))
    for row in placed[1:3]:
        y0, y1 = row.rails[rail]
        cell.shapes.append(Rect("m3", box[0] - middle - 0.3, y0, box[2] + middle + 0.3, y1))
        for x in (box[0] - middle, box[2] + middle):
            fingers.via_stack(cell, x, (y0 + y1) / 2, "m1", "m3", kit)

    # Metal4 straps join each net across the rows
    bottom_gate = placed[0].gate_rails[("gc", "bottom")]
    top_gate = placed[3].gate_rails[("gc", "top")]
    pitch, straps = strap_slots(placed, bottom_gate, top_gate, kit)
    for net, slot in straps:
        x = kit.snap(slot * pitch)
        lands = [(row.rails[net][0] + row.rails[net][1]) / 2 for row in placed if net in row.rails]
        if net == "gc":
            lands = [(bottom_gate.y0 + bottom_gate.y1) / 2, (top_gate.y0 + top_gate.y1) / 2]
            for y in lands:
                fingers.via_stack(cell, x, y, "m1", "m4", kit)
        else:
            half = kit.magic_via_area / 2
            for row in placed:
                if net in row.rails:
                    y0, y1 = row.rails[net]
                    cell.shapes.append(Rect("via3", x - half, y0, x + half, y1))
            if net == "iin":
                y = (gate_block.y0 + gate_block.y1) / 2
                fingers.via_stack(cell, x, y, "m1", "m4", kit)
                lands.append(y)
        reach = kit.magic_via_area / 2
        cell.shapes.append(Rect("m4", x - STRAP_WIDTH / 2, min(lands) - reach - 0.3,
                                x + STRAP_WIDTH / 2, max(lands) + reach + 0.3))
        cell.labels.append(Port("m4", x - STRAP_WIDTH / 2, min(lands), x + STRAP_WIDTH / 2,
                                max(lands), name=net))

    # ports on the rightmost strap of each net, and the ring
    for net in ("iin", "out", "gc"):
        label = max((lab for lab in cell.labels if lab.name == net), key=lambda lab: lab.x0)
        cell.labels.remove(label)
        cell.ports.append(label)
    inner = {}
    for label in cell.labels:
        inner.setdefault(label.name, label)
    cell.labels = [inner["x1"], inner["x2"]]
    cell.ports += ring.ports
    cell.ports.sort(key=lambda port: ports_of(variant).index(port.name))
    return cell


def build(cell="cascode_mirror", ratio=PLAN["ratio"], w=PLAN["w"], l=PLAN["l"], variant=PLAN["variant"],
          build_dir=Path("build"), kit="ihp-sg13g2"):
    magic.check_cell(cell, RequestError)
    geometry = draw(ratio, w, l, variant, kit)
    gds = magic.write_cell(cell, geometry, "leamatch.primitives.cascode_mirror", build_dir)
    return geometry, gds
