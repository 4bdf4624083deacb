"""Post script of the ota_ac bench and its boosting-loop runs: python -m leamatch.measure.ota_ac [RUN_DIR]"""

import math
import re
import shutil
import sys
from pathlib import Path

import numpy as np

from leamatch import ngspice
from leamatch.measure import post_script
from leamatch.ngspice import logical_lines, read_columns, run_deck

CELL = "ota"
PORT_COUNT = 9
MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")

# files of the bench's run
DM_VOLTAGE = "ota_ac_dm_v.txt"
DM_CURRENT = "ota_ac_dm_i.txt"
CM_VOLTAGE = "ota_ac_cm_v.txt"
OPERATING_POINT = "ota_ac_op.txt"
NODE_VOLTAGES = "ota_ac_nodes.txt"
RUN_DECK = "run.sp"
RUN_CELLS = "cells.spice"

# the bench prints the same set after its op, under the same names
OPERATING_VALUES = {
    "idd_ma": "-i(vsupply) * 1000",
    "op_outp": "v(outp)",
    "op_outn": "v(outn)",
    "op_sump": "v(sump)",
    "op_sumn": "v(sumn)",
    "op_cmc": "v(cmc)",
    "op_vbn": "v(vbn)",
}
OPERATING_TOLERANCE = 1e-6

FLATNESS_DB = 0.1
NEAR_ZERO_DEG = 45.0
CMRR_FREQUENCY = 10.7e6

# Acd below 1e-10 of Adm is under the reading's floor, which a symmetric schematic reaches, so the
# CMRR is then printed as 200 dB.
CMRR_FLOOR = 1e-10
CMRR_FLOOR_DB = 200.0

BOOSTERS = {"gpa": "pa", "gpb": "pb", "gna": "na", "gnb": "nb"}
# The plan's rule for the boosting loops. No specification row holds it, so a loop below it voids
# the run, and with it every figure the bench gives.
BOOSTER_MARGIN_MIN = 60.0
BOOSTER_FOLDER = "ota_ac_boosters"
BREAK_SUFFIX = "_brk"
COPY_FILE = "ota_ac_boosters.spice"


class OtaAcError(ValueError):
    pass


# sweep files

def read_sweep(path, vectors):
    """Frequencies and one complex array per vector from a wrdata file of complex vectors."""
    path = Path(path)
    columns = ("frequency",) + tuple(name for vector in vectors for name in (vector, vector))
    rows = read_columns(path, columns, OtaAcError)
    if len(rows) < 2:
        raise OtaAcError(f"{path}: fewer than two frequencies")
    table = np.array(rows)
    frequency = table[:, 0]
    if not (frequency[0] > 0 and np.all(np.diff(frequency) > 0)):
        raise OtaAcError(f"{path}: the frequencies are not positive and rising")
    values = {vector: table[:, 1 + 2 * index] + 1j * table[:, 2 + 2 * index]
              for index, vector in enumerate(vectors)}
    return frequency, values


def same_sweep(first, second, source):
    if len(first) != len(second) or not np.allclose(first, second, rtol=1e-9, atol=0):
        raise OtaAcError(f"{source}: not the same frequencies as the other run")


def read_values(path, names):
    return ngspice.read_values(path, names, OtaAcError)


# readings

def log_crossings(frequency, magnitude):
    """Each fall of magnitude through 1, as (frequency, index, fraction), interpolated in log-log."""
    level = np.log(magnitude)
    found = []
    for index in range(len(level) - 1):
        if level[index] >= 0 > level[index + 1]:
            fraction = level[index] / (level[index] - level[index + 1])
            lower, upper = np.log(frequency[index]), np.log(frequency[index + 1])
            found.append((math.exp(lower + fraction * (upper - lower)), index, fraction))
    return found


def finite_array(name, values, frequency, source):
    bad = ~np.isfinite(values)
    if bad.any():
        raise OtaAcError(f"{source}: {name} is not finite at {frequency[bad][0]:.6g} Hz")
    return values


