# ==============================================================================
# mismatch.py
# Sigma VT model fitted to mismatch samples
# ==============================================================================

import argparse
import math
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np

from redportsizer import bounds, characterise, ngspice, sizing, views
from redportsizer.surrogate import accuracy

ROOT         = Path(__file__).resolve().parent.parent.parent
TEMPLATE     = "mismatch.sp.j2"
GENERATOR    = "python -m redportsizer.surrogate.mismatch"
PENDING_ROW  = "redportsizer:surrogate:mismatch_model"
COEFFICIENTS = "coefficients.toml"
REPORT       = "report.rst"

# ------------------------------------------------------------------------------
# Conditions, counts and seeds
# ------------------------------------------------------------------------------

SECTION = "tt_mm"
TEMP_C  = 27
VGS     = 0.9
VDS     = 0.1
VSB     = 0.0

FIT_SAMPLES    = 200
CHECK_SAMPLES  = 1000
FIT_SEED       = 1
CHECK_SEED     = 101
LIMIT          = 0.10
PLAIN_SIZE     = (0.42, 0.15)

# ngspice keeps a copy of every model bin per instance, about 0.8 MB each,
# and slows past some 1,500 instances in one deck, so decks are cut at 1,200.
DECK_INSTANCES = 1200

# (a, b) of the factors a/L + b, a/W + b and a/(W L) + b that the kit's delvto
# applies to the nfet's mismatch draw; the pfet's draw is added unscaled.
FACTORS = {"nfet": ((0.008 * 8, 0.992), (0.035 * 7, 0.965), (0.001 * 56, 0.999)),
           "pfet": ((0.0,       1.0),   (0.0,       1.0),   (0.0,        1.0))}


class MismatchError(ValueError):
    """A run, sample or coefficient file that can't be used, named in the message."""


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Group:
    w:       float
    l:       float
    indices: range
    vectors: tuple


@dataclass(frozen=True)
class Deck:
    name:   str
    device: str
    kind:   str
    seed:   int
    groups: tuple

    @property
    def instances(self):
        return sum(len(group.indices) for group in self.groups)


def vector(device, index):
    return f"@m.x{index}.m{characterise.DEVICES[device]}[vth]"


def groups(device, device_sizes, samples):
    """One group of `samples` instances per (W, L), numbered through the deck."""
    found, start = [], 0
    for w, l in device_sizes:
        indices = range(start, start + samples)
        found.append(Group(w, l, indices, tuple(vector(device, index) for index in indices)))
        start += samples
    return tuple(found)


def lattice(device, limits):
    """The characterisation lattice of `device`, without its check and edge sizes."""
    return [(size.w, size.l) for size in characterise.sizes(device, limits) if size.kind == "lattice"]


def corners(device, limits):
    """The four corners of the W and L bounds of `device`."""
    span = limits.model_range(characterise.DEVICES[device])
    return [(w, l) for w in span.w for l in span.l]


def plan(limits, devices=tuple(characterise.DEVICES)):
    """Fit decks over the lattice and check decks at the corners, each with its own seed."""
    per_deck = DECK_INSTANCES // FIT_SAMPLES
    fit, check = [], []
    for device in devices:
        if device not in characterise.DEVICES:
            raise MismatchError(f"device '{device}' is not one of {', '.join(characterise.DEVICES)}")
        sizes = lattice(device, limits)
        for k, start in enumerate(range(0, len(sizes), per_deck)):
            fit.append(Deck(f"{device}_fit_{k}", device, "fit", FIT_SEED + len(fit),
                            groups(device, sizes[start:start + per_deck], FIT_SAMPLES)))
        for k, corner in enumerate(corners(device, limits)):
            check.append(Deck(f"{device}_check_{k}", device, "check", CHECK_SEED + len(check),
                              groups(device, [corner], CHECK_SAMPLES)))
    return fit + check


def _volts(value):
    return f"{value + 0.0:g}"


