"""Capacitance of an extracted shielded route against the hand value:
python -m leamatch.measure.route_caps NETLIST"""

import argparse
import sys
from pathlib import Path

from leamatch.capacitance import route_capacitance
from leamatch.measure import check_within
from leamatch.measure.array_caps import NetlistError, ground_nets, net_pair, read_netlist
from leamatch.primitives import shielded_route

TOLERANCE = 0.30


class RouteFigureError(ValueError):
    pass


def extracted_figures(path):
    """C between sa and sb, and from each to vss (with the substrate), in fF."""
    netlist = read_netlist(path)
    for net in shielded_route.NETS:
        if net not in netlist.ports:
            raise RouteFigureError(f"{path}: {netlist.cell} has no port {net}")
    ground = ground_nets(netlist)
    figures = {"c_pair_ff": netlist.parasitics.get(net_pair(*shielded_route.NETS), 0.0) * 1e15}
    for net in shielded_route.NETS:
        figures[f"c_{net}_vss_ff"] = sum(value for (first, second), value in netlist.parasitics.items()
                                         if net in (first, second) and ({first, second} - {net}) <= ground
                                         and first != second) * 1e15
    low, high = sorted(figures[f"c_{net}_vss_ff"] for net in shielded_route.NETS)
    if not low > 0:
        raise RouteFigureError(f"{path}: a wire has no capacitance to vss")
    figures["vss_imbalance_pct"] = (high / low - 1) * 100
    return figures


def hand_figures(path=shielded_route.PLAN["path"], width=shielded_route.PLAN["width"],
                 space=shielded_route.PLAN["space"]):
    pair, ground = route_capacitance(shielded_route.length(path), width, space)
    return {"c_pair_ff": pair * 1e15, "c_vss_ff": ground * 1e15}


def compare(extracted, hand, tolerance=TOLERANCE):
    """Relative error of each extracted figure against the hand value."""
    errors = {"c_pair_ff": check_within(extracted["c_pair_ff"], hand["c_pair_ff"], tolerance,
                                        RouteFigureError, "pair capacitance", "fF", 1)}
    for net in shielded_route.NETS:
        errors[f"c_{net}_vss_ff"] = check_within(extracted[f"c_{net}_vss_ff"], hand["c_vss_ff"], tolerance,
                                                 RouteFigureError, f"{net} to vss", "fF", 1)
    return errors


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m leamatch.measure.route_caps",
                                     description="capacitance of the extracted shielded_route")
    parser.add_argument("netlist", type=Path)
    args = parser.parse_args(argv)
    hand = hand_figures()
    try:
        extracted = extracted_figures(args.netlist)
        for name, value in extracted.items():
            print(f"{name} = {value:.4g}")
        for name, value in hand.items():
            print(f"hand_{name} = {value:.4g}")
        compare(extracted, hand)
    except (NetlistError, RouteFigureError) as error:
        print(f"route_caps: {error}", file=sys.stderr)
        return 1
    print(f"within {TOLERANCE:.0%} of the hand values")
    return 0


if __name__ == "__main__":
    sys.exit(main())
