..
   ==============================================================================
   tile.rst
   Circuit, timing rules and pattern bench of the 8x8 dual-port tile
   ==============================================================================

dp8t_tile8x8
============

The 8x8 tile ``dp8t_tile8x8`` holds 8 words of 8 ``dp8t_cell`` bits and two
independent ports, A and B. Its circuit exists at transistor level as a
netlist, and the pattern bench and the timing rules below are met on that
netlist at every pattern corner. The periphery is drawn as five slices, each
clean alone in DRC and LVS (Section 10), and the tile is assembled from them
as one layout, which sign-off judges whole and simulates with RC parasitics
(Section 11). The rows of ``signoff/pending`` that need the tile's LEF,
Verilog model and Liberty stay open.

1 Ports
-------

Each port has its own clock and its own inputs. The pins of port A are listed
below, and port B repeats them with the suffix B (``CLKB``, ``AB0`` to
``AB2``, ``WEB``, ``DB0`` to ``DB7``, ``QB0`` to ``QB7``). The supplies are
``VDD`` and ``VSS``.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - CLK
     - input
     - port clock; bitlines precharge while low, the wordline is on while high
   * - A0 to A2
     - input
     - word address
   * - WE
     - input
     - write enable
   * - D0 to D7
     - input
     - write data
   * - Q0 to Q7
     - output
     - read data, held between reads

2 Circuit
---------

Every device of the tile is ``sky130_fd_pr__nfet_01v8`` or
``sky130_fd_pr__pfet_01v8`` of the kit's combined library, and no ideal
element is left in it. The periphery's sizes are held in
``cells/dp8t_tile8x8/periphery.toml``, and ``redportsizer/tile.py`` (``make
tile``) types out the tile's netlist from them and from the cell's schematic
netlist. The netlist is committed as
``cells/dp8t_tile8x8/dp8t_tile8x8.spice``, and a ``[[rebuilt]]`` entry of
``signoff/dp8t.toml`` compares it with the one built afresh; ``make
update-tile`` copies a new one there. No subcircuit of the project's own
carries ``m=``. The blocks of one port are listed below, with their
transistors; both ports are alike.

.. list-table::
   :header-rows: 1

   * - Block (subcircuit)
     - Circuit
     - Per port
     - Transistors
   * - Clock chain (``rf_control``)
     - CLK drives N1 and N1 drives WLCK, so the wordline rises and falls four
       gates after CLK. The latch clock CKP is the NAND of N1 and the fourth
       stage of the precharge delay chain, and CKN its inverse, so the latches
       close two gates after CLK rises and open only after four more stages
       once it falls
     - 1
     - 10
   * - Input latch (``rf_latch``)
     - transmission gate, transparent while CLK is low, storage inverter,
       keeper clocked on while CLK is high, output inverter
     - 12 (A0 to A2 and WE in ``rf_control``, D0 to D7 in the columns)
     - 10 each
   * - Precharge control (``rf_control``)
     - PCHB is the NAND of N1 and N1 delayed by 10 inverters, so precharge
       turns off two gates after CLK rises and on 12 gates after it falls
     - 1
     - 24
   * - Sense enable (``rf_control``)
     - SEB is the NAND of CLK itself and the latched WE's complement, so the
       sense gates work only while CLK is high in a read cycle
     - 1
     - 4
   * - Write enable (``rf_control``)
     - WCK is the NOR of N1 and the latched WE's complement
     - 1
     - 4
   * - Decoder and wordline driver (``rf_row``)
     - NAND3 of the latched address lines, inverter, NAND2 with WLCK,
       inverter driving the wordline
     - 8
     - 14 each
   * - Precharge (``rf_column``)
     - two PMOS to VDD and one equaliser across the pair, on while PCHB is low
     - 8
     - 3 each
   * - Write driver (``rf_column``)
     - for each bitline, an NMOS stack of WCK and the latched data of the
       other polarity
     - 8
     - 4 each
   * - Read sense (``rf_sense``, two per column)
     - high-trip inverter of one bitline, its pull-up in series with a PMOS
       of SEB and its output held low by an NMOS of SEB
     - 16
     - 4 each
   * - Set-reset latch (``rf_column``)
     - two cross-coupled NOR2; the sense of BLN sets it, that of BL resets it
     - 8
     - 8 each
   * - Output driver (``rf_column``)
     - two inverters, the last 1.00/2.00 um
     - 8
     - 4 each

The tile holds 1,492 transistors: 512 in the array and 490 in each port
(control 82, rows 112, columns 296), as ``make tile`` prints and
``test_tile_ports_and_count`` in ``tests/test_tile.py`` counts by hand.
Port A's bitlines are ``BLA`` (the cell's Q side) and ``BLBA``, port B's
``BLB`` and ``BLBB``, and the wordlines of word ``n`` are ``WLAn`` and
``WLBn``.