def deck_text(deck, kit=sizing.KIT):
    """The text of `deck` through the kit's mismatch section."""
    try:
        root = sizing.kit_root(kit)
    except sizing.SizingError as error:
        raise MismatchError(f"{deck.name}: {error}") from None
    sign = characterise.SIGN[deck.device]
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(ROOT / "templates"),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return environment.get_template(TEMPLATE).render(
        model=characterise.DEVICES[deck.device], section=SECTION, temp_c=TEMP_C, seed=deck.seed,
        name=deck.name, library=root / sizing.LIBRARY, vd=_volts(sign * VDS), vg=_volts(sign * VGS),
        vb=_volts(-sign * VSB), groups=deck.groups, parameters=views.INSTANCE_PARAMETERS)


# ------------------------------------------------------------------------------
# Samples
# ------------------------------------------------------------------------------

def read_samples(path, group, deck_path):
    """vth magnitudes of the instances of `group` from one wrdata file of the deck `deck_path`."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MismatchError(f"{deck_path}: {path} can't be read ({error.strerror})") from None
    if len(lines) != 2:
        raise MismatchError(f"{deck_path}: {path} holds {len(lines)} lines, not a header and one point")
    names, fields = lines[0].split()[1:], lines[1].split()[1:]
    position = {name: k for k, name in enumerate(names)}
    values = []
    for index, name in zip(group.indices, group.vectors):
        k = position.get(name)
        if k is None or k >= len(fields):
            raise MismatchError(f"{deck_path}: {path} has no vth of instance X{index}")
        try:
            value = float(fields[k])
        except ValueError:
            raise MismatchError(f"{deck_path}: {path}:2: vth of instance X{index} is "
                                f"'{fields[k]}', not a number") from None
        if not math.isfinite(value):
            raise MismatchError(f"{deck_path}: {path}:2: vth of instance X{index} is {fields[k]}")
        values.append(abs(value))
    return np.array(values)


def collect(folder, deck):
    """The samples of every group of `deck`, read from its run `folder`."""
    folder = Path(folder)
    deck_path = folder / f"{deck.name}.sp"
    return [read_samples(folder / f"{deck.name}_{k}.txt", group, deck_path)
            for k, group in enumerate(deck.groups)]


def run_deck(deck, folder, kit=sizing.KIT):
    """Samples of `deck`, run in the emptied worker `folder`."""
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    try:
        ngspice.simulate(deck_text(deck, kit), folder, deck.name)
    except ngspice.SimulationError as error:
        raise MismatchError(f"{deck.name}: {error}") from None
    return collect(folder, deck)


def run_all(decks, out_dir, workers=2, kit=sizing.KIT):
    """Samples of every deck by name, on `workers` run folders; the first failure stops the step."""
    try:
        results = characterise.run_jobs(decks, out_dir, workers,
                                        lambda deck, folder: run_deck(deck, folder, kit))
    except characterise.CharacteriseError as error:
        raise MismatchError(str(error)) from None
    return {deck.name: samples for deck, samples in zip(decks, results)}


@dataclass(frozen=True)
class Point:
    device:  str
    kind:    str
    w:       float
    l:       float
    samples: int
    sigma:   float


def points(decks, results):
    """Sample sigma (V) of every size of every deck."""
    found = []
    for deck in decks:
        for group, samples in zip(deck.groups, results[deck.name]):
            if len(samples) < 2:
                raise MismatchError(f"{deck.name}: W {group.w} L {group.l} has {len(samples)} samples")
            found.append(Point(deck.device, deck.kind, group.w, group.l, len(samples),
                               float(np.std(samples, ddof=1))))
    return found


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def factor(device, w_um, l_um):
    """The kit's product of factors on the mismatch draw of `device`."""
    (a_l, b_l), (a_w, b_w), (a_wl, b_wl) = FACTORS[device]
    w, l = np.asarray(w_um, dtype=float), np.asarray(l_um, dtype=float)
    return (a_l / l + b_l) * (a_w / w + b_w) * (a_wl / (w * l) + b_wl)


