# ==============================================================================
# characterise.py
# Operating-point sweeps of the cell's devices
# ==============================================================================

import argparse
import queue
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np

from redportsizer import bounds, ngspice, sizing, views

ROOT     = Path(__file__).resolve().parent.parent
TEMPLATE = "characterise.sp.j2"

# ------------------------------------------------------------------------------
# Devices, conditions and bias grid
# ------------------------------------------------------------------------------

DEVICES    = {"nfet": "sky130_fd_pr__nfet_01v8",
              "pfet": "sky130_fd_pr__pfet_01v8"}
SIGN       = {"nfet": 1, "pfet": -1}
CORNERS    = ngspice.CORNERS
TEMPS_C    = (-40, 27, 125)
QUANTITIES = ("id", "vth", "gm", "gmbs", "gds", "igidl")

VGS_STEP   = 0.05
VGS_STOP   = 1.8
VDS_LOW    = 0.01
VDS_START  = 0.1
VDS_STEP   = 0.1
VDS_STOP   = 1.8
VSB_VALUES = (0.0, 0.3, 0.6, 0.9)

VGS = np.round(np.arange(0.0, VGS_STOP + VGS_STEP / 2, VGS_STEP), 6)
VDS = np.round(np.concatenate([[VDS_LOW], np.arange(VDS_START, VDS_STOP + VDS_STEP / 2, VDS_STEP)]), 6)

LATTICE_WIDTHS  = 6
LATTICE_LENGTHS = 5

# Sizes off the lattice that the models are checked on.
CHECK_SIZES = {"nfet": [(w, l) for w in (0.60, 1.20) for l in (0.20, 0.40)],
               "pfet": [(w, l) for w in (0.60, 0.90) for l in (0.20, 0.40)]}

# The combined library's nshort and pshort bins change at W 0.55 and 1.0 um
# and at L 0.18 and 0.25 um. Each edge gets four sizes 10 nm apart, so the
# step across it can be told from the slope either side.
EDGES = {"nfet": [("w", 0.55, 0.15), ("w", 1.00, 0.15), ("l", 0.18, 0.80), ("l", 0.25, 0.80)],
         "pfet": [("w", 0.55, 0.15), ("l", 0.18, 0.80), ("l", 0.25, 0.80)]}
EDGE_OFFSETS = (-0.015, -0.005, 0.005, 0.015)


def edge_sizes(device):
    found = []
    for axis, edge, other in EDGES[device]:
        for offset in EDGE_OFFSETS:
            value = round(edge + offset, 3)
            found.append((value, other) if axis == "w" else (other, value))
    return found


class CharacteriseError(RuntimeError):
    """A sweep that can't be used, named by its deck."""


@dataclass(frozen=True)
class Size:
    w:    float
    l:    float
    kind: str


@dataclass(frozen=True)
class Job:
    device: str
    corner: str
    temp_c: int

    @property
    def name(self):
        return f"{self.device}_{self.corner}_{self.temp_c}"


# ------------------------------------------------------------------------------
# Lattice
# ------------------------------------------------------------------------------

def _log_spaced(lower, upper, count, grid):
    values = np.exp(np.linspace(np.log(lower), np.log(upper), count))
    return sorted({round(round(v / grid) * grid, 3) for v in values})


def sizes(device, limits, widths=LATTICE_WIDTHS, lengths=LATTICE_LENGTHS):
    """Lattice sizes of `device` spanning `limits`, then the check and edge sizes."""
    span = limits.model_range(DEVICES[device])
    widths = _log_spaced(*span.w, widths, limits.grid_um)
    lengths = _log_spaced(*span.l, lengths, limits.grid_um)
    found = [Size(w, l, "lattice") for w in widths for l in lengths]
    found += [Size(w, l, "check") for w, l in CHECK_SIZES[device]]
    found += [Size(w, l, "edge") for w, l in edge_sizes(device)]
    return found


def jobs(devices=tuple(DEVICES), corners=CORNERS, temps=TEMPS_C):
    """The job list, one deck per device, corner and temperature."""
    for device in devices:
        if device not in DEVICES:
            raise CharacteriseError(f"device '{device}' is not one of {', '.join(DEVICES)}")
    for corner in corners:
        if corner not in CORNERS:
            raise CharacteriseError(f"corner '{corner}' is not one of {', '.join(CORNERS)}")
    return [Job(device, corner, int(temp)) for device in devices for corner in corners for temp in temps]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def _vectors(device, count):
    """The saved operating-point vectors of `count` instances, size by size."""
    return [f"@m.x{index}.m{DEVICES[device]}[{quantity}]"
            for index in range(count) for quantity in QUANTITIES]