The write driver pulls only one bitline of the pair, and the other floats
from its precharged level, so the cell's low node discharges the floating
bitline while the written node is pulled down. The write driver is therefore
turned on two gates after CLK rises, two gates before the wordline, and turned
off two gates after CLK falls, before the wordline falls, which leaves the
written bitline floating low until precharge turns on.

3 Normal operation and collisions
---------------------------------

The inputs A, WE and D of each port pass through latches that are transparent
while that port's CLK is low and closed while it is high. The decoder and the
write driver are driven only from these latches, so an input that changes after
the hold time following the rising edge of CLK can't move the wordline or the
written data.

While CLK is high, the decoded wordline is on. A read discharges one bitline of
each pair, and the high-trip sense inverters of both bitlines drive a
set-reset latch, so Q moves only when the stored value differs from the last
one read. During a write the latch inputs are blocked, and Q holds the value
of the port's last read through the high phase and the low phase after it.
The wordline falls at the falling edge of CLK, and only after that does the
precharge turn on.

A collision is an overlap of the two ports' wordline pulses on one word in
which at least one port writes, whatever the phase of the two clocks. The
results of every overlap on one word are given in the table below, and the
circuit, the pattern bench, the Verilog model and the datasheet hold to the
same table.

.. list-table::
   :header-rows: 1

   * - Overlap on one word
     - Result
   * - two reads
     - both ports return the stored data
   * - a read and a write
     - the reading port's Q is undefined (X in the model), and the word takes
       the written data
   * - two writes
     - the word stores an undefined value (X in the model)

Because a word is a whole row, a write drives all eight columns of its row,
and no cell of a written row is half-selected. The Verilog model checks for a
collision throughout both CLK high phases, not only at rising edges.

The contents of the array after power-up are unknown. The Verilog model starts
every word and both Q outputs at X until they are written or read from a written
word. Circuit simulations of the tile start from a written state set by ``.ic``,
because a bare operating point puts every cell at its metastable point.

4 Timing rules and clock
------------------------

The rules below are measured by the pattern bench's post script
(``benches/pattern_post.py``, ``redportsizer/pattern_check.py``) on every cycle
of both ports, and each prints its least margin. A rule that fails at one
pattern corner is a design fault, not a bench setting, and the post script
prints the count of failed rules as ``rule_fails``.

.. list-table::
   :header-rows: 1

   * - Rule
     - Figure
     - Measured as
   * - T1
     - ``t1_margin_ns``
     - the first crossing of half the supply by the port's rising wordline at
       its far cell, less the crossing of 90 % by the rising PCHB
   * - T1a
     - ``t1a_open_ns``
     - in every read cycle, the first of CKN passing 10 % or CKP passing 90 %
       after the falling edge (an input latch starting to open), less SEB
       passing 90 % (sensing off)
   * - T1a
     - ``t1a_precharge_ns``
     - before every read cycle, SEB falling through 90 % (sensing on) less the
       last time a bitline of the port that was under the sense gate's trip
       point at the falling edge rises back through it
   * - T2
     - ``t2_margin_ns``
     - PCHB falling through 90 % (precharge on) less the wordline at its far
       cell falling through 10 %
   * - T3
     - ``t3_margin_mv``
     - on every cell of a written word, the lesser of 10 % of the supply less
       the written low node and the high node less 90 %, when the writing
       wordline falls through half the supply; and the lesser of half the
       supply less the low node and the high node less half the supply just
       before the later of the two ports' next rising edges, after both
       wordlines of the row have fallen
   * - T4
     - ``t4_margin_ns``
     - in every checked read, the earlier of the wordline falling through half
       the supply and SEB rising through it, less the set-reset latch's node
       crossing half the supply; a latch that never switches counts from the
       next rising edge
   * - T5
     - ``t5_margin_mv``
     - in the read of 0x0F from word 0 while the other seven words hold 0xF0,
       with a high phase of 50 ns, the longest high width that the datasheet
       will state, the floating bitline of every column at the falling edge
       less the sense gate's trip point
   * - T6
     - ``t6_margin_ns``
     - the hold time of 1.5 ns less the time from the rising edge to both CKN
       under 10 % and CKP over 90 % (every input latch closed)

The sense gate's trip point (``trip_v``) is read from a replica of
``rf_sense`` in the bench, whose input ramps slowly from 0 V to the supply over
the whole run. The post script also prints the delay of the rising wordline of
row 0 from its driver's end to its far cell (``wordline_delay_ns``).

The clock of the pattern bench has a high width of 3.5 ns and a low width of
4.5 ns (a period of 8 ns), and every input changes 1.5 ns after the rising
edge of its port's clock, the hold time for a CLK edge of 0.1 ns. The rule
that each of them must hold is given in the table below. These are the
minimum pulse widths that the Liberty files will state.

