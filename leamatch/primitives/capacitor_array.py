"""Common-centroid array of cap_cmim units with a ring of dummy units."""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from leamatch import magic
from leamatch.kit import get_kit

DUMMY = "dummy"
DUMMY_NET = "vss"
UNIT_UM = 12.86
REFINE_SEED = 1
REFINE_STEPS = 20_000
OVERFLOW_COST = 1000.0
XY_WEIGHT = 100.0

# plate spacing and wiring, in um
TRACK_PITCH_M4 = 1.2
TRACK_FIRST_M4 = 0.9
TRACK_END_INSET_M4 = 0.05
TRUNK_END_M5 = 0.2
TRACK_WIDTH_M4 = 0.6
TRUNK_WIDTH_M5 = 1.0
TRUNK_SPACE_M5 = 0.6
TRUNK_WIDTH_TM1 = 2.0
BRIDGE_WIDTH = 2.0
VIA6_OFFSET = 1.5
VIA4_INSET = 0.15
VIA4_PITCH = 0.42

RESONATOR_ARRAYS = {
    "cap_array_r5": {"cs_ap": 2, "cs_an": 2, "cs_bp": 2, "cs_bn": 2,
                     "ch_ap": 10, "ch_an": 10, "ch_bp": 10, "ch_bn": 10},
    "cap_array_r4": {"cs_ap": 2, "cs_an": 2, "cs_bp": 2, "cs_bn": 2,
                     "ch_ap": 8, "ch_an": 8, "ch_bp": 8, "ch_bn": 8},
}


# matched pairs: path A against path B in each half
PATH_MATCHED = [("cs_ap", "cs_bp"), ("cs_an", "cs_bn"), ("ch_ap", "ch_bp"), ("ch_an", "ch_bn")]


class ArrayError(ValueError):
    pass


@dataclass
class Rect:
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        self.x0, self.y0, self.x1, self.y1 = (round(v, 4) for v in (self.x0, self.y0, self.x1, self.y1))


@dataclass
class Port(Rect):
    name: str = ""


@dataclass
class Placement:
    """Active grid of rows x cols labels; the dummy ring is added around it when drawn."""
    counts: dict
    rows: int
    cols: int
    grid: list
    tracks: int

    def cells(self, label):
        return [(r, c) for r in range(self.rows) for c in range(self.cols) if self.grid[r][c] == label]

    def centroid(self, label):
        cells = self.cells(label)
        return (sum(r for r, _ in cells) / len(cells), sum(c for _, c in cells) / len(cells))

    def centre(self):
        return ((self.rows - 1) / 2, (self.cols - 1) / 2)

    def column_nets(self, col):
        return list(dict.fromkeys(self.grid[r][col] for r in range(self.rows)))

    def row_nets(self, row):
        return list(dict.fromkeys(self.grid[row]))

    def text(self):
        width = max(len(k) for k in self.counts)
        return "\n".join(" ".join(f"{label:>{width}}" for label in row) for row in reversed(self.grid))


@dataclass
class Geometry:
    unit_w: float
    unit_l: float
    units: list = field(default_factory=list)
    shapes: list = field(default_factory=list)
    ports: list = field(default_factory=list)
    width: float = 0.0
    height: float = 0.0


# requests

