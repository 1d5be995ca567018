# ==============================================================================
# views.py
# Schematic, symbol and netlist of dp8t_cell
# ==============================================================================

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import jinja2

from redportsizer import sizing

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

CELL           = "dp8t_cell"
PORTS          = ("BLA", "BLBA", "BLB", "BLBB", "WLA", "WLB", "VDD", "VSS")
ROOT           = Path(__file__).resolve().parent.parent
TEMPLATES      = ROOT / "templates"
XSCHEM_VERSION = "3.4.7"
XSCHEM_SECONDS = 120
KIT_PREFIX     = "sky130_fd_pr__"

# The generator note sits inside the version record on the first line: xschem's
# file format wants that record first and reads extra words in it as a comment.
# xschem takes the port order from the symbol beside the schematic, so both list
# the pins in PORTS order.

# name, role, drain, gate, source, bulk, column and row in the drawing
DEVICES = (
    ("PU1",  "pu", "Q",    "QB",  "VDD", "VDD", 0, 0),
    ("PD1",  "pd", "Q",    "QB",  "VSS", "VSS", 0, 1),
    ("PU2",  "pu", "QB",   "Q",   "VDD", "VDD", 1, 0),
    ("PD2",  "pd", "QB",   "Q",   "VSS", "VSS", 1, 1),
    ("AXA1", "ax", "BLA",  "WLA", "Q",   "VSS", 0, 2),
    ("AXA2", "ax", "BLBA", "WLA", "QB",  "VSS", 1, 2),
    ("AXB1", "ax", "BLB",  "WLB", "Q",   "VSS", 0, 3),
    ("AXB2", "ax", "BLBB", "WLB", "QB",  "VSS", 1, 3),
)

# Instance parameters that the kit's xschem symbols give every nfet and pfet,
# so that decks written outside xschem describe the same devices.
INSTANCE_PARAMETERS = ("nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' "
                       "pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' "
                       "nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1")

# lines of an xschem netlist
SUBCKT_LINE  = re.compile(r"^(?:\*\*)?\.subckt\s+(\S+)(.*)$", re.IGNORECASE)
ENDS_LINE    = re.compile(r"^(?:\*\*)?\.ends\b", re.IGNORECASE)
DEVICE_LINE  = re.compile(r"^[xm]\S*\s", re.IGNORECASE)
AUTO_NET     = re.compile(r"^net\d+$", re.IGNORECASE)
MISSING_MARK = "IS MISSING"


class ViewsError(RuntimeError):
    """A view that can't be rendered or netlisted, with the file in the message."""


# ------------------------------------------------------------------------------
# Rendering
# ------------------------------------------------------------------------------

def _um(value):
    """A size in um as xschem and ngspice read it, without trailing zeros."""
    return format(value, ".3f").rstrip("0").rstrip(".")


def _braced(text):
    return "{" + str(text) + "}"


def _source_name(path):
    """The sizing file as named in a view's first line, relative to the project."""
    resolved = Path(path).resolve()
    try:
        name = resolved.relative_to(ROOT).as_posix()
    except ValueError:
        name = resolved.as_posix()
    for character in "{}=\\\"":
        if character in name:
            raise ViewsError(f"{path}: the sizing path holds '{character}', "
                             "which an xschem version record can't carry")
    return name


def _devices(cell_sizing):
    devices = []
    for name, role, drain, gate, source, bulk, column, row in DEVICES:
        model = sizing.MODEL[role]
        size = cell_sizing.device(role)
        devices.append({
            "name":     name,
            "symbol":   model.removeprefix(KIT_PREFIX),
            "polarity": "p" if "pfet" in model else "n",
            "w":        _um(size.w),
            "l":        _um(size.l),
            "drain":    drain,
            "gate":     gate,
            "source":   source,
            "bulk":     bulk,
            "column":   column,
            "row":      row,
        })
    return devices


def render(sizing_path, out_dir):
    """Writes dp8t_cell.sch and dp8t_cell.sym from the sizing; returns both paths."""
    cell_sizing = sizing.load(sizing_path)
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    environment.filters["braced"] = _braced
    values = {
        "cell":           CELL,
        "ports":          PORTS,
        "devices":        _devices(cell_sizing),
        "source":         _source_name(sizing_path),
        "xschem_version": XSCHEM_VERSION,
    }

    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for suffix in ("sch", "sym"):
        text = environment.get_template(f"{CELL}.{suffix}.j2").render(values)
        path = out_dir / f"{CELL}.{suffix}"
        path.write_text(text.rstrip("\n") + "\n")
        written.append(path)
    return tuple(written)


# ------------------------------------------------------------------------------
# Netlisting
# ------------------------------------------------------------------------------

def kit_xschemrc():
    """The kit's xschemrc, which puts sky130_fd_pr symbols on the library path."""
    try:
        root = sizing.kit_root(sizing.KIT)
    except sizing.SizingError as error:
        raise ViewsError(str(error)) from None
    rcfile = root / "libs.tech" / "xschem" / "xschemrc"
    if not rcfile.is_file():
        raise ViewsError(f"{rcfile}: the kit's xschemrc is missing")
    return rcfile