.. list-table::
   :header-rows: 1

   * - Width
     - Bench (ns)
     - Rule that sets it
   * - high
     - 3.5
     - T4 (the latch must switch before sensing ends)
   * - low
     - 4.5
     - T1a, second part (the bitlines back above the trip point before sensing
       starts again)
   * - hold
     - 1.5
     - T6

The extracted tile meets these rules with this clock at the pattern points of
Section 12 but its stretch point. With the same clock it fails its pattern at
that point, tt, 27 C, 1.2 V (Section 12.3), and at ss, -40 C, 1.4 V, a
crossing of the supply and temperature ranges that no pattern row names
(``signoff/pending`` row ``redportsizer:tile:pattern_ss_cold_1v4``).

5 Pattern bench
---------------

``benches/pattern.sp`` runs the tile from a written state and counts the bits
of Q that differ from the expected ones (``errors``). It and its expected reads
(``benches/pattern_expected.csv``) are written by ``redportsizer/pattern.py``
(``make tile``) and committed beside it, and ``[[rebuilt]]`` entries compare
both with fresh ones. Every cell's Q and QB and both nodes of every output
latch are set by ``.ic`` without ``uic`` to the contents and outputs that the
stimulus assumes (even words 0xAA, odd words 0x55, both ports' Q 0xAA), and
both clocks stay low for one whole low phase before the first rising edge.
Every input changes at the hold time after the rising edge of its port's
clock, so every cycle is case 1 of the list below. The bench is a
``[[bench]]`` of ``signoff/dp8t.toml``, and the rows ``array_pattern``,
``array_pattern_hot``, ``array_pattern_cold``, ``array_pattern_1v4`` and the
stretch row ``array_pattern_1v2`` run it on the tile's schematic netlist until
its layout exists.

The bench has 47 cycles, with both ports busy in every one. They are listed
below.

.. list-table::
   :header-rows: 1

   * - Cycles
     - Port A and port B
   * - 0 to 31
     - eight rounds of four cycles on different halves of the array: in each
       write round one port writes words 0 to 3 and the other words 4 to 7,
       each write flipping its word (0x55 and 0xAA alternate along the
       words), and in each read round each port reads the half that the
       other port wrote; over the eight rounds each port writes and reads
       every word with both values, every read differs in every bit from the
       port's previous Q, the first write of each round is the complement of
       the port's Q, and the last write of each write round is the complement
       of the next read at the low width of 4.5 ns, a write of 0 before a
       read of 1 in columns 0, 2, 4 and 6 and a write of 1 before a read of
       0, the same hazard on the other bitline, in columns 1, 3, 5 and 7
   * - 32 to 39
     - four collisions, one port writing the complement into the word that
       the other reads, port A writing and port B writing, with the reader's
       clock 1 ns late in one and the writer's in the other; in the cycle
       after each, the writer reads the word back (checked) and the reader
       reads another word (unchecked)
   * - 40 to 43
     - the ports write 0x0F into word 0 and 0xF0 into the other seven
   * - 44 and 45
     - both ports read word 1 (unchecked), then word 0 (checked), in the
       same cycles
   * - 46
     - both ports read word 0 with a high width of 50 ns, for rule T5
       (unchecked, since Q does not change)

The cases of the project's tile rules are covered as follows: inputs that
change soon after the rising edge (every cycle), a word written by one port
while the other reads it, with both data values and both ways round (cycles 32
to 39), every checked bit differing from the previous Q (every checked read),
and a write of 0 followed by a read of 1 at the shortest low phase (the last
write and the first read of each pair of rounds, in the even columns). Q is
checked just before the next rising edge after every write too, so a
set-reset latch released at the falling edge of a write cycle (finding 15 of
``doc/design_review.rst``) counts as errors. ``tests/test_pattern.py`` holds the stimulus to these rules and
checks its expected reads against six cycles written by hand.

The figures of the seven runs of the rows on the tile's schematic netlist are
given in the table below (the sign-off run of the clean-clone CI at commit
93d0efd, bound to two cores), for the first design of the control block; the
rows now run on the extracted tile (Section 12). With the latch clock of
Section 12.2, the schematic meets every rule at all seven points, with least
margins T1 0.053 ns and T1a's first part 0.138 ns (both at ff, 125 C) and T6
0.998 ns (tt, 1.2 V), and no error (``signoff sim signoff/dp8t.toml pattern
--schematic`` at cf7e293). Every run has no error, and every rule holds.
The least margins are T1 (0.068 ns) and T1a's first part (0.074 ns), both at
ff, 125 C and both a few gate delays of the periphery, which the
periphery's wiring will move once it is drawn; they are measured again on the
extracted tile. T5 at ff, 125 C and 1.2 V, a point that no row names, is
492.7 mV (``signoff sim signoff/dp8t.toml pattern --schematic --corner ff
--at vdd=1.2 --at temp=125`` at the same commit, with every other rule met
and no error).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 27 C, 1.8 V
     - sf, 125 C, 1.8 V
     - fs, 125 C, 1.8 V
     - ff, 125 C, 1.8 V
     - ss, -40 C, 1.8 V
     - tt, 27 C, 1.4 V
     - tt, 27 C, 1.2 V
   * - errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - trip_v
     - 0.901
     - 0.907
     - 1.069
     - 1.001
     - 0.835
     - 0.698
     - 0.610
   * - t1_margin_ns
     - 0.075
     - 0.075
     - 0.081
     - 0.068
     - 0.089
     - 0.137
     - 0.213
   * - t1a_open_ns
     - 0.084
     - 0.080
     - 0.087
     - 0.074
     - 0.104
     - 0.142
     - 0.240
   * - t1a_precharge_ns
     - 3.752
     - 3.759
     - 3.711
     - 3.867
     - 3.589
     - 3.241
     - 2.471
   * - t2_margin_ns
     - 0.272
     - 0.232
     - 0.292
     - 0.215
     - 0.367
     - 0.469
     - 0.793
   * - t3_margin_mv
     - 148.8
     - 145.6
     - 150.4
     - 148.8
     - 145.6
     - 114.0
     - 94.6
   * - t4_margin_ns
     - 3.038
     - 3.039
     - 2.991
     - 3.093
     - 2.977
     - 2.714
     - 2.240
   * - t5_margin_mv
     - 1038.0
     - 982.7
     - 694.2
     - 764.6
     - 1109.2
     - 812.8
     - 674.0
   * - t6_margin_ns
     - 1.148
     - 1.136
     - 1.124
     - 1.169
     - 1.118
     - 0.965
     - 0.678
   * - rule_fails
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0


6 Wordline
----------

The wordline is drawn as poly across the cell, 0.29 um wide, and the tile does
not strap it on metal. On the RC extraction of the 8x8 array that
``layout/dp8t_array.py`` places (``make array-study``), wordline WLA0 measures
5,206.5 ohm from its pin at column 0 to the gate of the far cell's access
device, and 5.07 fF of wiring capacitance (``python -m
redportsizer.array_study figures``); with the sixteen access gates it draws
16.0 fF. The rising wordline of row 0 reaches half the supply at the far cell
0.062 ns after its driver's end at ss, -40 C, 1.2 V on the extracted array
(``wordline_delay_ns``, Section 7), which is 2 % of the high width of 3.5 ns,
and rules T1 and T2, measured at the far cell, hold there with margins of
0.44 ns and 1.52 ns. A strap would need a second metal layer and a via that the
cell does not draw, for no rule that is near its limit, so the wordline stays
on poly. A step on the extracted wordline alone reaches half the supply at the
far cell 0.047 ns after the near end, against 0.054 ns from 0.38 R C with the
gates counted at their full oxide capacitance
(``test_wordline_delay_across_the_row_against_a_hand_calculation`` in
``tests/test_wordline_delay.py``).

7 Extracted array with the periphery's schematic
------------------------------------------------

Before any periphery is drawn, the 8x8 array that ``layout/dp8t_array.py``
places was extracted with RC (``make array-study``: ``signoff extract
signoff/study_array.toml dp8t_array8x8``, 3.0 s on two cores) and run with the
periphery's schematic by ``make tile-study``
(``redportsizer/tile_study.py``). The study puts the extracted array in place
of the schematic array and cells in the tile's netlist, probes each wordline
at the gate of its far cell, and runs the pattern bench, one ngspice run on one
core at each point. The extracted array holds 512 transistors, 3,074
resistors and 8,840 capacitors. ngspice's KLU solver ran the first five cycles
of the bench on it in 57 s against more than 257 s for its default solver,
which was stopped there, so the bench selects KLU.

The figures of the two points are given in the table below (``make
tile-study`` at commit 93d0efd, with T3 taken again from the same waveforms
by the post script of the commit after it). With the first control block and
the periphery's schematic, the bench holds on the extracted array with no error
and every rule met.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, -40 C, 1.2 V
     - tt, 27 C, 1.8 V
   * - errors
     - 0
     - 0
   * - trip_v (V)
     - 0.6465
     - 0.9006
   * - wordline_delay_ns
     - 0.0617
     - 0.0600
   * - t1_margin_ns
     - 0.4421
     - 0.1116
   * - t1a_open_ns
     - 0.4463
     - 0.0846
   * - t1a_precharge_ns
     - 0.7758
     - 3.7355
   * - t2_margin_ns
     - 1.5173
     - 0.1911
   * - t3_margin_mv
     - 85.85
     - 137.84
   * - t4_margin_ns
     - 0.7582
     - 2.8638
   * - t5_margin_mv
     - 377.98
     - 660.10
   * - t6_margin_ns
     - 0.2027
     - 1.1462
   * - run time on one core (s)
     - 390.9
     - 466.8
   * - per cycle (s)
     - 8.32
     - 9.93

Two effects of the layout appear only on the extracted array. With the
columns mirrored, a bitline of one column runs beside the same port's bitline
of the next (BLA1 has 2.7 fF of its 7.1 fF of wiring to BLA2), so a floating
bitline beside a discharging one falls by about 0.2 V at ss, -40 C, 1.2 V
(BLA3 beside BLA4 in the last read), which the trip point of 0.65 V still
leaves 0.35 V above. And the precharge edge of all sixteen bitlines couples up
to 0.12 V into a storage node holding 0 late in the low phase, which is why
T3's second part is judged at half the supply.

The cost of a pattern run follows from these figures. Seven runs of the
47-cycle bench on the extracted array take 7 x 47 x 8.3 to 9.9 s, 46 to 54
minutes on one core and 23 to 27 minutes on two, against the plan's 12-minute
line, before the periphery's own parasitics add to the matrix. On the tile's
schematic netlist, which the rows run today, a run takes 111 to 123 s on one
core (2.4 to 2.6 s a cycle), so the seven runs fit the line. The Liberty
characterisation, one session per corner for three corners, needs for each
port nine table points of two cycles and about ten cycles of pulse-width
search, some 46 cycles a corner, which is about 19 minutes on one core and 10
on two against its 7-minute line. Both lines must therefore change: the
pattern line to about 25 minutes and the Liberty line to about 10, or the
benches must become leaner (fewer cycles with the same cases, and the trimmed
netlist that the plan allows for Liberty where one table point is within 2 %
of the full tile). With those two lines the plan's budgets add up to about 75
minutes on two cores, 15 over the 60 of the design point, which the tile's
later issues must bring back or write down as an overrun with its figure.

8 Liberty
---------

Every Liberty corner carries, per port, CLK to Q delay and output transition
against input slew and load, pin capacitances, and the minimum high and low
pulse widths of CLK. The low width is measured by a write followed by a read
of opposite data in another word. The high width must also cover a write to a
word that the other port is reading, which needs a longer wordline pulse than
a write alone (Section 5, cycles 32 to 39). Setup and hold of A, D and WE are
characterised in a later step, and stay open until then.

9 Cell placement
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

10 Periphery layout
-------------------

The periphery is drawn as five slices by ``layout/slices.py``, each one a
function of the periphery's sizes and of its pitch. The column slice of each
port is as wide as the cell and lies below the array for port A and, mirrored
in y, above it for port B. The row slice of each port is as high as the cell
and lies on the array's left for port A and on its right for port B. The
control block of one port lies in a corner. The slices are listed in the table
below, with their sizes from ``make slices`` at commit adc6d68 (committed
sizing and ``periphery.toml``).

.. list-table::
   :header-rows: 1

   * - Slice
     - Subcircuit
     - Devices
     - Size (um)
     - Area (um2)
     - Least pitch (um)
   * - ``rf_column_a``, ``rf_column_b``
     - ``rf_column``
     - 37
     - 3.650 x 56.120
     - 204.8
     - 2.875 (width)
   * - ``rf_row_a``, ``rf_row_b``
     - ``rf_row``
     - 14
     - 27.140 x 2.905
     - 78.8
     - 1.820 (height)
   * - ``rf_control``
     - ``rf_control``
     - 92
     - 26.860 x 38.180
     - 1025.5
     - none, drawn at its least width

10.1 Drawing style
~~~~~~~~~~~~~~~~~~

Every slice is built by ``layout/stack.py`` as a column of diffusion islands
across the slice, each a run of source, drain and gate rows of one device
width, with the gates horizontal. Each row sits in its own slot of 0.46 um
with its own met1 stub, which runs to the net's vertical met2 track; tracks
lie 0.34 um apart and two nets share one only where their slots do not meet.
VDD and VSS are met1 rails across the slice at every supply row, and the
column slice's enables (PCHB, WCK, SEB, CKN, CKP) run across it on met1 at
their lowest row, so that abutting slices join them. Gate contacts lie to the
right of each island, so the widest island sets the least pitch together with
the count of tracks. The gates of ``layout/gates.py`` place the pfets of
neighbouring gates next to each other, so that they share one n-well across
the slice, and end every run of one kind of island on its tap. A device wider
than the slice holds is folded into equal fingers, except a series stack, which
stacks in parallel would not match in LVS.

Poly ends half the poly spacing and implants reach the slice's side edges, so
a slice abuts a copy mirrored in x (the column slices) or in y (the row
slices). In the column slice the cell's met1 tracks arrive at the top edge: BL
and BLN of the port and VDD run on into the slice, both VSS tracks are tied on
met2 just inside it, and the other port's bitlines end at the edge; the first
n-well lies 1.765 um below the edge, farther than the n-well spacing of 1.27 um. In the row
slice the wordline leaves the driver on met1, drops to poly in the last slot,
and meets the cell's wordline poly at the edge at its width of 0.26 um. The
control block is six stacks side by side (address latches, write-enable latch,
clock chain, enables, and the delay chain in two halves), each at its least
width. Nets of several stacks are joined by met1 lines of a channel above
them, and each gap holds met2 straps of both neighbours' supplies.

10.2 Sign-off and checks
~~~~~~~~~~~~~~~~~~~~~~~~

Each slice is a cell of ``signoff/dp8t.toml`` with its own schematic netlist,
typed by ``redportsizer/tile.py`` from the same blocks as the tile's netlist
and named as its layout. Every slice is clean in the kit's KLayout deck and in
Magic's ``drc(full)``, and matches its schematic in LVS with its pins, in
``signoff run signoff/dp8t.toml --only drc,lvs,pex`` at adc6d68. The rails of
the column and row slices are labelled in pieces that the tile joins (``joined
= ["VDD", "VSS"]``); the control block ties its own. The fault
``write_data_swapped`` exchanges the data gates of the column slice's write
stacks, and LVS refuses both column slices with it (run on a patched copy at
75002ef).

``make layout-check`` draws the slices for every sizing it covers and judges
them in DRC, LVS, the implant enclosure and the three rules that neither deck
checks. The table below gives the tile's outline for each sizing from the run
at 75002ef; every sizing's cell and slices were clean.

.. list-table::
   :header-rows: 1

   * - Sizing
     - Cell (um)
     - Tile (um)
     - Tile (um2)
     - Control block in its corner
   * - bounds_least
     - 3.650 x 2.920
     - 83.480 x 135.600
     - 11,320
     - fits
   * - bounds_greatest
     - 6.660 x 4.025
     - 107.000 x 144.440
     - 15,455
     - wider than the row slice (26.860 against 26.220 um)
   * - front_01
     - 3.655 x 2.845
     - 83.520 x 135.000
     - 11,275
     - fits
   * - front_06
     - 3.795 x 3.065
     - 84.640 x 136.760
     - 11,575
     - fits
   * - front_11
     - 4.605 x 3.025
     - 91.120 x 136.440
     - 12,432
     - fits

Every cell width of the bounds is above the column slice's least pitch of
2.875 um and every cell height above the row slice's 1.820 um, so every sizing
of the bounds gives a tile. Where the control block is wider than the row
slice, the tile's outline takes the block's width.

A tile of these slices was also placed once outside CI, by a script that is
not committed: a 4 x 4 array with column slices below and above and row slices
on both sides, all mirrored as the tile will place them, at the committed
sizing, bounds_least, bounds_greatest and front_06. All four were clean in both
decks, and the same placement with one column slice moved 0.1 um in x failed
with m1.1 and m1.2 in both.

10.3 Area
~~~~~~~~~

The tile's outline at the committed sizing is 83.480 x 135.480 um
(11,310 um2): the array of 29.200 x 23.240 um (679 um2), two row slices of
27.140 um, and two column slices of 56.120 um, with the control blocks in two
of the four corners. That is 5,660 bits per mm2 for the 64 bits, against the
aim of 2,460 um2 (26,000 bits per mm2), so the tile misses the aim by a factor
of 4.6, and the periphery takes 94 % of it. The assembled tile of Section 11
is wider again, by its bus column and routing channel. The drawing style gives every
source, drain and gate row a slot of 0.46 um and its own stub, so the column
slice is 122 slots high for 37 devices; a standard cell row holds the same
devices in about a fifth of the height. The two corners without a control
block (3,050 um2) hold nothing.

11 Tile layout
--------------

``layout/dp8t_tile8x8.py`` draws the tile from the cell's GDS and the slices
(``make tile`` writes ``build/gds/dp8t_tile8x8.gds``). The array lies in the
middle, rows mirrored in y and columns mirrored in x. Port A's column slices
lie below it and port B's above it, port A's row slices on its left and port
B's on its right, and each port's control block in its lower left corner as
that port sees it. Port B's periphery is placed and wired by the same code as
port A's, in a frame turned by 180 degrees about the tile's centre.

11.1 Floorplan and wiring
~~~~~~~~~~~~~~~~~~~~~~~~~

The tile's parts at the committed sizing are given in the table below, from
``make tile`` at 73d1dbf.

.. list-table::
   :header-rows: 1

   * - Part
     - Size (um)
   * - Tile
     - 93.580 x 135.480 (12,678 um2)
   * - Array
     - 29.200 x 23.240
   * - Column slices, each port
     - 8 x 3.650 x 56.120
   * - Row slices, each port
     - 27.140 x 8 x 2.905
   * - Corner, each port (bus column, control block, channel)
     - 32.190 x 56.120

Each control block's outputs rise on met2 from its top edge and turn on met1,
each at its own level above the block. The decoded address (A0T to A2C) and
WLCK turn left to a bus column of seven met2 lines, which runs up beside the
row slices. Each row slice's inputs leave it on met2 and drop to met1 in one of
two via columns, so that pins 0.34 um apart never meet, and run on to their
bus line; the bus lines are ordered so that neighbouring pins of a row never
take neighbouring lines. The enables (PCHB, WCK, SEB, CKN, CKP) turn right to a
channel of met2 lines beside the column slices, which run to the enables' met1
lines across the column slices. The CLK, A, WE, D and Q pins of each port lie on
met2 at its own edge of the tile (port A at the bottom, port B at the top).

Both VSS tracks of every column are tied on met2 inside each column slice and
taken to the slice's VSS rails, so the array's supplies are tied at both its
edges. The column slices' rails end at both sides on met2 supply straps, the
row slices' rails end at both ends on met2 lines that join those straps, and
two met3 straps (VDD and VSS, 0.8 um wide) cross the tile above the column
slices' bitlines between the straps at each side. The straps at the far side
of each port's column slices reach the tile's edge, where VDD and VSS are
pinned.

11.2 Sign-off of the layout
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tile is a cell of ``signoff/dp8t.toml`` with ``parasitics = "rc"``. It is
clean in the kit's KLayout deck and in Magic's ``drc(full)``, and matches its
netlist in LVS with its 44 ports (1,512 devices then, 1,500 after the change of
Section 12.2)
(``signoff run`` with ``--only drc,lvs`` on a configuration of the tile alone,
at 73d1dbf). The RC extraction (``signoff extract signoff/dp8t.toml
dp8t_tile8x8`` at 9bcc56c) took 8 s and holds 11,731 resistors and 22,010 capacitors, of which VDD and VSS
take 6,502 resistors. ``make layout-check`` assembles the tile for each sizing
it covers; all five were clean in DRC and LVS at e4a3d28, at the sizes given
in the table below.

.. list-table::
   :header-rows: 1

   * - Sizing
     - Tile (um)
     - Tile (um2)
   * - bounds_least
     - 93.580 x 135.600
     - 12,689
   * - bounds_greatest
     - 117.660 x 144.440
     - 16,995
   * - front_01
     - 93.620 x 135.000
     - 12,639
   * - front_06
     - 94.740 x 136.760
     - 12,957
   * - front_11
     - 101.220 x 136.440
     - 13,810

The fault ``nwell_shift`` moves the cell's n-well up 50 nm, which leaves the
rows mirrored in y closer than the n-well spacing. On a patched copy the
tile's DRC failed with 24 nwell.2a violations in each deck (and Magic's check
of the cell alone with diff/tap.10), so the fault now runs in every sign-off
and its survivor row has left ``signoff/pending``.

