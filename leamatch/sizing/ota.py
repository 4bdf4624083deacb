"""Sizing of the gain-boosted folded-cascode OTA: python -m leamatch.sizing.ota"""

import argparse
import cmath
import math
import shutil
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

from leamatch.capacitance import cmim_capacitance, route_capacitance
from leamatch.corners import LIMITS, CornerError, read_corners
from leamatch.ngspice import NgspiceError, run_deck
from leamatch.primitives import capacitor_array, shielded_route
from leamatch.sizing import SizingError
from leamatch.sizing import devices as device_tables
from leamatch.sizing import switches
from leamatch.sizing.settling import closed_loop_poles, settle
from leamatch.sizing.settling import error as step_error

KIT = "ihp-sg13g2"
NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"
MINIMUM_LENGTH = {NMOS: 0.45, PMOS: 0.40}
GRID = 0.01
FINGER_MAX = 10.0
PORTS = ("inp", "inn", "outp", "outn", "cmc", "vbn", "ibias", "vdd", "vss")
RUNS = Path(__file__).resolve().parents[2] / "build" / "runs" / "sizing_ota"

# resonator around the OTA: resonator 1's array, its summing-node route and its next stage
ARRAY = capacitor_array.RESONATOR_ARRAYS["cap_array_r5"]
UNIT = cmim_capacitance(capacitor_array.UNIT_UM, capacitor_array.UNIT_UM)
CS = ARRAY["cs_ap"] * UNIT
CH = ARRAY["ch_ap"] * UNIT
NEXT_CS = CS
CMFB_LOAD = 0.25e-12          # Cc and one bank of Cr
# The array's own top-plate wiring on a summing node while its Ch is in the loop, the upper end of
# the 0.12 to 0.15 pF that the extracted arrays give (Capacitor arrays, "Extracted capacitance").
ARRAY_WIRING = 0.15e-12
OUTPUT_WIRING = 20e-15
SUMMING_SWITCHES_ON, SUMMING_SWITCHES_OFF = 2, 4
OUTPUT_SWITCHES_ON, OUTPUT_SWITCHES_OFF = 2, 3
CH_PATH_SWITCHES = 2

# operation
VCM = 1.5
STEP = 2.4                    # differential output step that the settle row asks for, V
ACCURACY = 1e-3
SETTLE_TARGET = 9e-9          # 10 % under the 10 ns row
CURRENT_LIMIT = 2.5e-3
TAIL_RANGE = (0.30e-3, 1.20e-3, 0.025e-3)

# bias points
REFERENCE_DROP = 0.45         # vdd to the folding nodes, which the PMOS-cascode boosters hold
SINK_DRAIN = 0.40             # the sinks' drains, which the NMOS-cascode boosters hold
CLAMP_SPAN = 0.30             # booster outputs are clamped this far either side of their bias
TAIL_DRAIN = 0.30             # drain of the tail's lower device
BOOSTER_HEADROOM = 0.40       # across each booster's folding source
SWING_MARGIN = 0.05           # beyond the saturation voltage of the cascode at each end

# sizing choices
TOP_RATIO = 1.25
GM_ID_INPUT = 10.0            # at tt
VDSAT_TOP = 0.32              # at slow, at the folding node's 0.45 V
VDSAT_PCAS = 0.30
VDSAT_NCAS = 0.25
DENSITY_N = 2.5               # uA/um, the NMOS L 1 bias line (the cascoded mirror's 25 uA unit of 10 um)
DENSITY_P = 2.0               # uA/um, the PMOS L 1 bias line
CMFB_SHARE = 0.4
TOP_REPLICA = 100

# boosters: each input device and each folding source, in A, and densities in uA/um
BOOSTER_INPUT = 25e-6
BOOSTER_FOLD = 50e-6
GM_ID_BP_INPUT = 12.0         # booster input devices at tt
GM_ID_BN_INPUT = 10.0
DENSITY_BP_CASCODE = 4.0      # PMOS L 0.45
DENSITY_BN_CASCODE = 6.0      # NMOS L 0.45
DENSITY_BP_MIRROR = 6.0       # NMOS L 0.6
DENSITY_BN_MIRROR = 3.0       # PMOS L 0.45
CLAMP_WIDTH = 2.0
CLAMP_LENGTH = 0.45
CLAMP_RATIO = 4
START_WIDTH = 1.0             # um, the bias's start-up device
START_LENGTH = 1.0

# bias branches, from the 20 uA that ibias brings
REFERENCE_CURRENT = 20e-6
BRANCH = 5e-6
STRING_TAP = 5e-6
RPPD_WIDTH = 0.5
RPPD_SHEET = 260.0            # ohm per square, rsh_rppd of the kit's typical resistor corner
RPPD_WIDTH_GROWTH = 0.006     # weff = w + 0.006 um in the kit's rppd subcircuit


@dataclass(frozen=True)
class Mos:
    name: str
    model: str
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float
    ng: int
    current: float = 0.0

    def line(self):
        return (f"X{self.name} {self.d} {self.g} {self.s} {self.b} {self.model} "
                f"w={self.w:.2f}u l={self.l:.2f}u ng={self.ng} m=1")


@dataclass(frozen=True)
class Resistor:
    name: str
    a: str
    b: str
    w: float
    l: float
    ohms: float

    def line(self):
        return f"X{self.name} {self.a} {self.b} vss rppd w={self.w:.2f}e-6 l={self.l:.2f}e-6 m=1 b=0"


