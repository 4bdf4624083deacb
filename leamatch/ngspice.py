"""Batch ngspice runs on the IHP SG13G2 kit, returning the figures a deck prints."""

import math
import os
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([^\s=]+)\s*=\s*(\S+)")


class NgspiceError(RuntimeError):
    pass


def run_deck(deck_text, run_dir, figures=()):
    """Run deck_text in run_dir and return every `name = value` line it prints, as floats.

    Each name in figures must be printed exactly once with a readable number.
    """
    run_dir = Path(run_dir)
    if run_dir.exists() and any(run_dir.iterdir()):
        raise NgspiceError(f"run folder {run_dir} is not empty")
    run_dir.mkdir(parents=True, exist_ok=True)

    # kit setup
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise NgspiceError("PDK_ROOT is not set")
    kit_init = Path(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    if not kit_init.is_file():
        raise NgspiceError(f"the kit's ngspice set-up is missing: {kit_init}")
    setup = kit_init.read_text()
    if setup and not setup.endswith("\n"):
        setup += "\n"

    # ngspice 45 ignores -D num_threads and OMP_NUM_THREADS and still runs two
    # OpenMP threads, so one thread is set in the run folder's .spiceinit instead
    (run_dir / ".spiceinit").write_text(setup + "set num_threads=1\n")
    (run_dir / "deck.cir").write_text(deck_text)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")

    try:
        result = subprocess.run(["ngspice", "-b", "deck.cir"],
                                cwd=run_dir, env=env, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise NgspiceError(f"ngspice cannot be started: {error}") from error
    (run_dir / "deck.out").write_text(result.stdout)
    (run_dir / "deck.err").write_text(result.stderr)

    # figures and error lines
    printed = {}
    errors = []
    for line in (result.stdout + "\n" + result.stderr).splitlines():
        match = FIGURE.match(line)
        if match:
            printed.setdefault(match[1], []).append(match[2])
        elif "error" in line.lower():
            errors.append(line.strip())
    if errors or result.returncode != 0:
        detail = errors or result.stderr.strip().splitlines()[-5:]
        raise NgspiceError(f"ngspice failed in {run_dir} (exit {result.returncode}): "
                           + " | ".join(detail))

    values = {}
    for name, texts in printed.items():
        try:
            values[name] = float(texts[-1])
        except ValueError:
            pass
    for name in figures:
        if name not in printed:
            raise NgspiceError(f"{name} was not printed in {run_dir}")
        if len(printed[name]) > 1:
            raise NgspiceError(f"{name} was printed {len(printed[name])} times in {run_dir}")
        if name not in values:
            raise NgspiceError(f"{name} = {printed[name][0]} is not a number in {run_dir}")
    return values


def check_subckt(path, cell, ports, error=NgspiceError):
    """The netlist must hold .subckt CELL with exactly these ports, and its .ends."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such netlist")

    lines = []
    for line in path.read_text().splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)

    inside = False
    for line in lines:
        tokens = line.lower().split()
        if tokens[:2] == [".subckt", cell]:
            if tuple(tokens[2:]) != tuple(ports):
                raise error(f"{path}: .subckt {cell} has ports {' '.join(tokens[2:])}, "
                            f"expected {' '.join(ports)}")
            inside = True
        elif inside and tokens[0] == ".ends":
            return
    if inside:
        raise error(f"{path}: .subckt {cell} has no .ends")
    raise error(f"{path}: no .subckt {cell}")


def finite(name, value, error=NgspiceError):
    if not math.isfinite(value):
        raise error(f"{name} is {value}, not a finite figure")
    return value


def read_columns(path, columns, error=NgspiceError):
    """Rows of numbers from a wrdata file with wr_vecnames and wr_singlescale, under the header
    columns; every value must be finite."""
    path = Path(path)
    if not path.is_file():
        raise error(f"ngspice wrote no sweep to {path}")
    rows = path.read_text().splitlines()
    if not rows or tuple(rows[0].split()) != tuple(columns):
        raise error(f"{path}: expected columns {' '.join(columns)}")

    values = []
    for number, row in enumerate(rows[1:], 2):
        try:
            numbers = tuple(float(text) for text in row.split())
        except ValueError:
            numbers = ()
        if len(numbers) != len(columns):
            raise error(f"{path}:{number}: not {len(columns)} numbers: {row.strip()}")
        for column, value in zip(columns, numbers):
            finite(f"{column} at {path}:{number}", value, error)
        values.append(numbers)
    return values


def read_values(path, names, error=NgspiceError):
    """The `name = value` lines of a print into a file; every name must be there once, finite."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        try:
            value = float(match[2]) if match else math.nan
        except ValueError:
            value = math.nan
        if not match or not math.isfinite(value):
            raise error(f"{path}:{number}: not a name and a finite number: {line.strip()}")
        if match[1] in values:
            raise error(f"{path}:{number}: {match[1]} is given twice")
        values[match[1]] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise error(f"{path}: no {', '.join(missing)}")
    return values


def logical_lines(text):
    """Lines of a netlist with their + continuations, each as (its text lines, its lower-case tokens)."""
    blocks = []
    for line in text.splitlines():
        if line.lstrip().startswith("+") and blocks:
            blocks[-1][0].append(line)
            blocks[-1][1].extend(line.lstrip()[1:].lower().split())
        else:
            blocks.append(([line], line.lower().split()))
    return blocks