def form(device, w_um, l_um, plain=False):
    """sigma VT per unit coefficient: g(W, L) / sqrt(W L), or 1 / sqrt(W L) when `plain`."""
    w, l = np.asarray(w_um, dtype=float), np.asarray(l_um, dtype=float)
    shape = 1.0 if plain else factor(device, w, l)
    return shape / np.sqrt(w * l)


def fit_coefficient(forms, sigmas):
    """C of least squares on sigma with relative residuals: sum (C form / sigma - 1)^2 is least."""
    forms, sigmas = np.asarray(forms, dtype=float), np.asarray(sigmas, dtype=float)
    if forms.shape != sigmas.shape or forms.size == 0:
        raise MismatchError(f"{forms.size} forms and {sigmas.size} sigmas can't be fitted")
    if not (np.all(np.isfinite(forms)) and np.all(np.isfinite(sigmas)) and np.all(sigmas > 0)):
        raise MismatchError("a sigma or form to fit is not finite and positive")
    ratio = forms / sigmas
    return float(np.sum(ratio) / np.sum(ratio ** 2))


def fit(found, plain=False):
    """C per device type from the fit points of `found`."""
    coefficients = {}
    for device in characterise.DEVICES:
        chosen = [point for point in found if point.device == device and point.kind == "fit"]
        if not chosen:
            raise MismatchError(f"no fit samples of {device}")
        forms = [form(device, point.w, point.l, plain) for point in chosen]
        coefficients[device] = fit_coefficient(forms, [point.sigma for point in chosen])
    return coefficients


def check_inside(device, w_um, l_um, limits):
    """Refuse a W or L outside the bounds of `device`, naming the value and the bounds file."""
    span = limits.model_range(characterise.DEVICES[device])
    for name, values, (lower, upper) in (("W", w_um, span.w), ("L", l_um, span.l)):
        values = np.atleast_1d(np.asarray(values, dtype=float))
        outside = values[~((values >= lower - 1e-9) & (values <= upper + 1e-9))]
        if outside.size:
            raise MismatchError(f"{device} {name} = {outside[0]:g} um is outside {lower:g} to "
                                f"{upper:g} um of {limits.path}")


def sigma_vt(device, w_um, l_um, coefficient, limits):
    """sigma VT in V of `device` at each W and L (um), refused outside the bounds."""
    if device not in FACTORS:
        raise MismatchError(f"device '{device}' is not one of {', '.join(FACTORS)}")
    check_inside(device, w_um, l_um, limits)
    return coefficient * form(device, w_um, l_um)


@dataclass(frozen=True)
class MismatchModel:
    coefficients: dict
    limits:       bounds.Bounds
    path:         Path

    def sigma_vt(self, device, w_um, l_um):
        if device not in self.coefficients:
            raise MismatchError(f"{self.path}: no coefficient of '{device}'")
        return sigma_vt(device, w_um, l_um, self.coefficients[device], self.limits)


# ------------------------------------------------------------------------------
# Coefficient file
# ------------------------------------------------------------------------------

def save(path, coefficients, plain, kit=sizing.KIT):
    lines = [f"# generated by {GENERATOR}; do not edit", "",
             f'kit     = "{kit}"', f'section = "{SECTION}"', f"temp_c  = {TEMP_C}", ""]
    for device in characterise.DEVICES:
        lines += [f"# sigma VT (V) = coefficient * g(W, L) / sqrt(W L), W and L in um",
                  f"[{device}]",
                  f"coefficient_v_um = {coefficients[device]:.6e}",
                  f"plain_v_um       = {plain[device]:.6e}", ""]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))