@dataclass
class Design:
    tail: float
    devices: dict = field(default_factory=dict)
    resistors: dict = field(default_factory=dict)
    densities: dict = field(default_factory=dict)

    def netlist(self):
        lines = [f".subckt ota {' '.join(PORTS)}"]
        lines += [device.line() for device in self.devices.values()]
        lines += [resistor.line() for resistor in self.resistors.values()]
        lines.append(".ends ota")
        return "\n".join(lines) + "\n"


def check_current(name, value, low=0.0):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{name} is {value!r}, not a number")
    if not value > low:
        raise SizingError(f"{name} is {value:g} A, it must be above {low:g} A")
    return value


def check_length(model, length):
    if model not in MINIMUM_LENGTH:
        raise SizingError(f"unknown device {model!r}, the OTA uses {NMOS} and {PMOS}")
    if not length >= MINIMUM_LENGTH[model] - 1e-9:
        raise SizingError(f"L {length:g} um of {model} is below its minimum of {MINIMUM_LENGTH[model]:g} um")
    return length


def fingers(width, multiple=1):
    """Total width on the generator grid, split into a multiple of `multiple` fingers of at most
    FINGER_MAX, as (w, ng)."""
    if not width > 0:
        raise SizingError(f"width {width:g} um must be above 0")
    count = max(1, math.ceil(width / FINGER_MAX - 1e-9))
    count = math.ceil(count / multiple) * multiple
    finger = max(round(width / count / GRID) * GRID, 0.15)
    return round(finger * count, 2), count


def rppd(name, a, b, ohms):
    length = ohms * (RPPD_WIDTH + RPPD_WIDTH_GROWTH) / RPPD_SHEET
    return Resistor(name, a, b, RPPD_WIDTH, round(length / GRID) * GRID, ohms)


THRESHOLD_DECK = """\
threshold of {model} with its source above its body, generated by leamatch.sizing.ota
.lib cornerMOShv.lib {library}
.temp {temp!r}
xm drain gate source 0 {model} w=10u l={length!r}u ng=1
vsource source 0 dc 0
vgate gate source dc {vgs!r}
vdrain drain source dc {vds!r}
.control
op
let vth_zero = @n.xm.n{model}[vth]
print vth_zero
alter vsource dc = {vsb!r}
op
let vth_raised = @n.xm.n{model}[vth]
print vth_raised
.endc
.end
"""


class Tables:
    """The device tables, and the threshold shift of a source above its body, which the tables (swept
    with source and body together) do not hold."""

    def __init__(self, runs=RUNS / "thresholds"):
        self.nmos = device_tables.load(NMOS)
        self.pmos = device_tables.load(PMOS)
        self.runs = Path(runs)
        self.shifts = {}

    def threshold_shift(self, model, corner, length, vsb):
        key = (model, corner.name, length, vsb)
        if key not in self.shifts:
            sign = 1.0 if model == NMOS else -1.0
            folder = self.runs / f"{model}_{corner.name}_l{length:g}_vsb{vsb:g}"
            shutil.rmtree(folder, ignore_errors=True)
            deck = THRESHOLD_DECK.format(model=model, library=corner.library, temp=corner.temp, length=length,
                                         vgs=sign * 1.0, vds=sign * 0.8, vsb=sign * vsb)
            values = run_deck(deck, folder, ("vth_zero", "vth_raised"))
            self.shifts[key] = abs(values["vth_raised"]) - abs(values["vth_zero"])
        return self.shifts[key]

    def of(self, model):
        return self.nmos if model == NMOS else self.pmos

    def density_at_vdsat(self, model, corner, length, vds, vdsat):
        """Current density in uA/um at which the device has vdsat at the corner, by bisection in vgs."""
        table = self.of(model)
        low, high = 0.5, 1.55
        for _ in range(50):
            middle = (low + high) / 2
            if table.point(corner, length, vds, vgs=middle).vdsat < vdsat:
                low = middle
            else:
                high = middle
        return table.point(corner, length, vds, vgs=(low + high) / 2).id_ua_um

    def at(self, model, corner, length, vds, density):
        return self.of(model).point(corner, length, vds, id_ua_um=density)


