"""Reading built layouts"""

from pathlib import Path


class LayoutError(ValueError):
    pass


def read(path, top=None, error=LayoutError):
    """(layout, cell) of a GDS file, the named cell or else its only top cell; failures raise error."""
    import klayout.db as db

    path = Path(path)
    if not path.is_file():
        raise error(f"layout {path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as failure:
        raise error(f"layout {path} can't be read: {str(failure).splitlines()[0]}") from None
    if top is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise error(f"layout {path} has {len(tops)} top cells; name one with --top")
        return layout, tops[0]
    cell = layout.cell(top)
    if cell is None:
        raise error(f"layout {path} has no top cell {top}")
    return layout, cell