def dc_gain_db(frequency, gain, source=DM_VOLTAGE):
    """20 log10 |A| at the first frequency, which must lie below the dominant pole."""
    finite_array("A", gain, frequency, source)
    if abs(gain[0]) == 0:
        raise OtaAcError(f"{source}: A is 0 at {frequency[0]:.6g} Hz")
    phase = math.degrees(np.angle(gain[0]))
    if abs(phase) > NEAR_ZERO_DEG:
        raise OtaAcError(f"{source}: A starts at {phase:.4g} degrees, so outp - outn does not follow inp - inn")

    if frequency[-1] < 10 * frequency[0] * (1 - 1e-9):
        raise OtaAcError(f"{source}: the sweep spans less than a decade")
    level = 20 * np.log10(np.abs(gain))
    decade = frequency <= 10 * frequency[0] * (1 + 1e-9)
    change = np.max(np.abs(level[decade] - level[0]))
    if change > FLATNESS_DB:
        raise OtaAcError(f"{source}: |A| changes by {change:.4g} dB over the first decade, more than "
                         f"{FLATNESS_DB:g} dB, so the sweep does not start below the dominant pole")
    return float(level[0])


def unity_gain_frequency(frequency, gain, source=DM_VOLTAGE):
    """The first fall of |A| through 1."""
    magnitude = np.abs(finite_array("A", gain, frequency, source))
    if magnitude[0] < 1:
        raise OtaAcError(f"{source}: |A| starts below 1")
    found = log_crossings(frequency, magnitude)
    if not found:
        raise OtaAcError(f"{source}: |A| never falls below 1 up to {frequency[-1]:.6g} Hz")
    return found[0][0]


def loop_gain(forward_voltage, return_voltage, injected_current, forward_current):
    """Middlebrook's T = (Tv Ti - 1) / (Tv + Ti + 2) with Tv = -vr / vf and Ti = (iz - iff) / iff.

    The fractions are cleared, so a forward side that draws no current (Ti infinite) gives T = Tv
    instead of a division by zero.
    """
    vf, vr, iz, iff = forward_voltage, return_voltage, injected_current, forward_current
    return (-vr * (iz - iff) - iff * vf) / ((vf - vr) * iff + iz * vf)


def phase_margin(frequency, loop, source):
    """Least 180 + phase of T over the falls of |T| through 1, and the highest such frequency.

    The phase is unwrapped from the first frequency. Leakage of the off switches on a summing node
    turns the feedback capacitor into a high-pass at the first few hertz (T led by 88 degrees at 1 Hz
    at the slow corner in a run with the kit's switches), so negative feedback is judged by the phase
    where |T| peaks before its first fall.
    """
    finite_array("T", loop, frequency, source)
    magnitude = np.abs(loop)
    if magnitude[0] < 1:
        raise OtaAcError(f"{source}: |T| starts below 1, at {magnitude[0]:.4g}")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    found = log_crossings(frequency, magnitude)
    if not found:
        raise OtaAcError(f"{source}: |T| never falls through 1 up to {frequency[-1]:.6g} Hz")

    peak = int(np.argmax(magnitude[:found[0][1] + 1]))
    if abs(phase[peak]) > NEAR_ZERO_DEG:
        raise OtaAcError(f"{source}: T is at {phase[peak]:.4g} degrees where |T| peaks "
                         f"({frequency[peak]:.6g} Hz), not near 0, so the loop is not negative feedback")
    margins = [180 + phase[index] + fraction * (phase[index + 1] - phase[index])
               for _, index, fraction in found]
    return float(min(margins)), max(crossing for crossing, _, _ in found)


def cmrr_db(frequency, differential, common, source=CM_VOLTAGE):
    """|Adm / Acd| at 10.7 MHz in dB, from vo = Adm vf + Acd vc in the differential and common runs."""
    vf1, vc1, vo1 = differential["vf"], differential["vc"], differential["vo"]
    vf3, vc3, vo3 = common["vf"], common["vc"], common["vo"]
    determinant = vf1 * vc3 - vc1 * vf3
    scale = np.abs(vf1 * vc3) + np.abs(vc1 * vf3)
    weak = ~(np.abs(determinant) > 1e-9 * scale)
    if weak.any():
        raise OtaAcError(f"{source}: the two runs do not separate Adm from Acd at {frequency[weak][0]:.6g} Hz")
    adm = (vo1 * vc3 - vc1 * vo3) / determinant
    acd = (vf1 * vo3 - vo1 * vf3) / determinant
    finite_array("Adm", adm, frequency, source)
    finite_array("Acd", acd, frequency, source)
    if not np.all(np.abs(adm) > 0):
        raise OtaAcError(f"{source}: Adm is 0")

    floor = np.abs(acd) < CMRR_FLOOR * np.abs(adm)
    ratio = np.where(floor, CMRR_FLOOR_DB, 20 * np.log10(np.abs(adm) / np.where(floor, 1, np.abs(acd))))
    ratio = np.minimum(ratio, CMRR_FLOOR_DB)
    if not frequency[0] <= CMRR_FREQUENCY <= frequency[-1]:
        raise OtaAcError(f"{source}: the sweep does not reach {CMRR_FREQUENCY:.6g} Hz")
    return float(np.interp(np.log(CMRR_FREQUENCY), np.log(frequency), ratio))