def design(tail, tables, corners):
    """Every device and resistor of the OTA for a tail current, in the schematic's names."""
    check_current("tail current", tail)
    slow, typical = corners["slow"], corners["tt"]
    top = TOP_RATIO * tail
    cascode = top - tail / 2
    ua = 1e6

    density = {
        "in": tables.of(NMOS).point(typical, 0.6, 1.5, gm_id=GM_ID_INPUT).id_ua_um,
        "top": tables.density_at_vdsat(PMOS, slow, 0.6, 0.4, VDSAT_TOP),
        "pc": tables.density_at_vdsat(PMOS, slow, 0.45, 0.8, VDSAT_PCAS),
        "nc": tables.density_at_vdsat(NMOS, slow, 0.6, 0.8, VDSAT_NCAS),
        "bp_in": tables.of(NMOS).point(typical, 0.45, 0.8, gm_id=GM_ID_BP_INPUT).id_ua_um,
        "bn_in": tables.of(PMOS).point(typical, 0.45, 0.8, gm_id=GM_ID_BN_INPUT).id_ua_um,
    }
    design = Design(tail, densities=density)
    devices = design.devices

    def mos(name, model, d, g, s, b, current, density_ua, length, multiple=1):
        check_length(model, length)
        w, ng = fingers(current * ua / density_ua, multiple)
        devices[name] = Mos(name, model, d, g, s, b, w, length, ng, current)

    def fixed(name, model, d, g, s, b, width, length, current=0.0):
        check_length(model, length)
        w, ng = fingers(width)
        devices[name] = Mos(name, model, d, g, s, b, w, length, ng, current)

    # core
    for side, gate, fold, out, sink in (("a", "inp", "fa", "outn", "sa"), ("b", "inn", "fb", "outp", "sb")):
        # the input pair's primitive interdigitates in ABBA columns, four fingers at a time
        mos(f"in_{side}", NMOS, fold, gate, "tail", "vss", tail / 2, density["in"], 0.6, multiple=4)
        mos(f"top_{side}", PMOS, fold, "vbp", "vdd", "vdd", top, density["top"], 0.6)
        mos(f"pc_{side}", PMOS, out, f"gp{side}", fold, "vdd", cascode, density["pc"], 0.45)
        mos(f"nc_{side}", NMOS, out, f"gn{side}", sink, "vss", cascode, density["nc"], 0.6)
        mos(f"sink_{side}", NMOS, sink, "ibias", "vss", "vss", (1 - CMFB_SHARE) * cascode, DENSITY_N, 1.0)
        mos(f"sinkc_{side}", NMOS, sink, "cmc", "vss", "vss", CMFB_SHARE * cascode, DENSITY_N, 1.0)
    mos("tail", NMOS, "tx", "ibias", "vss", "vss", tail, DENSITY_N, 1.0)
    mos("tailc", NMOS, "tail", "vbtc", "tx", "vss", tail, DENSITY_N, 0.6)

    # boosters of the PMOS cascodes: NMOS input, folded into PMOS cascodes, NMOS mirror
    for side in "ab":
        p, out = f"bp{side}_", f"gp{side}"
        mos(p + "in1", NMOS, p + "x1", "vrefp", p + "t", "vss", BOOSTER_INPUT, density["bp_in"], 0.45)
        mos(p + "in2", NMOS, p + "x2", f"f{side}", p + "t", "vss", BOOSTER_INPUT, density["bp_in"], 0.45)
        mos(p + "tail", NMOS, p + "t", "ibias", "vss", "vss", 2 * BOOSTER_INPUT, DENSITY_N, 1.0)
        branch = BOOSTER_FOLD - BOOSTER_INPUT
        for index, node in ((1, p + "y1"), (2, out)):
            mos(f"{p}src{index}", PMOS, f"{p}x{index}", "vbpl", "vdd", "vdd", BOOSTER_FOLD, DENSITY_P, 1.0)
            mos(f"{p}c{index}", PMOS, node, "vbcp", f"{p}x{index}", "vdd", branch, DENSITY_BP_CASCODE, 0.45)
            mos(f"{p}m{index}", NMOS, node, p + "y1", "vss", "vss", branch, DENSITY_BP_MIRROR, 0.6)
        fixed(p + "clu", PMOS, "vss", "vcup", out, "vdd", CLAMP_RATIO * CLAMP_WIDTH, CLAMP_LENGTH)
        fixed(p + "cll", NMOS, "vdd", "vclp", out, "vss", CLAMP_RATIO * CLAMP_WIDTH, CLAMP_LENGTH)

    # boosters of the NMOS cascodes: PMOS input, folded into NMOS cascodes, PMOS mirror
    for side in "ab":
        p, out = f"bn{side}_", f"gn{side}"
        mos(p + "in1", PMOS, p + "x1", "vrefn", p + "t", "vdd", BOOSTER_INPUT, density["bn_in"], 0.45)
        mos(p + "in2", PMOS, p + "x2", f"s{side}", p + "t", "vdd", BOOSTER_INPUT, density["bn_in"], 0.45)
        mos(p + "tail", PMOS, p + "t", "vbpl", "vdd", "vdd", 2 * BOOSTER_INPUT, DENSITY_P, 1.0)
        branch = BOOSTER_FOLD - BOOSTER_INPUT
        for index, node in ((1, p + "y1"), (2, out)):
            mos(f"{p}src{index}", NMOS, f"{p}x{index}", "ibias", "vss", "vss", BOOSTER_FOLD, DENSITY_N, 1.0)
            mos(f"{p}c{index}", NMOS, node, "vbcn", f"{p}x{index}", "vss", branch, DENSITY_BN_CASCODE, 0.45)
            mos(f"{p}m{index}", PMOS, node, p + "y1", "vdd", "vdd", branch, DENSITY_BN_MIRROR, 0.45)
        fixed(p + "clu", PMOS, "vss", "vcun", out, "vdd", CLAMP_RATIO * CLAMP_WIDTH, CLAMP_LENGTH)
        fixed(p + "cll", NMOS, "vdd", "vcln", out, "vss", CLAMP_RATIO * CLAMP_WIDTH, CLAMP_LENGTH)

    bias(design, tables, corners)
    return design


