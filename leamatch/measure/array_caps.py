"""Capacitor read-out of an extracted cap_cmim array: python -m leamatch.measure.array_caps NETLIST"""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from leamatch.capacitance import cmim_capacitance
from leamatch.ngspice import NgspiceError, run_deck

CAPACITORS = ("cs_ap", "cs_an", "cs_bp", "cs_bn", "ch_ap", "ch_an", "ch_bp", "ch_bn")
PATHS = ("a", "b")
HALVES = ("p", "n")
GROUND = "0"
SUBSTRATE = "untied_substrate"
VSS = "vss"
TIE_OHMS = 1.0
FREQUENCY = 1e6

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?", re.IGNORECASE)


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Unit:
    name: str
    w_um: float
    l_um: float


@dataclass
class Netlist:
    path: Path
    cell: str
    ports: tuple
    units: dict = field(default_factory=dict)         # (top, bottom) -> [Unit]
    parasitics: dict = field(default_factory=dict)    # sorted net pair -> farads
    resistors: list = field(default_factory=list)     # (name, net, net, ohms)


def net_pair(first, second):
    return tuple(sorted((first, second)))


def parse_value(text):
    """A SPICE number with an optional scale factor, such as 1.2f, 12.86u or 3.1e-15."""
    match = VALUE.fullmatch(text)
    if not match:
        raise ValueError(text)
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def logical_lines(path):
    """Lines with their first line number, continuations joined and comments dropped."""
    lines = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((number, stripped))
    return lines


