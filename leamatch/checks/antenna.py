"""The kit's antenna deck on built cells: python -m leamatch.checks.antenna [--build DIR] CELL ..."""

import argparse
import os
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

from leamatch.checks import report
from leamatch.gds import GdsError, read_cell

# the categories that rule_decks/antenna.drc writes, empty ones included
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
RULES = ("Ant.a", "Ant.c",
         *(f"Ant.{rule}_{metal}" for rule in "be" for metal in METALS),
         *(f"Ant.{rule}_{via}" for rule in "df" for via in VIAS),
         "Ant.g", "Ant.h", "Ant.i")

DECK = Path("ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "run_drc.py")


class AntennaError(AssertionError):
    pass


@dataclass
class Report:
    categories: tuple
    violations: dict    # rule -> count of markers


@dataclass
class Result:
    cell: str
    report: Report
    seconds: float


def kit_deck():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise AntennaError("PDK_ROOT is not set")
    deck = Path(pdk_root, DECK)
    if not deck.is_file():
        raise AntennaError(f"the kit's DRC runner is missing: {deck}")
    return deck


def unquoted(text):
    text = (text or "").strip()
    if len(text) >= 2 and text[0] == text[-1] == "'":
        return text[1:-1]
    return text


def read_report(path):
    """Categories and the count of markers in each, from a KLayout report database."""
    path = Path(path)
    if not path.is_file():
        raise AntennaError(f"{path}: no report")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as err:
        raise AntennaError(f"{path}: the report cannot be parsed: {err}") from None
    if root.tag != "report-database":
        raise AntennaError(f"{path}: <{root.tag}> is no KLayout report database")

    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None:
        missing = " and ".join(name for name, part in (("categories", categories), ("items", items))
                               if part is None)
        raise AntennaError(f"{path}: the report has no {missing} section")

    names = []
    for category in categories.findall("category"):
        name = unquoted(category.findtext("name"))
        if not name:
            raise AntennaError(f"{path}: a category without a name")
        names.append(name)

    violations = {}
    for item in items.findall("item"):
        name = unquoted(item.findtext("category"))
        if name not in names:
            raise AntennaError(f"{path}: a marker of category '{name}', which the report does not list")
        violations[name] = violations.get(name, 0) + 1
    return Report(tuple(names), violations)


def rule_order(name):
    return (RULES.index(name), "") if name in RULES else (len(RULES), name)


def check_violations(report, path):
    if report.violations:
        found = ", ".join(f"{name} {report.violations[name]}"
                          for name in sorted(report.violations, key=rule_order))
        raise AntennaError(f"{found} in {path}")


def check_categories(report, path):
    """A report that lacks any of the deck's rules did not run the whole deck."""
    missing = [rule for rule in RULES if rule not in report.categories]
    if len(missing) == len(RULES):
        raise AntennaError(f"{path}: the report lists none of the deck's {len(RULES)} antenna rules")
    if missing:
        raise AntennaError(f"{path}: the report lacks {len(missing)} of the deck's {len(RULES)} "
                           f"antenna rules: {', '.join(missing)}")


def last_line(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else "no output"


def run_cell(cell, build=Path("build"), deck=None):
    """Run the kit's antenna deck on build/gds/CELL.gds in build/antenna/CELL and judge its report."""
    build = Path(build)
    gds = build / "gds" / f"{cell}.gds"
    try:
        read_cell(gds, cell)
    except GdsError as err:
        raise AntennaError(str(err)) from None
    deck = Path(deck) if deck else kit_deck()

    # a report left by an earlier run must never be read as this run's
    run_dir = build / "antenna" / cell
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    report_path = run_dir / f"{gds.stem}_{cell}_antenna.lyrdb"

    # --density_thr is the thread count of whichever deck the runner starts, this one included
    command = [sys.executable, str(deck), f"--path={gds.resolve()}", f"--topcell={cell}",
               f"--run_dir={run_dir.resolve()}", "--antenna_only", "--density_thr=1"]
    start = time.monotonic()
    try:
        finished = subprocess.run(command, capture_output=True, text=True)
    except OSError as err:
        raise AntennaError(f"the deck cannot be started: {err}") from None
    seconds = time.monotonic() - start
    (run_dir / "run.out").write_text(finished.stdout + finished.stderr)

    # judgement
    if not report_path.is_file():
        raise AntennaError(f"the deck exited {finished.returncode} and wrote no report "
                           f"{report_path}: {last_line(finished.stderr + finished.stdout)}")
    report = read_report(report_path)
    check_violations(report, report_path)
    if finished.returncode != 0:
        raise AntennaError(f"the deck exited {finished.returncode} with no violation in "
                           f"{report_path}: {last_line(finished.stderr + finished.stdout)}")
    check_categories(report, report_path)
    return Result(cell, report, seconds)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m leamatch.checks.antenna",
                                     description="the kit's antenna rules on built cells")
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("cells", nargs="+", metavar="CELL")
    args = parser.parse_args(argv)

    failed = 0
    for cell in args.cells:
        try:
            result = run_cell(cell, args.build)
        except AntennaError as err:
            failed += report(cell, [err])
        else:
            report(cell, [], f"ok, {len(result.report.categories)} antenna rules and no violation "
                             f"({result.seconds:.1f} s)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
