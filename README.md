# leamatch

leamatch is a Python library of layout primitives for the 3.3 V devices of IHP SG13G2 (sg13_hv_nmos, sg13_hv_pmos and cap_cmim). We prove it on a real block, the double-delay, single-OTA, double-sampled switched-capacitor resonator of a 10.7 MHz bandpass delta-sigma modulator, together with its fully differential OTA and CMFB. The modulator shares its chip with a digital decimator, so supply rejection is the figure that matters most.

A primitive is a Python function that writes a Magic Tcl script, and Magic in batch turns the script into GDS. The schematics and testbenches are drawn in xschem and simulated with ngspice on the kit's models. The first cells built are the two capacitor arrays of the resonator, `cap_array_r5` and `cap_array_r4`, and two arrays of the smallest and largest unit that the generator draws, `cap_array_min_unit` and `cap_array_max_unit`. The OTA's input pair (`input_pair`), its tail mirror (`cascode_mirror`, with a PMOS variant `cascode_mirror_p`) and the two guard rings (`ring_substrate` and `ring_nwell`) follow, and then the resonator's switch (`transmission_gate`) and the shielded route of its summing nodes (`shielded_route`). The OTA (`ota`) is sized by hand equations and drawn as a schematic with its `ota_ac` bench; its layout comes later. The documents in `doc/` describe the resonator as planned, the built cells and the reviews of the plan.

## Building an array of your own

A capacitor array of any ratio is one call. Here Cs and Ch of two time-interleaved paths, with Ch three times Cs, and each path matched against the other:

```python
from leamatch.primitives import capacitor_array

counts = {"cs_a": 2, "cs_b": 2, "ch_a": 6, "ch_b": 6}
placement, geometry, gds = capacitor_array.build(
    "cap_array_1to3", counts, matched=[("cs_a", "cs_b"), ("ch_a", "ch_b")])
print(placement.text())
```

This writes `build/gds/cap_array_1to3.gds` with 0.25 pF units (12.86 um square; `unit_w` and `unit_l` set another size, from 2.0 um to 30 um on a side in 10 nm steps and at least 2.3 um for `unit_l`), a ring of narrow dummies on `vss` and the ports `cs_a_top`, `cs_a_bot` and so on (`capacitor_array.port_order(counts)` gives their order). A request that the generator cannot draw cleanly raises `ArrayError` naming the parameter and its limit, and writes nothing.

To sign the array off, draw its schematic apart from the generator (xschem or SPICE, the units of each capacitor as one cap_cmim with `m`), add the cell to the `[library]` cells of your signoff configuration with its layout and schematic, and run the whole configuration:

```
signoff run signoff/NAME.toml
```

While you work, `signoff run signoff/NAME.toml --only drc,lvs,pex` runs the layout checks alone. That prints SIGNOFF PARTIAL, which is not a sign-off. An analog configuration also needs its specification rows measured by benches before it can pass, as the resonator's does here.

## Input pairs, mirrors and guard rings

The MOS primitives draw sg13_hv_nmos and sg13_hv_pmos fingers with the kit's Magic generator and add the wiring, the dummies and a guard ring around the devices. Here a smaller pair, a PMOS mirror of 1:4 and a substrate ring around a 30 x 20 um box:

```python
from leamatch.primitives import cascode_mirror, guard_ring, input_pair

pair, pair_gds = input_pair.build("my_pair", w=5.0, l=0.6, fingers=8)
mirror, mirror_gds = cascode_mirror.build("my_mirror", ratio=(2, 8), w=4.0, l=1.0, variant="pmos")
ring, ring_gds = guard_ring.build("my_ring", "substrate", size=(30.0, 20.0))
print(input_pair.pattern(8), len(pair.devices), len(mirror.devices))
```

The pair is interdigitated in ABBA columns of two fingers around a shared drain (`fingers` counts the fingers of one side, a multiple of 4), with a dummy finger at each end and the ports `ga`, `gb`, `da`, `db`, `s` and `vss`. The mirror puts its reference and output devices common-centroid in two rows and the cascodes in two more, with the ports `iin`, `out`, `gc` and `vss` (`vdd` for the PMOS variant). `doc/mos_primitives.rst` describes the cells and their checks. A bad request raises an error naming the parameter and its limit, and writes nothing.