def read_netlist(path, read_past=()):
    """Parse the one subcircuit of an extracted array into units, parasitic capacitors and resistors.
    Devices of the models in read_past (four terminals) are skipped once their nets are checked."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    lines = logical_lines(path)

    netlist = None
    cells = 0
    inside = False
    for number, line in lines:
        where = f"{path}:{number}"
        tokens = line.split()
        keyword = tokens[0].lower()

        # subcircuit bounds
        if keyword == ".subckt":
            if inside:
                raise NetlistError(f"{where}: nested .subckt")
            if len(tokens) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            cells += 1
            inside = True
            netlist = Netlist(path, tokens[1], tuple(tokens[2:]))
            known = set(netlist.ports) | {GROUND, SUBSTRATE}
            continue
        if keyword == ".ends":
            if not inside:
                raise NetlistError(f"{where}: .ends outside a subcircuit")
            inside = False
            continue
        if keyword == ".end" and not inside:
            continue
        if not inside:
            raise NetlistError(f"{where}: cannot parse outside a subcircuit: {line}")

        # elements
        kind = keyword[0]
        if kind == "x" and tokens[5:6] and tokens[5] in read_past:
            positional = [token for token in tokens if "=" not in token]
            if len(positional) != 6 or tokens[:6] != positional:
                raise NetlistError(f"{where}: cannot parse device: {line}")
            nets = tuple(positional[1:5])
        elif kind == "x":
            positional = [token for token in tokens if "=" not in token]
            parameters = [token for token in tokens if "=" in token]
            if len(positional) != 4 or tokens[:4] != positional:
                raise NetlistError(f"{where}: cannot parse device: {line}")
            name, top, bottom, model = positional
            if model != "cap_cmim":
                raise NetlistError(f"{where}: {name} is a {model}, only cap_cmim units are read")
            sizes = {}
            for parameter in parameters:
                key, _, text = parameter.partition("=")
                if key.lower() not in ("w", "l") or key.lower() in sizes:
                    raise NetlistError(f"{where}: unexpected parameter {parameter} on {name}")
                try:
                    sizes[key.lower()] = parse_value(text) * 1e6
                except ValueError:
                    raise NetlistError(f"{where}: unreadable value {text} on {name}") from None
            if set(sizes) != {"w", "l"}:
                raise NetlistError(f"{where}: {name} needs both w and l")
            nets = (top, bottom)
            unit = Unit(name, sizes["w"], sizes["l"])
            netlist.units.setdefault(nets, []).append(unit)
        elif kind in ("c", "r"):
            if len(tokens) != 4:
                raise NetlistError(f"{where}: cannot parse {kind.upper()} element: {line}")
            name, first, second, text = tokens
            try:
                value = parse_value(text)
            except ValueError:
                raise NetlistError(f"{where}: unreadable value {text} on {name}") from None
            nets = (first, second)
            if kind == "c":
                pair = net_pair(first, second)
                netlist.parasitics[pair] = netlist.parasitics.get(pair, 0.0) + value
            else:
                netlist.resistors.append((name, first, second, value))
        else:
            raise NetlistError(f"{where}: cannot parse: {line}")

        unknown = [net for net in nets if net not in known]
        if unknown:
            raise NetlistError(f"{where}: {tokens[0]} is on unknown net {unknown[0]}")

    if inside:
        raise NetlistError(f"{path}: .subckt {netlist.cell} has no .ends")
    if cells == 0:
        raise NetlistError(f"{path}: no subcircuit")
    if cells > 1:
        raise NetlistError(f"{path}: {cells} subcircuits, expected one")
    return netlist


def plates(netlist, name):
    top, bottom = f"{name}_top", f"{name}_bot"
    for port in (top, bottom):
        if port not in netlist.ports:
            raise NetlistError(f"{netlist.path}: {netlist.cell} has no port {port}")
    return top, bottom


def ground_nets(netlist):
    """The nets that are ground on the chip: the vss port, the substrate and node 0."""
    if VSS not in netlist.ports:
        raise NetlistError(f"{netlist.path}: {netlist.cell} has no port {VSS}")

    # the substrate counts as ground only through Magic's Rsubstrate
    used = (any(SUBSTRATE in pair for pair in netlist.parasitics)
            or any(SUBSTRATE in nets for nets in netlist.units))
    tied = any({first, second} == {SUBSTRATE, GROUND} and ohms <= TIE_OHMS
               for _, first, second, ohms in netlist.resistors)
    if used and not tied:
        raise NetlistError(f"{netlist.path}: {SUBSTRATE} is not tied to {GROUND} "
                           f"by {TIE_OHMS:g} ohm or less")
    return {VSS, SUBSTRATE, GROUND}


def ratio_figures(capacitance):
    """F = Cs/Ch per path and half, and the A/B ratio error of each half in percent."""
    figures = {}
    for path in PATHS:
        for half in HALVES:
            sampling, holding = f"cs_{path}{half}", f"ch_{path}{half}"
            if sampling in capacitance and holding in capacitance:
                figures[f"f_{path}{half}"] = capacitance[sampling] / capacitance[holding]

    errors = {}
    for half in HALVES:
        if f"f_a{half}" in figures and f"f_b{half}" in figures:
            errors[half] = (figures[f"f_a{half}"] / figures[f"f_b{half}"] - 1) * 100
            figures[f"ab_ratio_error_{half}_pct"] = errors[half]
    if errors:
        worst = max(errors.values(), key=abs)
        figures["ab_ratio_error_pct"] = abs(worst)
        figures["ab_ratio_error_signed_pct"] = worst
    return figures


def collect(names, capacitance, top_vss, top_other):
    figures = {f"c_{name}_ff": capacitance[name] * 1e15 for name in names}
    figures.update(ratio_figures(capacitance))
    figures.update({f"top_parasitic_{name}_ff": (top_vss[name] + top_other[name]) * 1e15
                    for name in names})
    figures.update({f"top_vss_{name}_ff": top_vss[name] * 1e15 for name in names})
    figures.update({f"top_other_{name}_ff": top_other[name] * 1e15 for name in names})
    return figures


def hand_figures(netlist, names):
    """Each capacitor from its units and the parasitics across its plates, with the kit's typical figures."""
    ground = ground_nets(netlist)
    couplings = list(netlist.parasitics.items())
    couplings += [(nets, sum(cmim_capacitance(unit.w_um, unit.l_um) for unit in units))
                  for nets, units in netlist.units.items()]

    capacitance = {}
    top_vss = {}
    top_other = {}
    for name in names:
        top, bottom = plates(netlist, name)
        if (bottom, top) in netlist.units:
            unit = netlist.units[(bottom, top)][0].name
            raise NetlistError(f"{netlist.path}: {unit} of {name} has its top plate on {bottom}")
        units = netlist.units.get((top, bottom), [])
        if not units:
            raise NetlistError(f"{netlist.path}: {name} has no cap_cmim unit")

        capacitance[name] = (sum(cmim_capacitance(unit.w_um, unit.l_um) for unit in units)
                             + netlist.parasitics.get(net_pair(top, bottom), 0.0))

        # everything else on the top plate, units to other nets included
        to_vss = to_other = 0.0
        for (first, second), value in couplings:
            if top not in (first, second) or first == second:
                continue
            far = second if first == top else first
            if far == bottom:
                continue
            if far in ground:
                to_vss += value
            else:
                to_other += value
        top_vss[name] = to_vss
        top_other[name] = to_other
    return collect(names, capacitance, top_vss, top_other)


