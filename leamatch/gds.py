"""Reading a cell from a GDS file with KLayout."""

from pathlib import Path


class GdsError(ValueError):
    pass


def read_cell(path, cell):
    import klayout.db as kdb

    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise GdsError(f"{path}: no GDS")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise GdsError(f"{path}: cannot be read: {err}") from None
    if not layout.has_cell(cell):
        raise GdsError(f"{path}: no cell {cell}")
    return layout, layout.cell(cell)
