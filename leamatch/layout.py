"""Shapes, devices and ports of a generated cell, in um, with Magic's layer names."""

from dataclasses import dataclass, field


@dataclass
class Rect:
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        self.x0, self.y0, self.x1, self.y1 = (round(v, 4) for v in (self.x0, self.y0, self.x1, self.y1))


@dataclass
class Port(Rect):
    name: str = ""


@dataclass
class Device:
    """One instance of a kit generator, centred on (x, y)."""
    name: str
    device: str
    w: float
    l: float
    x: float
    y: float
    gate: str = ""
    left: str = ""
    right: str = ""
    dummy: bool = False

    @property
    def kind(self):
        return f"{self.device}_w{self.w:g}_l{self.l:g}".replace(".", "p")


@dataclass
class Cell:
    devices: list = field(default_factory=list)
    shapes: list = field(default_factory=list)
    ports: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    ring_box: tuple = None      # the box that the cell's guard ring surrounds

    def bbox(self, layers=None):
        shapes = [s for s in self.shapes if layers is None or s.layer in layers]
        if not shapes:
            return None
        return (min(s.x0 for s in shapes), min(s.y0 for s in shapes),
                max(s.x1 for s in shapes), max(s.y1 for s in shapes))