def load(path, limits=None):
    """The model in `path`; a missing, garbled or incomplete file is refused with its name."""
    path = Path(path)
    text, data = sizing.read_toml(path, MismatchError)
    limits = bounds.load() if limits is None else limits

    def fail(message, key=None, section=None):
        sizing.fail(path, text, message, key, section, MismatchError)

    if data.get("kit") != limits.kit:
        fail(f"kit is {data.get('kit')!r}, not the bounds' {limits.kit!r}", "kit")
    if data.get("section") != SECTION or data.get("temp_c") != TEMP_C:
        fail(f"fitted at {data.get('section')!r}, {data.get('temp_c')!r} C, not {SECTION}, {TEMP_C} C",
             "section")
    coefficients = {}
    for device in characterise.DEVICES:
        table = data.get(device)
        if not isinstance(table, dict):
            fail(f"needs a [{device}] table with coefficient_v_um")
        value = table.get("coefficient_v_um")
        if (isinstance(value, bool) or not isinstance(value, (int, float))
                or not math.isfinite(value) or value <= 0):
            fail(f"[{device}] coefficient_v_um must be a positive number in V um, not {value!r}",
                 "coefficient_v_um" if "coefficient_v_um" in table else None, device)
        coefficients[device] = float(value)
    return MismatchModel(coefficients, limits, path)


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class CheckRow:
    device:   str
    w:        float
    l:        float
    model:    float
    measured: float
    samples:  int

    @property
    def ratio(self):
        return self.model / self.measured

    @property
    def error(self):
        return abs(self.ratio - 1.0)

    @property
    def size(self):
        return f"{self.w:g}/{self.l:g}"


def within(row, limit=LIMIT):
    return row.error <= limit


def worst(rows):
    """The row with the greatest error; the first one wins a tie."""
    if not rows:
        raise MismatchError("no check rows to pick from")
    found = rows[0]
    for row in rows[1:]:
        if row.error > found.error:
            found = row
    return found


def check_rows(model, found):
    """Model against sample sigma at every check point of `found`."""
    return [CheckRow(point.device, point.w, point.l, float(model.sigma_vt(point.device, point.w, point.l)),
                     point.sigma, point.samples)
            for point in found if point.kind == "check"]


