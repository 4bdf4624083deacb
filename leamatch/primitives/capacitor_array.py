"""Common-centroid array of cap_cmim units with a ring of narrow dummies."""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from leamatch import magic
from leamatch.kit import get_kit
from leamatch.layout import Port, Rect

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

# the smallest and largest units the generator accepts, built and signed off beside the resonator's
LIMIT_ARRAYS = {
    "cap_array_min_unit": {"counts": {"a": 4, "b": 4}, "unit_w": 2.0, "unit_l": 2.3},
    "cap_array_max_unit": {"counts": {"cs_a": 2, "cs_b": 2, "ch_a": 4, "ch_b": 4}, "unit_w": 30.0,
                           "unit_l": 30.0, "matched": [("cs_a", "cs_b"), ("ch_a", "ch_b")]},
}


class ArrayError(ValueError):
    pass


@dataclass
class Placement:
    """Active grid of rows x cols labels; the dummy ring is added around it when drawn. centred
    tells whether the smallest matched pairs hold the quads nearest the centre (None where no
    matched pair is smaller than another)."""
    counts: dict
    rows: int
    cols: int
    grid: list
    tracks: int
    centred: bool = None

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
        if not kit.on_grid(value):
            raise ArrayError(f"{label}: {value} um is off the {kit.grid} um grid")
        if not kit.on_generator_grid(value):
            raise ArrayError(f"{label}: {value} um is off the {kit.generator_grid} um grid of the kit's Magic "
                             f"cap_cmim generator, which draws half of it on each side of the centre")

    # areas
    area = unit_w * unit_l
    if area < kit.mim_area_min - 1e-9:
        raise ArrayError(f"unit area: {area:.4f} um2 is below the MIM minimum area of "
                         f"{kit.mim_area_min} um2 (MIM.f)")
    corner = kit.magic_cap_side_min ** 2
    if corner < kit.mim_area_min - 1e-9:
        raise ArrayError(f"dummy area: the corner dummies of {corner:.4f} um2 are below the MIM minimum "
                         f"area of {kit.mim_area_min} um2 (MIM.f)")
    if area > kit.mim_area_max + 1e-9:
        raise ArrayError(f"unit area: {area:.4f} um2 is above the MIM maximum area of "
                         f"{kit.mim_area_max} um2 (MIM.g)")

    # sides the kit's generator draws as asked, and the TopVia2 landing
    for label, value in (("unit_w", unit_w), ("unit_l", unit_l)):
        if value < kit.magic_cap_side_min - 1e-9:
            raise ArrayError(f"{label}: {value} um is below the {kit.magic_cap_side_min} um that the "
                             f"kit's Magic cap_cmim generator draws (it widens a shorter side)")
        if value > kit.magic_cap_side_max + 1e-9:
            raise ArrayError(f"{label}: {value} um is above the {kit.magic_cap_side_max} um that the "
                             f"kit's Magic cap_cmim generator draws (it cuts a longer side)")
    if topmetal1_side(unit_l, kit) < kit.magic_via6_area - 1e-9:
        raise ArrayError(f"unit_l: {unit_l} um leaves {topmetal1_side(unit_l, kit):.2f} um of TopMetal1, "
                         f"less than the {kit.magic_via6_area} um landing of a TopVia2 (TV2.a, TV2.c)")