def bench_figures(run_dir):
    """dc_gain_db, gbw_mhz, phase_margin_deg, loop_crossover_mhz and cmrr_db from the bench's files."""
    run_dir = Path(run_dir)
    frequency, differential = read_sweep(run_dir / DM_VOLTAGE, ("vf", "vr", "vo", "vc"))
    current_frequency, currents = read_sweep(run_dir / DM_CURRENT, ("iz", "iff"))
    common_frequency, common = read_sweep(run_dir / CM_VOLTAGE, ("vf", "vc", "vo"))
    same_sweep(frequency, current_frequency, run_dir / DM_CURRENT)
    same_sweep(frequency, common_frequency, run_dir / CM_VOLTAGE)

    with np.errstate(divide="ignore", invalid="ignore"):
        gain = differential["vo"] / differential["vf"]
        loop = loop_gain(differential["vf"], differential["vr"], currents["iz"], currents["iff"])
    source = f"{run_dir / DM_VOLTAGE} and {DM_CURRENT}"
    margin, crossover = phase_margin(frequency, loop, source)
    with np.errstate(divide="ignore", invalid="ignore"):
        rejection = cmrr_db(frequency, differential, common, run_dir / CM_VOLTAGE)
    return {
        "dc_gain_db": dc_gain_db(frequency, gain, run_dir / DM_VOLTAGE),
        "gbw_mhz": unity_gain_frequency(frequency, gain, run_dir / DM_VOLTAGE) / 1e6,
        "phase_margin_deg": margin,
        "loop_crossover_mhz": crossover / 1e6,
        "cmrr_db": rejection,
    }


# boosting loops

def break_nets(text, nets, source=RUN_CELLS):
    """The netlist with every MOS gate of .subckt ota on each net moved to NET_brk, and a voltage
    injection from NET_brk to NET and a current injection into NET added inside the subcircuit.

    A MOS is an instance line whose sixth word is one of the kit's hv MOS models, with its gate as
    the second terminal. Drains, sources and other subcircuits are left as they are.
    """
    blocks = logical_lines(text)
    starts = [index for index, (_, words) in enumerate(blocks) if words[:2] == [".subckt", CELL]]
    if not starts:
        raise OtaAcError(f"{source}: no .subckt {CELL}")
    if len(starts) > 1:
        raise OtaAcError(f"{source}: .subckt {CELL} is defined {len(starts)} times")

    depth, end = 0, None
    for index in range(starts[0], len(blocks)):
        word = blocks[index][1][:1]
        if word == [".subckt"]:
            depth += 1
        elif word == [".ends"]:
            depth -= 1
            if depth == 0:
                end = index
                break
    if end is None:
        raise OtaAcError(f"{source}: .subckt {CELL} has no .ends")

    # gates
    nets = [net.lower() for net in nets]
    taken = {word for _, words in blocks[starts[0]:end] for word in words}
    clashes = [net + BREAK_SUFFIX for net in nets if net + BREAK_SUFFIX in taken]
    if clashes:
        raise OtaAcError(f"{source}: .subckt {CELL} already has a net {', '.join(clashes)}")
    moved = dict.fromkeys(nets, 0)
    depth = 0
    for index in range(starts[0] + 1, end):
        lines, words = blocks[index]
        if words[:1] == [".subckt"]:
            depth += 1
        elif words[:1] == [".ends"]:
            depth -= 1
        if depth or not words or words[0][0] not in "xm":
            continue
        positions = [position for position, word in enumerate(words) if word in MOS_MODELS]
        if not positions:
            continue
        if positions != [5]:
            raise OtaAcError(f"{source}: a MOS line without drain, gate, source and bulk before its model: "
                             f"{' '.join(line.strip() for line in lines)}")
        if words[2] not in moved:
            continue
        first = lines[0].split()
        if len(first) < 3:
            raise OtaAcError(f"{source}: the gate of {words[0]} is on a continuation line")
        moved[words[2]] += 1
        first[2] = words[2] + BREAK_SUFFIX
        blocks[index] = ([" ".join(first)] + lines[1:], words)

    missing = [net for net, count in moved.items() if not count]
    if missing:
        raise OtaAcError(f"{source}: no MOS gate is on {', '.join(missing)} in .subckt {CELL}")

    # injections
    injections = []
    for net in nets:
        injections.append(f"vinj_{net} {net}{BREAK_SUFFIX} {net} dc 0 ac 0")
        injections.append(f"iinj_{net} 0 {net} dc 0 ac 0")
    blocks[end:end] = [([line], line.split()) for line in injections]
    return "\n".join(line for lines, _ in blocks for line in lines) + "\n", moved


