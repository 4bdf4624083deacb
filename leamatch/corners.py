"""The tt, slow and fast corners of the limits file."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "leamatch.limits.toml"
CORNERS = ("tt", "slow", "fast")
PROCESSES = ("tt", "ss", "ff")


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    cap: str = "typ"

    @property
    def library(self):
        return f"mos_{self.process}"


def read_corners(path=LIMITS, error=CornerError):
    """The tt, slow and fast [[corner]] tables of a limits file, by name and in that order."""
    path = Path(path)
    try:
        limits = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise error(f"{path}: no such limits file") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as problem:
        raise error(f"{path}: {problem}") from None

    entries = limits.get("corner", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise error(f"{path}: corner is not a list of [[corner]] tables")

    corners = {}
    for entry in entries:
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise error(f"{path}: a corner has name {name!r}, not a name")
        if name in corners:
            raise error(f"{path}: corner {name} is given twice")

        process = entry.get("process")
        if process not in PROCESSES:
            raise error(f"{path}: corner {name} has process {process!r}, not one of {', '.join(PROCESSES)}")

        figures = {}
        for key in ("vdd", "temp"):
            value = entry.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise error(f"{path}: corner {name} has {key} = {value!r}, not a number")
            figures[key] = float(value)

        cap = entry.get("cap", "typ")
        if not isinstance(cap, str) or not cap:
            raise error(f"{path}: corner {name} has cap = {cap!r}, not a capacitor corner name")
        corners[name] = Corner(name, process, figures["vdd"], figures["temp"], cap)

    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise error(f"{path}: no [[corner]] named {', '.join(missing)}")
    return {name: corners[name] for name in CORNERS}
