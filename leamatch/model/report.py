"""Cost of each non-ideality at the plan's values: python -m leamatch.model.report [OUTPUT] [--jobs N]

Writes the table that doc/model.rst includes. Every case runs through the command line of the model, so
each row's command is exactly what was run.
"""

import argparse
import multiprocessing
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from leamatch.model.__main__ import figures, run
from leamatch.model.modulator import CH1, CS1, PERIOD, ModelError, least

OUTPUT = Path(__file__).resolve().parents[2] / "doc" / "model_figures.rst"
SEEDS = tuple(range(1, 31))
FEW_SEEDS = tuple(range(1, 9))

# plan figures at the slow corner: beta 0.73 on resonator 1 sets the summing-node capacitance
BETA = 0.73
C_SUM_PF = round((CH1 / BETA - CH1 - CS1) * 1e12, 3)
SLOW = ["--gbw-mhz", "263", "--slew-v-per-us", "452", "--c-sum-pf", f"{C_SUM_PF}"]
# the plan's load on each output, switches and shield included
LOAD = ["--c-load-pf", "1.6", "--c-sum-pf", f"{C_SUM_PF}"]
JITTER_PS = f"{0.0005 * PERIOD * 1e12:.2f}"
SKEW_TOTAL_PS = f"{0.0001 * PERIOD * 1e12:.3f}"
PAPER_BOUND_PS = f"{0.001 * PERIOD * 1e12:.2f}"
# path A's Cs of resonator 1 up and path B's down by half of 0.13 %
F1_ERROR = ["--cs1-pf", "0.500325", "0.500325", "0.499675", "0.499675"]
BUDGET = (["--dc-gain-db", "90"] + SLOW + ["--c-load-pf", "1.6", "--swing-vpp", "2.4", "--ktc",
          "--ota-noise-nv", "8", "--jitter-ps", JITTER_PS, "--skew-ps", SKEW_TOTAL_PS, "--mismatch"])
PAPER = ["--dc-gain-db", "90", "--gbw-mhz", "220", "--slew-v-per-us", "280", "--c-sum-pf", "0.288",
         "--swing-vpp", "2.4", "--ktc", "--jitter-ps", PAPER_BOUND_PS, "--skew-ps", PAPER_BOUND_PS,
         "--cs1-pf", "0.50025", "0.50025", "0.49975", "0.49975"]


@dataclass(frozen=True)
class Case:
    name: str
    arguments: tuple
    seeds: tuple = FEW_SEEDS


CASES = (
    Case("ideal", (), SEEDS),
    Case("DC gain 66 dB (the row's limit)", ("--dc-gain-db", "66")),
    Case("DC gain 90 dB (plan, slow corner)", ("--dc-gain-db", "90")),
    Case("GBW 263 MHz, 452 V/us, beta 0.73 (plan, slow)", tuple(SLOW)),
    Case("GBW 220 MHz, 280 V/us, Cin 0.288 pF (paper)",
         ("--gbw-mhz", "220", "--slew-v-per-us", "280", "--c-sum-pf", "0.288")),
    Case("the same, C_L 1.6 pF (whole output move)", tuple(SLOW + ["--c-load-pf", "1.6"])),
    Case("slew rate 15 V/us, GBW 263 MHz", ("--gbw-mhz", "263", "--slew-v-per-us", "15")),
    Case("GBW 8 MHz", ("--gbw-mhz", "8")),
    Case("slew rate 60 V/us, GBW 263 MHz, C_L 1.6 pF",
         tuple(["--gbw-mhz", "263", "--slew-v-per-us", "60"] + LOAD)),
    Case("GBW 30 MHz, C_L 1.6 pF", tuple(["--gbw-mhz", "30"] + LOAD)),
    Case("swing 2.4 Vpp (the row's limit)", ("--swing-vpp", "2.4")),
    Case("swing 1.6 Vpp", ("--swing-vpp", "1.6")),
    Case("kT/C at 300 K", ("--ktc",)),
    Case("kT/C at 125 C", ("--ktc", "--temperature-k", "398.15")),
    Case("OTA noise 8 nV/rtHz (with the plan's GBW)", tuple(SLOW + ["--ota-noise-nv", "8"])),
    Case("jitter 0.05 % of T (requirement)", ("--jitter-ps", JITTER_PS)),
    Case("jitter 0.1 % of T (paper's bound)", ("--jitter-ps", PAPER_BOUND_PS)),
    Case("skew 0.01 % of T (total allowance)", ("--skew-ps", SKEW_TOTAL_PS)),
    Case("skew 0.02 % of T", ("--skew-ps", f"{0.0002 * PERIOD * 1e12:.3f}")),
    Case("skew 0.1 % of T (paper's bound)", ("--skew-ps", PAPER_BOUND_PS)),
    Case("F1 A/B error 0.13 %", tuple(F1_ERROR)),
    Case("F1 A/B error 0.13 % and skew +4.7 ps", tuple(F1_ERROR + ["--skew-ps", "4.7"])),
    Case("F1 A/B error 0.13 % and skew -4.7 ps", tuple(F1_ERROR + ["--skew-ps", "-4.7"])),
    Case("capacitor mismatch, kit's model", ("--mismatch",), SEEDS),
    Case("all at the plan's values", tuple(BUDGET), SEEDS),
    Case("paper's Table 1 bounds, OTA noise left out", tuple(PAPER)),
)


