"""Sizes of the OTA's sizing written into its xschem schematic, and checked against it:
python -m leamatch.sizing.schematic [--check] [SCHEMATIC]"""

import argparse
import re
import sys
from pathlib import Path

from leamatch.corners import CornerError, read_corners
from leamatch.ngspice import NgspiceError
from leamatch.sizing import SizingError
from leamatch.sizing import ota

SCHEMATIC = Path(__file__).resolve().parents[2] / "xschem" / "ota.sch"
MOS_SYMBOLS = {"sg13g2_pr/sg13_hv_nmos.sym": ota.NMOS, "sg13g2_pr/sg13_hv_pmos.sym": ota.PMOS}
RESISTOR_SYMBOL = "sg13g2_pr/rppd.sym"

# one component: C {symbol} x y rotation flip {properties}, the properties running over lines
COMPONENT = re.compile(r"^C \{(?P<symbol>[^}]*)\} [-\d.e]+ [-\d.e]+ \d+ \d+ \{(?P<properties>[^}]*)\}", re.M)
PROPERTY = re.compile(r"^(?P<key>\w+)=(?P<value>\S*)$", re.M)


def instances(text, path="schematic"):
    """Every MOS and rppd of the schematic: name -> (symbol, properties, span of the properties)."""
    found = {}
    for match in COMPONENT.finditer(text):
        symbol = match["symbol"]
        if symbol not in MOS_SYMBOLS and symbol != RESISTOR_SYMBOL:
            continue
        properties = {item["key"]: item["value"] for item in PROPERTY.finditer(match["properties"])}
        name = properties.get("name")
        if not name:
            raise SizingError(f"{path}: a {symbol} without a name")
        if name in found:
            raise SizingError(f"{path}: {name} is drawn twice")
        found[name] = (symbol, properties, match.span("properties"))
    return found


def wanted(device):
    """The properties that the sizing sets on one device or resistor, as the schematic writes them."""
    if isinstance(device, ota.Resistor):
        return {"w": f"{device.w:.2f}e-6", "l": f"{device.l:.2f}e-6"}
    return {"model": device.model, "w": f"{device.w:.2f}u", "l": f"{device.l:.2f}u", "ng": str(device.ng)}


def expected(design):
    return {**design.devices, **design.resistors}


def differences(text, design, path="schematic"):
    """What the schematic says otherwise than the design, one line each."""
    drawn = instances(text, path)
    sized = expected(design)
    lines = [f"{name}: in the sizing, not in {path}" for name in sized if name not in drawn]
    lines += [f"{name}: in {path}, not in the sizing" for name in drawn if name not in sized]
    for name, device in sized.items():
        if name not in drawn:
            continue
        symbol, properties, _ = drawn[name]
        if isinstance(device, ota.Resistor) != (symbol == RESISTOR_SYMBOL):
            lines.append(f"{name}: drawn as {symbol}")
            continue
        if symbol in MOS_SYMBOLS and MOS_SYMBOLS[symbol] != device.model:
            lines.append(f"{name}: drawn as {symbol}, sized as {device.model}")
        for key, value in wanted(device).items():
            if properties.get(key) != value:
                lines.append(f"{name}: {key} is {properties.get(key)!r}, the sizing gives {value!r}")
    return lines


def write(text, design, path="schematic"):
    """The schematic with every size of the design written in; the drawing must hold exactly the
    design's devices."""
    drawn = instances(text, path)
    sized = expected(design)
    missing = [name for name in sized if name not in drawn]
    extra = [name for name in drawn if name not in sized]
    if missing or extra:
        raise SizingError(f"{path}: the drawing and the sizing differ in devices: "
                          + ", ".join([f"{name} not drawn" for name in missing]
                                      + [f"{name} not sized" for name in extra]))
    pieces, last = [], 0
    for name, (symbol, properties, (start, end)) in sorted(drawn.items(), key=lambda item: item[1][2][0]):
        block = text[start:end]
        for key, value in wanted(sized[name]).items():
            if key == "model" and MOS_SYMBOLS.get(symbol) != value:
                raise SizingError(f"{path}: {name} is drawn as {symbol}, sized as {value}")
            block, count = re.subn(rf"^{key}=\S*$", f"{key}={value}", block, flags=re.M)
            if count != 1:
                raise SizingError(f"{path}: {name} has {count} {key} properties, expected one")
        pieces += [text[last:start], block]
        last = end
    pieces.append(text[last:])
    return "".join(pieces)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m leamatch.sizing.schematic",
                                     description="write the OTA's sizes into its schematic, or check them")
    parser.add_argument("schematic", nargs="?", type=Path, default=SCHEMATIC)
    parser.add_argument("--check", action="store_true", help="only compare, and fail on a difference")
    args = parser.parse_args(argv)
    try:
        text = args.schematic.read_text()
        corners = read_corners()
        switch = ota.measure_switches(corners)
        design, _, _ = ota.choose_tail(ota.Tables(), corners, switch)
        if args.check:
            lines = differences(text, design, args.schematic)
            if lines:
                print("\n".join(f"{args.schematic}: {line}" for line in lines), file=sys.stderr)
                return 1
            print(f"{args.schematic}: {len(expected(design))} devices agree with the sizing")
            return 0
        args.schematic.write_text(write(text, design, args.schematic))
    except (SizingError, CornerError, NgspiceError, OSError) as error:
        print(f"schematic: {error}", file=sys.stderr)
        return 1
    print(f"{args.schematic}: sizes written for {len(expected(design))} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