DECK = """\
capacitor read-out of {cell}, generated by leamatch.measure.array_caps
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include {netlist}
.temp 27

{instances}
.ac lin 1 {frequency:g} {frequency:g}
.control
set numdgt=12
run
{measures}
.endc
.end
"""


def ngspice_figures(netlist_path, names, run_dir):
    """Each capacitor from an AC run of the extracted array at 1 MHz, every undriven port at AC ground.

    The bottom plate is driven and the current into the top plate gives the capacitor. Driving the
    top plate alone gives its whole load, and the current into each other port tells where it goes.
    """
    netlist = read_netlist(netlist_path)
    ground_nets(netlist)
    instances = []
    measures = []
    omega = 2 * math.pi * FREQUENCY
    for name in names:
        top, bottom = plates(netlist, name)

        # bottom plate driven, top plate into a 0 V sense source
        nodes = {top: f"sense_{name}", bottom: f"drive_{name}"}
        instances.append(f"* {name}")
        instances.append(f"xacross_{name} " + " ".join(nodes.get(port, GROUND) for port in netlist.ports)
                         + f" {netlist.cell}")
        instances.append(f"vdrive_{name} drive_{name} 0 dc 0 ac 1")
        instances.append(f"vsense_{name} sense_{name} 0 dc 0")

        # top plate driven alone, every other port but vss into its own 0 V sense source
        others = [port for port in netlist.ports if port not in (top, bottom, VSS)]
        sensed = others + [bottom]
        nodes = {port: f"{port}_from_{name}" for port in sensed}
        nodes[top] = f"load_{name}"
        instances.append(f"xload_{name} " + " ".join(nodes.get(port, GROUND) for port in netlist.ports)
                         + f" {netlist.cell}")
        instances.append(f"vload_{name} load_{name} 0 dc 0 ac 1")
        for port in sensed:
            instances.append(f"v{port}_from_{name} {port}_from_{name} 0 dc 0")
        instances.append("")

        # vsense carries the current into the top plate, vload the current out of its top plate.
        # The substrate is tied to node 0 inside the subcircuit, so its current reaches no port
        # source. We take the current to vss as the load less the current into every other port.
        currents = " + ".join(f"imag(i(v{port}_from_{name}))" for port in others) or "0"
        measures.append(f"let c_{name}_ff = imag(i(vsense_{name})) / {omega!r} * 1e15")
        measures.append(f"let load_{name}_ff = -imag(i(vload_{name})) / {omega!r} * 1e15")
        measures.append(f"let back_{name}_ff = imag(i(v{bottom}_from_{name})) / {omega!r} * 1e15")
        measures.append(f"let other_{name}_ff = ({currents}) / {omega!r} * 1e15")
        measures.append(f"print c_{name}_ff load_{name}_ff back_{name}_ff other_{name}_ff")

    deck = DECK.format(cell=netlist.cell, netlist=Path(netlist_path).resolve(),
                       instances="\n".join(instances), measures="\n".join(measures),
                       frequency=FREQUENCY)
    wanted = [f"{kind}_{name}_ff" for name in names for kind in ("c", "load", "back", "other")]
    values = run_deck(deck, run_dir, wanted)

    capacitance = {name: values[f"c_{name}_ff"] * 1e-15 for name in names}
    top_other = {name: values[f"other_{name}_ff"] * 1e-15 for name in names}
    top_vss = {name: (values[f"load_{name}_ff"] - values[f"back_{name}_ff"]
                      - values[f"other_{name}_ff"]) * 1e-15 for name in names}
    return collect(names, capacitance, top_vss, top_other)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m leamatch.measure.array_caps",
                                     description="capacitors and Cs/Ch ratios of an extracted array")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--ngspice", type=Path, metavar="RUN_DIR",
                        help="simulate the extracted array in RUN_DIR instead of the hand sum")
    args = parser.parse_args(argv)
    try:
        if args.ngspice:
            figures = ngspice_figures(args.netlist, CAPACITORS, args.ngspice)
        else:
            figures = hand_figures(read_netlist(args.netlist), CAPACITORS)
    except (NetlistError, NgspiceError, OSError) as error:
        print(f"array_caps: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
