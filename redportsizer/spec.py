# ==============================================================================
# spec.py
# Rows of the sign-off configuration that the sizer judges
# ==============================================================================

from dataclasses import dataclass
from pathlib import Path

from redportsizer import sizing

ROOT           = Path(__file__).resolve().parent.parent
DEFAULT_CONFIG = ROOT / "signoff" / "dp8t.toml"
CORNERS        = ("tt", "ss", "ff", "sf", "fs")
KIT            = "sky130"
BENCHES        = ("butterfly", "write_trip", "read_current", "leakage", "retention", "dp8t_cell")
CELL_ROWS      = ("butterfly.read_snm_mv", "write_trip.write_trip_mv", "read_current.read_current_ua",
                  "leakage.hold_leakage_pa", "retention.drv_mv", "dp8t_cell.area_um2")


class SpecError(ValueError):
    """A configuration or row that can't be used, with its file and line in the message."""


@dataclass(frozen=True)
class Condition:
    corner: str
    temp_c: int
    vdd:    float


@dataclass(frozen=True)
class Row:
    """One [[spec]] row of the cell: its figure, bound and the conditions it is judged at."""
    name:       str
    figure:     str
    low:        float | None
    high:       float | None
    unit:       str
    statistic:  str | None
    stretch:    bool
    conditions: tuple
    source:     str

    def meets(self, value):
        """Whether a figure meets the row; a NaN or None figure never does."""
        if value is None or value != value:
            return False
        if self.low is not None and value < self.low:
            return False
        if self.high is not None and value > self.high:
            return False
        return True

    def margin(self, value):
        """Figure over its bound less one, positive when met (min rows) or the mirror (max rows)."""
        if self.low is not None:
            return value / self.low - 1.0
        return 1.0 - value / self.high


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def _fail(path, text, message, needle):
    """Raise naming the file and the first line that holds `needle`."""
    for number, line in enumerate(text.splitlines(), start=1):
        if needle in line:
            raise SpecError(f"{path}:{number}: {message}")
    raise SpecError(f"{path}: {message}")


def _corners(path, text, data):
    found = {}
    for entry in data.get("corner", []):
        name, process = entry.get("name"), entry.get("process")
        if process not in CORNERS:
            _fail(path, text, f"corner '{name}' has process {process!r}, not one of "
                              f"{', '.join(CORNERS)}", f"{process}")
        found[name] = entry
    return found


def _listed(value):
    return value if isinstance(value, list) else [value]


def _conditions(path, text, entry, corners):
    names = entry.get("corners", list(corners))
    at = entry.get("at", {})
    unknown = [key for key in at if key not in ("temp", "vdd")]
    if unknown:
        _fail(path, text, f"row '{entry.get('name')}' sets at.{unknown[0]}, which the sizer "
                          f"does not model", f"{unknown[0]}")
    found = []
    for name in names:
        if name not in corners:
            _fail(path, text, f"row '{entry.get('name')}' names corner '{name}', which the "
                              f"configuration lacks", f'"{name}"')
        corner = corners[name]
        for temp in _listed(at.get("temp", corner.get("temp", 27))):
            for vdd in _listed(at.get("vdd", corner.get("vdd", 1.8))):
                found.append(Condition(corner["process"], int(temp), float(vdd)))
    return tuple(found)


def _read(path):
    text, data = sizing.read_toml(path, SpecError)
    return text, data


def config_files(path=DEFAULT_CONFIG):
    """(path, text, data) of the file that a configuration includes, if any, and of the configuration."""
    path = Path(path)
    text, data = _read(path)
    found = [(path, text, data)]
    include = data.get("include")
    if include is not None:
        included = ROOT / include if not Path(include).is_absolute() else Path(include)
        found.insert(0, (included, *_read(included)))
    return found


def load(path=DEFAULT_CONFIG):
    """Cell rows of a configuration and the files it includes, in file order."""
    path = Path(path)
    files = config_files(path)

    for file_path, file_text, file_data in files:
        kit = file_data.get("kit")
        if kit is not None and kit != KIT:
            _fail(file_path, file_text, f"kit '{kit}' is not the kit whose devices the sizer models "
                                        f"({KIT}, sizes on {sizing.KIT})", "kit")

    corners = {}
    for file_path, file_text, file_data in files:
        corners.update(_corners(file_path, file_text, file_data))
    if not corners:
        raise SpecError(f"{path}: no [[corner]] in the configuration or its include")

    rows = []
    for file_path, file_text, file_data in files:
        for entry in file_data.get("spec", []):
            if entry.get("cell", "dp8t_cell") != "dp8t_cell":
                continue
            figure = entry.get("figure")
            if figure not in CELL_ROWS:
                if isinstance(figure, str) and figure.split(".")[0] in BENCHES:
                    _fail(file_path, file_text, f"row '{entry.get('name')}' names figure '{figure}', which "
                                                f"the sizer does not model", f"\"{figure}\"")
                continue
            low, high = entry.get("min"), entry.get("max")
            for bound in (low, high):
                if bound is not None and (isinstance(bound, bool) or not isinstance(bound, (int, float))):
                    _fail(file_path, file_text, f"row '{entry.get('name')}' has bound {bound!r}, "
                                                f"not a number", f"\"{entry.get('name')}\"")
            if low is None and high is None:
                _fail(file_path, file_text, f"row '{entry.get('name')}' has neither min nor max",
                      f"\"{entry.get('name')}\"")
            rows.append(Row(name=entry["name"], figure=entry["figure"],
                            low=None if low is None else float(low), high=None if high is None else float(high),
                            unit=entry.get("unit", ""), statistic=entry.get("statistic"),
                            stretch=bool(entry.get("stretch", False)),
                            conditions=_conditions(file_path, file_text, entry, corners),
                            source=str(file_path)))
    return rows


def row(rows, name):
    for entry in rows:
        if entry.name == name:
            return entry
    raise SpecError(f"no row '{name}' among {', '.join(entry.name for entry in rows)}")