## Switches

The switch is a transmission gate from `a` (the driven side) to `b` (the capacitor side), with half-size dummies on `b` that the complementary phase turns on as the switch opens, so that they take up the channel charge. Here a small one without dummies and the resonator's own:

```python
from leamatch.primitives import transmission_gate

small, small_gds = transmission_gate.build("my_switch", w_n=2.0, w_p=6.0, fingers=2, dummies=False)
switch, switch_gds = transmission_gate.build("transmission_gate")
print([port.name for port in switch.ports], len(small.devices), len(switch.devices))
```

`w_n` and `w_p` are the finger widths of the NMOS and the PMOS, `l_n` and `l_p` their lengths, and `fingers` the count of each main device (even, so that both ends of a row are on `b`). The dummies take half as many fingers of the same size. The NMOS gate is `clk` and the PMOS gate `clkb`, and the cell has the ports `a`, `b`, `clk`, `clkb`, `vdd` and `vss`. `doc/switches.rst` describes the cell, its sizing and its measured on-resistance and charge.

## Shielded routes

A summing-node pair leaves the capacitor array on a shielded route: two wires on one metal along a Manhattan path, with a `vss` shield beside the pair on each side and a `vss` plane under it on the metal below, tied to the shields by via strips along their length. Here a short one with a single bend, on Metal3 over a Metal2 plane, and the resonator's own:

```python
from leamatch.primitives import shielded_route

short, short_gds = shielded_route.build("my_route", path=[(0, 0), (40, 0), (40, 25)], metal="metal3",
                                        width=0.4, space=0.6)
route, route_gds = shielded_route.build("shielded_route")
print(shielded_route.length(shielded_route.PLAN["path"]), [port.name for port in route.ports], short_gds)
```

`path` gives the points of the centre line between the two wires in um, `width` the width of each wire, `space` every space (between the wires, and from each wire to its shield) and `shield_width` the width of each shield. The wires are `sa`, on the left of the path's direction, and `sb`; both are ports at the first point and are labelled again at the last. The resonator's route is 150 um long with two bends, 0.3 um wires at 1.0 um spaces on Metal4 over a Metal3 plane. `doc/routes.rst` describes the cell and its capacitance.

## Sizing the OTA

The OTA is a fully differential, gain-boosted folded cascode with an NMOS input pair, four boosting amplifiers with clamped outputs, and its bias from `ibias`. Its sizes come from hand equations in `leamatch/sizing/`, which read gm/Id tables of the kit's models and the switch cell's on-resistance and capacitance, and pick the smallest tail current that the hand equations settle in 9 ns at the slow corner (a transient of the dump phase fails 10 ns there):

```python
from leamatch.corners import read_corners
from leamatch.sizing import ota

corners = read_corners()
switch = ota.measure_switches(corners)
design, figures, settling = ota.choose_tail(ota.Tables(), corners, switch)
print(f"tail {design.tail * 1e3:.3f} mA, {len(design.devices)} devices, "
      f"{settling['slow'].total * 1e9:.2f} ns at slow, {ota.broken_rules(figures)}")
```

`python -m leamatch.sizing.ota` prints the sizes, the predicted figures at each corner and the planted faults' predictions, `python -m leamatch.sizing.schematic` writes the sizes into `xschem/ota.sch` (`--check` only compares), and `python -m leamatch.sizing.devices` makes the tables again. The `ota_ac` bench (`xschem/ota_ac.sch`) measures the gain, GBW, phase margin, CMRR, supply current and each boosting loop's margin in the resonator's dump phase. The `ota_powerup` bench (`xschem/ota_powerup.sch`) ramps the supply from 0 V and gives the time the bias takes to start. `doc/ota.rst` describes the circuit, its sizing and its figures.

## The modulator model