The tile is 12,678 um2, 5,050 bits per mm2, against the aim of 2,460 um2
(26,000 bits per mm2), a factor of 5.2 over the aim; the array takes 5.4 % of
it. Section 10.3 gives the reason.

12 Pattern bench on the extracted tile
--------------------------------------

Sign-off runs ``benches/pattern.sp`` on the tile's RC extraction at every
point of the pattern rows. The figures of each point are given in the table
below, from the sign-off run of the clean-clone CI at b4e9e5f, with every
input from an ideal source with 0.1 ns edges and Q unloaded (margins in ns, T3
and T5 in mV, access time CLK to Q in ns). A slower CLK edge leaves less of
the hold time (T6), and a load on Q lengthens the access time.

.. list-table::
   :header-rows: 1

   * - Point
     - Errors
     - T1
     - T1a open
     - T1a precharge
     - T2
     - T3
     - T4
     - T5
     - T6
     - Access A / B
   * - tt, 27 C, 1.8 V
     - 0
     - 0.188
     - 0.609
     - 2.750
     - 0.464
     - 118.3
     - 2.223
     - 530.5
     - 0.648
     - 1.541 / 1.592
   * - sf, 125 C, 1.8 V
     - 0
     - 0.164
     - 0.561
     - 2.806
     - 0.382
     - 118.2
     - 2.277
     - 518.3
     - 0.634
     - 1.492 / 1.506
   * - fs, 125 C, 1.8 V
     - 0
     - 0.194
     - 0.651
     - 2.742
     - 0.471
     - 122.7
     - 2.207
     - 404.8
     - 0.612
     - 1.602 / 1.623
   * - ff, 125 C, 1.8 V
     - 0
     - 0.153
     - 0.448
     - 3.053
     - 0.302
     - 129.3
     - 2.430
     - 453.8
     - 0.684
     - 1.318 / 1.328
   * - ss, -40 C, 1.8 V
     - 0
     - 0.220
     - 0.865
     - 2.311
     - 0.705
     - 124.5
     - 1.997
     - 602.4
     - 0.558
     - 1.921 / 1.922
   * - tt, 27 C, 1.4 V
     - 0
     - 0.330
     - 1.233
     - 1.614
     - 1.012
     - 109.0
     - 1.411
     - 426.6
     - 0.253
     - 2.587 / 2.604
   * - tt, 27 C, 1.2 V (stretch)
     - 124
     - 0.621
     - 1.949
     - 0.186
     - 1.698
     - 93.5
     - -4.185
     - -610.2
     - -0.296
     - 7.950 / 7.950

