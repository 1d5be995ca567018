# ==============================================================================
# spot_check.py
# Device operating points at random biases, for model checks
# ==============================================================================

import argparse
import shutil
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np

from redportsizer import characterise, ngspice, npz, sizing, views
from redportsizer.characterise import DEVICES, QUANTITIES, SIGN

TEMPLATE   = "spot_check.sp.j2"
SEED       = 1
COUNT      = 256
DECIMALS   = 6
TOLERANCE  = 1e-9

VGS_SPAN   = (0.0, characterise.VGS_STOP)
VDS_SPAN   = (characterise.VDS_LOW, characterise.VDS_STOP)
VSB_SPAN   = (0.0, max(characterise.VSB_VALUES))

BIASES     = ("vgs", "vds", "vsb")
POINT_KEYS = ("w_um", "l_um", *BIASES, *QUANTITIES)
KEYS       = ("device", "model", "corner", "temp_c", "kit", *POINT_KEYS)


class SpotCheckError(characterise.CharacteriseError):
    """A deck or points file that can't be used, named in the message."""


@dataclass
class Points:
    path:   Path
    device: str
    model:  str
    corner: str
    temp_c: int
    w_um:   np.ndarray
    l_um:   np.ndarray
    vgs:    np.ndarray
    vds:    np.ndarray
    vsb:    np.ndarray
    data:   dict

    def point(self, index):
        return (f"point {index} (W {self.w_um[index]:g} um, L {self.l_um[index]:g} um, "
                f"VGS {self.vgs[index]:g} V, VDS {self.vds[index]:g} V, VSB {self.vsb[index]:g} V)")


# ------------------------------------------------------------------------------
# Biases
# ------------------------------------------------------------------------------

def biases(device, count=COUNT, seed=SEED):
    """W, L, VGS, VDS and VSB of every point, `count` per check size, as arrays by name.

    Every condition of a device gets the same points. Biases are magnitudes,
    rounded to the deck's 1 uV so the file holds exactly what was simulated."""
    if device not in DEVICES:
        raise SpotCheckError(f"device '{device}' is not one of {', '.join(DEVICES)}")
    if count < 1:
        raise SpotCheckError(f"count = {count}; at least one point per size is needed")
    check_sizes = characterise.CHECK_SIZES[device]
    total = len(check_sizes) * count
    generator = np.random.default_rng(seed)
    drawn = {"vgs": generator.uniform(*VGS_SPAN, total),
             "vds": generator.uniform(*VDS_SPAN, total),
             "vsb": generator.uniform(*VSB_SPAN, total)}
    return {"w_um": np.repeat([w for w, _ in check_sizes], count),
            "l_um": np.repeat([l for _, l in check_sizes], count),
            **{name: np.round(values, DECIMALS) for name, values in drawn.items()}}


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def _vectors(device, index):
    return [f"@m.x{index}.m{DEVICES[device]}[{quantity}]" for quantity in QUANTITIES]


def deck(job, points, kit=sizing.KIT):
    """The text of the deck of `job`, one instance per point of `points`."""
    try:
        root = sizing.kit_root(kit)
    except sizing.SizingError as error:
        raise SpotCheckError(f"{job.name}: {error}") from None
    if job.corner not in characterise.CORNERS:
        raise SpotCheckError(f"{job.name}: corner '{job.corner}' is not one of "
                             f"{', '.join(characterise.CORNERS)}")
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(characterise.ROOT / "templates"),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    instances = [{"w": float(points["w_um"][i]), "l": float(points["l_um"][i]),
                  **{name: float(points[name][i]) for name in BIASES},
                  "vectors": _vectors(job.device, i)}
                 for i in range(len(points["vgs"]))]
    return environment.get_template(TEMPLATE).render(
        model=DEVICES[job.device], corner=job.corner, temp_c=job.temp_c, name=job.name,
        library=root / sizing.LIBRARY, sign=SIGN[job.device], points=instances,
        parameters=views.INSTANCE_PARAMETERS)


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def collect(folder, job, points):
    """The quantities of every point from the deck's wrdata file, its biases checked."""
    path = Path(folder) / f"{job.name}.txt"
    count = len(points["vgs"])
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SpotCheckError(f"{job.name}: {path} can't be read ({error.strerror})") from None
    header = lines[0].split()[1:] if lines else []
    expected = [f"{node}{i}" for i in range(count) for node in "dgb"]
    expected += [vector for i in range(count) for vector in _vectors(job.device, i)]
    if len(header) != len(expected) or set(header) != set(expected):
        absent = sorted(set(expected) - set(header))
        raise SpotCheckError(f"{job.name}: {path}:1: columns are not the deck's vectors"
                             + (f" (no '{absent[0]}')" if absent else ""))

    if len(lines) != 2:
        raise SpotCheckError(f"{job.name}: {path} holds {len(lines) - 1} rows, not one operating point")
    fields = lines[1].split()[1:]
    if len(fields) != len(header):
        raise SpotCheckError(f"{job.name}: {path}:2: {len(fields)} values for {len(header)} vectors")
    value = {}
    for name, field in zip(header, fields):
        try:
            value[name] = float(field)
        except ValueError:
            value[name] = np.nan
        if not np.isfinite(value[name]):
            raise SpotCheckError(f"{job.name}: {path}:2: unparsed value '{field}' of {name}")

    # bias check
    sign = SIGN[job.device]
    for name, node, factor in (("vgs", "g", sign), ("vds", "d", sign), ("vsb", "b", -sign)):
        found = factor * np.array([value[f"{node}{i}"] for i in range(count)])
        wrong = np.flatnonzero(np.abs(found - points[name]) > TOLERANCE)
        if wrong.size:
            raise SpotCheckError(f"{job.name}: {path}: {name} of point {wrong[0]} is {found[wrong[0]]:g} V, "
                                 f"not the deck's {points[name][wrong[0]]:g} V")
    return {quantity: np.array([value[_vectors(job.device, i)[k]] for i in range(count)])
            for k, quantity in enumerate(QUANTITIES)}


