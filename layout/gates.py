# ==============================================================================
# gates.py
# Islands of the periphery's gates for a stack
# ==============================================================================

# Each gate gives its nfet and pfet islands, ordered as the stack draws them
# upwards. Sizes come in um as [width, length] from the periphery's sizing
# file; a device wider than the slice holds is folded into equal fingers.

import primitives as draw
from primitives import LayoutError, nm
from stack import Island, Tap, contact, gate, node


def size(pair):
    """(width, length) in nm of a [width, length] pair in um."""
    return nm(pair[0]), nm(pair[1])


def fingers(width, widest, name):
    """The fewest equal fingers on the grid, each no wider than `widest`."""
    count = -(-width // widest)
    while count <= width // draw.GRID:
        if width % count == 0 and (width // count) % draw.GRID == 0:
            return count, width // count
        count += 1
    raise LayoutError(f"{name}: {width} nm can't be split into fingers on the {draw.GRID} nm grid")


def folded(name, kind, pair, source, drain, into, widest):
    """One device folded into fingers: source and drain rows by turns, the source at both ends."""
    width, length = size(pair)
    count, finger = fingers(width, widest, name)
    rows = [contact(source)]
    for index in range(count):
        rows += [gate(into, length), contact(drain if index % 2 == 0 else source)]
    return Island(kind, finger, tuple(rows), name)


def inverter(name, out, into, n, p, widest):
    """The nfet and pfet islands of an inverter."""
    return ([folded(f"{name}N", "n", n, "VSS", out, into, widest)],
            [folded(f"{name}P", "p", p, "VDD", out, into, widest)])


def series(name, kind, pair, top, inputs, bottom):
    """A series stack from `top` through the inputs in order to `bottom`. It is never folded, since
    stacks in parallel would not match the schematic's one stack."""
    width, length = size(pair)
    rows = [contact(top)]
    for index, into in enumerate(inputs):
        last = index == len(inputs) - 1
        rows += [gate(into, length), contact(bottom) if last else node(f"{name}_{index}")]
    return Island(kind, width, tuple(rows), name)


def parallel(name, kind, pair, out, inputs, supply, widest=None):
    """Devices in parallel from `out` to `supply`, sharing their rows by turns; a device wider than
    `widest` takes several gate rows."""
    width, length = size(pair)
    count, finger = fingers(width, widest, name) if widest else (1, width)
    rows = [contact(out)]
    for into in inputs:
        for _ in range(count):
            rows += [gate(into, length), contact(supply if rows[-1].net == out else out)]
    return Island(kind, finger, tuple(rows), name)


def nand(name, out, inputs, n, p, widest=None):
    """The nfet and pfet islands of a NAND; the first input's nfet lies next to the output."""
    return ([series(f"{name}N", "n", n, out, inputs, "VSS")],
            [parallel(f"{name}P", "p", p, out, inputs, "VDD", widest)])


def nor(name, out, inputs, n, p, widest=None):
    """The nfet and pfet islands of a NOR; the first input's pfet lies next to the output."""
    return ([parallel(f"{name}N", "n", n, out, inputs, "VSS", widest)],
            [series(f"{name}P", "p", p, out, inputs, "VDD")])


def latch(name, d, q, qn, ckn, ckp, sizes):
    """The islands of the transmission-gate latch with its clocked keeper (rf_latch)."""
    pass_n, store_n, keep_n, out_n = (size(sizes[key]) for key in ("pass_n", "store_n", "keep_n", "out_n"))
    pass_p, store_p, keep_p, out_p = (size(sizes[key]) for key in ("pass_p", "store_p", "keep_p", "out_p"))
    for kind, first, second, third in (("n", pass_n, keep_n, store_n), ("p", pass_p, keep_p, None)):
        widths = {first[0], second[0]} | ({third[0]} if third else set())
        if len(widths) != 1:
            raise LayoutError(f"{name}: the latch's pass, keeper{' and store' if third else ''} {kind}fets "
                              f"share one diffusion, so their widths must be equal, not {sorted(widths)} nm")
    x = f"{name}_X"
    n_rows = (contact(d), gate(ckn, pass_n[1]), contact(x), gate(ckp, keep_n[1]), node(f"{name}_KN"),
              gate(qn, keep_n[1]), contact("VSS"), gate(x, store_n[1]), contact(qn))
    p_rows = (contact(d), gate(ckp, pass_p[1]), contact(x), gate(ckn, keep_p[1]), node(f"{name}_KP"),
              gate(qn, keep_p[1]), contact("VDD"))
    return ([Island("n", pass_n[0], n_rows, f"{name}N"),
             Island("n", out_n[0], (contact("VSS"), gate(qn, out_n[1]), contact(q)), f"{name}OUTN")],
            [Island("p", pass_p[0], p_rows, f"{name}P"),
             Island("p", store_p[0], (contact("VDD"), gate(x, store_p[1]), contact(qn)), f"{name}STOREP"),
             Island("p", out_p[0], (contact("VDD"), gate(qn, out_p[1]), contact(q)), f"{name}OUTP")])


def arrange(groups):
    """Stack items from (nfet islands, pfet islands) of each gate, upwards: the gates take
    n then p and p then n by turns, so that neighbouring pfets share one n-well, and every
    run of one kind ends on its tap."""
    kinds = []
    for index, (n_islands, p_islands) in enumerate(groups):
        pair = [("n", n_islands), ("p", p_islands)]
        kinds += pair if index % 2 == 0 else pair[::-1]
    items, run = [], None
    for kind, islands in kinds:
        if not islands:
            continue
        if run and kind != run:
            items.append(tap(run))
        items += islands
        run = kind
    if run:
        items.append(tap(run))
    return items


def tap(kind):
    """The tap that a run of one kind of island ends on: a well tap after pfets, a substrate tap after nfets."""
    return Tap("n", "VDD") if kind == "p" else Tap("p", "VSS")