The rows array_pattern, _hot, _cold and _1v4 are met, with no error and every
timing rule met at each of their points, and have left ``signoff/pending``.
The stretch row at tt, 1.2 V is missed with 124 errors (Section 12.3).

12.1 Access time
~~~~~~~~~~~~~~~~

At tt, 27 C, 1.8 V the access time of the extracted tile is 1.541 ns (port A) and 1.592 ns (port B), against
0.627 ns on the schematic (``signoff sim signoff/dp8t.toml pattern
--schematic`` at cf7e293), about 2.5 times as long. Every stage of the read is
slower on the extracted tile, as the split of the longest read at tt gives
(CLK to the wordline at half the supply, the wordline to the set-reset latch,
the latch to Q): 0.62, 0.74 and 0.19 ns on the extracted tile at cf7e293,
against 0.21, 0.31 and 0.08 ns on the schematic at 5952be0, whose read path
is the same circuit. The schematic holds no wiring, and the extraction gives
the clock path 30 fF on N1 and 56 fF on WLCK, which runs up the bus column to
all eight rows, 12 to 14 fF on each bitline with its track in the column
slice, and 45 fF on SEB across the eight columns. The drawing style of the
slices (Section 10.3) makes these wires long.

12.2 Changes from the first extracted run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first sign-off run on the extracted tile (at 5952be0) met every row but
found two rules broken at low supply: T6 at tt, 1.4 V by 0.173 ns and at
1.2 V by 1.034 ns, because the input latches closed six gates after CLK
through the heavily loaded WLCK, CKN and CKP, and T1a's second part at 1.2 V
by 0.013 ns, because precharge came on 16 gates after CLK fell. The control
block was changed in two steps. At cf7e293 the latch clock CKP became the NAND
of N1 and the fourth stage of the precharge delay chain, so the latches close
two gates after CLK rises and open only after the chain's fourth stage, and
the chain was shortened from 14 to 10 stages. That run met every rule at every
gating point, but at 1.2 V the chain's fourth stage, now driving the large
NAND across the block, slowed the chain so much that precharge came on only at
the next rising edge (72 errors). At b4e9e5f the tap is buffered by two small
inverters, which brought precharge back in time at 1.2 V (T1a's second part
+0.19 ns).