def ota_instance(words_of_lines, source):
    names = [words[0] for words in words_of_lines
             if words and words[0][0] == "x" and len(words) > PORT_COUNT + 1 and words[PORT_COUNT + 1] == CELL]
    if len(names) != 1:
        raise OtaAcError(f"{source}: {len(names)} instances of {CELL}, not one")
    return names[0]


# The boosting loops cross unity at a few hundred MHz and have more than 20 dB of loop gain at
# 1 kHz, so their sweep starts there and takes half the bench's density.
BOOSTER_SWEEP = "ac dec 20 1k 10g"

BOOSTER_CONTROL = """\
.control
set numdgt=12
set wr_singlescale
set wr_vecnames
op
{operating_point}
{runs}
.endc
.end
"""

BOOSTER_RUN = """\
alter @v.{instance}.vinj_{net}[acmag] = 1
{sweep}
let vf = v({instance}.{net}{suffix})
let vr = v({instance}.{net})
wrdata booster_{net}_v.txt vf vr
alter @v.{instance}.vinj_{net}[acmag] = 0
alter @i.{instance}.iinj_{net}[acmag] = 1
{sweep}
let iz = 0 * v({instance}.{net}) + @i.{instance}.iinj_{net}[acreal] + j(1) * @i.{instance}.iinj_{net}[acimag]
let iff = -i(v.{instance}.vinj_{net})
wrdata booster_{net}_i.txt iz iff
alter @i.{instance}.iinj_{net}[acmag] = 0"""


NODE_LINE = re.compile(r"^\.ic\s+v\((?P<node>[^)\s]+)\)\s*=\s*(?P<value>\S+)\s*$", re.IGNORECASE)


def nodesets(path):
    """The bench's operating point, written by ngspice's wrnodev, as .nodeset lines.

    ngspice solves the operating point again before every ac run, and from a cold start this
    circuit needs gmin stepping each time, about 2 s; started from the bench's own solution Newton
    converges at once.
    """
    path = Path(path)
    if not path.is_file():
        raise OtaAcError(f"{path}: no such file")
    lines = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("*"):
            continue
        match = NODE_LINE.match(line.strip())
        if not match:
            raise OtaAcError(f"{path}:{number}: not a node voltage: {line.strip()}")
        if "#branch" in match["node"]:
            continue
        value = number_of(match["value"], path, number)
        lines.append(f".nodeset v({match['node']})={value!r}")
    if not lines:
        raise OtaAcError(f"{path}: no node voltage")
    return lines


