"""Read a capacitor array back from its GDS and hold it to the common-centroid rules."""

from dataclasses import dataclass

from leamatch.gds import GdsError, read_cell

LAYERS = {
    "mim": (36, 0),
    "metal4": (50, 0),
    "via4": (66, 0),
    "metal5": (67, 0),
    "metal5_label": (67, 25),
    "topvia1": (125, 0),
    "topmetal1": (126, 0),
    "topmetal1_label": (126, 25),
    "topvia2": (133, 0),
    "topmetal2": (134, 0),
}


class ArrayCheckError(AssertionError):
    pass


@dataclass
class Unit:
    x: float
    y: float
    top: str
    bottom: str
    w: float = 0.0
    h: float = 0.0


def read_units(gds, cell):
    """Every MIM unit with its centre in um and the nets of its plates, by the port labels."""
    import klayout.db as kdb

    try:
        layout, top = read_cell(gds, cell)
    except GdsError as err:
        raise ArrayCheckError(str(err)) from None

    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            raise ArrayCheckError(f"{gds}: layer {name} ({layer}/{datatype}) is missing")
        if name.endswith("_label"):
            layers[name] = l2n.make_text_layer(index, name)
        else:
            layers[name] = l2n.make_polygon_layer(index, name)
    for name in ("metal4", "metal5", "topmetal1", "topmetal2"):
        l2n.connect(layers[name])
    l2n.connect(layers["metal4"], layers["via4"])
    l2n.connect(layers["via4"], layers["metal5"])
    l2n.connect(layers["metal5"], layers["topvia1"])
    l2n.connect(layers["topvia1"], layers["topmetal1"])
    l2n.connect(layers["topmetal1"], layers["topvia2"])
    l2n.connect(layers["topvia2"], layers["topmetal2"])
    l2n.connect(layers["metal5"], layers["metal5_label"])
    l2n.connect(layers["topmetal1"], layers["topmetal1_label"])
    l2n.extract_netlist()

    dbu = layout.dbu
    units = []
    for polygon in layers["mim"].each():
        box = polygon.bbox()
        centre = box.center()
        names = []
        for plate in ("topmetal1", "metal5"):
            net = l2n.probe_net(layers[plate], kdb.DPoint(centre.x * dbu, centre.y * dbu))
            names.append(net.expanded_name() if net is not None else "")
        units.append(Unit(round(centre.x * dbu, 4), round(centre.y * dbu, 4), names[0], names[1],
                          round(box.width() * dbu, 4), round(box.height() * dbu, 4)))
    if not units:
        raise ArrayCheckError(f"{gds}: {cell} holds no MIM unit")
    return units


def check_units(units, counts, dummy="vss", grid=0.005, dummy_side=2.0):
    """Errors of an array read back: counts, plate nets, centroids, the sizes and the dummy ring."""
    errors = []
    xs = sorted({u.x for u in units})
    ys = sorted({u.y for u in units})
    centre = ((xs[0] + xs[-1]) / 2, (ys[0] + ys[-1]) / 2)
    if len(xs) * len(ys) != len(units):
        errors.append(f"{len(units)} units do not fill a grid of {len(xs)} x {len(ys)} positions")

    for name, count in counts.items():
        mine = [u for u in units if u.top == f"{name}_top"]
        if len(mine) != count:
            errors.append(f"{name}: {len(mine)} units, expected {count}")
        wrong = [u for u in mine if u.bottom != f"{name}_bot"]
        if wrong:
            errors.append(f"{name}: {len(wrong)} units have the bottom plate on another net")
        if mine:
            cx = sum(u.x for u in mine) / len(mine)
            cy = sum(u.y for u in mine) / len(mine)
            if abs(cx - centre[0]) > grid / 2 or abs(cy - centre[1]) > grid / 2:
                errors.append(f"{name}: centroid ({cx:.4f}, {cy:.4f}) is off the centre "
                              f"({centre[0]:.4f}, {centre[1]:.4f})")

    known = {f"{n}_top" for n in counts} | {dummy}
    stray = [u for u in units if u.top not in known]
    if stray:
        errors.append(f"{len(stray)} units have a top plate on no known net "
                      f"({sorted({u.top for u in stray})})")

    edge = [u for u in units if u.x in (xs[0], xs[-1]) or u.y in (ys[0], ys[-1])]
    expected_ring = 2 * (len(xs) + len(ys)) - 4
    if len(edge) != expected_ring:
        errors.append(f"the outer ring holds {len(edge)} units, a full ring has {expected_ring}")
    not_dummy = [u for u in edge if u.top != dummy or u.bottom != dummy]
    if not_dummy:
        errors.append(f"{len(not_dummy)} units of the outer ring are not dummies tied to {dummy}")
    inner_dummies = [u for u in units if u not in edge and u.top == dummy]
    if inner_dummies:
        errors.append(f"{len(inner_dummies)} dummy units lie inside the ring")

    # sizes: equal units inside, dummies dummy_side across the ring
    inner = [u for u in units if u not in edge]
    if len({(u.w, u.h) for u in inner}) > 1:
        errors.append(f"the units inside the ring have {len({(u.w, u.h) for u in inner})} sizes")
    wide = [u for u in edge if (u.y in (ys[0], ys[-1]) and abs(u.h - dummy_side) > grid / 2)
            or (u.x in (xs[0], xs[-1]) and abs(u.w - dummy_side) > grid / 2)]
    if wide:
        errors.append(f"{len(wide)} dummies of the ring are not {dummy_side} um across the ring")
    return errors


def check_gds(gds, cell, counts, dummy="vss"):
    errors = check_units(read_units(gds, cell), counts, dummy)
    if errors:
        raise ArrayCheckError(f"{cell}: " + "; ".join(errors))


def units_from_geometry(geometry, dummy_label="dummy", dummy="vss", enclosure=0.6):
    """The generator's own placement, ring included, in the form read from a GDS."""
    units = []
    for unit in geometry.units:
        label = unit["label"]
        top, bottom = (dummy, dummy) if label == dummy_label else (f"{label}_top", f"{label}_bot")
        units.append(Unit(round(unit["x"] + enclosure + unit["w"] / 2, 4),
                          round(unit["y"] + enclosure + unit["l"] / 2, 4), top, bottom,
                          unit["w"], unit["l"]))
    return units
