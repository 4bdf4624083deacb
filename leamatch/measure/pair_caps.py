"""Gate-net balance of an extracted input pair: python -m leamatch.measure.pair_caps NETLIST"""

import argparse
import sys
from pathlib import Path

from leamatch.measure.array_caps import NetlistError, logical_lines, net_pair, parse_value
from leamatch.primitives import input_pair

# The gates are the OTA's summing nodes, so a difference between them turns supply and substrate
# coupling into a differential error.
GATE_LIMIT_FF = 0.10
CROSS_LIMIT_FF = 0.05

DEVICES = (input_pair.DEVICE,)
KNOWN_NETS = ("0", "untied_substrate")


class PairCapsError(ValueError):
    pass


def read_capacitances(path):
    """Parasitic capacitors of the one subcircuit, summed by net pair in farads, with its ports.
    The pair's own devices are read past; any other element fails."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    ports, capacitances, cells, inside = None, {}, 0, False
    for number, line in logical_lines(path):
        where = f"{path}:{number}"
        tokens = line.split()
        keyword = tokens[0].lower()

        # subcircuit bounds
        if keyword == ".subckt":
            if inside or len(tokens) < 2:
                raise NetlistError(f"{where}: cannot parse: {line}")
            cells, inside, ports = cells + 1, True, tuple(tokens[2:])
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
        known = set(ports) | set(KNOWN_NETS)
        if keyword[0] == "x":
            positional = [token for token in tokens if "=" not in token]
            if len(positional) != 6 or positional[5] not in DEVICES:
                raise NetlistError(f"{where}: cannot parse device: {line}")
            nets = positional[1:5]
        elif keyword[0] == "c":
            if len(tokens) != 4:
                raise NetlistError(f"{where}: cannot parse C element: {line}")
            _, first, second, text = tokens
            try:
                value = parse_value(text)
            except ValueError:
                raise NetlistError(f"{where}: unreadable value {text} on {tokens[0]}") from None
            nets = (first, second)
            if first != second:
                pair = net_pair(first, second)
                capacitances[pair] = capacitances.get(pair, 0.0) + value
        elif keyword[0] == "r":
            if len(tokens) != 4:
                raise NetlistError(f"{where}: cannot parse R element: {line}")
            nets = tokens[1:3]
        else:
            raise NetlistError(f"{where}: cannot parse: {line}")
        unknown = [net for net in nets if net not in known]
        if unknown:
            raise NetlistError(f"{where}: {tokens[0]} is on unknown net {unknown[0]}")

    if inside:
        raise NetlistError(f"{path}: a .subckt has no .ends")
    if cells != 1:
        raise NetlistError(f"{path}: {cells} subcircuits, expected one")
    return ports, capacitances


def figures(path):
    """Total capacitance of each gate net and the two gate-to-opposite-drain terms, in fF."""
    ports, capacitances = read_capacitances(path)
    missing = [net for net in input_pair.PORTS if net not in ports]
    if missing:
        raise PairCapsError(f"{path}: the subcircuit has no port {missing[0]}")

    def total(net):
        return sum(value for pair, value in capacitances.items() if net in pair) * 1e15

    return {"c_ga_ff": total("ga"), "c_gb_ff": total("gb"),
            "c_da_gb_ff": capacitances.get(net_pair("da", "gb"), 0.0) * 1e15,
            "c_db_ga_ff": capacitances.get(net_pair("db", "ga"), 0.0) * 1e15}


def check_balance(values, gate_limit=GATE_LIMIT_FF, cross_limit=CROSS_LIMIT_FF):
    """The differences of the gate totals and of the cross terms, raised beyond their limits."""
    gate = values["c_ga_ff"] - values["c_gb_ff"]
    cross = values["c_da_gb_ff"] - values["c_db_ga_ff"]
    if not values["c_ga_ff"] > 0 or not values["c_gb_ff"] > 0:
        raise PairCapsError("a gate net has no capacitance")
    if abs(gate) > gate_limit + 1e-9:
        raise PairCapsError(f"C(ga) {values['c_ga_ff']:.3f} fF and C(gb) {values['c_gb_ff']:.3f} fF differ "
                            f"by {abs(gate):.3f} fF, beyond {gate_limit} fF")
    if abs(cross) > cross_limit + 1e-9:
        raise PairCapsError(f"C(da,gb) {values['c_da_gb_ff']:.3f} fF and C(db,ga) {values['c_db_ga_ff']:.3f} fF "
                            f"differ by {abs(cross):.3f} fF, beyond {cross_limit} fF")
    return {"gate_difference_ff": gate, "cross_difference_ff": cross}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m leamatch.measure.pair_caps",
                                     description="gate-net balance of the extracted input_pair")
    parser.add_argument("netlist", type=Path)
    args = parser.parse_args(argv)
    try:
        values = figures(args.netlist)
        for name, value in values.items():
            print(f"{name} = {value:.4f}")
        differences = check_balance(values)
    except (NetlistError, PairCapsError) as error:
        print(f"pair_caps: {error}", file=sys.stderr)
        return 1
    for name, value in differences.items():
        print(f"{name} = {value:+.4f}")
    print(f"gates within {GATE_LIMIT_FF} fF and cross terms within {CROSS_LIMIT_FF} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