def check_request(counts, unit_w, unit_l, kit):
    if not isinstance(counts, dict) or not counts:
        raise ArrayError("counts: give at least one capacitor as name: unit count")
    for name, count in counts.items():
        if not isinstance(name, str) or not re.fullmatch(r"[a-z][a-z0-9_]*", name) or name == DUMMY:
            raise ArrayError(f"counts: capacitor name {name!r} must be lower case, start with a letter "
                             f"and not be {DUMMY!r}")
        if isinstance(count, bool) or not isinstance(count, int):
            raise ArrayError(f"counts[{name}]: {count!r} is not an integer unit count")
        if count <= 0:
            raise ArrayError(f"counts[{name}]: {count} units, the count must be at least 1")
    for label, value in (("unit_w", unit_w), ("unit_l", unit_l)):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise ArrayError(f"{label}: {value!r} is not a length in um")
        if value < kit.mim_width_min - 1e-9:
            raise ArrayError(f"{label}: {value} um is below the MIM minimum width of "
                             f"{kit.mim_width_min} um (MIM.a)")
        if not kit.on_grid(value):
            raise ArrayError(f"{label}: {value} um is off the {kit.grid} um grid")
    area = unit_w * unit_l
    if area < kit.mim_area_min - 1e-9:
        raise ArrayError(f"unit area: {area:.4f} um2 is below the MIM minimum area of "
                         f"{kit.mim_area_min} um2 (MIM.f)")
    if area > kit.mim_area_max + 1e-9:
        raise ArrayError(f"unit area: {area:.4f} um2 is above the MIM maximum area of "
                         f"{kit.mim_area_max} um2 (MIM.g)")


def plate(unit, kit):
    return kit.snap(unit + 2 * kit.mim_metal5_enclosure)


def landing(kit):
    return kit.topvia2_size / 2 + kit.topvia2_topmetal1_enclosure


def track_pitch(kit):
    return kit.topmetal2_width_min + kit.topmetal2_space_min


def tracks_per_column(unit_w, kit):
    span = plate(unit_w, kit) - 2 * landing(kit)
    return int(math.floor(span / track_pitch(kit) + 1e-9)) + 1


# placement

