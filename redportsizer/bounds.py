# ==============================================================================
# bounds.py
# Reads and checks the sizing bounds file
# ==============================================================================

from dataclasses import dataclass
from pathlib import Path

from redportsizer import sizing

DEFAULT_PATH = Path(__file__).resolve().parent.parent / "spec" / "dp8t_bounds.toml"
KEYS         = ("w_um", "l_um")


class BoundsError(ValueError):
    """A bounds file that can't be used, with its file and line in the message."""


@dataclass(frozen=True)
class Range:
    w: tuple
    l: tuple


@dataclass(frozen=True)
class Bounds:
    kit:     str
    grid_um: float
    devices: dict
    path:    Path

    def outside(self, column, value):
        """Why `value` of a column such as pd_w lies outside the bounds, or None where it lies inside."""
        role, key = column.split("_")
        lower, upper = getattr(self.devices[role], key)
        if lower - 1e-9 <= value <= upper + 1e-9:
            return None
        return f"{column} {value:g} um is outside {lower:g} to {upper:g} um of {self.path}"

    def model_range(self, model):
        """W and L span of every device drawn with `model`."""
        roles = [role for role in sizing.DEVICES if sizing.MODEL[role] == model]
        if not roles:
            raise BoundsError(f"{self.path}: no device of the cell uses model '{model}'")
        ranges = [self.devices[role] for role in roles]
        return Range(w=(min(r.w[0] for r in ranges), max(r.w[1] for r in ranges)),
                     l=(min(r.l[0] for r in ranges), max(r.l[1] for r in ranges)))


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def _fail(path, text, message, key=None, section=None):
    sizing.fail(path, text, message, key, section, BoundsError)


def _pair(path, text, role, key, table, grid, least):
    value = table.get(key)
    if (not isinstance(value, list) or len(value) != 2
            or any(isinstance(v, bool) or not isinstance(v, (int, float)) for v in value)):
        _fail(path, text, f"[{role}] {key} must be [lower, upper] in um, not {value!r}",
              key if key in table else None, role)
    lower, upper = (float(v) for v in value)
    for bound in (lower, upper):
        if not sizing.on_grid(bound, grid):
            _fail(path, text, f"[{role}] {key} bound {bound} is off the {grid} um grid", key, role)
    if lower < least - 1e-9:
        _fail(path, text, f"[{role}] {key} lower bound {lower} um is under the kit's smallest "
                          f"model size ({least} um)", key, role)
    if lower > upper:
        _fail(path, text, f"[{role}] {key} lower bound {lower} um is above the upper bound {upper} um",
              key, role)
    return (round(lower, 3), round(upper, 3))


# ------------------------------------------------------------------------------
# Loading
# ------------------------------------------------------------------------------

def load(path=DEFAULT_PATH):
    """The bounds in `path`, checked for kit, grid, model bins and order."""
    path = Path(path)
    text, data = sizing.read_toml(path, BoundsError)

    for key in data:
        if key not in ("kit", "grid_um", *sizing.DEVICES):
            _fail(path, text, f"unknown key '{key}'", key)

    kit = data.get("kit")
    if not isinstance(kit, str):
        _fail(path, text, f"needs kit = \"{sizing.KIT}\"", "kit" if "kit" in data else None)
    try:
        sizing.kit_root(kit)
    except sizing.SizingError as error:
        _fail(path, text, str(error), "kit")

    grid = data.get("grid_um")
    if isinstance(grid, bool) or not isinstance(grid, (int, float)) or grid <= 0:
        _fail(path, text, f"grid_um must be a positive number in um, not {grid!r}",
              "grid_um" if "grid_um" in data else None)
    grid = float(grid)
    if not sizing.on_grid(grid):
        _fail(path, text, f"grid_um = {grid} is not a multiple of the layout grid "
                          f"({sizing.GRID_UM} um)", "grid_um")

    devices = {}
    for role in sizing.DEVICES:
        table = data.get(role)
        if not isinstance(table, dict):
            _fail(path, text, f"needs a [{role}] table with w_um and l_um")
        for key in table:
            if key not in KEYS:
                _fail(path, text, f"unknown key '{key}' in [{role}]", key, role)
        devices[role] = Range(w=_pair(path, text, role, "w_um", table, grid, sizing.W_MIN_UM),
                              l=_pair(path, text, role, "l_um", table, grid, sizing.L_MIN_UM))

    return Bounds(kit=kit, grid_um=grid, devices=devices, path=path)
