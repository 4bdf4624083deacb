"""Rows of one-finger devices from the kit's generator, abutted on shared S/D contacts, with
their gate contacts, gate rails on Metal1 and S/D rails on Metal3."""

from dataclasses import dataclass, field

from leamatch.layout import Device, Rect

DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")

# gate contacts: cut centre this far outside the Activ, under a Metal1 rail
GATE_CONTACT_OFFSET = 0.34
GATE_RAIL_WIDTH = 0.36

# S/D rails on Metal3 across the Activ
RAIL_MARGIN = 0.1
RAIL_SPACE = 0.4

# Activ space between the islands of one row
ISLAND_SPACE = 0.6

# intermediate metal of a via stack, large enough for the Metal2 and Metal3 area rules
STACK_PAD = 0.6

VIA_BELOW = {"m2": "via1", "m3": "via2", "m4": "via3"}
METALS = ("m1", "m2", "m3", "m4")


@dataclass
class Finger:
    gate: str
    side: str = "top"
    dummy: bool = False


@dataclass
class Island:
    """Fingers on one continuous Activ; columns[k] is the net of the S/D column left of finger k,
    and the last column is right of the last finger."""
    fingers: list
    columns: list

    def check(self):
        if len(self.columns) != len(self.fingers) + 1:
            raise ValueError("an island needs one S/D column more than it has fingers")


@dataclass
class Row:
    device: str
    w: float
    l: float
    islands: list
    name: str = "row"


@dataclass
class PlacedRow:
    """Where a row landed: finger and column x, Activ edges, and the y band of each S/D rail."""
    row: Row
    yc: float
    fingers: list = field(default_factory=list)   # (x, Finger, island index)
    columns: list = field(default_factory=list)   # (x, net)
    rails: dict = field(default_factory=dict)     # net -> (y0, y1)
    gate_rails: dict = field(default_factory=dict)  # (net, side) -> Rect
    pads: list = field(default_factory=list)      # (x, Finger, Rect) of gates with no rail
    x0: float = 0.0
    x1: float = 0.0

    @property
    def top(self):
        return self.yc + self.row.w / 2

    @property
    def bottom(self):
        return self.yc - self.row.w / 2


def pitch(l, kit):
    """Finger pitch at which neighbours share one S/D contact column."""
    return kit.snap(l + 2 * (kit.contact_gate_space + kit.contact_size / 2))


def sd_extension(kit):
    """Activ beyond the gate on each side of a one-finger device."""
    return kit.contact_gate_space + kit.contact_size + kit.contact_activ_enclosure


def row_width(row, kit):
    p = pitch(row.l, kit)
    ext = row.l / 2 + sd_extension(kit)
    width = 0.0
    for k, island in enumerate(row.islands):
        width += (len(island.fingers) - 1) * p + 2 * ext
        if k:
            width += ISLAND_SPACE
    return width


def rail_nets(row):
    nets = []
    for island in row.islands:
        for net in island.columns:
            if net not in nets:
                nets.append(net)
    return nets


def rail_bands(row, yc, kit, order=None):
    """The S/D rails share the Activ height in equal bands, in the order given."""
    nets = order or rail_nets(row)
    span = row.w - 2 * RAIL_MARGIN
    height = (span - (len(nets) - 1) * RAIL_SPACE) / len(nets)
    if height < kit.magic_via_area - 1e-9:
        least = len(nets) * kit.magic_via_area + (len(nets) - 1) * RAIL_SPACE + 2 * RAIL_MARGIN
        raise ValueError(f"w: {row.w} um is below the {least:.2f} um that {len(nets)} Metal3 rails of "
                         f"one via each need across a finger")
    bands = {}
    y = yc + row.w / 2 - RAIL_MARGIN
    for net in nets:
        y0 = kit.snap(y - height)
        bands[net] = (y0, kit.snap(y))
        y = y0 - RAIL_SPACE
    return bands


