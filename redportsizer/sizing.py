# ==============================================================================
# sizing.py
# Reads and checks the cell sizing file
# ==============================================================================

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

KIT      = "sky130A"
LIBRARY  = Path("libs.tech") / "combined" / "sky130.lib.spice"
GRID_UM  = 0.005
DEVICES  = ("pd", "pu", "ax")
MODEL    = {"pd": "sky130_fd_pr__nfet_01v8",
            "pu": "sky130_fd_pr__pfet_01v8",
            "ax": "sky130_fd_pr__nfet_01v8"}

# Smallest W and L that the kit's model bins cover for these devices.
W_MIN_UM = 0.42
L_MIN_UM = 0.15

DEFAULT_PATH = Path(__file__).resolve().parent.parent / "cells" / "dp8t" / "sizing.toml"


class SizingError(ValueError):
    """A sizing file that can't be used, with its file and line in the message."""


@dataclass(frozen=True)
class Device:
    w: float
    l: float


@dataclass(frozen=True)
class Sizing:
    kit: str
    pd:  Device
    pu:  Device
    ax:  Device
    path: Path

    def device(self, role):
        return getattr(self, role)


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def _line_of(text, key, section=None):
    """First line of `key =` (inside [section] when given), else of the table [key], else 0."""
    inside = section is None
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if stripped.startswith("["):
            inside = section is not None and stripped == f"[{section}]"
            continue
        if inside and stripped.split("=")[0].strip() == key:
            return number
    if section is None:
        for number, line in enumerate(text.splitlines(), start=1):
            if line.strip() == f"[{key}]":
                return number
    return 0


def fail(path, text, message, key=None, section=None, error=SizingError):
    """Raise `error` naming the file and, where found, the line of `key`."""
    line = _line_of(text, key, section) if key else 0
    where = f"{path}:{line}" if line else f"{path}"
    raise error(f"{where}: {message}")


def on_grid(value, grid=GRID_UM):
    steps = value / grid
    return abs(steps - round(steps)) < 1e-6


def read_toml(path, error=SizingError):
    """Text and table of a TOML file; an unreadable or garbled file raises `error`."""
    try:
        text = Path(path).read_text()
    except OSError as failure:
        raise error(f"{path}: can't be read ({failure.strerror})") from None
    try:
        return text, tomllib.loads(text)
    except tomllib.TOMLDecodeError as failure:
        raise error(f"{path}: not valid TOML ({failure})") from None


def kit_root(kit):
    """Folder of the kit under PDK_ROOT; an unknown or absent kit is an error."""
    if kit != KIT:
        raise SizingError(f"kit '{kit}' is not supported; redportsizer sizes cells on {KIT} only")
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root:
        raise SizingError("PDK_ROOT is not set, so the kit's models can't be found")
    root = Path(pdk_root) / kit
    if not (root / LIBRARY).is_file():
        raise SizingError(f"kit {kit} has no {LIBRARY} under {pdk_root}")
    return root


# ------------------------------------------------------------------------------
# Loading
# ------------------------------------------------------------------------------

def from_values(values, path):
    """A sizing of kit KIT from six numbers in um, W and L of each of DEVICES in turn."""
    devices = {role: Device(round(float(values[2 * place]), 3), round(float(values[2 * place + 1]), 3))
               for place, role in enumerate(DEVICES)}
    return Sizing(kit=KIT, path=Path(path), **devices)


def text(cell, description, origin, generated=None):
    """A sizing file for `cell` as cells/dp8t/sizing.toml holds it, under a line naming its generator."""
    lines = [] if generated is None else [generated]
    lines += ["# " + "=" * 78, "# sizing.toml", f"# {description}", "# " + "=" * 78, "",
              f'kit    = "{cell.kit}"', f'origin = "{origin}"', "", "# widths and lengths in um, on the 0.005 um grid"]
    for role in DEVICES:
        device = cell.device(role)
        lines += [f"[{role}]", f"w = {device.w:.3f}", f"l = {device.l:.3f}", ""]
    return "\n".join(lines).rstrip("\n") + "\n"


def load(path=DEFAULT_PATH):
    """The sizing in `path`, checked for kit, grid and model bins."""
    path = Path(path)
    text, data = read_toml(path)

    known = {"kit", "origin", *DEVICES}
    for key in data:
        if key not in known:
            fail(path, text, f"unknown key '{key}'", key)

    kit = data.get("kit")
    if not isinstance(kit, str):
        fail(path, text, "needs kit = \"sky130A\"", "kit")
    try:
        kit_root(kit)
    except SizingError as error:
        fail(path, text, str(error), "kit")

    devices = {}
    for role in DEVICES:
        table = data.get(role)
        if not isinstance(table, dict):
            fail(path, text, f"needs a [{role}] table with w and l in um")
        for key in table:
            if key not in ("w", "l"):
                fail(path, text, f"unknown key '{key}' in [{role}]", key, role)
        values = {}
        for key, least in (("w", W_MIN_UM), ("l", L_MIN_UM)):
            value = table.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                fail(path, text, f"[{role}] {key} must be a number in um, not {value!r}", key if key in table else None, role)
            value = float(value)
            if not on_grid(value):
                fail(path, text, f"[{role}] {key} = {value} is off the {GRID_UM} um grid", key, role)
            if value < least - 1e-9:
                fail(path, text, f"[{role}] {key} = {value} um is under the kit's model bins ({least} um)", key, role)
            values[key] = round(value, 3)
        devices[role] = Device(values["w"], values["l"])

    return Sizing(kit=kit, path=path, **devices)
