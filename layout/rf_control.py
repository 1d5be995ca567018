# ==============================================================================
# rf_control.py
# Control block of one port
# ==============================================================================

# The block holds no pitch of the array: it is six stacks side by side, each
# at the least width that holds its widest series stack and routes it. Its
# inputs leave at the bottom edge and its outputs at the top, on met2; the
# tile turns the block into its corner.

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

def chunks(sizes, widest):
    """The block's stacks, left to right: address latches, write-enable latch, clock chain, enables with
    the latch clock's gate, and the delay chain in two halves."""
    clock, delay = sizes["clock"], sizes["delay"]
    latches = [gates.latch(f"LA{bit}", f"A{bit}", f"A{bit}T", f"A{bit}C", "CKN", "CKP", sizes["latch"])
               for bit in range(tile.ADDRESS)]
    latches.append(gates.latch("LWE", "WE", "WEL", "WELN", "CKN", "CKP", sizes["latch"]))
    chain = (("CK1", "N1", "CLK", "first"), ("CK2", "WLCK", "N1", "word"), ("CK5", "CKN", "CKP", "latch"))
    clocks = [gates.inverter(name, out, into, clock[f"{stage}_n"], clock[f"{stage}_p"], widest)
              for name, out, into, stage in chain]
    stages, previous = [], "N1"
    for stage in range(1, delay["stages"] + 1):
        stages.append(gates.inverter(f"DL{stage}", f"D{stage}", previous, delay["n"], delay["p"], widest))
        previous = f"D{stage}"
    enables = [
        gates.nand("SEN", "SEB", ["CLK", "WELN"], sizes["sense_enable"]["n"], sizes["sense_enable"]["p"], widest),
        gates.nor("WEN", "WCK", ["N1", "WELN"], sizes["write_enable"]["n"], sizes["write_enable"]["p"], widest),
        gates.nand("PCH", "PCHB", ["N1", previous], sizes["precharge_enable"]["n"], sizes["precharge_enable"]["p"],
                   widest),
        gates.nand("CKG", "CKP", ["N1", "TAP"], clock["gate_n"], clock["gate_p"], widest),
    ]
    # the tap's buffer lies beside its stage, so the stage drives one short wire
    tap = delay["open"]
    stages.insert(tap, gates.inverter("TB1", "TAPN", f"D{tap}", delay["n"], delay["p"], widest))
    stages.insert(tap + 1, gates.inverter("TB2", "TAP", "TAPN", clock["tap_n"], clock["tap_p"], widest))
    half = len(stages) // 2
    return [gates.arrange(group) for group in (latches[:2], latches[2:], clocks, enables, stages[:half],
                                               stages[half:])]


# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------

def build(sizes):
    """The control block as a stack.Drawn, each stack at its least width; parallel devices are
    folded to the widest finger that the narrowest width holding the series stacks allows."""
    widest = nm(FINGER)
    for _ in range(ROUNDS):
        block = stack.Block("rf_control", chunks(sizes, widest), INPUTS, OUTPUTS)
        holds = min(stack.widest_island(part.pitch) for part in block.stacks)
        if holds <= widest:
            return block.draw()
        widest = holds
    raise LayoutError(f"rf_control: the block's fingers did not settle in {ROUNDS} rounds")