def grid_shape(total, even=False):
    shapes = [(r, total // r) for r in range(1, math.isqrt(total) + 1) if total % r == 0]
    if even:
        both = [(r, c) for r, c in shapes if r % 2 == 0 and c % 2 == 0]
        if both:
            return both[-1]
    return shapes[-1]


@dataclass
class Sites:
    """Point-symmetric places of an array: quads of four units at (+-dx, +-dy), each two
    diagonal pairs, then pairs on the centre row or column, then the centre unit."""
    rows: int
    cols: int
    slots: list          # (unit, partner) pairs; quad k holds slots 2k (main) and 2k + 1 (anti)
    quads: int
    centre: tuple = None


def sites_of(rows, cols):
    slots = []
    for c in range(cols // 2):
        for r in range(rows // 2):
            slots.append(((r, c), (rows - 1 - r, cols - 1 - c)))
            slots.append(((r, cols - 1 - c), (rows - 1 - r, c)))
    quads = len(slots) // 2
    if cols % 2:
        slots += [((r, cols // 2), (rows - 1 - r, cols // 2)) for r in range(rows // 2)]
    if rows % 2:
        slots += [((rows // 2, c), (rows // 2, cols - 1 - c)) for c in range(cols // 2)]
    centre = (rows // 2, cols // 2) if rows % 2 and cols % 2 else None
    return Sites(rows, cols, slots, quads, centre)


def matched_groups(counts, matched):
    groups = []
    seen = set()
    for group in matched or []:
        names = tuple(group)
        if len(names) != 2 or any(n not in counts for n in names) or seen & set(names):
            raise ArrayError(f"matched: {names} must be two capacitors of counts, each in one group only")
        if counts[names[0]] != counts[names[1]] or counts[names[0]] % 2:
            raise ArrayError(f"matched: {names} must have the same even unit count")
        seen |= set(names)
        groups.append(names)
    return groups


def placement_cost(sites, labels, counts, limit):
    """Each capacitor should see the quadratic gradients that the whole array sees, and no
    column may need more TopMetal2 tracks than it holds. A matched pair shares its quads and so
    sees the same dx^2 and dy^2, but opposite dx*dy, which is weighted heavily for that reason."""
    rows, cols = sites.rows, sites.cols
    cr, cc = (rows - 1) / 2, (cols - 1) / 2
    whole = (sum((c - cc) ** 2 for c in range(cols)) / cols, sum((r - cr) ** 2 for r in range(rows)) / rows)
    sums = {n: [0.0, 0.0, 0.0] for n in counts}
    columns = [set() for _ in range(cols)]
    for (unit, partner), label in zip(sites.slots, labels):
        r, c = unit
        dx, dy = c - cc, r - cr
        total = sums[label]
        total[0] += 2 * dx * dx
        total[1] += 2 * dy * dy
        total[2] += 2 * dx * dy
        columns[c].add(label)
        columns[partner[1]].add(label)
    if sites.centre is not None:
        columns[sites.centre[1]].add(centre_label(counts))
    cost = 0.0
    total_units = sum(counts.values())
    for name, count in counts.items():
        x2, y2, xy = (v / count for v in sums[name])
        cost += count / total_units * ((x2 - whole[0]) ** 2 + (y2 - whole[1]) ** 2 + XY_WEIGHT * xy ** 2)
    overflow = sum(max(0, len(column) - limit) for column in columns)
    return cost + OVERFLOW_COST * overflow, overflow


def centre_label(counts):
    odd = [n for n, v in counts.items() if v % 2]
    return odd[0] if odd else None


def initial_labels(sites, counts, groups):
    quad_tokens = [g for g in groups for _ in range(counts[g[0]] // 2)]
    if len(quad_tokens) > sites.quads:
        raise ArrayError(f"matched: the groups need {len(quad_tokens)} quads of four units, the "
                         f"{sites.rows} x {sites.cols} array has {sites.quads}")
    grouped = {n for g in groups for n in g}
    lone = [n for n in counts if n not in grouped for _ in range(counts[n] // 2)]
    labels = []
    for a, b in quad_tokens:
        labels += [a, b]
    labels += interleave_pairs(lone)
    return labels


def interleave_pairs(tokens):
    left = {}
    for n in tokens:
        left[n] = left.get(n, 0) + 1
    order = list(left)
    sequence = []
    while any(left.values()):
        ranked = sorted((n for n in order if left[n] > 0), key=lambda n: (-left[n], order.index(n)))
        pick = next((n for n in ranked if not sequence or n != sequence[-1]), ranked[0])
        sequence.append(pick)
        left[pick] -= 1
    return sequence


def anneal(sites, labels, counts, groups, limit, seed=REFINE_SEED, steps=REFINE_STEPS):
    """Swap whole quads, flip quads and swap pairs of unmatched capacitors; matched pairs stay
    on the two diagonals of their quads, which gives them equal gradients by construction."""
    import random

    rng = random.Random(seed)
    labels = list(labels)
    grouped = {n for g in groups for n in g}
    cost, overflow = placement_cost(sites, labels, counts, limit)
    best, best_cost, best_overflow = list(labels), cost, overflow
    start = max(cost, 1.0) * 0.05
    for step in range(steps):
        temperature = start * (1e-5 ** (step / steps))
        trial = list(labels)
        move = rng.random()
        if move < 0.4 and sites.quads > 1:
            i, j = rng.sample(range(sites.quads), 2)
            trial[2 * i:2 * i + 2], trial[2 * j:2 * j + 2] = trial[2 * j:2 * j + 2], trial[2 * i:2 * i + 2]
        elif move < 0.6 and sites.quads:
            k = rng.randrange(sites.quads)
            trial[2 * k], trial[2 * k + 1] = trial[2 * k + 1], trial[2 * k]
        else:
            free = [i for i, n in enumerate(trial) if n not in grouped]
            if len(free) < 2:
                continue
            i, j = rng.sample(free, 2)
            trial[i], trial[j] = trial[j], trial[i]
        if trial == labels:
            continue
        new, new_overflow = placement_cost(sites, trial, counts, limit)
        if new <= cost or rng.random() < math.exp((cost - new) / temperature):
            labels, cost, overflow = trial, new, new_overflow
            if cost < best_cost:
                best, best_cost, best_overflow = list(labels), cost, overflow
    return best, best_overflow


def place(counts, unit_w=UNIT_UM, unit_l=UNIT_UM, kit="ihp-sg13g2", matched=None):
    kit = get_kit(kit) if isinstance(kit, str) else kit
    check_request(counts, unit_w, unit_l, kit)
    groups = matched_groups(counts, matched)
    total = sum(counts.values())
    rows, cols = grid_shape(total, even=bool(groups))
    odd = [n for n, v in counts.items() if v % 2]
    if total % 2 == 0 and odd:
        raise ArrayError(f"counts: {', '.join(odd)} have an odd unit count in an array of {total} "
                         f"units, which has no centre unit, so their centroids cannot lie at the centre")
    if total % 2 and len(odd) != 1:
        raise ArrayError(f"counts: {', '.join(odd)} have odd unit counts, and only one capacitor "
                         f"can hold the centre unit")
    limit = tracks_per_column(unit_w, kit)
    sites = sites_of(rows, cols)
    labels, overflow = anneal(sites, initial_labels(sites, counts, groups), counts, groups, limit)
    if overflow:
        raise ArrayError(f"counts: no common-centroid placement in {rows} x {cols} units was found "
                         f"that keeps each column to {limit} capacitors, the TopMetal2 tracks one "
                         f"column holds")

    grid = [[None] * cols for _ in range(rows)]
    for (unit, partner), label in zip(sites.slots, labels):
        grid[unit[0]][unit[1]] = label
        grid[partner[0]][partner[1]] = label
    if sites.centre is not None:
        grid[sites.centre[0]][sites.centre[1]] = centre_label(counts)
    return Placement(dict(counts), rows, cols, grid, limit)


# drawing

def draw(placement, unit_w=UNIT_UM, unit_l=UNIT_UM, kit="ihp-sg13g2"):
    kit = get_kit(kit) if isinstance(kit, str) else kit
    snap = kit.snap
    geo = Geometry(unit_w, unit_l)
    rows, cols = placement.rows, placement.cols
    plate_w, plate_h = plate(unit_w, kit), plate(unit_l, kit)
    tracks = placement.tracks
    pitch = track_pitch(kit)
    first_track = snap((plate_w - pitch * (tracks - 1)) / 2)
    half_tm2 = kit.topmetal2_width_min / 2
    pitch_x = snap(max(plate_w + kit.topmetal1_space_min,
                       pitch * (tracks - 1) + kit.topmetal2_width_min + kit.topmetal2_space_min))
    pitch_y = snap(plate_h + kit.topmetal1_space_min)
    full_rows, full_cols = rows + 2, cols + 2
    width = (full_cols - 1) * pitch_x + plate_w
    height = (full_rows - 1) * pitch_y + plate_h

    def origin(r, c):
        return c * pitch_x, r * pitch_y

    def label_at(r, c):
        if 1 <= r <= rows and 1 <= c <= cols:
            return placement.grid[r - 1][c - 1]
        return DUMMY

    # units, every one with a TopMetal1 plate over its whole Metal5 plate
    for r in range(full_rows):
        for c in range(full_cols):
            x, y = origin(r, c)
            geo.units.append({"name": f"u_{r}_{c}", "x": round(x, 4), "y": round(y, 4),
                              "label": label_at(r, c), "row": r, "col": c})
            geo.shapes.append(Rect("m6", x, y, x + plate_w, y + plate_h))

    # dummy ring: plates bridged on Metal5 and TopMetal1, tied together by TopVia1
    ring = [(r, c) for r in range(full_rows) for c in range(full_cols)
            if r in (0, full_rows - 1) or c in (0, full_cols - 1)]
    ring_set = set(ring)
    half_bridge = BRIDGE_WIDTH / 2
    half_via5 = snap((kit.topvia1_size + 2 * kit.topvia1_metal5_enclosure) / 2)
    for r, c in ring:
        x, y = origin(r, c)
        if (r, c + 1) in ring_set:
            yc = y + plate_h / 2
            gx0, gx1 = x + plate_w, x + pitch_x
            geo.shapes.append(Rect("m5", gx0, yc - half_bridge, gx1, yc + half_bridge))
            geo.shapes.append(Rect("m6", gx0, yc - half_bridge, gx1, yc + half_bridge))
            xm = snap((gx0 + gx1) / 2)
            geo.shapes.append(Rect("via5", xm - half_via5, yc - half_via5, xm + half_via5, yc + half_via5))
        if (r + 1, c) in ring_set:
            xc = x + plate_w / 2
            gy0, gy1 = y + plate_h, y + pitch_y
            geo.shapes.append(Rect("m5", xc - half_bridge, gy0, xc + half_bridge, gy1))
            geo.shapes.append(Rect("m6", xc - half_bridge, gy0, xc + half_bridge, gy1))
            ym = snap((gy0 + gy1) / 2)
            geo.shapes.append(Rect("via5", xc - half_via5, ym - half_via5, xc + half_via5, ym + half_via5))

    nets = list(placement.counts)
    top_side = {net: ("top" if i % 2 == 0 else "bottom") for i, net in enumerate(nets)}
    bottom_side = {net: ("left" if i % 2 == 0 else "right") for i, net in enumerate(nets)}

    # top plates: TopMetal2 tracks over the columns, TopMetal1 trunks above and below
    tm1_pitch = TRUNK_WIDTH_TM1 + kit.topmetal1_space_min
    trunk_y = {}
    for side in ("top", "bottom"):
        for k, net in enumerate(n for n in nets if top_side[n] == side):
            if side == "top":
                y0 = height + kit.topmetal1_space_min + k * tm1_pitch
            else:
                y0 = -kit.topmetal1_space_min - TRUNK_WIDTH_TM1 - k * tm1_pitch
            trunk_y[net] = (snap(y0), snap(y0 + TRUNK_WIDTH_TM1))
    half_via6 = kit.magic_via6_area / 2
    track_x = {net: [] for net in nets}
    for c in range(cols):
        column_nets = placement.column_nets(c)
        mirrored = c >= cols - cols // 2 and cols - 1 - c != c
        reference = placement.column_nets(cols - 1 - c) if mirrored else column_nets
        for net in column_nets:
            slot = reference.index(net)
            if mirrored:
                slot = tracks - 1 - slot
            x0, _ = origin(0, c + 1)
            xt = snap(x0 + first_track + slot * pitch)
            track_x[net].append(xt)
            y_lo, y_hi = trunk_y[net]
            centres = []
            for r in range(rows):
                if placement.grid[r][c] == net:
                    _, y = origin(r + 1, c + 1)
                    centres.append(y + plate_h / 2)
            for yc in centres:
                for offset in (-VIA6_OFFSET, VIA6_OFFSET):
                    ym = snap(yc + offset)
                    geo.shapes.append(Rect("via6", xt - half_via6, ym - half_via6,
                                           xt + half_via6, ym + half_via6))
            # each track runs from its trunk to the farthest unit it serves
            reach = VIA6_OFFSET + half_via6 + kit.topvia2_topmetal2_enclosure
            if top_side[net] == "top":
                ty0, ty1 = min(centres) - reach, y_hi
            else:
                ty0, ty1 = y_lo, max(centres) + reach
            geo.shapes.append(Rect("m7", xt - half_tm2, ty0, xt + half_tm2, ty1))
            yt = (y_lo + y_hi) / 2
            geo.shapes.append(Rect("via6", xt - half_via6, yt - half_via6, xt + half_via6, yt + half_via6))
    for net in nets:
        y_lo, y_hi = trunk_y[net]
        x0 = min(track_x[net]) - TRUNK_WIDTH_TM1 / 2
        x1 = max(track_x[net]) + TRUNK_WIDTH_TM1 / 2
        geo.shapes.append(Rect("m6", x0, y_lo, x1, y_hi))
        geo.ports.append(Port("m6", x0, y_lo, x0 + TRUNK_WIDTH_TM1, y_hi, name=f"{net}_top"))

    # bottom plates: Metal4 tracks under the rows, Metal5 trunks left and right
    m5_pitch = TRUNK_WIDTH_M5 + TRUNK_SPACE_M5
    trunk_x = {}
    for side in ("left", "right"):
        for k, net in enumerate(n for n in nets if bottom_side[n] == side):
            if side == "left":
                x0 = -kit.metal_space_wide - TRUNK_WIDTH_M5 - k * m5_pitch
            else:
                x0 = width + kit.metal_space_wide + k * m5_pitch
            trunk_x[net] = (snap(x0), snap(x0 + TRUNK_WIDTH_M5))
    slots = int(math.floor((plate_h - 2 * TRACK_FIRST_M4) / TRACK_PITCH_M4 + 1e-9)) + 1
    half_via4 = kit.magic_via4_area / 2
    half_m4 = TRACK_WIDTH_M4 / 2
    track_y = {net: [] for net in nets}
    for r in range(rows):
        row_nets = placement.row_nets(r)
        if len(row_nets) > slots:
            raise ArrayError(f"counts: row {r} needs {len(row_nets)} Metal4 tracks, more than "
                             f"the {slots} it holds")
        for k, net in enumerate(row_nets):
            _, y = origin(r + 1, 0)
            yt = snap(y + TRACK_FIRST_M4 + k * TRACK_PITCH_M4)
            track_y[net].append(yt)
            columns = [c for c in range(cols) if placement.grid[r][c] == net]
            xs = [origin(0, c + 1)[0] for c in columns]
            tx0, tx1 = trunk_x[net]
            if bottom_side[net] == "left":
                x0, x1 = tx0, max(xs) + plate_w - TRACK_END_INSET_M4
            else:
                x0, x1 = min(xs) + TRACK_END_INSET_M4, tx1
            geo.shapes.append(Rect("m4", x0, yt - half_m4, x1, yt + half_m4))
            xv = snap((tx0 + tx1) / 2)
            geo.shapes.append(Rect("via4", xv - half_via4, yt - half_via4, xv + half_via4, yt + half_via4))
            for xu in xs:
                for xm in (xu + VIA4_INSET, xu + VIA4_INSET + VIA4_PITCH,
                           xu + plate_w - VIA4_INSET, xu + plate_w - VIA4_INSET - VIA4_PITCH):
                    xm = snap(xm)
                    geo.shapes.append(Rect("via4", xm - half_via4, yt - half_via4,
                                           xm + half_via4, yt + half_via4))
    for net in nets:
        x0, x1 = trunk_x[net]
        y0 = min(track_y[net]) - half_m4 - TRUNK_END_M5
        y1 = max(track_y[net]) + half_m4 + TRUNK_END_M5
        geo.shapes.append(Rect("m5", x0, y0, x1, y1))
        geo.ports.append(Port("m5", x0, y0, x1, y0 + TRUNK_WIDTH_M5, name=f"{net}_bot"))

    x, y = origin(0, 0)
    half = TRUNK_WIDTH_TM1 / 2
    geo.ports.append(Port("m6", x + plate_w / 2 - half, y + plate_h / 2 - half,
                          x + plate_w / 2 + half, y + plate_h / 2 + half, name=DUMMY_NET))
    geo.width, geo.height = width, height
    return geo


def port_order(counts):
    return [f"{n}_{side}" for n in counts for side in ("top", "bot")] + [DUMMY_NET]


def tcl(cell, geometry):
    units = [u for u in geometry.units]
    return magic.render("capacitor_array.tcl", cell=cell, units=units, shapes=geometry.shapes,
                        ports=sorted(geometry.ports, key=lambda p: p.name),
                        unit_w=geometry.unit_w, unit_l=geometry.unit_l)


def build(cell, counts, build_dir=Path("build"), unit_w=UNIT_UM, unit_l=UNIT_UM, kit="ihp-sg13g2",
          matched=None):
    placement = place(counts, unit_w, unit_l, kit, matched)
    geometry = draw(placement, unit_w, unit_l, kit)
    script = tcl(cell, geometry)
    gds = magic.run(cell, script, Path(build_dir))
    return placement, geometry, gds