def bias(design, tables, corners):
    """The reference, the bias lines, the booster references with their clamp levels, and the top
    sources' replica, all from ibias."""
    slow = corners["slow"]
    devices, resistors = design.devices, design.resistors
    ua = 1e6

    def mos(name, model, d, g, s, b, current, density_ua, length):
        w, ng = fingers(current * ua / density_ua)
        devices[name] = Mos(name, model, d, g, s, b, w, length, ng, current)

    # NMOS sinks of the bias are cascoded like the reference, so that their drain voltage does not
    # move their current; the PMOS sources are long and see little of theirs
    def sink(name, drain, current):
        middle = name.replace("k_", "kx_")
        mos(name.replace("k_", "kc_"), NMOS, drain, "vbtc", middle, "vss", current, DENSITY_N, 0.6)
        mos(name, NMOS, middle, "ibias", "vss", "vss", current, DENSITY_N, 1.0)

    def source(name, drain, current):
        mos(name, PMOS, drain, "vbpl", "vdd", "vdd", current, DENSITY_P, 1.0)

    mos("ref", NMOS, "refx", "ibias", "vss", "vss", REFERENCE_CURRENT, DENSITY_N, 1.0)
    mos("refc", NMOS, "ibias", "vbtc", "refx", "vss", REFERENCE_CURRENT, DENSITY_N, 0.6)

    # PMOS L 1 line
    sink("k_bpl", "vbpl", BRANCH)
    mos("d_bpl", PMOS, "vbpl", "vbpl", "vdd", "vdd", BRANCH, DENSITY_P, 1.0)

    # diodes whose gate voltage the slow corner sets: the tail cascode's, and the booster cascodes'
    # each cascode's source sits above its body, which raises its threshold
    tailc_vgs = tables.at(NMOS, slow, 0.6, 0.4, DENSITY_N).vgs + tables.threshold_shift(NMOS, slow, 0.6, TAIL_DRAIN)
    vbtc = TAIL_DRAIN + tailc_vgs
    source("s_btc", "vbtc", BRANCH)
    mos("d_btc", NMOS, "vbtc", "vbtc", "vss", "vss", BRANCH, tables.of(NMOS).point(slow, 1.0, 1.5, vgs=vbtc).id_ua_um,
        1.0)
    # Start-up: vbtc and vbpl hold each other up, and both can rest at zero current. There the source of
    # ibias pulls its node toward vdd, and this device lifts vbtc, which opens the reference's cascode
    # and the sink of the PMOS line. At the operating point its gate, ibias, sits below its source,
    # vbtc, and it is off.
    devices["start"] = Mos("start", NMOS, "vdd", "ibias", "vbtc", "vss", START_WIDTH, START_LENGTH, 1)
    bp_cascode_vsg = (tables.at(PMOS, slow, 0.45, 0.8, DENSITY_BP_CASCODE).vgs
                      + tables.threshold_shift(PMOS, slow, 0.45, BOOSTER_HEADROOM))
    sink("k_bcp", "vbcp", BRANCH)
    mos("d_bcp", PMOS, "vbcp", "vbcp", "vdd", "vdd", BRANCH,
        tables.of(PMOS).point(slow, 1.0, 1.5, vgs=BOOSTER_HEADROOM + bp_cascode_vsg).id_ua_um, 1.0)
    bn_cascode_vgs = (tables.at(NMOS, slow, 0.45, 0.8, DENSITY_BN_CASCODE).vgs
                      + tables.threshold_shift(NMOS, slow, 0.45, BOOSTER_HEADROOM))
    source("s_bcn", "vbcn", BRANCH)
    mos("d_bcn", NMOS, "vbcn", "vbcn", "vss", "vss", BRANCH,
        tables.of(NMOS).point(slow, 1.0, 1.5, vgs=BOOSTER_HEADROOM + bn_cascode_vgs).id_ua_um, 1.0)

    # the nominal sink bias, for the CMFB's reference
    source("s_vbn", "vbn", BRANCH)
    mos("d_vbn", NMOS, "vbn", "vbn", "vss", "vss", BRANCH, DENSITY_N, 1.0)

    # PMOS side: a resistor string from vdd with taps at the upper clamp level, vrefp and the lower
    # clamp level, each feeding a replica of the PMOS cascode at its own density
    pc, nc = design.devices["pc_a"], design.devices["nc_a"]
    pc_density = pc.current * ua / pc.w
    nc_density = nc.current * ua / nc.w
    tap = STRING_TAP
    resistors["r_p1"] = rppd("r_p1", "vdd", "rph", (REFERENCE_DROP - CLAMP_SPAN) / (3 * tap))
    resistors["r_p2"] = rppd("r_p2", "rph", "vrefp", CLAMP_SPAN / (2 * tap))
    resistors["r_p3"] = rppd("r_p3", "vrefp", "rpl", CLAMP_SPAN / tap)
    mos("r_gp", PMOS, "grp", "grp", "vrefp", "vdd", tap, pc_density, pc.l)
    sink("k_gp", "grp", tap)
    mos("r_gph", PMOS, "gph", "gph", "rph", "vdd", tap, pc_density, pc.l)
    mos("r_cup", PMOS, "vcup", "vcup", "gph", "vdd", tap, tap * ua / CLAMP_WIDTH, CLAMP_LENGTH)
    sink("k_cup", "vcup", tap)
    mos("r_gpl", PMOS, "gpl", "gpl", "rpl", "vdd", tap, pc_density, pc.l)
    source("s_clp", "vclp", tap)
    mos("r_clp", NMOS, "vclp", "vclp", "gpl", "vss", tap, tap * ua / CLAMP_WIDTH, CLAMP_LENGTH)
    sink("k_gpl", "gpl", 2 * tap)

    # top sources: a replica of the top source and its cascode at the folding node's voltage, the
    # top replica diode-connected through the cascode, and its current from a cascoded sink
    top = design.devices["top_a"]
    replica = top.current / TOP_REPLICA
    mos("r_top", PMOS, "rtp", "vbp", "vdd", "vdd", replica, top.current * ua / top.w, top.l)
    mos("r_topc", PMOS, "vbp", "grp", "rtp", "vdd", replica, pc_density, pc.l)
    sink("k_top", "vbp", replica)

    # NMOS side: a string to vss with taps at the upper clamp level, vrefn and the lower clamp level
    resistors["r_n3"] = rppd("r_n3", "rnh", "vrefn", CLAMP_SPAN / tap)
    resistors["r_n2"] = rppd("r_n2", "vrefn", "rnl", CLAMP_SPAN / (2 * tap))
    resistors["r_n1"] = rppd("r_n1", "rnl", "vss", (SINK_DRAIN - CLAMP_SPAN) / (4 * tap))
    source("s_gn", "grn", tap)
    mos("r_gn", NMOS, "grn", "grn", "vrefn", "vss", tap, nc_density, nc.l)
    source("s_gnh", "gnh", 2 * tap)
    mos("r_gnh", NMOS, "gnh", "gnh", "rnh", "vss", tap, nc_density, nc.l)
    mos("r_cun", PMOS, "vcun", "vcun", "gnh", "vdd", tap, tap * ua / CLAMP_WIDTH, CLAMP_LENGTH)
    sink("k_cun", "vcun", tap)
    source("s_gnl", "gnl", tap)
    mos("r_gnl", NMOS, "gnl", "gnl", "rnl", "vss", 2 * tap, nc_density, nc.l)
    source("s_cln", "vcln", tap)
    mos("r_cln", NMOS, "vcln", "vcln", "gnl", "vss", tap, tap * ua / CLAMP_WIDTH, CLAMP_LENGTH)