def _device_nets(line):
    """The nets of a device line: the words between its name and its model."""
    words = line.split()
    plain = [word for word in words[1:] if "=" not in word]
    return plain[:-1]


def check_netlist(text, path, cell=CELL):
    """The subcircuit ports of an xschem netlist; raises unless they are PORTS."""
    lines = text.splitlines()
    for number, line in enumerate(lines, start=1):
        if MISSING_MARK in line:
            raise ViewsError(f"{path}:{number}: xschem found no symbol ({line.strip(' *')})")
        for net in _device_nets(line) if DEVICE_LINE.match(line) else ():
            if AUTO_NET.match(net):
                raise ViewsError(f"{path}:{number}: net '{net}' has no label, so a pin is left open")

    for number, line in enumerate(lines, start=1):
        match = SUBCKT_LINE.match(line.strip())
        if not match:
            continue
        name, ports = match.group(1), tuple(match.group(2).split())
        if name != cell:
            raise ViewsError(f"{path}:{number}: subcircuit '{name}', expected '{cell}'")
        if ports != PORTS:
            raise ViewsError(f"{path}:{number}: ports '{' '.join(ports)}', expected '{' '.join(PORTS)}'")
        body = lines[number:]
        if not any(ENDS_LINE.match(rest.strip()) for rest in body):
            raise ViewsError(f"{path}:{number}: subcircuit '{cell}' has no .ends")
        if not any(DEVICE_LINE.match(rest) for rest in body):
            raise ViewsError(f"{path}:{number}: subcircuit '{cell}' holds no device")
        return ports
    raise ViewsError(f"{path}: no .subckt {cell} line, so xschem netlisted no subcircuit")


def _run_xschem(executable, rcfile, sch, work_dir, name):
    command = [executable, "--rcfile", str(rcfile), "-n", "-s", "-q", "-x",
               "--tcl", "set undo_type memory", "-o", str(work_dir), "-N", name, str(sch)]
    try:
        return subprocess.run(command, capture_output=True, text=True, timeout=XSCHEM_SECONDS,
                              stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise ViewsError(f"{sch}: xschem did not end within {XSCHEM_SECONDS} s") from None


def netlist(sch, out):
    """Netlists `sch` with xschem and the kit's xschemrc into `out`; returns the ports."""
    sch, out = Path(sch), Path(out)
    rejected = out.with_name(out.name + ".rejected")
    if not sch.is_file():
        raise ViewsError(f"{sch}: schematic not found")
    executable = shutil.which("xschem")
    if executable is None:
        raise ViewsError("xschem is not on PATH, so the schematic can't be netlisted")
    rcfile = kit_xschemrc()

    # xschem exits with 1 and says nothing when it can't make its user folder,
    # as under a HOME that doesn't exist, so the folder is made here
    user_folder = Path.home() / ".xschem"
    try:
        user_folder.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise ViewsError(f"{user_folder}: can't be made ({error.strerror}), and xschem needs it") from None

    # a failed run leaves no netlist behind, so no stale one is signed off
    out.parent.mkdir(parents=True, exist_ok=True)
    out.unlink(missing_ok=True)
    rejected.unlink(missing_ok=True)
    with tempfile.TemporaryDirectory(dir=out.parent, prefix=".xschem-") as work_dir:
        result = _run_xschem(executable, rcfile, sch.resolve(), work_dir, out.name)
        log = "\n".join((result.stdout + result.stderr).strip().splitlines()[-10:])
        if result.returncode != 0:
            raise ViewsError(f"{sch}: xschem exited with {result.returncode}" + (f"\n{log}" if log else ""))
        written = Path(work_dir) / out.name
        if not written.is_file():
            raise ViewsError(f"{sch}: xschem wrote no netlist" + (f"\n{log}" if log else ""))
        try:
            ports = check_netlist(written.read_text(), rejected, cell=sch.stem)
        except ViewsError as error:
            os.replace(written, rejected)
            raise ViewsError(f"{sch}: netlist refused, {error}") from None
        os.replace(written, out)
    return ports


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m redportsizer.views")
    commands = parser.add_subparsers(dest="command", required=True)
    render_parser = commands.add_parser("render", help="write dp8t_cell.sch and .sym from a sizing")
    render_parser.add_argument("--sizing", required=True, type=Path)
    render_parser.add_argument("--out", required=True, type=Path, help="folder of the views")
    netlist_parser = commands.add_parser("netlist", help="netlist a schematic with xschem")
    netlist_parser.add_argument("--sch", required=True, type=Path)
    netlist_parser.add_argument("--out", required=True, type=Path, help="SPICE netlist to write")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "render":
            for path in render(arguments.sizing, arguments.out):
                print(f"wrote {path}")
        else:
            ports = netlist(arguments.sch, arguments.out)
            print(f"wrote {arguments.out} (.subckt {arguments.sch.stem} {' '.join(ports)})")
    except (ViewsError, sizing.SizingError) as error:
        print(f"views: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
