#!/usr/bin/env python3
# ==============================================================================
# rf_control.py
# Control block of one port
# ==============================================================================

# The block holds no pitch of the array, so its width is the least that holds
# its widest series stack and routes it. Its
# inputs leave at the bottom edge and its outputs at the top, on met2; the
# tile turns the block into its corner.

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import gates
import stack
from primitives import LayoutError, nm
from redportsizer import tile

INPUTS  = ("CLK", "A0", "A1", "A2", "WE")
OUTPUTS = ("A0T", "A0C", "A1T", "A1C", "A2T", "A2C", "CKN", "CKP", "WLCK", "PCHB", "SEB", "WCK")
PORTS   = tile.CONTROL_PORTS
FINGER  = 2.0     # um, the widest finger the block is first tried with
ROUNDS  = 5       # widenings before the block's width must have settled

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

def items(sizes, widest):
    """Address and write-enable latches, clock chain, precharge, sense and write enables, delay chain, upwards."""
    clock, delay = sizes["clock"], sizes["delay"]
    groups = [gates.latch(f"LA{bit}", f"A{bit}", f"A{bit}T", f"A{bit}C", "CKN", "CKP", sizes["latch"])
              for bit in range(tile.ADDRESS)]
    groups.append(gates.latch("LWE", "WE", "WEL", "WELN", "CKN", "CKP", sizes["latch"]))
    chain = (("CK1", "N1", "CLK", "first"), ("CK2", "WLCK", "N1", "word"), ("CK3", "N3", "WLCK", "chain"),
             ("CK4", "N4", "N3", "chain"), ("CK5", "CKN", "N4", "latch"), ("CK6", "CKP", "CKN", "latch"))
    for name, out, into, stage in chain:
        groups.append(gates.inverter(name, out, into, clock[f"{stage}_n"], clock[f"{stage}_p"], widest))
    groups += [
        gates.nand("SEN", "SEB", ["CLK", "WELN"], sizes["sense_enable"]["n"], sizes["sense_enable"]["p"], widest),
        gates.nor("WEN", "WCK", ["N1", "WELN"], sizes["write_enable"]["n"], sizes["write_enable"]["p"], widest),
    ]
    previous = "N1"
    for stage in range(1, delay["stages"] + 1):
        groups.append(gates.inverter(f"DL{stage}", f"D{stage}", previous, delay["n"], delay["p"], widest))
        previous = f"D{stage}"
    groups.append(gates.nand("PCH", "PCHB", ["N1", previous], sizes["precharge_enable"]["n"],
                             sizes["precharge_enable"]["p"], widest))
    return gates.arrange(groups)


# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------

def build(sizes):
    """The control block at the least width that holds its widest series stack and routes it, as a
    stack.Drawn. Parallel devices are folded to the widest island that this width holds."""
    widest = nm(FINGER)
    for _ in range(ROUNDS):
        block = stack.Stack("rf_control", items(sizes, widest), bottom=INPUTS, top=OUTPUTS)
        holds = stack.widest_island(block.pitch)
        if holds <= widest:
            return block.draw()
        widest = holds
    raise LayoutError(f"rf_control: the block's width did not settle in {ROUNDS} rounds")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the control block of one port")
    parser.add_argument("--periphery", default=str(tile.PERIPHERY), help="the periphery's sizing file")
    parser.add_argument("--out", required=True, help="GDS file to write")
    arguments = parser.parse_args(argv)
    try:
        drawn = build(tile.load_periphery(arguments.periphery))
        path = stack.save(drawn, arguments.out)
    except (tile.TileError, LayoutError) as error:
        print(f"rf_control: {error}", file=sys.stderr)
        return 1
    print(f"rf_control: {path} ({drawn.width / 1000:.3f} by {drawn.height / 1000:.3f} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