# predictions by hand equations

Z1, Z2 = 0.34, 0.38            # um, the kit subcircuit's diffusion lengths at the end and between fingers


def junction_share(ng, side):
    """Junction area of one side of a multi-finger device as a fraction of the single-finger area that
    the tables were swept with, by the kit subcircuit's area formulas."""
    if ng == 1:
        return 1.0
    if ng % 2:
        return (Z1 + (ng - 1) / 2 * Z2) / ng / Z1
    if side == "d":
        return Z2 / 2 / Z1
    return (2 * Z1 + max(0, (ng - 2) / 2) * Z2) / ng / Z1


@dataclass(frozen=True)
class Operating:
    """Small-signal figures of one device at a corner, from the tables at its density."""
    gm: float
    gds: float
    cgate: float
    cdrain: float
    csource: float
    vgs: float
    vdsat: float


def operating(tables, corner, device, vds):
    """A device that carries no current (a clamp) is read at the table's lowest gate voltage."""
    if device.current > 0:
        point = tables.at(device.model, corner, device.l, vds, device.current * 1e6 / device.w)
    else:
        point = tables.of(device.model).point(corner, device.l, vds, vgs=device_tables.VGS_START)
    gm = point.gm_id * device.current
    return Operating(gm=gm, gds=gm / point.gm_gds,
                     cgate=point.cgate_ff_um * device.w * 1e-15,
                     cdrain=(point.cjd_ff_um * junction_share(device.ng, "d") + point.cgdo_ff_um) * device.w * 1e-15,
                     csource=(point.cjs_ff_um * junction_share(device.ng, "s")) * device.w * 1e-15,
                     vgs=point.vgs, vdsat=point.vdsat)


def parallel(*values):
    return 1 / sum(1 / value for value in values)


@dataclass(frozen=True)
class Figures:
    corner: str
    gm_in: float
    c_in: float
    c_sum: float
    beta: float
    c_out: float
    c_load: float
    gain: float
    booster_gain_p: float
    booster_gain_n: float
    gbw: float
    crossover: float
    f_fold: float
    f_sink: float
    phase_margin: float
    booster_ugf_p: float
    booster_ugf_n: float
    booster_margin_p: float
    booster_margin_n: float
    swing: float
    current: float
    c_gp: float

    @property
    def gain_db(self):
        return 20 * math.log10(self.gain)


@dataclass(frozen=True)
class Network:
    """The resonator around the OTA in one dump phase, differential half circuit."""
    c_out: float
    c_par: float
    ron_ch: float
    ron_cs: float

    def admittances(self, f):
        jw = 2j * math.pi * f
        y_sum = jw * self.c_par + 1 / (self.ron_cs + 1 / (jw * CS))
        z_ch = self.ron_ch + 1 / (jw * CH)
        return y_sum, z_ch

    def beta(self, f):
        y_sum, z_ch = self.admittances(f)
        return 1 / (1 + z_ch * y_sum)

    def load(self, f):
        """Admittance at the output: its own capacitance and the Ch path into the summing node."""
        y_sum, z_ch = self.admittances(f)
        return 2j * math.pi * f * self.c_out + 1 / (z_ch + 1 / y_sum)

    @staticmethod
    def unity(gain, low=1e6, high=1e11):
        """Frequency where |gain| falls through 1, by bisection in log frequency."""
        if not abs(gain(low)) > 1 > abs(gain(high)):
            raise SizingError(f"the gain does not cross 1 between {low:g} and {high:g} Hz")
        for _ in range(80):
            middle = math.sqrt(low * high)
            if abs(gain(middle)) > 1:
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)


@dataclass(frozen=True)
class Transconductor:
    """The OTA above its dominant pole: the pair's gm into the output, with the folding node's and
    the sink drain's poles, each lifted by its booster's loop gain at that frequency."""
    gm: float
    fold: float
    sink: float
    boost_fold: float
    boost_sink: float

    def gain(self, f, network):
        lag = 1.0
        for pole, booster in ((self.fold, self.boost_fold), (self.sink, self.boost_sink)):
            lag /= 1 + 1j * f / (pole * (1 + booster / f))
        return self.gm / network.load(f) * lag