12.3 The stretch point at 1.2 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At tt, 1.2 V the extracted tile of b4e9e5f reads wrong 124 of 656 checked bits
(T4 -4.19 ns, T5 -610 mV and T6 -0.30 ns), in the ``signoff sim
signoff/dp8t.toml pattern --corner tt`` run at b4e9e5f. The input latches now
open nine gates after CLK falls (N1, four chain stages, the tap's two buffers,
the NAND and CKN's inverter), against five before, so at 1.2 V the latched
address reaches the decoder late in the low phase and the read of the next
cycle finds wrong or no rows. The first design read every bit right at 1.2 V
(0 errors at 5952be0) but broke T6 at the gating point of 1.4 V. The stretch
row gates nothing; it is a listed miss of the tile. Taking the tap from an
earlier stage of the chain, and a setup rule for the latched address in the
post script, are the next steps; neither was tried here.

12.4 Cost against the plan's budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tile's RC extraction takes 8 s (Section 11.2). One pattern run on the
extracted tile took 1,500 s on one core at tt, 1.8 V (``signoff sim
signoff/dp8t.toml pattern --corner tt`` bound to one core, at 9bcc56c), of
which 45 s is the operating point, and 3,570 time points were taken. The seven
points thus take about 175 minutes of one core, about 88 minutes on two cores,
against the plan's line of 12 minutes. On the 8-core machine sign-off runs the
seven points side by side, and ``.ci/run`` runs sign-off beside the tests: the
spec check took 1,784 s and sign-off 2,200 s from its start in the CI run of
b4e9e5f. The 2-core overrun is written down here and in the README.

Two ways of making the bench leaner were weighed. Looser ngspice settings
(``reltol=2e-3`` and steps of up to 0.5 ns) cut the tt run to 975 s, but
moved T2 from 0.640 to 0.376 ns, T6 from 0.371 to 0.272 ns and the access
time from 1.50 to 1.63 ns against the same netlist at the bench's settings,
so they were not taken. Fewer cycles can't give much: each port must write and
read every word with both values, which takes the 32 cycles of the rounds, so
only the four cycles that write the worst data for T5 could go, by starting
from that state. That is about 9 % of the run and was not done.