def check_cell(cell):
    try:
        magic.check_cell_name(cell)
    except magic.MagicError as err:
        raise ArrayError(f"cell: {err}") from None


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
    example = "such as [('cs_ap', 'cs_bp'), ('ch_ap', 'ch_bp')]"
    if matched is None:
        return []
    if not isinstance(matched, (list, tuple)) or any(
            isinstance(group, str) or not isinstance(group, (list, tuple)) for group in matched):
        raise ArrayError(f"matched: {matched!r} is not a list of pairs of capacitor names, {example}")
    groups = []
    for group in matched:
        names = tuple(group)
        if len(names) != 2:
            raise ArrayError(f"matched: {names} has {len(names)} names, a pair must be two capacitors")
        unknown = [n for n in names if not isinstance(n, str) or n not in counts]
        if unknown:
            raise ArrayError(f"matched: {unknown[0]!r} in {names} is not a capacitor of counts "
                             f"({', '.join(counts)})")
        if names[0] == names[1]:
            raise ArrayError(f"matched: {names} pairs {names[0]!r} with itself, a pair must be two "
                             f"different capacitors")
        earlier = next((g for g in groups if set(g) & set(names)), None)
        if earlier:
            twice = next(n for n in names if n in earlier)
            raise ArrayError(f"matched: {twice!r} is in {earlier} and in {names}, a capacitor can be "
                             f"in one group only")
        if counts[names[0]] != counts[names[1]] or counts[names[0]] % 2:
            raise ArrayError(f"matched: {names} must have the same even unit count")
        groups.append(names)
    return groups


def quad_offset(sites, k):
    r, c = sites.slots[2 * k][0]
    return c - (sites.cols - 1) / 2, r - (sites.rows - 1) / 2


