"""Common-centroid array of cap_cmim units with a ring of dummy units."""

import math
import re
from dataclasses import dataclass, field
from itertools import combinations
from pathlib import Path

from leamatch import magic
from leamatch.kit import Kit, get_kit

DUMMY = "dummy"
DUMMY_NET = "vss"
UNIT_UM = 12.86
SEARCH_NODES = 200_000
CANDIDATES_MAX = 100_000

# plate spacing and wiring, in um
TRACK_PITCH_M4 = 1.2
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
        seen = []
        for r in range(self.rows):
            if self.grid[r][col] not in seen:
                seen.append(self.grid[r][col])
        return seen

    def row_nets(self, row):
        seen = []
        for c in range(self.cols):
            if self.grid[row][c] not in seen:
                seen.append(self.grid[row][c])
        return seen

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


def grid_shape(total):
    rows = max(r for r in range(1, int(math.isqrt(total)) + 1) if total % r == 0)
    return rows, total // rows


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

def bins_of(rows, cols):
    """Point-symmetric pair slots grouped by column pair: (column, [(row, col, partner row, partner col)])."""
    bins = []
    for c in range(cols // 2):
        bins.append((c, [(r, c, rows - 1 - r, cols - 1 - c) for r in range(rows)]))
    if cols % 2:
        m = cols // 2
        bins.append((m, [(r, m, rows - 1 - r, m) for r in range(rows // 2)]))
    return bins


def candidates(size, remaining, shares, limit):
    """Pair counts for one bin: at most `limit` capacitors, sorted by distance from the ideal shares."""
    names = list(remaining)
    found = []
    for support_size in range(1, min(limit, len(names)) + 1):
        for support in combinations(names, support_size):
            def split(index, left, chosen):
                if index == len(support) - 1:
                    if 1 <= left <= remaining[support[index]]:
                        found.append(dict(chosen, **{support[index]: left}))
                    return
                for value in range(1, min(left, remaining[support[index]]) + 1):
                    split(index + 1, left - value, dict(chosen, **{support[index]: value}))
                    if len(found) > CANDIDATES_MAX:
                        raise ArrayError(f"counts: the placement search needs more than "
                                         f"{CANDIDATES_MAX} candidates for one column")
            split(0, size, {})

    def cost(vector):
        return sum((vector.get(n, 0) - shares[n]) ** 2 for n in names)

    return sorted(found, key=lambda v: (round(cost(v), 9), tuple(-v.get(n, 0) for n in names)))


def assign_bins(sizes, pairs, limit, centre_bin=None, centre_label=None):
    total = sum(pairs.values())
    best = {"cost": math.inf, "plan": None}
    nodes = [0]
    cache = {}

    def search(index, remaining, plan, cost_so_far):
        nodes[0] += 1
        if nodes[0] > SEARCH_NODES or cost_so_far >= best["cost"]:
            return
        if index == len(sizes):
            best["cost"], best["plan"] = cost_so_far, list(plan)
            return
        open_names = [n for n, v in remaining.items() if v > 0]
        if len(open_names) > limit * (len(sizes) - index):
            return
        size = sizes[index]
        live = {n: v for n, v in remaining.items() if v > 0}
        shares = {n: pairs[n] * size / total for n in live}
        reserve = 1 if index == centre_bin and centre_label is not None else 0
        key = (size, tuple(live.items()))
        if key not in cache:
            cache[key] = candidates(size, live, shares, limit) if size else [{}]
        for vector in cache[key]:
            if reserve and centre_label not in vector and len(vector) >= limit:
                continue
            cost = sum((vector.get(n, 0) - shares[n]) ** 2 for n in live)
            left = {n: remaining[n] - vector.get(n, 0) for n in remaining}
            search(index + 1, left, plan + [vector], cost_so_far + cost)

    search(0, dict(pairs), [], 0.0)
    return best["plan"]


def interleave(vector, order):
    left = dict(vector)
    sequence = []
    while any(left.values()):
        ranked = sorted((n for n in order if left.get(n, 0) > 0),
                        key=lambda n: (-left[n], order.index(n)))
        pick = next((n for n in ranked if not sequence or n != sequence[-1]), ranked[0])
        sequence.append(pick)
        left[pick] -= 1
    return sequence


def place(counts, unit_w=UNIT_UM, unit_l=UNIT_UM, kit="ihp-sg13g2"):
    kit = get_kit(kit) if isinstance(kit, str) else kit
    check_request(counts, unit_w, unit_l, kit)
    total = sum(counts.values())
    rows, cols = grid_shape(total)
    odd = [n for n, v in counts.items() if v % 2]
    if total % 2 == 0 and odd:
        raise ArrayError(f"counts: {', '.join(odd)} have an odd unit count in an array of {total} "
                         f"units, which has no centre unit, so their centroids cannot lie at the centre")
    if total % 2 and len(odd) != 1:
        raise ArrayError(f"counts: {', '.join(odd)} have odd unit counts, and only one capacitor "
                         f"can hold the centre unit")
    limit = tracks_per_column(unit_w, kit)
    order = list(counts)

    bins = bins_of(rows, cols)
    pairs = {n: v // 2 for n, v in counts.items()}
    centre_label = odd[0] if odd else None
    centre_bin = len(bins) - 1 if centre_label else None
    sizes = [len(slots) for _, slots in bins]
    plan = assign_bins(sizes, {n: v for n, v in pairs.items() if v}, limit, centre_bin, centre_label)
    if plan is None:
        raise ArrayError(f"counts: no common-centroid placement in {rows} x {cols} units keeps "
                         f"each column to {limit} capacitors, the TopMetal2 tracks one column holds")

    grid = [[None] * cols for _ in range(rows)]
    for (_, slots), vector in zip(bins, plan):
        for (r, c, pr, pc), label in zip(slots, interleave(vector, order)):
            grid[r][c] = label
            grid[pr][pc] = label
    if centre_label:
        grid[rows // 2][cols // 2] = centre_label
    placement = Placement(dict(counts), rows, cols, grid, limit)
    for c in range(cols):
        if len(placement.column_nets(c)) > limit:
            raise ArrayError(f"counts: column {c} needs {len(placement.column_nets(c))} tracks, "
                             f"more than the {limit} it holds")
    return placement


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
    slots = int(math.floor((plate_h - 2 * 0.9) / TRACK_PITCH_M4 + 1e-9)) + 1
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
            yt = snap(y + 0.9 + k * TRACK_PITCH_M4)
            track_y[net].append(yt)
            columns = [c for c in range(cols) if placement.grid[r][c] == net]
            xs = [origin(0, c + 1)[0] for c in columns]
            tx0, tx1 = trunk_x[net]
            if bottom_side[net] == "left":
                x0, x1 = tx0, max(xs) + plate_w - 0.05
            else:
                x0, x1 = min(xs) + 0.05, tx1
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
        y0 = min(track_y[net]) - half_m4 - 0.2
        y1 = max(track_y[net]) + half_m4 + 0.2
        geo.shapes.append(Rect("m5", x0, y0, x1, y1))
        geo.ports.append(Port("m5", x0, y0, x1, y0 + TRUNK_WIDTH_M5, name=f"{net}_bot"))

    x, y = origin(0, 0)
    geo.ports.append(Port("m6", x + plate_w / 2 - 1, y + plate_h / 2 - 1,
                          x + plate_w / 2 + 1, y + plate_h / 2 + 1, name=DUMMY_NET))
    geo.width, geo.height = width, height
    return geo


def port_order(counts):
    return [f"{n}_{side}" for n in counts for side in ("top", "bot")] + [DUMMY_NET]


def tcl(cell, geometry):
    units = [u for u in geometry.units]
    return magic.render("capacitor_array.tcl", cell=cell, units=units, shapes=geometry.shapes,
                        ports=sorted(geometry.ports, key=lambda p: p.name),
                        unit_w=geometry.unit_w, unit_l=geometry.unit_l)


def build(cell, counts, build_dir=Path("build"), unit_w=UNIT_UM, unit_l=UNIT_UM, kit="ihp-sg13g2"):
    placement = place(counts, unit_w, unit_l, kit)
    geometry = draw(placement, unit_w, unit_l, kit)
    script = tcl(cell, geometry)
    gds = magic.run(cell, script, Path(build_dir))
    return placement, geometry, gds
