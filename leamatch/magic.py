"""Magic in batch: render a primitive's Tcl and turn it into GDS."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import jinja2

from leamatch.gds import GdsError, read_cell

TEMPLATES = Path(__file__).parent / "templates"
DONE_MARK = "LEAMATCH-DONE"
ERROR_MARK = "LEAMATCH-ERROR"
CELL_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")

# The kit's device generators clamp a parameter they cannot draw and go on, saying so only on stderr
# ("Capacitor width must be <= 30.0"), so these lines fail a run.
KIT_COMPLAINT = re.compile(r"\b(must be|can't be)\b")


class MagicError(RuntimeError):
    pass


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise MagicError("PDK_ROOT is not set")
    return Path(root)


def magicrc() -> Path:
    rc = pdk_root() / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not rc.is_file():
        raise MagicError(f"the kit's Magic rc file is missing: {rc}")
    return rc


def render(template: str, **context) -> str:
    env = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        trim_blocks=True,
        lstrip_blocks=True,
    )
    return env.get_template(template).render(done_mark=DONE_MARK, error_mark=ERROR_MARK, **context)


def magic_lines(text: str) -> list[str]:
    """Magic's own complaints, kept for the error message."""
    words = ("error", "unknown", "not found", "couldn't", "invalid", "expected")
    return [line for line in text.splitlines() if any(word in line.lower() for word in words)]


def check_cell_name(cell) -> None:
    if not isinstance(cell, str) or not CELL_NAME.fullmatch(cell):
        raise MagicError(f"{cell!r} is not a usable cell name: letters, digits and underscores, "
                         f"starting with a letter")


def check_cell(cell, error) -> None:
    """check_cell_name, raising the caller's own error class."""
    try:
        check_cell_name(cell)
    except MagicError as err:
        raise error(f"cell: {err}") from None


def check_gds(gds: Path, cell: str) -> None:
    try:
        read_cell(gds, cell)
    except GdsError as err:
        raise MagicError(f"Magic's output for {cell}: {err}") from None


def run(cell: str, script: str, build: Path = Path("build"), magic: str = "magic") -> Path:
    """Run the script in build/magic/CELL and copy the GDS to build/gds/CELL.gds."""
    check_cell_name(cell)
    if shutil.which(magic) is None:
        raise MagicError(f"Magic ({magic}) is not on PATH")
    rundir = build / "magic" / cell
    if rundir.exists():
        shutil.rmtree(rundir)
    rundir.mkdir(parents=True)
    (rundir / f"{cell}.tcl").write_text(script)

    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(
        [magic, "-dnull", "-noconsole", "-rcfile", str(magicrc()), f"{cell}.tcl"],
        cwd=rundir, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL,
    )
    output = result.stdout + result.stderr
    (rundir / "magic.out").write_text(output)

    errors = [line for line in output.splitlines() if line.startswith(ERROR_MARK)]
    if result.returncode != 0 or errors or f"{DONE_MARK} {cell}" not in output:
        detail = "\n".join(errors + magic_lines(output)[-20:]) or output[-2000:]
        raise MagicError(f"Magic failed on {cell} (exit {result.returncode}):\n{detail}")
    complaints = [line.strip() for line in output.splitlines() if KIT_COMPLAINT.search(line)]
    if complaints:
        raise MagicError(f"the kit's generator changed a parameter of {cell}:\n" + "\n".join(complaints))

    produced = rundir / f"{cell}.gds"
    check_gds(produced, cell)
    target = build / "gds" / f"{cell}.gds"
    target.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(produced, target)
    return target


def write_cell(cell: str, geometry, writer: str, build: Path = Path("build")) -> Path:
    """Draw a cell of generator devices and shapes (a leamatch.layout.Cell) into GDS."""
    script = render("mos_cell.tcl", cell=cell, devices=geometry.devices, shapes=geometry.shapes,
                    labels=geometry.labels, ports=geometry.ports, writer=writer)
    return run(cell, script, Path(build))