def pin_smallest(sites, counts, groups):
    """The matched pairs of fewest units take the quads of least |dx dy|, nearest the centre first.
    A pair with few quads cannot cancel a diagonal gradient, so it must sit where that gradient is
    weakest. Among equal quads a pair prefers a column pair it already holds, then an empty one,
    which keeps the TopMetal2 tracks free. Pairs of equal size are left to the annealer."""
    if len({counts[g[0]] for g in groups}) < 2:
        return {}
    fewest = min(counts[g[0]] for g in groups)
    pinned = {}
    columns = {}
    for group in (g for g in groups if counts[g[0]] == fewest):
        for _ in range(counts[group[0]] // 2):
            free = [k for k in range(sites.quads) if k not in pinned]
            if not free:
                break

            def rank(k):
                dx, dy = quad_offset(sites, k)
                held = columns.get(abs(dx), set())
                crowding = 0 if group in held else 1 if not held else 2
                return abs(dx * dy), crowding, dx * dx + dy * dy, k

            best = min(free, key=rank)
            pinned[best] = group
            columns.setdefault(abs(quad_offset(sites, best)[0]), set()).add(group)
    return pinned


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


def initial_labels(sites, counts, groups, pinned):
    quad_tokens = [g for g in groups for _ in range(counts[g[0]] // 2)]
    if len(quad_tokens) > sites.quads:
        raise ArrayError(f"matched: the groups need {len(quad_tokens)} quads of four units, the "
                         f"{sites.rows} x {sites.cols} array has {sites.quads}")
    labels = [None] * len(sites.slots)
    for k, group in pinned.items():
        labels[2 * k], labels[2 * k + 1] = group
        quad_tokens.remove(group)
    free_quads = [k for k in range(sites.quads) if k not in pinned]
    for k, (a, b) in zip(free_quads, quad_tokens):
        labels[2 * k], labels[2 * k + 1] = a, b

    grouped = {n for g in groups for n in g}
    lone = interleave_pairs([n for n in counts if n not in grouped for _ in range(counts[n] // 2)])
    empty = [i for i, label in enumerate(labels) if label is None]
    for i, label in zip(empty, lone):
        labels[i] = label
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


def anneal(sites, labels, counts, groups, limit, pinned=(), seed=REFINE_SEED, steps=REFINE_STEPS):
    """Swap whole quads, flip quads and swap pairs of unmatched capacitors; matched pairs stay
    on the two diagonals of their quads, which gives them equal gradients by construction.
    Pinned quads keep their place."""
    import random

    rng = random.Random(seed)
    labels = list(labels)
    grouped = {n for g in groups for n in g}
    cost, overflow = placement_cost(sites, labels, counts, limit)
    best, best_cost, best_overflow = list(labels), cost, overflow
    start = max(cost, 1.0) * 0.05
    movable = [k for k in range(sites.quads) if k not in pinned]
    for step in range(steps):
        temperature = start * (1e-5 ** (step / steps))
        trial = list(labels)
        move = rng.random()
        if move < 0.4 and len(movable) > 1:
            i, j = rng.sample(movable, 2)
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
    pinned = pin_smallest(sites, counts, groups)
    labels, overflow = anneal(sites, initial_labels(sites, counts, groups, pinned), counts, groups,
                              limit, pinned)
    centred = not overflow if pinned else None
    if pinned and overflow:
        labels, overflow = anneal(sites, initial_labels(sites, counts, groups, {}), counts, groups, limit)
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
    return Placement(dict(counts), rows, cols, grid, limit, centred)


# drawing

@dataclass
class Frame:
    """Lower-left corner and plate size of every row and column, dummy ring included."""
    xs: list
    ys: list
    widths: list
    heights: list

    def plate_box(self, r, c):
        return self.xs[c], self.ys[r], self.xs[c] + self.widths[c], self.ys[r] + self.heights[r]

    def centre(self, r, c):
        x0, y0, x1, y1 = self.plate_box(r, c)
        return (x0 + x1) / 2, (y0 + y1) / 2

    @property
    def width(self):
        return self.xs[-1] + self.widths[-1]

    @property
    def height(self):
        return self.ys[-1] + self.heights[-1]


def topmetal1_side(side, kit):
    """TopMetal1 of a MIM side as the kit's generator draws it."""
    return max(side - 2 * kit.magic_cap_topmetal1_inset, kit.topmetal1_width_min)


def topvia2_offsets(unit_l, kit):
    """Two TopVia2 cuts on a unit where its TopMetal1 holds both landings, one where it does not."""
    if topmetal1_side(unit_l, kit) >= 2 * VIA6_OFFSET + kit.magic_via6_area - 1e-9:
        return (-VIA6_OFFSET, VIA6_OFFSET)
    return (0.0,)


def frame_of(placement, unit_w, unit_l, kit):
    """Units at the pitch that their plates, TopMetal1 and TopMetal2 tracks allow, and the narrow
    dummies at the same plate space from the outer units as the units have from each other."""
    snap = kit.snap
    plate_w, plate_h, dummy = plate(unit_w, kit), plate(unit_l, kit), plate(kit.magic_cap_side_min, kit)
    pitch_x = snap(max(plate_w + kit.topmetal1_space_min, placement.tracks * track_pitch(kit)))
    pitch_y = snap(max(plate_h + kit.metal_space_wide, topmetal1_side(unit_l, kit) + kit.topmetal1_space_min))
    gap_x, gap_y = snap(pitch_x - plate_w), snap(pitch_y - plate_h)

    def edges(count, pitch, gap, size):
        starts = [0.0] + [snap(dummy + gap + k * pitch) for k in range(count)]
        starts.append(snap(starts[-1] + size + gap))
        return starts, [dummy] + [size] * count + [dummy]

    xs, widths = edges(placement.cols, pitch_x, gap_x, plate_w)
    ys, heights = edges(placement.rows, pitch_y, gap_y, plate_h)
    return Frame(xs, ys, widths, heights)


def draw_devices(geo, placement, frame, kit):
    """Units and narrow dummies from the kit's generator, each with TopMetal1 across its whole
    plate width, which gives the TopVia2 landings of the tracks room."""
    rows, cols = placement.rows, placement.cols
    side = kit.magic_cap_side_min
    for r in range(rows + 2):
        for c in range(cols + 2):
            inside_r, inside_c = 1 <= r <= rows, 1 <= c <= cols
            label = placement.grid[r - 1][c - 1] if inside_r and inside_c else DUMMY
            w = geo.unit_w if inside_c else side
            l = geo.unit_l if inside_r else side
            kind = "unit" if inside_r and inside_c else f"dummy_{w:g}x{l:g}"
            x0, y0, x1, y1 = frame.plate_box(r, c)
            geo.units.append({"name": f"u_{r}_{c}", "x": round(x0, 4), "y": round(y0, 4), "w": w, "l": l,
                              "kind": kind, "label": label, "row": r, "col": c})
            yc, half = (y0 + y1) / 2, topmetal1_side(l, kit) / 2
            geo.shapes.append(Rect("m6", x0, kit.snap(yc - half), x1, kit.snap(yc + half)))


def draw_ring(geo, placement, frame, kit):
    """Ring dummies bridged on Metal5 and TopMetal1 and tied together by TopVia1. TopMetal1 runs
    unbroken along each side of the ring, the plates' full width in the columns and the kit's
    TopMetal1 height in the rows, so that no TopMetal1 edge ends near a MIM edge (MIM.e)."""
    snap = kit.snap
    last_r, last_c = placement.rows + 1, placement.cols + 1
    half_via5 = snap((kit.topvia1_size + 2 * kit.topvia1_metal5_enclosure) / 2)
    half_bridge = BRIDGE_WIDTH / 2
    half_tm1 = {r: topmetal1_side(frame.heights[r] - 2 * kit.mim_metal5_enclosure, kit) / 2
                for r in range(last_r + 1)}

    def via(xm, ym):
        xm, ym = snap(xm), snap(ym)
        geo.shapes.append(Rect("via5", xm - half_via5, ym - half_via5, xm + half_via5, ym + half_via5))

    for r in (0, last_r):
        yc = frame.centre(r, 0)[1]
        for c in range(last_c):
            gx0, gx1 = frame.xs[c] + frame.widths[c], frame.xs[c + 1]
            geo.shapes.append(Rect("m5", gx0, yc - half_bridge, gx1, yc + half_bridge))
            geo.shapes.append(Rect("m6", gx0, snap(yc - half_tm1[r]), gx1, snap(yc + half_tm1[r])))
            via((gx0 + gx1) / 2, yc)
    for c in (0, last_c):
        xc = frame.centre(0, c)[0]
        x0, x1 = frame.xs[c], frame.xs[c] + frame.widths[c]
        for r in range(last_r):
            gy0, gy1 = frame.ys[r] + frame.heights[r], frame.ys[r + 1]
            geo.shapes.append(Rect("m5", xc - half_bridge, gy0, xc + half_bridge, gy1))
            geo.shapes.append(Rect("m6", x0, snap(frame.centre(r, c)[1] + half_tm1[r]),
                                   x1, snap(frame.centre(r + 1, c)[1] - half_tm1[r + 1])))
            via(xc, (gy0 + gy1) / 2)

    x0, y0, x1, y1 = frame.plate_box(0, 0)
    yc = (y0 + y1) / 2
    geo.ports.append(Port("m6", x0, snap(yc - half_tm1[0]), x1, snap(yc + half_tm1[0]), name=DUMMY_NET))


def sides_of(nets):
    """Alternate the capacitors between the two trunk sides, so that each side holds half."""
    return {net: i % 2 for i, net in enumerate(nets)}


def draw_top_wiring(geo, placement, frame, kit):
    """TopMetal2 tracks over the columns onto the top plates, ending on TopMetal1 trunks above
    and below the ring."""
    snap = kit.snap
    rows, cols, tracks = placement.rows, placement.cols, placement.tracks
    nets = list(placement.counts)
    above = {net: side == 0 for net, side in sides_of(nets).items()}
    pitch = track_pitch(kit)
    plate_w = frame.widths[1]
    first_track = snap((plate_w - pitch * (tracks - 1)) / 2)
    half_tm2 = kit.topmetal2_width_min / 2
    half_via6 = kit.magic_via6_area / 2
    offsets = topvia2_offsets(geo.unit_l, kit)

    # trunks clear the TopMetal1 of the dummy rows
    ring_tm1 = topmetal1_side(kit.magic_cap_side_min, kit) / 2
    top_edge = frame.centre(rows + 1, 0)[1] + ring_tm1
    bottom_edge = frame.centre(0, 0)[1] - ring_tm1
    trunk_pitch = TRUNK_WIDTH_TM1 + kit.topmetal1_space_min
    trunk_y = {}
    for placed_above in (True, False):
        for k, net in enumerate(n for n in nets if above[n] == placed_above):
            if placed_above:
                y0 = top_edge + kit.topmetal1_space_min + k * trunk_pitch
            else:
                y0 = bottom_edge - kit.topmetal1_space_min - TRUNK_WIDTH_TM1 - k * trunk_pitch
            trunk_y[net] = (snap(y0), snap(y0 + TRUNK_WIDTH_TM1))

    track_x = {net: [] for net in nets}
    for c in range(cols):
        column_nets = placement.column_nets(c)
        mirrored = c >= cols - cols // 2 and cols - 1 - c != c
        reference = placement.column_nets(cols - 1 - c) if mirrored else column_nets
        for net in column_nets:
            slot = reference.index(net)
            if mirrored:
                slot = tracks - 1 - slot
            xt = snap(frame.xs[c + 1] + first_track + slot * pitch)
            track_x[net].append(xt)
            centres = [frame.centre(r + 1, c + 1)[1] for r in range(rows) if placement.grid[r][c] == net]
            for yc in centres:
                for offset in offsets:
                    ym = snap(yc + offset)
                    geo.shapes.append(Rect("via6", xt - half_via6, ym - half_via6,
                                           xt + half_via6, ym + half_via6))

            # each track runs from its trunk to the farthest unit it serves
            y_lo, y_hi = trunk_y[net]
            reach = max(offsets) + half_via6 + kit.topvia2_topmetal2_enclosure
            if above[net]:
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


def draw_bottom_wiring(geo, placement, frame, kit):
    """Metal4 tracks under the rows with Via4 pairs in the plate margins, ending on Metal5 trunks
    left and right of the ring."""
    snap = kit.snap
    rows, cols = placement.rows, placement.cols
    nets = list(placement.counts)
    left = {net: side == 0 for net, side in sides_of(nets).items()}
    plate_w, plate_h = frame.widths[1], frame.heights[1]

    trunk_pitch = TRUNK_WIDTH_M5 + kit.metal_space_mid
    trunk_x = {}
    for placed_left in (True, False):
        for k, net in enumerate(n for n in nets if left[n] == placed_left):
            if placed_left:
                x0 = -kit.metal_space_mid - TRUNK_WIDTH_M5 - k * trunk_pitch
            else:
                x0 = frame.width + kit.metal_space_mid + k * trunk_pitch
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
            yt = snap(frame.ys[r + 1] + TRACK_FIRST_M4 + k * TRACK_PITCH_M4)
            track_y[net].append(yt)
            xs = [frame.xs[c + 1] for c in range(cols) if placement.grid[r][c] == net]
            tx0, tx1 = trunk_x[net]
            if left[net]:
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


def draw(placement, unit_w=UNIT_UM, unit_l=UNIT_UM, kit="ihp-sg13g2"):
    kit = get_kit(kit) if isinstance(kit, str) else kit
    geo = Geometry(unit_w, unit_l)
    frame = frame_of(placement, unit_w, unit_l, kit)
    draw_devices(geo, placement, frame, kit)
    draw_ring(geo, placement, frame, kit)
    draw_top_wiring(geo, placement, frame, kit)
    draw_bottom_wiring(geo, placement, frame, kit)
    geo.width, geo.height = frame.width, frame.height
    return geo


def port_order(counts):
    return [f"{n}_{side}" for n in counts for side in ("top", "bot")] + [DUMMY_NET]


def tcl(cell, geometry):
    units = [u for u in geometry.units]
    return magic.render("capacitor_array.tcl", cell=cell, units=units, shapes=geometry.shapes,
                        ports=sorted(geometry.ports, key=lambda p: p.name))


def build(cell, counts, build_dir=Path("build"), unit_w=UNIT_UM, unit_l=UNIT_UM, kit="ihp-sg13g2",
          matched=None):
    check_cell(cell)
    placement = place(counts, unit_w, unit_l, kit, matched)
    geometry = draw(placement, unit_w, unit_l, kit)
    script = tcl(cell, geometry)
    gds = magic.run(cell, script, Path(build_dir))
    return placement, geometry, gds