def predict(design, tables, corner, switch):
    """The OTA's figures at a corner, by hand equations on the tables, in the resonator's dump phase,
    with the switch cell's figures at that corner for every switch around it."""
    d = design.devices

    # drain-source voltages at balance, within the tables' 0.4 to 1.5 V
    fold_v = corner.vdd - REFERENCE_DROP
    def span(value):
        return min(max(value, 0.4), 1.5)
    in_ = operating(tables, corner, d["in_a"], span(fold_v - VCM + 0.9))
    top = operating(tables, corner, d["top_a"], span(REFERENCE_DROP))
    pc = operating(tables, corner, d["pc_a"], span(fold_v - VCM))
    nc = operating(tables, corner, d["nc_a"], span(VCM - SINK_DRAIN))
    sink = operating(tables, corner, replace(d["sink_a"], w=d["sink_a"].w + d["sinkc_a"].w,
                                             current=d["sink_a"].current + d["sinkc_a"].current),
                     span(SINK_DRAIN))
    bp_in, bp_c = operating(tables, corner, d["bpa_in2"], 0.8), operating(tables, corner, d["bpa_c2"], 0.8)
    bp_src, bp_m = operating(tables, corner, d["bpa_src2"], span(BOOSTER_HEADROOM)), \
        operating(tables, corner, d["bpa_m2"], 1.5)
    bn_in, bn_c = operating(tables, corner, d["bna_in2"], 0.8), operating(tables, corner, d["bna_c2"], 0.8)
    bn_src, bn_m = operating(tables, corner, d["bna_src2"], span(BOOSTER_HEADROOM)), \
        operating(tables, corner, d["bna_m2"], 1.5)
    cl_p = operating(tables, corner, d["bpa_clu"], 0.8)
    cl_n = operating(tables, corner, d["bpa_cll"], 0.8)

    # boosters' DC gain: input gm into the mirror output in parallel with the cascoded branch
    gain_bp = bp_in.gm * parallel(1 / bp_m.gds, bp_c.gm / bp_c.gds * parallel(1 / bp_src.gds, 1 / bp_in.gds))
    gain_bn = bn_in.gm * parallel(1 / bn_m.gds, bn_c.gm / bn_c.gds * parallel(1 / bn_src.gds, 1 / bn_in.gds))

    # DC gain: the pair into the two boosted cascodes
    r_up = pc.gm / pc.gds * parallel(1 / top.gds, 1 / in_.gds) * (1 + gain_bp)
    r_down = nc.gm / nc.gds / sink.gds * (1 + gain_bn)
    gain = in_.gm * parallel(r_up, r_down)

    # nodes
    route_between, route_vss = route_capacitance(shielded_route.length(shielded_route.PLAN["path"]),
                                                 shielded_route.PLAN["width"], shielded_route.PLAN["space"])
    c_in = in_.cgate
    c_sum = (CS + ARRAY_WIRING + route_vss + 2 * route_between + c_in
             + SUMMING_SWITCHES_ON * switch.c_on + SUMMING_SWITCHES_OFF * switch.c_off)
    beta = CH / (CH + c_sum)
    series = CH * c_sum / (CH + c_sum)
    c_ota = pc.cdrain + nc.cdrain
    c_out = (c_ota + NEXT_CS + CMFB_LOAD + OUTPUT_WIRING
             + OUTPUT_SWITCHES_ON * switch.c_on + OUTPUT_SWITCHES_OFF * switch.c_off)
    c_load = c_out + series

    c_fold = top.cdrain + in_.cdrain + pc.csource + pc.cgate + bp_in.cgate
    c_sink = 2 * sink.cdrain + nc.csource + nc.cgate + bn_in.cgate
    f_fold = pc.gm / (2 * math.pi * c_fold)
    f_sink = nc.gm / (2 * math.pi * c_sink)
    # boosting loops: the booster's gm into its output node, the folding node and its own folding
    # node as the next poles
    c_gp = pc.cgate + bp_c.cdrain + bp_m.cdrain + cl_p.csource + cl_n.csource
    c_gn = nc.cgate + bn_c.cdrain + bn_m.cdrain + cl_p.csource + cl_n.csource
    ugf_p = bp_in.gm / (2 * math.pi * c_gp)
    ugf_n = bn_in.gm / (2 * math.pi * c_gn)
    inner_p = bp_c.gm / (2 * math.pi * (bp_src.cdrain + bp_in.cdrain + bp_c.csource + bp_c.cgate))
    inner_n = bn_c.gm / (2 * math.pi * (bn_src.cdrain + bn_in.cdrain + bn_c.csource + bn_c.cgate))
    margin_p = 90 - math.degrees(math.atan(ugf_p / f_fold) + math.atan(ugf_p / inner_p))
    margin_n = 90 - math.degrees(math.atan(ugf_n / f_sink) + math.atan(ugf_n / inner_n))

    # the loop in the dump phase: the OTA into its load and the feedback network, whose Ch path has
    # two switches in series and whose Cs path has the summing-side switch and the input switch
    network = Network(c_out=c_out, c_par=c_sum - CS, ron_ch=CH_PATH_SWITCHES * switch.ron,
                      ron_cs=2 * switch.ron)
    amplifier = Transconductor(gm=in_.gm, fold=f_fold, sink=f_sink, boost_fold=ugf_p, boost_sink=ugf_n)
    gbw = network.unity(lambda f: amplifier.gain(f, network))
    crossover = network.unity(lambda f: amplifier.gain(f, network) * network.beta(f))
    loop = amplifier.gain(crossover, network) * network.beta(crossover)
    margin = 180 + math.degrees(cmath.phase(loop))

    # linear swing: each output between the cascodes' saturation edges, centred on vcm
    upper = fold_v - pc.vdsat - SWING_MARGIN - VCM
    lower = VCM - (SINK_DRAIN + nc.vdsat + SWING_MARGIN)
    swing = 4 * min(upper, lower)

    return Figures(corner.name, in_.gm, c_in, c_sum, beta, c_out, c_load, gain, gain_bp, gain_bn, gbw,
                   crossover, f_fold, f_sink, margin, ugf_p, ugf_n, margin_p, margin_n, swing,
                   supply_current(design), c_gp)


