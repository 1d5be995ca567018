# ==============================================================================
# datasheet.py
# Datasheet of the cell from the runs that measured it
# ==============================================================================

import argparse
import csv
import json
import re
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path


from redportsizer import ncurve, sizing, snm, spec

ROOT   = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "dp8t.toml"
OUT    = ROOT / "doc" / "datasheet.rst"

# what each input is, and the command that makes it
COMMANDS = {"report": "signoff run signoff/dp8t.toml",
            "size":   "make size",
            "mc":     "signoff sim signoff/dp8t.toml butterfly and write_trip --corner tt --samples 300 --at vdd=1.4 and "
                      "1.2, the four runs of make mc",
            "ncurve": "signoff sim signoff/dp8t.toml ncurve --at temp=-40,27,125"}

PORTS = {"BLA": "bitline of port A, true side", "BLBA": "bitline of port A, complement side",
         "BLB": "bitline of port B, true side", "BLBB": "bitline of port B, complement side",
         "WLA": "wordline of port A", "WLB": "wordline of port B", "VDD": "supply", "VSS": "ground"}
NCURVE_FIGURES = ("svnm_mv", "sinm_ua", "wtv_mv", "wti_ua")


class DatasheetError(ValueError):
    """An input that can't make the datasheet, named with its file in the message."""


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Limit:
    name:  str
    about: str
    low:   float | None
    high:  float | None
    unit:  str

    def text(self):
        bound = f"at least {self.low:g}" if self.low is not None else f"at most {self.high:g}"
        return f"{bound} {self.unit}".rstrip()


def limits(config=CONFIG):
    """Every [[spec]] row of the configuration and of the limits file it includes, by name."""
    found = {}
    for _, _, data in spec.config_files(config):
        for entry in data.get("spec", []):
            found[entry["name"]] = Limit(entry["name"], entry.get("about", entry["name"]), entry.get("min"),
                                         entry.get("max"), entry.get("unit", ""))
    return found


def load_report(path, wanted):
    """The sign-off report's verdict and the worst figure of every wanted row; a report with no
    verdict, or without a wanted row, is refused."""
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{path}: not a readable report ({error})") from None
    if not report.get("verdict"):
        raise DatasheetError(f"{path}: the report has no verdict")
    checks = report.get("checks", {})
    figures = checks.get("spec", {}).get("figures", {})
    found = {}
    for name in wanted:
        entry = figures.get(f"spec.{name}")
        if entry is None or entry.get("value") is None:
            raise DatasheetError(f"{path}: the report has no figure of row {name}")
        found[name] = float(entry["value"])
    faults = [(item["name"], item["text"]) for item in checks.get("faults", {}).get("items", [])]
    return report["verdict"], found, faults


def where_of(values_path, worst):
    """The condition at which each row's worst figure was measured, from sign-off's values.csv."""
    path = Path(values_path)
    try:
        rows = list(csv.DictReader(path.read_text().splitlines()))
    except OSError as error:
        raise DatasheetError(f"{path}: can't be read ({error.strerror})") from None
    if rows and set(rows[0]) < {"row", "where", "value"}:
        raise DatasheetError(f"{path}: the header lacks row, where or value")
    found = {}
    for number, row in enumerate(rows, start=2):
        try:
            value = float(row["value"])
        except (TypeError, ValueError):
            raise DatasheetError(f"{path}:{number}: value {row.get('value')!r} is not a number") from None
        name = row["row"]
        if name in worst and name not in found and abs(value - worst[name]) <= 1e-9 * max(1.0, abs(value)):
            found[name] = row["where"]
    return found


def size_figures(path):
    """The pick's surrogate and schematic figures of every row, from the size report's table."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: can't be read ({error.strerror})") from None
    found, low_supply = {}, []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if fields[:1] == ["pick"] and len(fields) >= 7 and fields[2] == "every":
            surrogate = " ".join(fields[4:6]) if fields[4] in ("holds", "fails") else fields[4]
            schematic = fields[6] if fields[4] in ("holds", "fails") else fields[5]
            found[fields[1]] = (surrogate, schematic)
        elif line.startswith("size: pick ") and " at 1 V " in line:
            low_supply.append(line[len("size: pick "):])
    if not found:
        raise DatasheetError(f"{path}: no row of the pick in the size report")
    return found, low_supply


def mc_figures(path):
    """sigma/mean of each mean/sigma row at its own supply, from the output of make mc."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: can't be read ({error.strerror})") from None
    found = {}
    for match in re.finditer(r"^row (\w+_mc_1v(\d)), met: ([0-9.eE+-]+) .* vdd=1\.(\d), sigma/mean of (\d+) samples",
                             text, re.M):
        if match.group(2) == match.group(4):
            found[match.group(1)] = (float(match.group(3)), int(match.group(5)))
    if not found:
        raise DatasheetError(f"{path}: no mean/sigma row in the output of make mc")
    return found


