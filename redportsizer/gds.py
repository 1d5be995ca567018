# ==============================================================================
# gds.py
# The cell's layout script and GDS files
# ==============================================================================

import importlib.util
from pathlib import Path

ROOT        = Path(__file__).resolve().parent.parent
CELL_SCRIPT = ROOT / "layout" / "dp8t_cell.py"


def cell_script():
    """The cell's layout script as a module, for its floorplan's figures without drawing."""
    found = importlib.util.spec_from_file_location("dp8t_cell_layout", CELL_SCRIPT)
    module = importlib.util.module_from_spec(found)
    found.loader.exec_module(module)
    return module


def open_layout(path, error):
    """A GDS file as a klayout.db.Layout, refused with `error` when missing or unreadable."""
    import klayout.db as kdb
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as found:
        raise error(f"{path}: not a readable GDS ({str(found).splitlines()[0]})") from None
    return layout