def place_row(cell, row, x0, yc, kit, names, rail_order=None, railed=(), even_rails=False):
    """Draw the row with its first Activ edge at x0 and its Activ centred on yc. The gate nets in
    railed get a rail even where only dummies use them. With even_rails, every gate rail runs from
    the first to the last active finger, so that rails of interleaved nets have equal lengths."""
    snap = kit.snap
    p = pitch(row.l, kit)
    ext = row.l / 2 + sd_extension(kit)
    placed = PlacedRow(row, yc, x0=x0)
    x = x0 + ext
    for k, island in enumerate(row.islands):
        island.check()
        if k:
            x += 2 * ext + ISLAND_SPACE
        placed.columns.append((snap(x - p / 2), island.columns[0]))
        for j, finger in enumerate(island.fingers):
            xf = snap(x)
            placed.fingers.append((xf, finger, k))
            name = names(finger)
            cell.devices.append(Device(name, row.device, row.w, row.l, xf, snap(yc), finger.gate,
                                       island.columns[j], island.columns[j + 1], finger.dummy))
            placed.columns.append((snap(x + p / 2), island.columns[j + 1]))
            x += p
        x -= p
    placed.x1 = snap(x + ext)

    draw_gates(cell, placed, kit, railed, even_rails)
    placed.rails = rail_bands(row, yc, kit, rail_order)
    for xc, net in placed.columns:
        y0, y1 = placed.rails[net]
        half = kit.magic_via_area / 2
        cell.shapes.append(Rect("via2", xc - half, y0, xc + half, y1))
    return placed


def gate_y(placed, side, kit):
    if side == "top":
        return kit.snap(placed.top + GATE_CONTACT_OFFSET)
    return kit.snap(placed.bottom - GATE_CONTACT_OFFSET)


def draw_gates(cell, placed, kit, railed=(), even_rails=False):
    """Poly from each finger to its contact, and one Metal1 rail for each gate net and side.
    Two nets on one side must not overlap, since their rails would touch."""
    l = placed.row.l
    half_cut = kit.contact_size / 2
    half_rail = GATE_RAIL_WIDTH / 2
    spans = {}
    for x, finger, _ in placed.fingers:
        yg = gate_y(placed, finger.side, kit)
        reach = half_cut + kit.contact_poly_enclosure
        if finger.side == "top":
            cell.shapes.append(Rect("poly", x - l / 2, placed.top, x + l / 2, yg + reach))
        else:
            cell.shapes.append(Rect("poly", x - l / 2, yg - reach, x + l / 2, placed.bottom))
        cell.shapes.append(Rect("pc", x - half_cut, yg - half_cut, x + half_cut, yg + half_cut))
        spans.setdefault((finger.gate, finger.side), []).append((x, finger))

    # a gate net that no active finger of the row shares (a dummy's) gets lone pads, not a rail
    active = {finger.gate for _, finger, _ in placed.fingers if not finger.dummy} | set(railed)
    for (net, side), members in list(spans.items()):
        if net in active:
            continue
        del spans[(net, side)]
        yg = gate_y(placed, side, kit)
        for x, finger in members:
            pad = Rect("m1", x - l / 2, yg - half_rail, x + l / 2, yg + half_rail)
            placed.pads.append((x, finger, pad))
            cell.shapes.append(pad)

    active_x = [x for x, finger, _ in placed.fingers if not finger.dummy]
    for (net, side), members in spans.items():
        yg = gate_y(placed, side, kit)
        reach = active_x if even_rails else [x for x, _ in members]
        x0 = min(reach) - l / 2
        x1 = max(reach) + l / 2
        rect = Rect("m1", x0, yg - half_rail, x1, yg + half_rail)
        for (other, other_side), other_rect in placed.gate_rails.items():
            if other_side == side and not (rect.x1 + kit.metal1_space_min <= other_rect.x0
                                           or other_rect.x1 + kit.metal1_space_min <= rect.x0):
                raise ValueError(f"gate rails of {net} and {other} overlap on the {side} side")
        placed.gate_rails[(net, side)] = rect
        cell.shapes.append(rect)

    for x, finger, pad in placed.pads:
        for (net, side), rect in placed.gate_rails.items():
            space = kit.metal1_space_min
            if side == finger.side and rect.x0 - space < pad.x1 and pad.x0 < rect.x1 + space:
                raise ValueError(f"the {finger.gate} contact of a dummy lies within the {net} gate rail")


def via_stack(cell, x, y, low, high, kit, pad=STACK_PAD):
    """Vias from metal low up to metal high at (x, y), with pads on the metals between. The pads
    lie along x, since the stacks sit on horizontal rails close to the Activ's Metal2."""
    half = kit.magic_via_area / 2
    levels = METALS[METALS.index(low) + 1:METALS.index(high) + 1]
    for metal in levels:
        cell.shapes.append(Rect(VIA_BELOW[metal], x - half, y - half, x + half, y + half))
    for metal in levels[:-1]:
        cell.shapes.append(Rect(metal, x - pad / 2, y - half, x + pad / 2, y + half))