def ncurve_figures(folder):
    """N-curve figures of every run of a signoff sim of the bench, by (corner, temperature), from each
    run's log and its post script's."""
    folder = Path(folder)
    runs = sorted(folder.glob("*/run.log")) if folder.is_dir() else []
    if not runs:
        raise DatasheetError(f"{folder}: no run of the N-curve bench")
    found = {}
    for log in runs:
        match = re.match(r"(\w+)_temp_(-?[0-9.]+)$", log.parent.name)
        if not match:
            raise DatasheetError(f"{log}: a run folder not named corner_temp_T")
        printed = log.read_text() + "".join(path.read_text() for path in (log.parent / "post.log",) if path.is_file())
        values = dict(re.findall(r"^(\w+) = ([0-9.eE+-]+)$", printed, re.M))
        if any(name not in values for name in NCURVE_FIGURES):
            raise DatasheetError(f"{log}: the run lacks one of {', '.join(NCURVE_FIGURES)}")
        found[(match.group(1), float(match.group(2)))] = {name: float(values[name]) for name in NCURVE_FIGURES}
    return found


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def butterfly_plot(folder, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    forced_q, qb = snm.read_curve(Path(folder) / "read_q.dat", "v(xdut.q)", "v(xdut.qb)")
    forced_qb, q = snm.read_curve(Path(folder) / "read_qb.dat", "v(xdut.qb)", "v(xdut.q)")
    figure, axes = plt.subplots(figsize=(4.6, 4.4))
    axes.plot(forced_q, qb, label="QB against forced Q")
    axes.plot(q, forced_qb, label="Q against forced QB")
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_title(f"Read butterfly, {Path(folder).name}")
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def ncurve_plot(folder, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    voltage, current = ncurve.read_curve(Path(folder) / "ncurve.dat")
    figure, axes = plt.subplots(figsize=(5.6, 3.8))
    axes.plot(voltage, 1e6 * current)
    axes.axhline(0.0, color="grey", linewidth=0.8)
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("current injected into Q (uA)")
    axes.set_title(f"N-curve, {Path(folder).name}")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Text
# ------------------------------------------------------------------------------

def _table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def _section(number, title):
    heading = f"{number} {title}"
    return [heading, "-" * len(heading), ""]


def text(inputs, commit, cell, verdict, worst, where, faults, surrogate, low_supply, mc, curves, limits_by_name,
         plots):
    lines = [f".. generated by redportsizer/datasheet.py (make datasheet) from the runs of Section 1; do not edit",
             "", "dp8t_cell datasheet", "===================", ""]
    lines += _section(1, "Runs")
    lines += ["The figures of this datasheet come from the runs in the table below, each at the commit named.", ""]
    lines += _table(["Input", "File", "Command", "Commit"],
                    [[name, f"``{path}``", f"``{COMMANDS[name]}``", commit.get(name, commit["report"])]
                     for name, path in inputs.items()])
    lines += _section(2, "Cell")
    lines += [f"``dp8t_cell`` is a true dual-port 8T SRAM cell on sky130A. Its devices are given in the table "
              "below (W and L in um).", ""]
    lines += _table(["Device", "W", "L"], [[role.upper(), f"{cell.device(role).w:.3f}", f"{cell.device(role).l:.3f}"]
                                           for role in sizing.DEVICES])
    lines += ["Its ports are given in the table below, in the subcircuit's order.", ""]
    lines += _table(["Port", "Function"], [[name, function] for name, function in PORTS.items()])
    lines += _section(3, "Rows")
    lines += [f"Every row of the specification and of the project is given in the table below with its limit "
              f"and its worst figure on the RC extraction, with the condition of that figure, beside the "
              f"sizer's surrogate and ngspice on the schematic for the same row. The sign-off run ended in "
              f"{verdict}; the tile's rows are not in it, because the tile is not built yet.", ""]
    rows = []
    for name, value in worst.items():
        limit = limits_by_name[name]
        ours, schematic = surrogate.get(name, ("not run", "not run"))
        rows.append([name, limit.text(), f"{value:.6g}", where.get(name, "not found"), ours, schematic])
    lines += _table(["Row", "Limit", "RC worst", "Where", "Surrogate", "Schematic"], rows)
    lines += _section(4, "Mismatch")
    lines += ["The mean/sigma rows of ``make mc`` on the RC extraction at tt, 27 C are given in the table below.", ""]
    lines += _table(["Row", "sigma/mean", "Samples"], [[name, f"{value:.4f}", str(count)]
                                                       for name, (value, count) in sorted(mc.items())])
    lines += _section(5, "N-curve")
    lines += ["The N-curve margins in the read condition (both wordlines on, all four bitlines at the supply) at "
              "1.8 V on the RC extraction are given in the table below. No row gates them.", ""]
    lines += _table(["Corner", "Temperature (C)", "SVNM (mV)", "SINM (uA)", "WTV (mV)", "WTI (uA)"],
                    [[corner, f"{temp:g}", *(f"{figures[name]:g}" for name in NCURVE_FIGURES)]
                     for (corner, temp), figures in sorted(curves.items())])
    for title, key in (("N-curve", "ncurve"), ("Read butterfly", "butterfly"), ("Search front", "pareto")):
        if key in plots:
            lines += [f".. figure:: {plots[key]}", "", f"   {title}.", ""]
    lines += _section(6, "Low supply")
    lines += ["The pick's figures at 1.0 V on the schematic, past the specification's range, gate nothing; "
              "they are given below as the size report prints them.", ""]
    lines += [f"- {line}" for line in low_supply] + [""]
    lines += _section(7, "Planted faults")
    lines += ["Each planted fault of the sign-off run and what caught it is given in the table below.", ""]
    lines += _table(["Fault", "Caught"], [[name, caught.replace("|", "/")] for name, caught in faults])
    lines += _section(8, "Collisions")
    lines += ["A collision is any overlap of the two ports' wordline pulses on one word, whatever the phase of "
              "the two clocks. A read that collides with a write of the other port gives an undefined Q on the "
              "reading port, and two colliding writes store an undefined value (``doc/tile.rst`` Section 3).", ""]
    lines += _section(9, "8x8 tile")
    lines += ["The 8x8 tile ``dp8t_tile8x8`` is not built yet, so it has no figures here: its pattern rows, "
              "Liberty, LEF and Verilog are open rows of ``signoff/pending``.", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet of dp8t_cell from a sign-off run and its companions")
    parser.add_argument("--report", default="build/signoff/dp8t/report.json")
    parser.add_argument("--values", default="build/signoff/dp8t/spec/values.csv")
    parser.add_argument("--butterfly", default="build/signoff/dp8t/spec/butterfly/sf_temp_125")
    parser.add_argument("--size", default="build/size/report.txt")
    parser.add_argument("--pareto", default="build/size/pareto.png")
    parser.add_argument("--mc", default="build/mc/run.log")
    parser.add_argument("--ncurve", default="build/signoff/dp8t.sim.ncurve/spec/ncurve")
    parser.add_argument("--commit", required=True, help="the commit at which the sign-off runs were made")
    parser.add_argument("--size-commit", help="the commit of the make size run, where it is another")
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        by_name = limits()
        wanted = [name for name in by_name if not name.startswith("array_")]
        verdict, worst, faults = load_report(args.report, wanted)
        where = where_of(args.values, worst)
        surrogate, low_supply = size_figures(args.size)
        mc = mc_figures(args.mc)
        curves = ncurve_figures(args.ncurve)
        cell = sizing.load()
        plots = {}
        out.parent.mkdir(parents=True, exist_ok=True)
        butterfly_plot(args.butterfly, out.parent / "datasheet_butterfly.png")
        plots["butterfly"] = "datasheet_butterfly.png"
        worst_ncurve = min(curves, key=lambda key: curves[key]["svnm_mv"])
        ncurve_plot(Path(args.ncurve) / f"{worst_ncurve[0]}_temp_{worst_ncurve[1]}", out.parent / "datasheet_ncurve.png")
        plots["ncurve"] = "datasheet_ncurve.png"
        shutil.copyfile(args.pareto, out.parent / "datasheet_pareto.png")
        plots["pareto"] = "datasheet_pareto.png"
    except (DatasheetError, snm.CurveError, ncurve.NCurveError, sizing.SizingError, spec.SpecError,
            OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    inputs = {"report": args.report, "size": args.size, "mc": args.mc, "ncurve": args.ncurve}
    commits = {"report": args.commit, "size": args.size_commit or args.commit}
    out.write_text(text(inputs, commits, cell, verdict, worst, where, faults, surrogate, low_supply, mc, curves,
                        by_name, plots))
    print(f"datasheet: {out} from {', '.join(inputs.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
