import json
import os
import tomllib
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

from leamatch.checks import antenna
from leamatch.checks.antenna import RULES, AntennaError, read_report, run_cell

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LAYERS = {"activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "thickgateox": (44, 0)}


def kit_rule(name):
    # the deck lets its default JSON win over the tech JSON where both give a rule
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set")
    path = Path(pdk_root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "rule_decks",
                "sg13g2_tech_default.json")
    return float(json.loads(path.read_text())["drc_rules"][name])


# cases of rectangles, written to GDS in the test's run folder

def build_case(name, build):
    import klayout.db as kdb

    case = tomllib.loads((CASES / f"{name}.toml").read_text())
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(case["cell"])
    for layer, boxes in case["shapes"].items():
        index = layout.layer(*LAYERS[layer])
        for box in boxes:
            cell.shapes(index).insert(kdb.DBox(*box))
    (build / "gds").mkdir(parents=True, exist_ok=True)
    layout.write(str(build / "gds" / f"{case['cell']}.gds"))
    return case


def area(box):
    return (box[2] - box[0]) * (box[3] - box[1])


def overlap(a, b):
    return max(0.0, min(a[2], b[2]) - max(a[0], b[0])) * max(0.0, min(a[3], b[3]) - max(a[1], b[1]))


def gate_area(shapes):
    return sum(overlap(activ, poly) for activ in shapes["activ"] for poly in shapes["gatpoly"])


def metal1_ratio(shapes):
    return sum(area(box) for box in shapes["metal1"]) / gate_area(shapes)


def diode_area(shapes):
    return sum(area(activ) for activ in shapes["activ"]
               if not any(overlap(activ, poly) for poly in shapes["gatpoly"]))


# the kit's deck on the cases

def test_wire_past_the_ratio_fails(run_dir):
    case = build_case("antenna_wire_long", run_dir)
    ratio = metal1_ratio(case["shapes"])
    assert ratio == pytest.approx(201.0)        # 100.5 um2 of Metal1 on 0.5 um2 of gate
    assert ratio > kit_rule("Ant_b")
    assert diode_area(case["shapes"]) == 0
    with pytest.raises(AntennaError, match=r"^Ant\.b_Metal1 1, Ant\.b_Metal2 1, .* in .*\.lyrdb"):
        run_cell(case["cell"], run_dir)


def test_wire_below_the_ratio_passes(run_dir):
    case = build_case("antenna_wire_short", run_dir)
    ratio = metal1_ratio(case["shapes"])
    assert ratio == pytest.approx(199.0)
    assert ratio < kit_rule("Ant_b")
    result = run_cell(case["cell"], run_dir)
    assert result.report.violations == {}
    assert set(RULES) <= set(result.report.categories)


def test_wire_with_diode_passes(run_dir):
    case = build_case("antenna_wire_diode", run_dir)
    ratio = metal1_ratio(case["shapes"])
    assert ratio == pytest.approx(201.0)
    assert kit_rule("Ant_b") < ratio < kit_rule("Ant_e")
    assert diode_area(case["shapes"]) == pytest.approx(0.36)
    assert diode_area(case["shapes"]) > kit_rule("Ant_g")
    assert run_cell(case["cell"], run_dir).report.violations == {}


# inputs that are missing

def test_missing_gds_fails(run_dir):
    with pytest.raises(AntennaError, match="antenna_wire_long.gds: no GDS"):
        run_cell("antenna_wire_long", run_dir)


def test_missing_cell_fails(run_dir):
    build_case("antenna_wire_long", run_dir)
    gds = run_dir / "gds"
    (gds / "antenna_wire_long.gds").rename(gds / "antenna_wire_other.gds")
    with pytest.raises(AntennaError, match="no cell antenna_wire_other"):
        run_cell("antenna_wire_other", run_dir)
    assert not (run_dir / "antenna").exists()


def test_missing_kit_fails(run_dir, monkeypatch):
    build_case("antenna_wire_short", run_dir)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(AntennaError, match="PDK_ROOT is not set"):
        run_cell("antenna_wire_short", run_dir)


# runs of a stand-in deck that leaves its report and exit status as told

def write_report(path, categories, markers=(), items=True):
    root = ElementTree.Element("report-database")
    ElementTree.SubElement(root, "top-cell").text = "input_pair"
    listed = ElementTree.SubElement(root, "categories")
    for name in categories:
        category = ElementTree.SubElement(listed, "category")
        ElementTree.SubElement(category, "name").text = name
    ElementTree.SubElement(root, "cells")
    if items:
        section = ElementTree.SubElement(root, "items")
        for name in markers:
            item = ElementTree.SubElement(section, "item")
            ElementTree.SubElement(item, "category").text = f"'{name}'"
            ElementTree.SubElement(item, "cell").text = "input_pair"
    path.parent.mkdir(parents=True, exist_ok=True)
    ElementTree.ElementTree(root).write(path, encoding="utf-8", xml_declaration=True)
    return path


STAND_IN = """\
import shutil
import sys
from pathlib import Path

run_dir = Path(next(a for a in sys.argv if a.startswith("--run_dir=")).split("=", 1)[1])
cell = next(a for a in sys.argv if a.startswith("--topcell=")).split("=", 1)[1]
if {report!r}:
    shutil.copy({report!r}, run_dir / f"{{cell}}_{{cell}}_antenna.lyrdb")
print("stand-in deck stopped", file=sys.stderr)
sys.exit({status})
"""


def stand_in(run_dir, status, report=None):
    deck = run_dir / "stand_in" / "run_drc.py"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(STAND_IN.format(report=str(report) if report else "", status=status))
    return deck


@pytest.mark.parametrize("categories, markers, status, words", [
    (RULES, [], 1, "^the deck exited 1 with no violation in .*: stand-in deck stopped$"),
    (RULES, ["Ant.a"], 0, r"^Ant\.a 1 in "),
    (["M1.a"], [], 0, "lists none of the deck's 31 antenna rules"),
    (None, [], 1, "^the deck exited 1 and wrote no report"),
    (None, [], 0, "^the deck exited 0 and wrote no report"),
], ids=["clean_exit_1", "marker_exit_0", "foreign_exit_0", "none_exit_1", "none_exit_0"])
def test_stand_in_deck(categories, markers, status, words, run_dir):
    build_case("antenna_wire_short", run_dir)
    report = None
    if categories is not None:
        report = write_report(run_dir / "left.lyrdb", categories, markers)
    with pytest.raises(AntennaError, match=words):
        run_cell("antenna_wire_short", run_dir, deck=stand_in(run_dir, status, report))


def test_command_line(run_dir, monkeypatch, capsys):
    build_case("antenna_wire_short", run_dir)
    report = write_report(run_dir / "clean.lyrdb", RULES)
    monkeypatch.setattr(antenna, "kit_deck", lambda: stand_in(run_dir, 0, report))
    status = antenna.main(["--build", str(run_dir), "antenna_wire_short", "antenna_wire_absent"])
    lines = capsys.readouterr().out.splitlines()
    assert status == 1
    assert lines[0].startswith("antenna_wire_short: ok, 31 antenna rules and no violation (")
    assert lines[1].startswith("antenna_wire_absent: FAIL ") and lines[1].endswith("no GDS")
    assert len(lines) == 2


# the report

def test_garbled_report_fails():
    with pytest.raises(AntennaError, match="antenna_garbled.xml: the report cannot be parsed"):
        read_report(CASES / "antenna_garbled.xml")


def test_absent_report_fails():
    with pytest.raises(AntennaError, match="antenna_absent.xml: no report"):
        read_report(CASES / "antenna_absent.xml")


def test_report_without_items_section_fails(run_dir):
    path = write_report(run_dir / "report.lyrdb", RULES, items=False)
    with pytest.raises(AntennaError, match="the report has no items section"):
        read_report(path)


def test_report_of_another_deck_fails(run_dir):
    report = read_report(write_report(run_dir / "report.lyrdb", ["M1.a", "M1.b"]))
    with pytest.raises(AntennaError, match="lists none of the deck's 31 antenna rules"):
        antenna.check_categories(report, "report.lyrdb")


def test_report_lacking_one_rule_fails(run_dir):
    report = read_report(write_report(run_dir / "report.lyrdb", RULES[:-1]))
    with pytest.raises(AntennaError, match="lacks 1 of the deck's 31 antenna rules: Ant.i$"):
        antenna.check_categories(report, "report.lyrdb")
    antenna.check_categories(read_report(write_report(run_dir / "whole.lyrdb", RULES)), "whole.lyrdb")


def test_marker_of_unlisted_category_fails(run_dir):
    path = write_report(run_dir / "report.lyrdb", RULES, ["Ant.x"])
    with pytest.raises(AntennaError, match="category 'Ant.x', which the report does not list"):
        read_report(path)


MARKERS = ["Ant.c", "Ant.b_Metal2", "Ant.b_Metal2", "Ant.b_Metal2"]


@pytest.mark.parametrize("categories, markers", [(RULES, MARKERS), (RULES[::-1], MARKERS[::-1])],
                         ids=["listed", "reversed"])
def test_counts_of_two_rules(categories, markers, run_dir):
    report = read_report(write_report(run_dir / "report.lyrdb", categories, markers))
    assert report.violations == {"Ant.b_Metal2": 3, "Ant.c": 1}
    with pytest.raises(AntennaError, match=r"^Ant\.c 1, Ant\.b_Metal2 3 in report\.lyrdb$"):
        antenna.check_violations(report, "report.lyrdb")