def check_device(device, w, l, kit, labels=("w", "l")):
    """Refuse a width or length that the kit does not allow, naming the parameters by labels."""
    if device not in DEVICES:
        raise ValueError(f"device: {device!r} is not one of {', '.join(DEVICES)}")
    w_label, l_label = labels
    for label, value in ((w_label, w), (l_label, l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value != value \
                or value in (float("inf"), float("-inf")):
            raise ValueError(f"{label}: {value!r} is not a length in um")
        if not kit.on_grid(value):
            raise ValueError(f"{label}: {value} um is off the {kit.grid} um grid")
        if not kit.on_generator_grid(value):
            raise ValueError(f"{label}: {value} um is off the {kit.generator_grid} um grid of the kit's Magic "
                             f"generator, which draws half of it on each side of the centre")
    least = kit.hv_nmos_length_min if device == "sg13_hv_nmos" else kit.hv_pmos_length_min
    rule = "Gat.a3" if device == "sg13_hv_nmos" else "Gat.a4"
    if l < least - 1e-9:
        raise ValueError(f"{l_label}: {l} um is below the {least} um minimum length of {device} ({rule})")
    if w < kit.activ_width_min - 1e-9:
        raise ValueError(f"{w_label}: {w} um is below the kit's minimum width of {kit.activ_width_min} um "
                         f"(Act.a)")


def namer():
    """Instance names: m1, m2, ... for active fingers and dummy1, dummy2, ... for dummies."""
    counts = {"m": 0, "dummy": 0}

    def name(finger):
        prefix = "dummy" if finger.dummy else "m"
        counts[prefix] += 1
        return f"{prefix}{counts[prefix]}"
    return name


def device_extent(device, kit):
    """Outline of a device's own layers beyond its Activ: NWell for a PMOS, ThickGateOx for an NMOS."""
    return kit.nwell_pactiv_enclosure if device.device == "sg13_hv_pmos" else kit.thickgateox_extension


def activ_box(device, kit):
    half_x = device.l / 2 + sd_extension(kit)
    return (device.x - half_x, device.y - device.w / 2, device.x + half_x, device.y + device.w / 2)


def clear_box(cell, kit, clearance):
    """The box a ring must leave clear: every device with its wells and every shape drawn, grown
    by the clearance."""
    boxes = []
    for device in cell.devices:
        x0, y0, x1, y1 = activ_box(device, kit)
        grow = device_extent(device, kit) + kit.poly_endcap
        boxes.append((x0 - grow, y0 - grow, x1 + grow, y1 + grow))
    boxes += [(s.x0, s.y0, s.x1, s.y1) for s in cell.shapes]
    return (kit.snap(min(b[0] for b in boxes) - clearance), kit.snap(min(b[1] for b in boxes) - clearance),
            kit.snap(max(b[2] for b in boxes) + clearance), kit.snap(max(b[3] for b in boxes) + clearance))


def tie_pads(cell, placed, box, kit):
    """Metal1 from each lone gate contact (a dummy's) straight to the ring on its side."""
    for x, finger, pad in placed.pads:
        if finger.side == "top":
            cell.shapes.append(Rect("m1", pad.x0, pad.y0, pad.x1, box[3]))
        else:
            cell.shapes.append(Rect("m1", pad.x0, box[1], pad.x1, pad.y1))


def farthest_from_ring(cell, box, kit, device="sg13_hv_nmos", inset=0.0):
    """Largest distance from any point of the devices' Activ to the ring's taps, which start
    inset um outside box, in um."""
    bx0, by0, bx1, by1 = box
    mid_x, mid_y = (bx0 + bx1) / 2, (by0 + by1) / 2
    worst = 0.0
    for dev in cell.devices:
        if dev.device != device:
            continue
        x0, y0, x1, y1 = activ_box(dev, kit)
        x = min(max(mid_x, x0), x1)
        y = min(max(mid_y, y0), y1)
        worst = max(worst, min(x - bx0, bx1 - x, y - by0, by1 - y) + inset)
    return worst


def check_tie_distance(cell, box, kit, parameters, ring="substrate"):
    """Every NMOS within LU.b of a substrate ring, or every PMOS within LU.a of an n-well ring."""
    if ring == "substrate":
        device, limit, rule, inset = "sg13_hv_nmos", kit.substrate_tie_distance_max, "LU.b", 0.0
    else:
        device, limit, rule, inset = "sg13_hv_pmos", kit.nwell_tie_distance_max, "LU.a", kit.nwell_tie_enclosure
    worst = farthest_from_ring(cell, box, kit, device, inset)
    if worst > limit + 1e-9:
        raise ValueError(f"{parameters}: a device lies {worst:.3f} um from the taps of its {ring} ring, "
                         f"beyond the {limit} um of {rule}")
