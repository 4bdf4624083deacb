"""Gate-net balance of an extracted input pair: python -m leamatch.measure.pair_caps NETLIST"""

import argparse
import sys
from pathlib import Path

from leamatch.measure.array_caps import NetlistError, net_pair, read_netlist
from leamatch.primitives import input_pair

# The gates are the OTA's summing nodes, so a difference between them turns supply and substrate
# coupling into a differential error.
GATE_LIMIT_FF = 0.10
CROSS_LIMIT_FF = 0.05


class PairCapsError(ValueError):
    pass


def figures(path):
    """Total capacitance of each gate net and the two gate-to-opposite-drain terms, in fF."""
    netlist = read_netlist(path, read_past=(input_pair.DEVICE,))
    missing = [net for net in input_pair.PORTS if net not in netlist.ports]
    if missing:
        raise PairCapsError(f"{path}: the subcircuit has no port {missing[0]}")
    capacitances = netlist.parasitics

    def total(net):
        return sum(value for (first, second), value in capacitances.items()
                   if net in (first, second) and first != second) * 1e15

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