def pending_verdict(missed, listed, pending="signoff/pending"):
    """A message when the pending list and the check disagree, else None."""
    if missed and not listed:
        return f"{len(missed)} corner checks missed and {pending} has no row {PENDING_ROW}"
    if not missed and listed:
        return f"every corner check is met; drop {PENDING_ROW} from {pending}"
    return None


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def commit():
    """Short commit of the checkout, marked when the tree has changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True,
                                 text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "no git checkout"
    return f"{head} with uncommitted changes" if changed else head


def _table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def report(coefficients, plain, found, rows, run):
    """The rst report of the fit, the corner check and the plain fit."""
    fit_points = [point for point in found if point.kind == "fit"]
    lines = ["Sigma VT model", "==============", "",
             f"Every figure below comes from one run ({run}) through the {SECTION} section of the "
             f"kit's combined library at {TEMP_C} C, with vth read at VGS {VGS:g} V, VDS {VDS:g} V and "
             f"VSB {VSB:g} V (pfet voltages negated, magnitudes stored).", "",
             "Fitted coefficients", "-------------------", "",
             f"The coefficient C of sigma = C g(W, L) / sqrt(W L) and the coefficient A of the plain "
             f"form A / sqrt(W L) are given in the table below, each fitted to {FIT_SAMPLES} samples "
             f"per lattice size.", ""]
    body = []
    for device in characterise.DEVICES:
        chosen = [point for point in fit_points if point.device == device]
        residual = max(abs(coefficients[device] * form(device, p.w, p.l) / p.sigma - 1.0) for p in chosen)
        body.append([device, f"{1e3 * coefficients[device]:.4f}", f"{1e3 * plain[device]:.4f}",
                     str(len(chosen)), f"{100 * residual:.1f} %"])
    lines += _table(["Device", "C (mV um)", "A (mV um)", "Lattice sizes", "Largest lattice residual"], body)

    lines += ["Check at the bound corners", "--------------------------", "",
              f"The model's sigma and the sigma of {CHECK_SAMPLES} samples at each corner of the "
              f"bounds are given in the table below. The limit is {100 * LIMIT:.0f} % either way.", ""]
    body = [[row.device, row.size, f"{1e3 * row.model:.2f}", f"{1e3 * row.measured:.2f}",
             f"{row.ratio:.3f}", "met" if within(row) else "miss"] for row in rows]
    lines += _table(["Device", "W/L (um)", "Model (mV)", f"{CHECK_SAMPLES} samples (mV)", "Ratio", "State"],
                    body)
    row = worst(rows)
    lines += [f"The worst corner is {row.device} {row.size} um with a ratio of {row.ratio:.3f}.", ""]

    lines += ["Plain fit", "---------", "",
              f"The sigma at W/L {PLAIN_SIZE[0]:g}/{PLAIN_SIZE[1]:g} um from each fitted form, against "
              f"the {CHECK_SAMPLES}-sample sigma there, is given in the table below.", ""]
    body = []
    for device in characterise.DEVICES:
        measured = next(r for r in rows if r.device == device and (r.w, r.l) == PLAIN_SIZE)
        flat = plain[device] * float(form(device, *PLAIN_SIZE, plain=True))
        body.append([device, f"{1e3 * measured.model:.2f}", f"{1e3 * flat:.2f}", f"{1e3 * measured.measured:.2f}",
                     f"{100 * (flat / measured.measured - 1):+.1f} %"])
    lines += _table(["Device", "C g / sqrt(W L) (mV)", "A / sqrt(W L) (mV)", f"{CHECK_SAMPLES} samples (mV)",
                     "Plain against samples"], body)

    lines += ["Lattice", "-------", "",
              f"The sample sigma of every lattice size and the fitted model there are given in the "
              f"table below.", ""]
    body = [[p.device, f"{p.w:g}/{p.l:g}", f"{1e3 * p.sigma:.2f}",
             f"{1e3 * coefficients[p.device] * float(form(p.device, p.w, p.l)):.2f}"] for p in fit_points]
    lines += _table(["Device", "W/L (um)", f"{FIT_SAMPLES} samples (mV)", "Model (mV)"], body)
    return f".. generated by {GENERATOR}; do not edit\n\n" + "\n".join(lines)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Sigma VT model fitted to mismatch samples")
    parser.add_argument("--bounds", default=str(bounds.DEFAULT_PATH))
    parser.add_argument("--out", default="build/mismatch")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--run", default="make mismatch")
    args = parser.parse_args(argv)

    begin = time.perf_counter()
    out = Path(args.out)
    try:
        limits = bounds.load(args.bounds)
        decks = plan(limits)
        found = points(decks, run_all(decks, out, args.workers, limits.kit))
        coefficients, plain = fit(found), fit(found, plain=True)
        save(out / COEFFICIENTS, coefficients, plain, limits.kit)
        model = load(out / COEFFICIENTS, limits)
        rows = check_rows(model, found)
        run = f"{args.run} at {commit()}"
        (out / REPORT).write_text(report(coefficients, plain, found, rows, run) + "\n")
        listed = accuracy.pending_lists(args.pending, PENDING_ROW)
    except (bounds.BoundsError, MismatchError, accuracy.AccuracyError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    took = time.perf_counter() - begin

    for device in characterise.DEVICES:
        print(f"mismatch: {device} C {1e3 * coefficients[device]:.4f} mV um, "
              f"plain A {1e3 * plain[device]:.4f} mV um")
    for row in rows:
        print(f"mismatch: {row.device} {row.size:<9} model {1e3 * row.model:6.2f} mV, "
              f"{row.samples} samples {1e3 * row.measured:6.2f} mV, ratio {row.ratio:.3f}: "
              f"{'met' if within(row) else 'miss'}")
    row = worst(rows)
    print(f"mismatch: worst {row.device} {row.size} ratio {row.ratio:.3f} (limit {100 * LIMIT:.0f} %)")
    print(f"mismatch: {len(decks)} decks on {args.workers} workers in {took:.1f} s")
    verdict = pending_verdict([r for r in rows if not within(r)], listed, args.pending)
    if verdict:
        print(f"mismatch: {verdict}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