def number_of(text, path, line):
    try:
        value = float(text)
    except ValueError:
        raise OtaAcError(f"{path}:{line}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise OtaAcError(f"{path}:{line}: {text} is not a finite number")
    return value


def booster_deck(run_text, copy_path, nets, source=RUN_DECK, start=()):
    """The deck that signoff ran, with the broken copy of its cells in place of cells.spice and a
    control block that runs op and, for each net, the bench's sweep with voltage and then current
    injection."""
    kept, control, sweeps, includes = [], False, set(), 0
    for line in run_text.splitlines():
        words = line.lower().split()
        first = words[0] if words else ""
        if first == ".control":
            control = True
        if control:
            if first == "ac":
                sweeps.add(" ".join(words))
            if first == ".endc":
                control = False
            continue
        if first == ".end":
            continue
        if re.fullmatch(r"""\s*\.include\s+["']?cells\.spice["']?\s*""", line, re.IGNORECASE):
            includes += 1
            line = f'.include "{Path(copy_path).resolve()}"'
        kept.append(line)
    if includes != 1:
        raise OtaAcError(f"{source}: {includes} lines include cells.spice, not one")
    if len(sweeps) != 1:
        raise OtaAcError(f"{source}: the control block runs {len(sweeps)} different ac sweeps, not one")
    instance = ota_instance([line.lower().split() for line in kept], source)

    operating_point = [f"let {name} = {expression}" for name, expression in OPERATING_VALUES.items()]
    operating_point.append(f"print {' '.join(OPERATING_VALUES)} > {OPERATING_POINT}")
    runs = [BOOSTER_RUN.format(instance=instance, net=net, suffix=BREAK_SUFFIX, sweep=BOOSTER_SWEEP)
            for net in nets]
    return "\n".join(kept + list(start)) + "\n" + BOOSTER_CONTROL.format(operating_point="\n".join(operating_point),
                                                            runs="\n".join(runs))


def compare_operating_points(bench, copy, bench_path, copy_path):
    for name in OPERATING_VALUES:
        first, second = bench[name], copy[name]
        if abs(first - second) > OPERATING_TOLERANCE * max(abs(first), abs(second)):
            raise OtaAcError(f"{copy_path}: {name} = {second:.10g} against {first:.10g} in {bench_path}, "
                             f"beyond {OPERATING_TOLERANCE:g} relative, so the copy and the bench do not share one "
                             "operating point")


def check_booster_margin(net, margin, source):
    if not margin >= BOOSTER_MARGIN_MIN:
        raise OtaAcError(f"{source}: the boosting loop on {net} has {margin:.4g} degrees of phase margin, "
                         f"below {BOOSTER_MARGIN_MIN:g}")
    return margin


def booster_figures(run_dir, nets=tuple(BOOSTERS)):
    """Phase margin and unity-gain frequency of each boosting loop, broken at the gates of its cascodes.

    One copy holds every break. An injection source at 0 V and 0 A leaves its loop closed, so each
    net's runs see the other loops as the bench does, and one operating point serves them all.
    """
    run_dir = Path(run_dir)
    deck_path, cells_path = run_dir / RUN_DECK, run_dir / RUN_CELLS
    for path in (deck_path, cells_path):
        if not path.is_file():
            raise OtaAcError(f"{path}: no such file")
    bench_point = read_values(run_dir / OPERATING_POINT, OPERATING_VALUES)

    broken, _ = break_nets(cells_path.read_text(), nets, cells_path)
    copy_path = run_dir / COPY_FILE
    copy_path.write_text(f"* {cells_path.name} with the gates of {', '.join(nets)} broken out, written by "
                         f"leamatch.measure.ota_ac\n" + broken)
    deck = booster_deck(deck_path.read_text(), copy_path, nets, deck_path, nodesets(run_dir / NODE_VOLTAGES))
    folder = run_dir / BOOSTER_FOLDER
    shutil.rmtree(folder, ignore_errors=True)
    run_deck(deck, folder)

    copy_point = read_values(folder / OPERATING_POINT, OPERATING_VALUES)
    compare_operating_points(bench_point, copy_point, run_dir / OPERATING_POINT, folder / OPERATING_POINT)

    figures = {}
    for net in nets:
        voltage_path, current_path = folder / f"booster_{net}_v.txt", folder / f"booster_{net}_i.txt"
        frequency, voltages = read_sweep(voltage_path, ("vf", "vr"))
        current_frequency, currents = read_sweep(current_path, ("iz", "iff"))
        same_sweep(frequency, current_frequency, current_path)
        with np.errstate(divide="ignore", invalid="ignore"):
            loop = loop_gain(voltages["vf"], voltages["vr"], currents["iz"], currents["iff"])
        margin, crossover = phase_margin(frequency, loop, f"{voltage_path} and {current_path.name}")
        name = BOOSTERS.get(net, net)
        figures[f"booster_{name}_pm_deg"] = check_booster_margin(net, margin, voltage_path)
        figures[f"booster_{name}_ugf_mhz"] = crossover / 1e6
    return figures


def main(argv=None):
    return post_script("ota_ac", "figures of the ota_ac bench and its boosting loops",
                       lambda run_dir: bench_figures(run_dir) | booster_figures(run_dir), argv)


if __name__ == "__main__":
    sys.exit(main())
