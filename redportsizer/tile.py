# ==============================================================================
# tile.py
# SPICE netlist of the 8x8 dual-port tile
# ==============================================================================

import argparse
import re
import sys
import tomllib
from pathlib import Path

from redportsizer import views

ROOT       = Path(__file__).resolve().parent.parent
PERIPHERY  = ROOT / "cells" / "dp8t_tile8x8" / "periphery.toml"
CELL_SPICE = ROOT / "build" / "xschem" / "dp8t_cell.spice"
TILE       = "dp8t_tile8x8"
ARRAY      = "dp8t_array8x8"
WORDS      = 8
BITS       = 8
ADDRESS    = 3
GRID       = 0.005
LEAST_W    = {"n": 0.36, "p": 0.42}   # um, narrowest bin of the kit's nfet_01v8 and pfet_01v8
LEAST_L    = 0.15                     # um, shortest of both
DIFF_END   = 0.29     # um, source and drain length for ad, as, pd and ps, as in the cell

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

# sizes each block needs, and the delay chain's stage count
SIZES = {
    "latch":            ("pass_n", "pass_p", "store_n", "store_p", "keep_n", "keep_p", "out_n", "out_p"),
    "clock":            ("first_n", "first_p", "word_n", "word_p", "tap_n", "tap_p", "gate_n", "gate_p",
                         "latch_n", "latch_p"),
    "delay":            ("n", "p"),
    "precharge_enable": ("n", "p"),
    "sense_enable":     ("n", "p"),
    "write_enable":     ("n", "p"),
    "decoder":          ("n", "p", "invert_n", "invert_p"),
    "wordline":         ("gate_n", "gate_p", "drive_n", "drive_p"),
    "precharge":        ("pull_p", "equal_p"),
    "write":            ("enable_n", "data_n"),
    "sense":            ("bit_n", "enable_n", "bit_p", "enable_p"),
    "sr_latch":         ("n", "p"),
    "output":           ("first_n", "first_p", "last_n", "last_p"),
}

# the two ports: pin suffix, wordline and bitline names of the array, inner net suffix
PORTS = (
    {"pin": "",  "word": "WLA", "true": "BLA", "false": "BLBA", "net": "_A", "name": "A"},
    {"pin": "B", "word": "WLB", "true": "BLB", "false": "BLBB", "net": "_B", "name": "B"},
)