def supply_current(design):
    """Current from vdd: every device with its source on vdd, the PMOS-side resistor string and ibias."""
    total = sum(device.current for device in design.devices.values() if device.s == "vdd")
    return total + 3 * STRING_TAP + REFERENCE_CURRENT


def settling_time(design, figures):
    """Settling of a full differential step at one corner by the plan's settling equation.

    Part of the step appears at once when the hold capacitor reconnects, by charge sharing between
    the output's load and Ch in series with the summing node. The output then slews at half the tail
    current into the load, the starved PMOS cascode's booster brings its gate back, and the rest
    settles as the closed loop of the predicted crossover and phase margin does.
    """
    series = CH * figures.c_sum / (CH + figures.c_sum)
    shared = series / (figures.c_out + series)
    slew_rate = design.tail / 2 / figures.c_load
    poles = closed_loop_poles(figures.crossover, figures.phase_margin)

    # the starved cascode's gate moves with the square root of its current, and its booster brings
    # it back with its whole output current
    pc = design.devices["pc_a"]
    starved = max(pc.current - design.tail / 2, 0.0)
    gate_move = VDSAT_PCAS * (1 - math.sqrt(starved / pc.current))
    recovery = gate_move * figures.c_gp / (2 * BOOSTER_INPUT)
    return settle(STEP / 2, shared, slew_rate, poles, ACCURACY, recovery)


# the tail current, the faults and the report

def measure_switches(corners, run_dir=RUNS, netlist=switches.NETLIST):
    """The switch cell's figures at each corner, at the common mode."""
    figures = {}
    for name, corner in corners.items():
        folder = Path(run_dir) / f"switch_{name}"
        shutil.rmtree(folder, ignore_errors=True)
        figures[name] = switches.measure(netlist, folder, corner, VCM)
    return figures


def evaluate(tail, tables, corners, switch, kit=KIT):
    """The design for a tail current and its predicted figures and settling at each corner."""
    if kit != KIT:
        raise SizingError(f"unknown kit {kit!r}, the sizing knows {KIT} only")
    built = design(tail, tables, corners)
    figures = {name: predict(built, tables, corner, switch[name]) for name, corner in corners.items()}
    settling = {name: settling_time(built, figures[name]) for name in corners}
    return built, figures, settling


def choose_tail(tables, corners, switch, start=TAIL_RANGE[0], stop=TAIL_RANGE[1], step=TAIL_RANGE[2]):
    """The smallest tail current on the grid whose predicted settling at the slow corner is within
    SETTLE_TARGET."""
    count = round((stop - start) / step)
    for index in range(count + 1):
        tail = start + index * step
        result = evaluate(tail, tables, corners, switch)
        if result[2]["slow"].total <= SETTLE_TARGET:
            return result
    raise SizingError(f"no tail current from {start * 1e3:g} to {stop * 1e3:g} mA settles within "
                      f"{SETTLE_TARGET * 1e9:g} ns at the slow corner")


def with_input_halved(built):
    halved = Design(built.tail, dict(built.devices), built.resistors, built.densities)
    for name in ("in_a", "in_b"):
        device = halved.devices[name]
        halved.devices[name] = replace(device, w=round(device.w / 2, 2))
    return halved


# Phase length up to the next stage's sampling, and the resonator's ratio F1 with one Ch unit dropped
PHASE = 22.5e-9
START_WINDOW = 2.2e-6


def fault_predictions(built, tables, corners, switch):
    """The figure each planted fault of the plan is predicted to give."""
    slow = corners["slow"]
    halved = with_input_halved(built)
    figures = predict(halved, tables, slow, switch["slow"])
    settling = settling_time(halved, figures)
    poles = closed_loop_poles(figures.crossover, figures.phase_margin)
    residue = abs(step_error(poles, PHASE - settling.slewing - settling.recovery)) * settling.knee / (STEP / 2)
    units = ARRAY["ch_ap"]
    ratio_error = units / (units - 1) - 1
    return {
        "input_pair_w_halved_settling_ns": settling.total * 1e9,
        "input_pair_w_halved_gain_db": figures.gain_db,
        "input_pair_w_halved_residue": residue,
        "ch_unit_dropped_ratio_error_pct": ratio_error * 100,
        "ch_unit_dropped_mirror_dbc": 20 * math.log10(ratio_error / 2),
        "cmfb_via_open_t_start_us": START_WINDOW * 1e6,
    }


GAIN_MIN_DB = 66.0
MARGIN_MIN = 60.0
SWING_MIN = 2.4
BOOSTER_GAIN_MIN_DB = 30.0


def broken_rules(figures):
    """The plan's rules that the predicted figures miss, one line each."""
    broken = []
    for name, figure in figures.items():
        checks = [
            (figure.gain_db >= GAIN_MIN_DB, f"dc gain {figure.gain_db:.1f} dB under {GAIN_MIN_DB:g}"),
            (figure.phase_margin >= MARGIN_MIN, f"phase margin {figure.phase_margin:.1f} deg under {MARGIN_MIN:g}"),
            (figure.booster_margin_p >= MARGIN_MIN,
             f"PMOS booster margin {figure.booster_margin_p:.1f} deg under {MARGIN_MIN:g}"),
            (figure.booster_margin_n >= MARGIN_MIN,
             f"NMOS booster margin {figure.booster_margin_n:.1f} deg under {MARGIN_MIN:g}"),
            (figure.booster_ugf_p > figure.crossover and figure.booster_ugf_n > figure.crossover,
             "a booster's unity-gain frequency is not above the loop's crossover"),
            (min(figure.booster_gain_p, figure.booster_gain_n) >= 10 ** (BOOSTER_GAIN_MIN_DB / 20),
             f"a booster has less than {BOOSTER_GAIN_MIN_DB:g} dB of gain"),
            (figure.swing >= SWING_MIN, f"swing {figure.swing:.2f} Vpp under {SWING_MIN:g}"),
            (figure.current <= CURRENT_LIMIT, f"current {figure.current * 1e3:.3f} mA over {CURRENT_LIMIT * 1e3:g}"),
        ]
        broken += [f"{name}: {text}" for met, text in checks if not met]
    return broken


