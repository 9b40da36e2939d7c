# ------------------------------------------------------------------------------
# gds.py: reading one cell of a GDS file
# ------------------------------------------------------------------------------
import klayout.db as db


def read_cell(path, name, error=RuntimeError):
    """(layout, cell) of cell name in path; error is raised with the reason."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise error(f"cannot read {path}: {problem}") from None
    cell = layout.cell(name)
    if cell is None:
        raise error(f"{path}: no cell {name}")
    return layout, cell