The behavioural model of the fourth-order modulator gives the peak SNDR for a set of OTA, capacitor, noise and clock figures. From Python, with the OTA at the gain row's limit, the clock's jitter requirement and kT/C noise:

```python
from leamatch.model.modulator import Clock, Modulator, Ota
from leamatch.model.search import peak_search

modulator = Modulator(ota=Ota(dc_gain=10 ** (66 / 20)), clock=Clock(jitter=11.7e-12), ktc=True)
search = peak_search(modulator, levels_db=[-6, -3, -2, -1], samples=2 ** 14, seed=1)
print(f"peak SNDR {search.sndr_peak_db:.1f} dB at {search.peak_level_db} dB of the reference")
```

The same from the command line, which prints `name = value` lines and, with `--plot DIR`, the spectrum and the SNDR against input level:

```
python -m leamatch.model --dc-gain-db 66 --jitter-ps 11.7 --ktc --seed 1
```

`python -m leamatch.model --help` lists every figure, and `doc/model.rst` describes the model and the cost of each non-ideality.

## Getting started

The project needs these tools on the machine:

- Magic and netgen
- xschem and ngspice
- KLayout
- the IHP SG13G2 PDK under `PDK_ROOT`
- `signoff`

On a fresh machine two commands are enough.

| command | what it does |
|---|---|
| `make` | installs the Python dependencies into `.venv`, builds every view, prints the switch's on-resistance and charge, the route's capacitance and the pair's gate balance (`make characterise`) and runs `signoff run signoff/leamatch.toml` |
| `make test` | everything CI does, which is the same build, the unit tests with pytest, the layout check of the MOS cells (`make check-layout`), the kit's antenna rules on them (`make antenna`), the guard rings and shields of `layout/guards.toml` (`make check-guards`), the figures of `make characterise` and the sign-off run |

ngspice and xschem read the kit from `PDK`, and the Makefile sets `PDK=ihp-sg13g2` for them.

## Sign-off

The design is signed off only when the last line of the signoff run reads `SIGNOFF PASS`. Anything not met yet is listed in `signoff/pending`, and CI prints that list.

DRC is the kit's KLayout deck, run by signoff. LVS is signoff's own check, in which Magic extracts the layout and netgen compares it with the schematic using the kit's set-up. The project does not run the kit's KLayout LVS deck.

## Repository layout

| path | contents |
|---|---|
| `leamatch/kit.py` | the kit's numbers that the generators use, each with the name of its DRC rule |
| `leamatch/magic.py` | runs Magic in batch on a rendered script |
| `leamatch/primitives/` | one module for each primitive: `capacitor_array`, `input_pair`, `cascode_mirror`, `guard_ring`, `transmission_gate` and `shielded_route` |
| `leamatch/fingers.py` | rows of generator fingers with their gate contacts and rails, which the MOS primitives share |
| `leamatch/layout.py` | shapes, devices and ports of a generated cell |
| `leamatch/templates/` | jinja2 templates of the Magic scripts |
| `leamatch/ngspice.py` | batch ngspice runs with the kit's set-up |
| `leamatch/capacitance.py` | hand value of a cap_cmim capacitor |
| `leamatch/build.py` | builds the layouts of named cells |
| `leamatch/checks/` | our own checks of built views, such as the common-centroid check of an array's GDS |
| `leamatch/measure/` | measurements on extracted netlists, such as the capacitor read-out of an array |
| `leamatch/model/` | the behavioural model of the modulator, its SNDR estimator and the report of its figures |
| `leamatch/sizing/` | the OTA's sizing: gm/Id tables of the kit's devices, the switch's figures, the hand equations and the schematic writer |
| `layout/guards.toml` | the guard rings and shields that each cell must have |
| `xschem/` | schematics |
| `signoff/leamatch.toml` | the sign-off configuration |
| `signoff/leamatch.limits.toml` | the specification, copied unchanged from the locked file |
| `signoff/pending` | items that are not met yet |
| `tests/` | unit tests, with our own inputs in `cases/` and the planted faults in `faults/` |
| `doc/` | design documents |
