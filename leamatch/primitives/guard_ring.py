"""Guard rings: a p+ substrate ring tied to vss and an n+ n-well ring tied to vdd, around a box."""

import math
from pathlib import Path

from leamatch import magic
from leamatch.kit import KitError, get_kit
from leamatch.layout import Cell, Port, Rect

KINDS = {"substrate": ("psd", "psc", "vss"), "nwell": ("nsd", "nsc", "vdd")}
RING_WIDTH = 0.6

# the plan's OTA, with its boosting amplifiers, CMFB and bias, in about 5,000 um2
OTA_BOX = (70.0, 70.0)


class RingError(ValueError):
    pass


def tap_inset(kind, kit):
    """Offset of the tap's inner edge from the box: an n-well tap keeps its NWell enclosure inside."""
    return kit.nwell_tie_enclosure if kind == "nwell" else 0.0


def check_request(kind, box, width, kit, filled=False):
    if kind not in KINDS:
        raise RingError(f"kind: {kind!r} is not one of {', '.join(KINDS)}")
    if not isinstance(box, (list, tuple)) or len(box) != 4:
        raise RingError(f"box: {box!r} is not (x0, y0, x1, y1) in um")
    for label, value in (*(("box", v) for v in box), ("width", width)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RingError(f"{label}: {value!r} is not a length in um")
        if not kit.on_grid(value):
            raise RingError(f"{label}: {value} um is off the {kit.grid} um grid")
    x0, y0, x1, y1 = box
    if x1 <= x0 or y1 <= y0:
        raise RingError(f"box: {box} has no area, x1 must exceed x0 and y1 must exceed y0")
    narrowest = kit.contact_size + 2 * kit.contact_activ_enclosure
    if width < narrowest - 1e-9:
        raise RingError(f"width: {width} um is below the {narrowest:.2f} um of one contact row in its "
                        f"Activ (Cnt.a, Cnt.c)")

    # holes left in each layer
    # The kit's deck passes a 0.21 um hole in a 0.6 um band over 40 um, but M1.e as written asks
    # 0.22 um there, so the written rule is kept.
    inset = tap_inset(kind, kit)
    for label, side, run in (("width", x1 - x0, y1 - y0), ("height", y1 - y0, x1 - x0)):
        wide = width > kit.metal1_wide_width + 1e-9 and run + 2 * inset > kit.metal1_wide_run + 1e-9
        holes = [("Activ", inset, kit.activ_space_min, "Act.b"),
                 ("Metal1", inset, kit.metal1_space_wide, "M1.e") if wide else
                 ("Metal1", inset, kit.metal1_space_min, "M1.b")]
        if kind == "nwell" and not filled:
            holes.append(("NWell", 0.0, kit.nwell_space_min, "NW.b"))
        narrow = [f"a {round(side + 2 * grow, 4):g} um hole in the {layer}, below the {space} um of {rule}"
                  for layer, grow, space, rule in holes if side + 2 * grow < space - 1e-9]
        if narrow:
            raise RingError(f"box: a {label} of {round(side, 4):g} um leaves {', and '.join(narrow)}")
    area = (x1 - x0 + 2 * inset) * (y1 - y0 + 2 * inset)
    if area < kit.activ_enclosed_area_min - 1e-9:
        raise RingError(f"box: {round(x1 - x0, 4):g} x {round(y1 - y0, 4):g} um leaves a hole of "
                        f"{round(area, 6):g} um2 in the Activ, below the {kit.activ_enclosed_area_min} um2 "
                        f"of Act.e")


def band(layer, x0, y0, x1, y1, inner, outer):
    """Four sides of a ring between the offsets inner and outer from the box edge."""
    return [Rect(layer, x0 - outer, y0 - outer, x1 + outer, y0 - inner),
            Rect(layer, x0 - outer, y1 + inner, x1 + outer, y1 + outer),
            Rect(layer, x0 - outer, y0 - inner, x0 - inner, y1 + inner),
            Rect(layer, x1 + inner, y0 - inner, x1 + outer, y1 + inner)]


def ring(kind, box, kit="ihp-sg13g2", width=RING_WIDTH, filled=False, net=None):
    """Shapes of a closed ring whose outermost layer starts at the edge of box. A filled n-well
    ring also covers the box with NWell, for PMOS devices inside."""
    kit = get_kit(kit) if isinstance(kit, str) else kit
    check_request(kind, box, width, kit, filled)
    diffusion, contact, default_net = KINDS[kind]
    x0, y0, x1, y1 = box
    cell = Cell()

    inset = tap_inset(kind, kit)
    if kind == "nwell":
        outer = inset + width + kit.nwell_tie_enclosure
        if filled:
            cell.shapes.append(Rect("nwell", x0 - outer, y0 - outer, x1 + outer, y1 + outer))
        else:
            cell.shapes += band("nwell", x0, y0, x1, y1, 0.0, outer)
    cell.shapes += band(diffusion, x0, y0, x1, y1, inset, inset + width)
    cell.shapes += band("m1", x0, y0, x1, y1, inset, inset + width)

    # one contact row along the middle of the Activ; the sides stop short of the top and bottom rows
    half = kit.contact_size / 2
    middle = kit.snap(inset + width / 2)
    cx0, cy0, cx1, cy1 = x0 - middle, y0 - middle, x1 + middle, y1 + middle
    gap = kit.contact_space
    cell.shapes += [Rect(contact, cx0 - half, cy0 - half, cx1 + half, cy0 + half),
                    Rect(contact, cx0 - half, cy1 - half, cx1 + half, cy1 + half)]

    # a short box leaves no room for a cut in the sides, whose ends the top and bottom rows reach
    if (cy1 - half - gap) - (cy0 + half + gap) >= kit.contact_size - 1e-9:
        cell.shapes += [Rect(contact, cx0 - half, cy0 + half + gap, cx0 + half, cy1 - half - gap),
                        Rect(contact, cx1 - half, cy0 + half + gap, cx1 + half, cy1 - half - gap)]

    net = net or default_net
    cell.ports.append(Port("m1", x0 - inset - width, y0 - inset - width, x1 + inset + width, y0 - inset,
                           name=net))
    return cell


def build(cell, kind, size=OTA_BOX, build_dir=Path("build"), kit="ihp-sg13g2", width=RING_WIDTH,
          filled=False):
    """A ring around an empty box of size (width, height) um, its lower-left corner at the origin."""
    magic.check_cell(cell, RingError)
    if not isinstance(size, (list, tuple)) or len(size) != 2:
        raise RingError(f"size: {size!r} is not (width, height) in um")
    try:
        kit_numbers = get_kit(kit) if isinstance(kit, str) else kit
    except KitError as err:
        raise RingError(str(err)) from None
    geometry = ring(kind, (0.0, 0.0, *size), kit_numbers, width, filled)
    gds = magic.write_cell(cell, geometry, "leamatch.primitives.guard_ring", build_dir)
    return geometry, gds