def save(path, job, points, values, kit=sizing.KIT, seed=SEED):
    np.savez(path, device=job.device, model=DEVICES[job.device], corner=job.corner,
             temp_c=job.temp_c, kit=kit, seed=seed, **points, **values)


# ------------------------------------------------------------------------------
# Points files
# ------------------------------------------------------------------------------

def load(path):
    """A points file, refused on a missing array, mismatched shapes or a non-finite value."""
    path = Path(path)
    raw = npz.open_npz(path, KEYS, SpotCheckError)

    # conditions
    for key in ("device", "model", "corner", "temp_c", "kit"):
        if raw[key].ndim != 0:
            raise SpotCheckError(f"{path}: {key} has shape {raw[key].shape}, not a single value")
    device, model = str(raw["device"]), str(raw["model"])
    if device not in DEVICES:
        raise SpotCheckError(f"{path}: device '{device}' is not one of {', '.join(DEVICES)}")
    if model != DEVICES[device]:
        raise SpotCheckError(f"{path}: model '{model}' is not the {device} model {DEVICES[device]}")
    if not np.issubdtype(raw["temp_c"].dtype, np.number):
        raise SpotCheckError(f"{path}: temp_c '{raw['temp_c']}' is not a number")

    # per-point arrays
    shape = raw["vgs"].shape
    if len(shape) != 1 or shape[0] == 0:
        raise SpotCheckError(f"{path}: vgs has shape {shape}, not one value per point")
    for key in POINT_KEYS:
        if raw[key].shape != shape:
            raise SpotCheckError(f"{path}: {key} has shape {raw[key].shape}, not {shape}")
        if not np.issubdtype(raw[key].dtype, np.number):
            raise SpotCheckError(f"{path}: {key} is not numeric ({raw[key].dtype})")

    points = Points(path=path, device=device, model=model, corner=str(raw["corner"]),
                    temp_c=int(raw["temp_c"]), w_um=raw["w_um"], l_um=raw["l_um"],
                    vgs=raw["vgs"], vds=raw["vds"], vsb=raw["vsb"],
                    data={quantity: raw[quantity] for quantity in QUANTITIES})
    for key in POINT_KEYS:
        bad = np.flatnonzero(~np.isfinite(raw[key]))
        if bad.size:
            raise SpotCheckError(f"{path}: {key} is not finite at {points.point(bad[0])}")
    return points


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_job(job, folder, out_dir, count=COUNT, seed=SEED, kit=sizing.KIT):
    """Run the deck of `job` in the worker's `folder` and write DEVICE_CORNER_TEMP.npz."""
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    points = biases(job.device, count, seed)
    text = deck(job, points, kit)
    try:
        ngspice.simulate(text, folder, job.name)
    except ngspice.SimulationError as error:
        raise SpotCheckError(f"{job.name}: {error}") from None
    values = collect(folder, job, points)
    path = Path(out_dir) / f"{job.name}.npz"
    save(path, job, points, values, kit, seed)
    return path


def spot_check(out_dir, workers=2, job_list=None, count=COUNT, seed=SEED, kit=sizing.KIT):
    """Paths of the points files of every job; the first failure stops the step."""
    job_list = characterise.jobs() if job_list is None else job_list
    return characterise.run_jobs(job_list, out_dir, workers,
                                 lambda job, folder: run_job(job, folder, out_dir, count, seed, kit))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Device operating points at random biases")
    parser.add_argument("--out", default="build/char/spot")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--count", type=int, default=COUNT, help="points per check size")
    parser.add_argument("--devices", nargs="+", default=list(DEVICES))
    parser.add_argument("--corners", nargs="+", default=list(characterise.CORNERS))
    parser.add_argument("--temps", nargs="+", type=int, default=list(characterise.TEMPS_C))
    args = parser.parse_args(argv)

    begin = time.perf_counter()
    try:
        job_list = characterise.jobs(args.devices, args.corners, args.temps)
        written = spot_check(args.out, args.workers, job_list, args.count)
    except characterise.CharacteriseError as error:
        print(f"spot_check: {error}", file=sys.stderr)
        return 1
    took = time.perf_counter() - begin
    print(f"spot_check: {len(written)} decks of {args.count} points per size "
          f"on {args.workers} workers in {took:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