def one(job):
    arguments, seed = job
    search, modulator, parsed = run(list(arguments) + ["--seed", str(seed)])
    return dict(figures(search, modulator, parsed))


def table(rows):
    headers = ("case", "command (python -m leamatch.model ...)", "seeds", "peak SNDR mean (dB)",
               "worst (dB)", "cost (dB)", "image rejection worst (dB)", "peak level (dB)")
    widths = [max(len(headers[column]), *(len(row[column]) for row in rows)) for column in range(len(headers))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(h.ljust(w) for h, w in zip(headers, widths)), rule]
    lines += ["  ".join(cell.ljust(w) for cell, w in zip(row, widths)) for row in rows]
    lines.append(rule)
    return lines


def seeds_text(seeds):
    return f"{seeds[0]} to {seeds[-1]}" if len(seeds) > 1 else str(seeds[0])


def main(argv=None):
    options = argparse.ArgumentParser(prog="python -m leamatch.model.report")
    options.add_argument("output", nargs="?", type=Path, default=OUTPUT)
    options.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    arguments = options.parse_args(argv)

    jobs = [(case.arguments, seed) for case in CASES for seed in case.seeds]
    try:
        with multiprocessing.Pool(arguments.jobs) as pool:
            results = pool.map(one, jobs)
    except ModelError as error:
        print(f"python -m leamatch.model.report: error: {error}", file=sys.stderr)
        return 2
    by_job = dict(zip(((case, seed) for case in CASES for seed in case.seeds), results))

    ideal = {seed: float(by_job[(CASES[0], seed)]["sndr_peak_db"]) for seed in CASES[0].seeds}
    rows = []
    for case in CASES:
        sndr = [float(by_job[(case, seed)]["sndr_peak_db"]) for seed in case.seeds]
        image = [float(by_job[(case, seed)]["image_rejection_db"]) for seed in case.seeds]
        level = [float(by_job[(case, seed)]["peak_level_db"]) for seed in case.seeds]
        paired = [ideal[seed] - float(by_job[(case, seed)]["sndr_peak_db"])
                  for seed in case.seeds if seed in ideal]
        rows.append((case.name, " ".join(case.arguments) or "(none)", seeds_text(case.seeds),
                     f"{np.mean(sndr):.2f}", f"{least(sndr):.2f}",
                     f"{np.mean(paired):.2f}", f"{least(image):.1f}",
                     f"{np.median(level):.1f}"))

    text = [".. Generated by python -m leamatch.model.report; do not edit.", ""] + table(rows)
    arguments.output.write_text("\n".join(text) + "\n")
    print("\n".join(text))
    return 0


if __name__ == "__main__":
    sys.exit(main())
