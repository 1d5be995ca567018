# ==============================================================================
# npz.py
# Opener of the project's npz array files
# ==============================================================================

import zipfile
from pathlib import Path

import numpy as np


def open_npz(path, keys, error):
    """Every array of an npz file, refused with `error` when missing, garbled or short of `keys`."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such file")
    try:
        with np.load(path, allow_pickle=False) as archive:
            raw = {key: archive[key] for key in archive.files}
    except (OSError, ValueError, zipfile.BadZipFile, EOFError) as found:
        raise error(f"{path}: not a readable npz file ({found})") from None
    missing = [key for key in keys if key not in raw]
    if missing:
        raise error(f"{path}: no array {', '.join(missing)}")
    return raw