def least(values):
    """The corner with the smallest value, and the value."""
    if not values:
        raise SizingError("no corner to pick from")
    return min(values.items(), key=lambda item: item[1])


def greatest(values):
    if not values:
        raise SizingError("no corner to pick from")
    return max(values.items(), key=lambda item: item[1])


def report(built, figures, settling, faults, corners, switch):
    lines = [f"tail current {built.tail * 1e3:.3f} mA, picked for {SETTLE_TARGET * 1e9:g} ns at the slow corner",
             "", "device      model          W (um)    L (um)  ng   I (uA)"]
    for device in built.devices.values():
        lines.append(f"{device.name:<11} {device.model:<13} {device.w:8.2f} {device.l:8.2f} {device.ng:4d} "
                     f"{device.current * 1e6:8.2f}")
    for resistor in built.resistors.values():
        lines.append(f"{resistor.name:<11} {'rppd':<13} {resistor.w:8.2f} {resistor.l:8.2f}    1   "
                     f"{resistor.ohms / 1e3:6.2f} kohm")
    lines += ["", "figure                        " + "".join(f"{name:>10}" for name in corners) + "    worst"]
    # each row with the pick that is its worst case, where it has one
    rows = [
        ("switch ron (ohm)", lambda name: switch[name].ron, greatest),
        ("switch c_on (fF)", lambda name: switch[name].c_on * 1e15, greatest),
        ("switch c_off (fF)", lambda name: switch[name].c_off * 1e15, greatest),
        ("pair gm (mS)", lambda name: figures[name].gm_in * 1e3, least),
        ("summing node (fF)", lambda name: figures[name].c_sum * 1e15, greatest),
        ("beta", lambda name: figures[name].beta, least),
        ("load (fF)", lambda name: figures[name].c_load * 1e15, greatest),
        ("dc gain (dB)", lambda name: figures[name].gain_db, least),
        ("gbw (MHz)", lambda name: figures[name].gbw / 1e6, least),
        ("loop crossover (MHz)", lambda name: figures[name].crossover / 1e6, least),
        ("phase margin (deg)", lambda name: figures[name].phase_margin, least),
        ("PMOS booster gain (dB)", lambda name: 20 * math.log10(figures[name].booster_gain_p), least),
        ("NMOS booster gain (dB)", lambda name: 20 * math.log10(figures[name].booster_gain_n), least),
        ("PMOS booster ugf (MHz)", lambda name: figures[name].booster_ugf_p / 1e6, least),
        ("NMOS booster ugf (MHz)", lambda name: figures[name].booster_ugf_n / 1e6, least),
        ("PMOS booster margin (deg)", lambda name: figures[name].booster_margin_p, least),
        ("NMOS booster margin (deg)", lambda name: figures[name].booster_margin_n, least),
        ("swing (Vpp)", lambda name: figures[name].swing, least),
        ("current (mA)", lambda name: figures[name].current * 1e3, greatest),
        ("settling (ns)", lambda name: settling[name].total * 1e9, greatest),
    ]
    for label, value, pick in rows:
        values = {name: value(name) for name in corners}
        lines.append(f"{label:<30}" + "".join(f"{values[name]:10.4g}" for name in corners)
                     + f"    {pick(values)[0]}")
    slow = settling["slow"]
    lines += ["", f"settling at slow: {slow.slewing * 1e9:.2f} ns slewing, {slow.recovery * 1e9:.2f} ns booster "
                  f"recovery, {slow.linear * 1e9:.2f} ns linear, {slow.total * 1e9:.2f} ns in all",
              ""]
    broken = broken_rules(figures)
    lines += ["rules of the plan by hand: " + ("all met" if not broken else "missed")] + broken
    lines += ["", "planted faults"]
    lines += [f"{name} = {value:.4g}" for name, value in faults.items()]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m leamatch.sizing.ota",
                                     description="sizes and predicted figures of the gain-boosted OTA")
    parser.add_argument("--tail", type=float, help="tail current in A instead of the chosen one")
    parser.add_argument("--limits", type=Path, default=LIMITS, help="limits file with the [[corner]] tables")
    parser.add_argument("--runs", type=Path, default=RUNS, help="folder for the switch runs")
    parser.add_argument("--kit", default=KIT)
    args = parser.parse_args(argv)
    try:
        corners = read_corners(args.limits)
        switch = measure_switches(corners, args.runs)
        if args.kit != KIT:
            raise SizingError(f"unknown kit {args.kit!r}, the sizing knows {KIT} only")
        tables = Tables()
        if args.tail is None:
            built, figures, settling = choose_tail(tables, corners, switch)
        else:
            built, figures, settling = evaluate(args.tail, tables, corners, switch)
        faults = fault_predictions(built, tables, corners, switch)
    except (SizingError, CornerError, NgspiceError, OSError) as error:
        print(f"ota sizing: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(report(built, figures, settling, faults, corners, switch))
    return 1 if broken_rules(figures) else 0


if __name__ == "__main__":
    sys.exit(main())
