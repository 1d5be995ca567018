..
   ==============================================================================
   tile.rst
   Rules for the 8x8 dual-port tile, not built yet
   ==============================================================================

dp8t_tile8x8 rules
==================

The 8x8 tile ``dp8t_tile8x8`` holds 8 words of 8 ``dp8t_cell`` bits and two
independent ports, A and B. It is not built yet, so every rule below is a
requirement on the tile, its benches and its hand-over views, and the rows of
``signoff/pending`` that name the tile stay open until it is built and meets them.

1 Ports
-------

Each port has its own clock and its own inputs. The pins of one port are
listed below, and port B repeats them with the suffix B.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - CLK
     - input
     - port clock; bitlines precharge while low, the wordline is on while high
   * - A[2:0]
     - input
     - word address
   * - WE
     - input
     - write enable
   * - D[7:0]
     - input
     - write data
   * - Q[7:0]
     - output
     - read data, held between reads

2 Normal operation
------------------

The inputs A, WE and D of each port pass through latches that are transparent
while that port's CLK is low and closed while it is high. The decoder and the
write driver are driven only from these latches, so an input that changes soon
after the rising edge of CLK can't move the wordline or the written data.

While CLK is high, the decoded wordline is on. A read discharges one bitline of
each pair, and both bitlines drive skewed inverters into a set-reset latch, so Q
moves only when the stored value differs from the last one read. During a write
the latch inputs are blocked, and Q holds the value of the port's last read. The
wordline falls at the falling edge of CLK, and only after that does the
precharge turn on.

3 Collisions and power-up
-------------------------

A collision is any overlap of the two ports' wordline pulses on one word,
whatever the phase of the two clocks. A read that collides with a write of the
other port gives an undefined Q on the reading port, and two colliding writes
store an undefined value. The Verilog model checks for a collision throughout
both CLK high phases, not only at rising edges, and the datasheet states the
rule.

The contents of the array after power-up are unknown. The Verilog model starts
every word and both Q outputs at X until they are written or read from a written
word. Circuit simulations of the tile still start from a written state, because a
bare operating point puts every cell at its metastable point. That state is
written by the stimulus of the bench itself, or loaded from the bench's own data,
and never taken from the Verilog model.

4 Pattern bench
---------------

The pattern bench runs on the extracted tile from a written state at a fixed
clock period, and counts the bits read back wrong. Besides the reads and writes
of both ports and the simultaneous reads of one row, it must contain the cases
below.

1. Inputs A, WE and D of each port change soon after the rising edge of CLK.
2. Port B reads a word, and port A writes its complement while WLB is still on.
   The word is then read back. Both data values are written, and the case is
   repeated with the ports swapped.
3. Each checked bit differs from the previous Q of the port that reads it, for
   both data values, so that a read too slow to trip the output latch counts as
   an error.
4. A write of 0 is followed by a read of a word holding 1, at the shortest
   low phase of CLK that the Liberty files allow.

5 Liberty
---------

Every Liberty corner carries, per port, CLK to Q delay and output transition
against input slew and load, pin capacitances, and the minimum high and low
pulse widths of CLK. The low width is measured by a write followed by a read
of opposite data in another word. The high width must also cover a write to a
word that the other port is reading, which needs a longer wordline pulse than
a write alone (Section 4, case 2). Setup and hold of A, D and WE are
characterised in a later step, and stay open until then.

6 Cell placement
----------------

The rows of the array are mirrored in y, so that two rows share the n-well at
their bottom edges and the VSS rail at their top edges. The columns are mirrored
in x, so that every column edge has bitlines of one port on both sides (BLA
beside BLA, BLBB beside BLBB). Inside the cell a VSS track runs between BLA and
BLB and between BLBA and BLBB, and the VDD track runs between BLB and BLBA, so
with this placement no bitline of port A runs beside a bitline of port B. Stepped
columns would put BLA of one column 0.57 um from BLBB of the next with no track
between them.

Each cell holds two VSS tracks that are joined only by the level above. The left
track carries the substrate tap and the pull-downs of the Q half, and the right
track those of the QB half. The tile must tie both tracks of every column to VSS,
and it is signed off whole, as one layout.

The placement was checked on arrays of 8 by 8 cells placed by
``layout/dp8t_array.py`` from the cell as drawn at commit b3975be, with the
kit's KLayout deck (``sky130A_mr.drc`` with feol, beol and offgrid on) and with
Magic's ``drc(full)`` style. The results are given in the table below.

.. list-table::
   :header-rows: 1

   * - Columns
     - Rows
     - KLayout deck
     - Magic drc(full)
   * - mirrored in x
     - mirrored in y
     - no violation
     - no violation
   * - stepped
     - mirrored in y
     - no violation
     - no violation
   * - mirrored in x
     - stepped
     - 56 nwell.2a, 56 li.3
     - 112 errors
   * - stepped
     - stepped
     - 56 nwell.2a, 56 li.3
     - 112 errors

Rows stepped in y put the VSS rail on li1 at the top of one row beside the
well-tap pad at the bottom of the next, and leave the n-wells of two rows too
close, so the rows must be mirrored. The commands were run from the project
root on 2026-12-24, as below, with ``mirror`` or ``step`` for each placement.

.. code-block:: sh

   .venv/bin/python layout/dp8t_array.py --cell build/gds/dp8t_cell.gds \
       --columns mirror --rows mirror --out build/array/mirror_mirror.gds
   cd build/array
   klayout -b -r $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc \
       -rd input=mirror_mirror.gds -rd report=mirror_mirror.lyrdb \
       -rd feol=true -rd beol=true -rd offgrid=true -rd top_cell=dp8t_array
   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc

The Magic session read the GDS, loaded ``dp8t_array``, set ``drc style
drc(full)``, ran ``drc check`` and ``drc catchup``, and printed ``drc list
count total``.
