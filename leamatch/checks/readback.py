"""A cell read back from its GDS with KLayout: transistors, taps and the nets named by its labels."""

from dataclasses import dataclass

from leamatch.gds import GdsError, read_cell

METALS = ("metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2")
VIAS = ("via1", "via2", "via3", "via4", "topvia1", "topvia2")
LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0), "topvia2": (133, 0), "topmetal2": (134, 0),
}
TEXTS = {metal: (LAYERS[metal][0], 25) for metal in METALS}
TAP_DIFFUSIONS = {"substrate": "p+ Activ outside NWell", "nwell": "n+ Activ inside NWell"}
METAL_NAMES = dict(zip(METALS, ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1",
                                "TopMetal2")))


class LayoutCheckError(AssertionError):
    pass


@dataclass
class Transistor:
    kind: str
    x: float
    y: float
    w: float
    l: float
    gate: str
    diffusions: tuple

    def connects(self, gate, diffusions):
        return self.gate == gate and sorted(self.diffusions) == sorted(diffusions)


@dataclass
class Label:
    metal: str
    text: str
    x: int
    y: int
    net: object


@dataclass
class Readback:
    transistors: list
    taps: dict          # "substrate" or "nwell" -> merged tap Activ, in database units
    diffusions: dict    # implant and well, in words -> Activ outside the gates
    nmos_activ: object
    pmos_activ: object
    transistor_activ: object
    layers: dict        # layer name -> region of the extraction, the two tap layers included
    labels: list
    names: dict         # cluster id -> label
    dbu: float
    extraction: object  # the regions above live in its store
    dangling: list      # labels that lie on no metal, in words

    def net_name(self, net):
        return self.names.get(net.cluster_id, f"?{net.cluster_id}") if net is not None else "?open"

    def nets_named(self, name):
        pieces = {label.net.cluster_id: label.net for label in self.labels if label.text == name}
        return list(pieces.values())

    def shapes(self, name, layer):
        """Merged shapes on layer of every net labelled name, as a flat region."""
        import klayout.db as kdb

        region = kdb.Region()
        for net in self.nets_named(name):
            region += self.extraction.shapes_of_net(net, self.layers[layer], True)
        return region.merged()


def point_inside(polygon):
    piece = polygon.decompose_convex()[0]
    return piece.bbox().center()


def read(gds, cell, dangling=False):
    """Transistors, taps and their nets, from the flattened cell and the labels of its top level.
    A label that lies on no metal fails the read, or with dangling is kept in words and left out."""
    import klayout.db as kdb

    try:
        layout, top = read_cell(gds, cell)
    except GdsError as err:
        raise LayoutCheckError(str(err)) from None

    # labels of the top cell alone; the generator's device cells carry labels of their own
    texts = []
    for metal, (layer, datatype) in TEXTS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                texts.append((metal, shape.text_string, shape.text.x, shape.text.y))
    if not texts:
        raise LayoutCheckError(f"{gds}: {cell} has no net labels")
    top.flatten(-1, True)

    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            index = layout.insert_layer(kdb.LayerInfo(layer, datatype))
        layers[name] = l2n.make_polygon_layer(index, name)

    # diffusion by implant and well; every p+ Activ outside NWell is a substrate tap and every n+
    # Activ inside it an n-well tap, so that a tap butted against a device still counts
    activ, poly, psd, nwell = layers["activ"], layers["gatpoly"], layers["psd"], layers["nwell"]
    gate = activ & poly
    transistor_activ = activ.interacting(gate)
    diffusion = activ - poly
    diffusions = {TAP_DIFFUSIONS["substrate"]: (diffusion & psd) - nwell,
                  TAP_DIFFUSIONS["nwell"]: (diffusion - psd) & nwell,
                  "p+ Activ inside NWell": diffusion & psd & nwell,
                  "n+ Activ outside NWell": (diffusion - psd) - nwell}
    substrate_tap, nwell_tap = (diffusions[TAP_DIFFUSIONS[kind]] for kind in ("substrate", "nwell"))
    nsd = diffusions["n+ Activ outside NWell"] & transistor_activ
    psd_fet = diffusions["p+ Activ inside NWell"] & transistor_activ
    ngate, pgate = gate - nwell, gate & nwell
    for name, layer in (("nsd", nsd), ("psd_fet", psd_fet), ("ngate", ngate), ("pgate", pgate),
                        ("substrate_tap", substrate_tap), ("nwell_tap", nwell_tap)):
        l2n.register(layer, name)

    l2n.extract_devices(kdb.DeviceExtractorMOS3Transistor("NMOS"), {"SD": nsd, "G": ngate, "P": poly})
    l2n.extract_devices(kdb.DeviceExtractorMOS3Transistor("PMOS"), {"SD": psd_fet, "G": pgate, "P": poly})

    for conductor in (poly, nsd, psd_fet, substrate_tap, nwell_tap):
        l2n.connect(conductor)
        l2n.connect(conductor, layers["cont"])
    l2n.connect(layers["cont"])
    l2n.connect(layers["cont"], layers["metal1"])
    stack = [name for pair in zip(METALS, VIAS) for name in pair] + [METALS[-1]]
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(layers[lower])
        l2n.connect(layers[lower], layers[upper])
    l2n.connect(layers[METALS[-1]])
    l2n.extract_netlist()

    # nets by label; two names on one net is a short
    names = {}
    labels = []
    stray = []
    for metal, text, x, y in texts:
        net = l2n.probe_net(layers[metal], kdb.Point(x, y))
        if net is None:
            place = f"({x * layout.dbu:.3f}, {y * layout.dbu:.3f}) um"
            words = f"label {text} at {place} lies on no {METAL_NAMES[metal]}"
            if not dangling:
                raise LayoutCheckError(f"{gds}: {words}")
            stray.append(words)
            continue
        if names.get(net.cluster_id, text) != text:
            raise LayoutCheckError(f"{gds}: short: labels {names[net.cluster_id]} and {text} name one net")
        names[net.cluster_id] = text
        labels.append(Label(metal, text, x, y, net))

    layers["substrate_tap"], layers["nwell_tap"] = substrate_tap, nwell_tap
    readback = Readback(
        transistors=[], taps={"substrate": substrate_tap.merged(), "nwell": nwell_tap.merged()},
        diffusions=diffusions,
        nmos_activ=transistor_activ.merged() - nwell, pmos_activ=transistor_activ.merged() & nwell,
        transistor_activ=transistor_activ, layers=layers, labels=labels, names=names, dbu=layout.dbu,
        extraction=l2n, dangling=stray)

    circuit = l2n.netlist().circuit_by_name(cell) or next(l2n.netlist().each_circuit_top_down())
    net_name = readback.net_name
    for device in circuit.each_device():
        box = device.trans.disp
        readback.transistors.append(Transistor(
            kind=device.device_class().name, x=round(box.x, 4), y=round(box.y, 4),
            w=round(device.parameter("W"), 4), l=round(device.parameter("L"), 4),
            gate=net_name(device.net_for_terminal("G")),
            diffusions=(net_name(device.net_for_terminal("S")), net_name(device.net_for_terminal("D")))))
    readback.transistors.sort(key=lambda t: (t.y, t.x))

    return readback