class TileError(ValueError):
    """A sizing file or cell netlist that can't make the tile, with the offending value in the message."""


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def load_periphery(path=PERIPHERY):
    """The periphery's sizes as {block: {device: (w, l)}}, with the delay chain's stages."""
    path = Path(path)
    try:
        raw = tomllib.loads(path.read_text())
    except OSError as error:
        raise TileError(f"{path}: can't be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise TileError(f"{path}: not valid TOML ({error})") from None
    sizes = {}
    for block, devices in SIZES.items():
        table = raw.get(block)
        if not isinstance(table, dict):
            raise TileError(f"{path}: no table [{block}]")
        extra = sorted(set(table) - set(devices) - ({"stages", "open"} if block == "delay" else set()))
        if extra:
            raise TileError(f"{path}: [{block}] has unknown key {extra[0]}")
        sizes[block] = {device: _size(path, block, device, table.get(device)) for device in devices}
    for block in sorted(set(raw) - set(SIZES)):
        raise TileError(f"{path}: unknown table [{block}]")
    stages = _even(path, raw["delay"].get("stages"), None, "stages must be an even count of 2 or more")
    sizes["delay"]["stages"] = stages
    sizes["delay"]["open"] = _even(path, raw["delay"].get("open"), stages,
                                   f"open must be an even stage from 2 to stages ({stages})")
    return sizes


def _even(path, value, most, what):
    """An even whole number of 2 or more, and at most `most` where given, from the [delay] table."""
    if (not isinstance(value, int) or isinstance(value, bool) or value < 2 or value % 2
            or most is not None and value > most):
        raise TileError(f"{path}: [delay] {what}, not {value!r}")
    return value


def _size(path, block, device, value):
    where = f"{path}: [{block}] {device}"
    if value is None:
        raise TileError(f"{where} is missing")
    if (not isinstance(value, list) or len(value) != 2
            or not all(isinstance(part, (int, float)) and not isinstance(part, bool) for part in value)):
        raise TileError(f"{where} must be [width, length] in um, not {value!r}")
    w, l = (float(part) for part in value)
    for name, figure, least in (("width", w, LEAST_W[device[-1]]), ("length", l, LEAST_L)):
        if figure < least - 1e-9:
            raise TileError(f"{where}: {name} {figure:g} um is under the kit's {least:g} um")
        if abs(figure / GRID - round(figure / GRID)) > 1e-6:
            raise TileError(f"{where}: {name} {figure:g} um is off the {GRID:g} um grid")
    return (w, l)


def cell_subckt(path=CELL_SPICE):
    """The cell's subcircuit, typed out from its schematic netlist."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TileError(f"{path}: can't be read ({error.strerror})") from None
    body, inside, header = [], False, None
    for number, line in enumerate(lines, start=1):
        opened = views.SUBCKT_LINE.match(line)
        if opened:
            if opened.group(1) != views.CELL:
                raise TileError(f"{path}:{number}: subcircuit {opened.group(1)}, not {views.CELL}")
            header, inside = f".subckt {views.CELL}{opened.group(2)}", True
        elif views.ENDS_LINE.match(line):
            inside = False
        elif inside and not line.startswith("*"):
            body.append(line)
    if header is None or inside or not body:
        raise TileError(f"{path}: holds no whole subcircuit {views.CELL}")
    if header.split()[2:] != list(views.PORTS):
        raise TileError(f"{path}: {views.CELL} has ports {' '.join(header.split()[2:])}, "
                        f"not {' '.join(views.PORTS)}")
    return [header, *body, ".ends"]


# ------------------------------------------------------------------------------
# Devices and gates
# ------------------------------------------------------------------------------

def device(name, drain, gate, source, bulk, kind, size):
    w, l = size
    area = w * DIFF_END
    rim = 2 * (w + DIFF_END)
    return (f"X{name} {drain} {gate} {source} {bulk} {NFET if kind == 'n' else PFET} "
            f"W={w:.3f} L={l:.3f} nf=1 ad={area:.5g} as={area:.5g} pd={rim:.5g} ps={rim:.5g}")


def inverter(name, out, into, n, p):
    return [device(f"{name}N", out, into, "VSS", "VSS", "n", n),
            device(f"{name}P", out, into, "VDD", "VDD", "p", p)]


def nand(name, out, inputs, n, p):
    """NAND of the inputs; the first input's nfet lies next to the output."""
    lines, upper = [], out
    for index, into in enumerate(inputs):
        lower = "VSS" if index == len(inputs) - 1 else f"{name}_{index}"
        lines.append(device(f"{name}N{index}", upper, into, lower, "VSS", "n", n))
        upper = lower
    lines += [device(f"{name}P{index}", out, into, "VDD", "VDD", "p", p) for index, into in enumerate(inputs)]
    return lines


def nor(name, out, inputs, n, p):
    """NOR of the inputs; the first input's pfet lies next to the output."""
    lines, lower = [], out
    for index, into in enumerate(inputs):
        upper = "VDD" if index == len(inputs) - 1 else f"{name}_{index}"
        lines.append(device(f"{name}P{index}", lower, into, upper, "VDD", "p", p))
        lower = upper
    lines += [device(f"{name}N{index}", out, into, "VSS", "VSS", "n", n) for index, into in enumerate(inputs)]
    return lines


# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------

def latch(sizes):
    """Transmission-gate latch, transparent while CKN is high and CKP low, with a clocked keeper."""
    size = sizes["latch"]
    return [
        ".subckt rf_latch D Q QN CKN CKP VDD VSS",
        device("PASSN", "D", "CKN", "X", "VSS", "n", size["pass_n"]),
        device("PASSP", "D", "CKP", "X", "VDD", "p", size["pass_p"]),
        *inverter("STORE", "QN", "X", size["store_n"], size["store_p"]),
        device("KEEPP0", "KP", "QN", "VDD", "VDD", "p", size["keep_p"]),
        device("KEEPP1", "X", "CKN", "KP", "VDD", "p", size["keep_p"]),
        device("KEEPN1", "X", "CKP", "KN", "VSS", "n", size["keep_n"]),
        device("KEEPN0", "KN", "QN", "VSS", "VSS", "n", size["keep_n"]),
        *inverter("OUT", "Q", "QN", size["out_n"], size["out_p"]),
        ".ends",
    ]


CONTROL_PORTS = "CLK A0 A1 A2 WE A0T A0C A1T A1C A2T A2C CKN CKP WLCK PCHB SEB WCK VDD VSS"


def control(sizes):
    """Clock chain, address and write-enable latches, precharge, sense and write enables of one port.
    N1 and WLCK follow CLK by one and two gates, and the wordlines follow WLCK. The latch clock CKP
    is the NAND of N1 and the delay chain's stage `open` (N1 delayed) buffered by two inverters, so
    the latches close two gates after CLK rises and open only after the delay chain's first stages
    once CLK falls, well after the sense enable, which CLK drives directly, is off. The buffer keeps
    the NAND's load off the chain, which times the precharge."""
    clock, delay = sizes["clock"], sizes["delay"]
    tap = f"D{delay['open']}"
    lines = [
        f".subckt rf_control {CONTROL_PORTS}",
        *inverter("CK1", "N1", "CLK", clock["first_n"], clock["first_p"]),
        *inverter("CK2", "WLCK", "N1", clock["word_n"], clock["word_p"]),
        *inverter("TB1", "TAPN", tap, delay["n"], delay["p"]),
        *inverter("TB2", "TAP", "TAPN", clock["tap_n"], clock["tap_p"]),
        *nand("CKG", "CKP", ["N1", "TAP"], clock["gate_n"], clock["gate_p"]),
        *inverter("CK5", "CKN", "CKP", clock["latch_n"], clock["latch_p"]),
    ]
    for bit in range(ADDRESS):
        lines.append(f"XLA{bit} A{bit} A{bit}T A{bit}C CKN CKP VDD VSS rf_latch")
    lines.append("XLWE WE WEL WELN CKN CKP VDD VSS rf_latch")
    previous = "N1"
    for stage in range(1, delay["stages"] + 1):
        lines += inverter(f"DL{stage}", f"D{stage}", previous, delay["n"], delay["p"])
        previous = f"D{stage}"
    lines += nand("PCH", "PCHB", ["N1", previous], sizes["precharge_enable"]["n"], sizes["precharge_enable"]["p"])
    lines += nand("SEN", "SEB", ["CLK", "WELN"], sizes["sense_enable"]["n"], sizes["sense_enable"]["p"])
    lines += nor("WEN", "WCK", ["N1", "WELN"], sizes["write_enable"]["n"], sizes["write_enable"]["p"])
    lines.append(".ends")
    return lines


def row(sizes):
    """Decoder and wordline driver of one word of one port."""
    decoder, word = sizes["decoder"], sizes["wordline"]
    return [
        ".subckt rf_row P0 P1 P2 WLCK WL VDD VSS",
        *nand("DEC", "DECB", ["P0", "P1", "P2"], decoder["n"], decoder["p"]),
        *inverter("SEL", "SEL", "DECB", decoder["invert_n"], decoder["invert_p"]),
        *nand("GATE", "WLB", ["SEL", "WLCK"], word["gate_n"], word["gate_p"]),
        *inverter("DRV", "WL", "WLB", word["drive_n"], word["drive_p"]),
        ".ends",
    ]


def column(sizes):
    """Precharge, write driver, data latch, read sense, set-reset latch and output driver of one bit
    of one port; BL meets the cell's Q side, BLN its QB side."""
    pre, write, latch_sizes, out = (sizes[name] for name in ("precharge", "write", "sr_latch", "output"))
    return [
        ".subckt rf_column BL BLN D Q CKN CKP PCHB WCK SEB VDD VSS",
        "XLD D DL DLN CKN CKP VDD VSS rf_latch",
        device("PREL", "BL", "PCHB", "VDD", "VDD", "p", pre["pull_p"]),
        device("PRER", "BLN", "PCHB", "VDD", "VDD", "p", pre["pull_p"]),
        device("EQ", "BL", "PCHB", "BLN", "VDD", "p", pre["equal_p"]),
        device("WTE", "BL", "WCK", "WT", "VSS", "n", write["enable_n"]),
        device("WTD", "WT", "DLN", "VSS", "VSS", "n", write["data_n"]),
        device("WFE", "BLN", "WCK", "WF", "VSS", "n", write["enable_n"]),
        device("WFD", "WF", "DL", "VSS", "VSS", "n", write["data_n"]),
        "XSS SET BLN SEB VDD VSS rf_sense",
        "XSR RST BL SEB VDD VSS rf_sense",
        *nor("LQ", "QI", ["RST", "QIN"], latch_sizes["n"], latch_sizes["p"]),
        *nor("LN", "QIN", ["SET", "QI"], latch_sizes["n"], latch_sizes["p"]),
        *inverter("O1", "O1", "QI", out["first_n"], out["first_p"]),
        *inverter("O2", "Q", "O1", out["last_n"], out["last_p"]),
        ".ends",
    ]


def sense(sizes, name="rf_sense"):
    """High-trip inverter of a bitline, enabled while SEB is low."""
    size = sizes["sense"]
    return [f".subckt {name} OUT BL SEB VDD VSS",
            device("BITP", "OUT", "BL", "S", "VDD", "p", size["bit_p"]),
            device("ENP", "S", "SEB", "VDD", "VDD", "p", size["enable_p"]),
            device("BITN", "OUT", "BL", "VSS", "VSS", "n", size["bit_n"]),
            device("ENN", "OUT", "SEB", "VSS", "VSS", "n", size["enable_n"]),
            ".ends"]


# ------------------------------------------------------------------------------
# Array and tile
# ------------------------------------------------------------------------------

def array_ports():
    nets = [f"{kind}{bit}" for kind in ("BLA", "BLBA", "BLB", "BLBB") for bit in range(BITS)]
    nets += [f"{kind}{word}" for kind in ("WLA", "WLB") for word in range(WORDS)]
    return nets + ["VDD", "VSS"]


def array():
    """The 8x8 array of cells, one word per row."""
    lines = [f".subckt {ARRAY} {' '.join(array_ports())}"]
    for word in range(WORDS):
        for bit in range(BITS):
            lines.append(f"XR{word}C{bit} BLA{bit} BLBA{bit} BLB{bit} BLBB{bit} WLA{word} WLB{word} VDD VSS "
                         f"{views.CELL}")
    lines.append(".ends")
    return lines


def tile_ports():
    pins = []
    for port in PORTS:
        suffix = port["pin"]
        pins += [f"CLK{suffix}", *(f"A{suffix}{bit}" for bit in range(ADDRESS)), f"WE{suffix}",
                 *(f"D{suffix}{bit}" for bit in range(BITS)), *(f"Q{suffix}{bit}" for bit in range(BITS))]
    return pins + ["VDD", "VSS"]


def tile():
    """The tile: the array, and for each port its control, eight rows and eight columns."""
    lines = [f".subckt {TILE} {' '.join(tile_ports())}", f"X{ARRAY.upper()} {' '.join(array_ports())} {ARRAY}"]
    for port in PORTS:
        pin, net, name = port["pin"], port["net"], port["name"]
        address = " ".join(f"A{pin}{bit}" for bit in range(ADDRESS))
        decoded = " ".join(f"A{bit}{polarity}{net}" for bit in range(ADDRESS) for polarity in ("T", "C"))
        clocks = f"CKN{net} CKP{net} WLCK{net} PCHB{net} SEB{net} WCK{net}"
        lines.append(f"XCTL{name} CLK{pin} {address} WE{pin} {decoded} {clocks} VDD VSS rf_control")
        for word in range(WORDS):
            selects = " ".join(f"A{bit}{'T' if word >> bit & 1 else 'C'}{net}" for bit in range(ADDRESS))
            lines.append(f"XROW{name}{word} {selects} WLCK{net} {port['word']}{word} VDD VSS rf_row")
        for bit in range(BITS):
            lines.append(f"XCOL{name}{bit} {port['true']}{bit} {port['false']}{bit} D{pin}{bit} Q{pin}{bit} "
                         f"CKN{net} CKP{net} PCHB{net} WCK{net} SEB{net} VDD VSS rf_column")
    lines.append(".ends")
    return lines


def netlist(periphery=PERIPHERY, cell_spice=CELL_SPICE):
    """The tile's whole netlist as text, every subcircuit of the project's own in it."""
    sizes = load_periphery(periphery)
    blocks = [cell_subckt(cell_spice), array(), latch(sizes), control(sizes), row(sizes), sense(sizes),
              column(sizes), tile()]
    title = (f"* generated by redportsizer/tile.py from {relative(cell_spice)} and {relative(periphery)}; "
             "do not edit")
    banner = ["* " + "=" * 78, f"* {TILE}.spice", "* Netlist of the 8x8 dual-port tile", "* " + "=" * 78]
    text = [title, *banner]
    for block in blocks:
        text += ["", *block]
    return "\n".join(text) + "\n"


# the periphery's slices: the subcircuit each one draws, and the subcircuits it holds
SLICES = {
    "rf_column_a": ("rf_column", ("rf_latch", "rf_sense")),
    "rf_column_b": ("rf_column", ("rf_latch", "rf_sense")),
    "rf_row_a":    ("rf_row", ()),
    "rf_row_b":    ("rf_row", ()),
    "rf_control":  ("rf_control", ("rf_latch",)),
}


def slice_netlist(name, periphery=PERIPHERY):
    """The schematic netlist of one slice, its subcircuit named as the slice's layout."""
    if name not in SLICES:
        raise TileError(f"no slice {name!r}; the slices are {', '.join(SLICES)}")
    sizes = load_periphery(periphery)
    blocks = {"rf_latch": latch(sizes), "rf_sense": sense(sizes), "rf_column": column(sizes),
              "rf_row": row(sizes), "rf_control": control(sizes)}
    drawn, held = SLICES[name]
    top = blocks[drawn]
    top = [top[0].replace(f".subckt {drawn} ", f".subckt {name} ", 1), *top[1:]]
    title = f"* generated by redportsizer/tile.py from {relative(periphery)}; do not edit"
    banner = ["* " + "=" * 78, f"* {name}.spice", f"* Schematic of the slice {name}", "* " + "=" * 78]
    text = [title, *banner]
    for block in [*(blocks[child] for child in held), top]:
        text += ["", *block]
    return "\n".join(text) + "\n"


def device_count(text, top=TILE):
    """Transistors of the subcircuit `top`, each subcircuit counted by its instances."""
    children, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            current = words[1]
            children[current] = []
        elif words[:1] == [".ends"]:
            current = None
        elif current and words and words[0].upper().startswith("X"):
            children[current].append(words[5] if len(words) > 5 and words[5] in (NFET, PFET) else words[-1])

    def count(name):
        return sum(1 if child in (NFET, PFET) else count(child) for child in children[name])
    return count(top)


def relative(path):
    """A path as the project's root names it, or whole where it lies outside."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the SPICE netlist of the 8x8 dual-port tile")
    parser.add_argument("--periphery", default=str(PERIPHERY))
    parser.add_argument("--cell", default=str(CELL_SPICE), help="the cell's schematic netlist")
    parser.add_argument("--out", help="the tile's netlist to write")
    parser.add_argument("--slices", help="folder for the schematic netlist of every slice")
    args = parser.parse_args(argv)
    if not args.out and not args.slices:
        parser.error("give --out, --slices or both")
    try:
        text = netlist(args.periphery, args.cell) if args.out else ""
        slices = {name: slice_netlist(name, args.periphery) for name in SLICES} if args.slices else {}
    except TileError as error:
        print(f"tile: {error}", file=sys.stderr)
        return 1
    for name, body in slices.items():
        path = Path(args.slices) / f"{name}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(body)
        print(f"tile: {path} ({device_count(body, name)} transistors)")
    if not args.out:
        return 0
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"tile: {out} ({device_count(text)} transistors)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