def deck(job, device_sizes, kit=sizing.KIT):
    """The text of the sweep deck of `job` over `device_sizes`."""
    try:
        root = sizing.kit_root(kit)
    except sizing.SizingError as error:
        raise CharacteriseError(f"{job.name}: {error}") from None
    if job.corner not in CORNERS:
        raise CharacteriseError(f"{job.name}: corner '{job.corner}' is not one of {', '.join(CORNERS)}")
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(ROOT / "templates"),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    vectors = _vectors(job.device, len(device_sizes))
    return environment.get_template(TEMPLATE).render(
        model=DEVICES[job.device], corner=job.corner, temp_c=job.temp_c, name=job.name,
        library=root / sizing.LIBRARY, sign=SIGN[job.device], sizes=device_sizes,
        parameters=views.INSTANCE_PARAMETERS, vectors=vectors, vsb_values=VSB_VALUES,
        vgs_stop=VGS_STOP, vgs_step=VGS_STEP, vds_low=VDS_LOW,
        vds_start=VDS_START, vds_stop=VDS_STOP, vds_step=VDS_STEP)


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def read_table(path, columns, name):
    """Rows of a wrdata file whose header names exactly `columns`."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CharacteriseError(f"{name}: {path} can't be read ({error.strerror})") from None
    if not lines:
        raise CharacteriseError(f"{name}: {path} is empty")
    header = lines[0].split()
    if header[1:] != columns:
        raise CharacteriseError(f"{name}: {path}:1: columns are not the deck's vectors")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise CharacteriseError(f"{name}: {path}:{number}: unparsed point '{line.strip()}'") from None
        if len(values) != len(header) or not np.all(np.isfinite(values)):
            raise CharacteriseError(f"{name}: {path}:{number}: unparsed point '{line.strip()}'")
        rows.append(values[1:])
    return np.array(rows).reshape(-1, len(columns))


def collect(folder, job, device_sizes):
    """Sweep arrays of `job` from the wrdata files in `folder`, sorted by VSB, VDS, VGS."""
    sign = SIGN[job.device]
    columns = ["v(g)", "v(d)", "v(b)"] + _vectors(job.device, len(device_sizes))
    tables = []
    for index in range(len(VSB_VALUES)):
        for part, count in (("low", len(VGS)), ("high", len(VGS) * (len(VDS) - 1))):
            path = Path(folder) / f"{job.name}_{index}_{part}.txt"
            table = read_table(path, columns, job.name)
            if len(table) != count:
                raise CharacteriseError(f"{job.name}: {path} holds {len(table)} points, not {count}")
            tables.append(table)
    table = np.concatenate(tables)

    vgs, vds, vsb = sign * table[:, 0], sign * table[:, 1], -sign * table[:, 2]
    expected = np.array([(s, d, g) for s in VSB_VALUES for d in VDS for g in VGS])
    order = np.lexsort((vgs, vds, vsb))
    got = np.column_stack([vsb, vds, vgs])[order]
    if got.shape != expected.shape or np.max(np.abs(got - expected)) > 1e-6:
        raise CharacteriseError(f"{job.name}: the swept biases are not the grid of the deck")
    values = table[order, 3:].reshape(len(order), len(device_sizes), len(QUANTITIES))
    return {"vsb": expected[:, 0], "vds": expected[:, 1], "vgs": expected[:, 2],
            **{quantity: values[:, :, k].T.copy() for k, quantity in enumerate(QUANTITIES)}}


def save(path, job, device_sizes, sweep, kit=sizing.KIT):
    np.savez(path, device=job.device, model=DEVICES[job.device], corner=job.corner,
             temp_c=job.temp_c, kit=kit,
             w_um=np.array([size.w for size in device_sizes]),
             l_um=np.array([size.l for size in device_sizes]),
             kind=np.array([size.kind for size in device_sizes]), **sweep)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_job(job, device_sizes, folder, out_dir, kit=sizing.KIT):
    """Run one deck in the worker's `folder` and write DEVICE_CORNER_TEMP.npz."""
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    text = deck(job, device_sizes, kit)
    try:
        ngspice.simulate(text, folder, job.name)
    except ngspice.SimulationError as error:
        raise CharacteriseError(f"{job.name}: {error}") from None
    sweep = collect(folder, job, device_sizes)
    path = Path(out_dir) / f"{job.name}.npz"
    save(path, job, device_sizes, sweep, kit)
    return path


def run_jobs(job_list, out_dir, workers, run):
    """Results of run(job, folder) for every job on `workers` run folders; the first failure stops the step."""
    if workers < 1:
        raise CharacteriseError(f"workers = {workers}; at least one is needed")
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    folders = queue.Queue()
    for index in range(workers):
        folders.put(out_dir / "runs" / f"worker{index}")

    def work(job):
        folder = folders.get()
        try:
            return run(job, folder)
        finally:
            folders.put(folder)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(work, job) for job in job_list]
        try:
            return [future.result() for future in futures]
        except Exception:
            for future in futures:
                future.cancel()
            raise


def characterise(limits, out_dir, workers=2, job_list=None, widths=LATTICE_WIDTHS,
                 lengths=LATTICE_LENGTHS):
    """Run every job on `workers` run folders; the first failure stops the step."""
    job_list = jobs() if job_list is None else job_list
    device_sizes = {device: sizes(device, limits, widths, lengths) for device in DEVICES}
    return run_jobs(job_list, out_dir, workers,
                    lambda job, folder: run_job(job, device_sizes[job.device], folder, out_dir, limits.kit))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Operating-point sweeps of the cell's devices")
    parser.add_argument("--bounds", default=str(bounds.DEFAULT_PATH))
    parser.add_argument("--out", default="build/char")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--devices", nargs="+", default=list(DEVICES))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--temps", nargs="+", type=int, default=list(TEMPS_C))
    parser.add_argument("--widths", type=int, default=LATTICE_WIDTHS, help="lattice widths")
    parser.add_argument("--lengths", type=int, default=LATTICE_LENGTHS, help="lattice lengths")
    args = parser.parse_args(argv)

    begin = time.perf_counter()
    try:
        limits = bounds.load(args.bounds)
        written = characterise(limits, args.out, args.workers,
                               jobs(args.devices, args.corners, args.temps), args.widths, args.lengths)
    except (bounds.BoundsError, CharacteriseError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    took = time.perf_counter() - begin
    print(f"characterise: {len(written)} decks on {args.workers} workers in {took:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
