Counters
========

The counters of ``buck`` are synchronous saturating up/down counters built from sky130_fd_sc_hd cells by instance. Each bit is one counter slice, and the counter tiler stacks N slices with a row of end logic that gates the clock. A counter loads its start code while RST_N is low and never wraps, because a count that would leave the range gives the flip-flops no clock edge. ``counter_bias`` is the 8-bit counter of the bias lock. It also takes the step inputs with which the lock acquires its code by successive approximation. The dead-time and turn-off counters are the same tiler with 6 and 7 bits and no step inputs, and are built with the sequencer.

Operation
---------

Slice k holds the flip-flop of bit Q_k and three gates. The pass xor gives p_k = Q_k xor DOWN, which is high when bit k would carry in the direction that DOWN sets. The carry into the slice, c_k, toggles the bit, so the next state is Q_k xor c_k, and the and gate passes the carry on as c_{k+1} = c_k and p_k. Counting up, a bit toggles when every bit below it is 1, and counting down when every bit below it is 0.

.. list-table::
   :header-rows: 1
   :widths: 16 30 54

   * - Part
     - Kit cell
     - Connections
   * - flip-flop
     - sky130_fd_sc_hd__sdfxtp_1
     - D from the next xor, SCD from INIT_k, SCE from ``load``, CLK from ``gated_clock``, Q to BIAS_k
   * - pass xor
     - sky130_fd_sc_hd__xor2_1
     - Q_k and DOWN to ``pass_k``
   * - next xor
     - sky130_fd_sc_hd__xor2_1
     - Q_k and the carry in to ``next_k``
   * - carry
     - sky130_fd_sc_hd__and2_1
     - the carry in and ``pass_k`` to ``carry_{k+1}``
   * - step or
     - sky130_fd_sc_hd__or2_1
     - slices 1 and up of a counter with step inputs, ``carry_k`` and STEP_k to ``toggle_k``, the carry in of the slice

The flip-flop's scan multiplexer is the load. While RST_N is low, ``load`` is high and every rising edge of CK takes INIT_k into the flip-flop. The end logic inverts RST_N into ``load`` and gates the clock with the kit's integrated clock gate sky130_fd_sc_hd__dlclkp_1, whose GATE is ``load`` or (COUNT and ``room``), from an a21o_1 gate. ``room`` is the inverse of the carry out of the top slice. When every carry runs through to the top, the count would leave the range, so the clock gate passes no edge and the counter holds. That is 255 counting up and 0 counting down by one. The clock gate latches GATE while CK is low, so COUNT, DOWN, the step inputs, INIT and RST_N change while CK is low, and the counter changes on the rising edge of CK. In a counter without step inputs a tie cell holds the carry into slice 0 high, so every count moves the code by one.

The carry into slice 0 of ``counter_bias`` is STEP0, and the carry into slice k is ``carry_k`` or STEP_k. A count moves the code by 2^k when STEP_k alone is high, and a count by one is COUNT high with STEP0 high. At most one step input may be high, and a count with no step input high leaves the code as it is. A step that would carry out of bit 7 holds the code, like a count by one at either end.

Acquisition of the bias lock
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lock acquires its code as a non-restoring binary search, by counting at one bit a compare. The sequencer holds RST_N low with 128 on INIT0 to INIT7 for at least one rising edge of CK, which loads 128. After RST_N rises, the lock counts seven times, with STEP6 high at the first compare, then STEP5, and so on down to STEP0, and with DOWN from each compare. The code then tracks by one code a compare, with STEP0 high.

Before the step at bit k the code is 128 ± 64 ± … ± 2^(k+1), an odd multiple of 2^(k+1). Bits 0 to k are therefore all 0, and the code lies between 2^(k+1) and 256 − 2^(k+1). A step up sets bit k, and no carry comes from below because the lower bits are 0. A step down borrows from the lowest 1 above bit k, which exists because the code is not 0, so that bit clears and the bits from k up to it set. Either way the result lies between 2^k and 256 − 2^k, so no step of the acquisition reaches the carry out of bit 7, and the code never leaves 1 to 255. After STEP0 the code is odd, and seven compares reach every odd code. From there the counts by one saturate at 0 and 255.

``tests/counter_logic.tcl``, run by ``make test``, evaluates the schematic of ``counter_bias`` and those of a 6-bit and a 7-bit counter without step inputs gate by gate. It runs random loads and counts against a saturating model, acquires every odd code from 128 in seven compares, and checks the transistor counts below.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - CK
     - input
     - the counter changes on the rising edge, and the other inputs change while CK is low
   * - RST_N
     - input
     - low loads INIT0 to INIT7 at each rising edge of CK
   * - COUNT
     - input
     - high counts at the next rising edge of CK, low holds the code
   * - DOWN
     - input
     - high counts down, low counts up
   * - STEP0 to STEP7
     - input
     - ``counter_bias`` only, one-hot, STEP_k high moves the code by 2^k
   * - INIT0 to INIT7
     - input
     - start code
   * - BIAS0 to BIAS7
     - output
     - the code, BIAS0 the least significant bit
   * - VDD
     - supply
     - controller supply
   * - VSS
     - ground
     - controller ground and substrate

``gated_clock``, ``load``, ``gate``, ``room``, ``carry_1`` to ``carry_8`` and the ``pass_k``, ``toggle_k`` and ``next_k`` of every slice are labelled in the top cell for probing.

Layout
------

Each slice takes two rows of the kit's 2.72 µm site, the flip-flop below and its gates above, and the end logic takes the top row. Every second row is turned upside down, so that neighbouring rows share a rail. A row holds the kit's tap cell, sky130_fd_sc_hd__tapvpwrvgnd_1, at both ends and before any cell that would reach more than 13 µm from the last tap, the tap distance of the kit's own place-and-route setup, and fill cells take the rest of the row. In the gate row the pass xor is turned left for right at the far end, so that its output faces the and gate and DOWN runs along the edge of the block. In the end row the clock gate is turned left for right, so that ``gated_clock`` leaves it above the clock pins of the flip-flops.

The wiring lies on a grid of nodes 0.46 µm apart in x, with three m1 levels in each row, 0.90 µm, 1.36 µm and 1.82 µm above its lower rail, and an m2 level on each rail. A pad at a node is 0.32 µm square, so pads of two nets on neighbouring nodes keep the metal spacing. The middle level runs clear of the flip-flop's own m1. Each pin is reached by an mcon inside its li1 and an m1 patch to the nearest free node, and the m1 pin of the clock gate directly. Nodes near a patch or near the first metal of a kit cell are closed to other nets. Every pin is reached before any net is routed. The nets inside a part are routed first, each inside its own rows, and then the nets shared between parts, on the cheapest path with m1 along the rows and m2 across them. When a net finds no path, the routing starts again from the reached pins with that net first among the nets of its kind, up to half as many times as there are nets, and then the tiler stops with an error naming the net. ``counter_bias`` routes at the first attempt. The tiler also stops with an error when a pin finds no node. A pin whose li1 lies too close to other metal for the usual m1 around its mcon is reached with m1 that ends 0.03 µm beyond the mcon above and below. VSS and VDD run on m2 straps at the two right-hand columns, with a via to each rail of their net.

``counter_bias`` measures 13.34 µm by 46.24 µm in 17 rows. signoff's area figure, 641 µm², includes the wells and rails that reach past the rows. The ports are labelled on m1 at the pad of their first pin, and VDD and VSS on their straps.

The rows, the grid and the routing are drawn by ``vietile::tiler::kit_rows``, which ``bias_lock`` uses too for its kit cells with other m1 levels in some rows, wider rows and nets that leave the block at its lowest rail (doc/bias_lock.rst). The tiler takes its arguments from the cell's entry in the block's parameter file.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Key
     - Contents
   * - ``tiler``
     - ``counter``
   * - ``bits``
     - number of slices, 2 or more
   * - ``steps``
     - 1 for step inputs, 0 for a counter that counts by one, the default
   * - ``code``
     - name of the output bus, upper case, BIAS for ``counter_bias``

The schematic is written from the same list of cells as instances of the kit's subcircuits, with the kit's pin order, and LVS takes the subcircuits from the kit. The build prints the transistor count with the kit's subcircuits expanded.

Devices
-------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Part
     - Devices
     - In ``counter_bias``
     - Each
   * - slice
     - 58
     - 8
     - 464
   * - step or of slices 1 to 7
     - 6
     - 7
     - 42
   * - end logic: clock gate 20, a21o 8, two inverters 4
     - 32
     - 1
     - 32
   * - total
     -
     -
     - 538

vietile architecture, section Budgets, gives the three counters with start-code load 1,300 devices. The dead-time counter of 6 bits and the turn-off counter of 7 bits have no step inputs and a tie cell of 2 devices, so they come to 382 and 440 devices, and the three counters to 1,360. That is 60 devices, 4.6 %, over the budget. In a counter without step inputs the carry into slice 0 is always high, so that slice could take an inverter for its next xor and drop its and gate and the tie cell, which saves 16 devices a counter and leaves 1,328, still 28 over. The kit's cells use pfet_01v8_hvt inside. That is allowed because the counters use the kit's cells by instance only.

A trial build on revision d22089c with a 6-bit and a 7-bit counter without step inputs added to a copy of the parameter file gave 382 and 440 devices, 15.18 µm by 35.36 µm and 15.18 µm by 40.80 µm, and both passed drc, lvs and lef.

Count bench
-----------

The ``count_bias`` bench runs the extracted cell with CK at 10 MHz. Every input is a PWL level set by ``alter`` from a schedule in the deck and scaled to VDD, and it changes on the falling edge of CK. The bench computes the expected code after every rising edge from the schedule, with the DOWN of each acquisition step taken from the code that the search should have reached against a fixed target of 181 (0b10110101). It samples BIAS0 to BIAS7 10 ns before each rising edge and prints the expected and the sampled code of every cycle. A bit between 20 % and 80 % of VDD makes the sample invalid. The post step, benches/count.py, counts the cycles whose sample differs from the expected code or is missing as ``count_errors``, and refuses a log that lacks a cycle count or holds a line that does not parse.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Cycles
     - Inputs
     - Codes
   * - 0 to 3
     - RST_N low with INIT 90 for two edges, one hold, one count up
     - 90, 90, 90, 91
   * - 4 to 8
     - load 253, four counts up
     - 253, 254, 255, 255, 255
   * - 9 to 13
     - load 2, four counts down
     - 2, 1, 0, 0, 0
   * - 14 to 18
     - load 126, two counts up, two down
     - 126, 127, 128, 127, 126
   * - 19 to 26
     - load 128, STEP6 to STEP0 with DOWN from the compare
     - 128, 192, 160, 176, 184, 180, 182, 181
   * - 27 to 29
     - two counts by one from the compare, one hold
     - 182, 181, 181

The figures are from ``signoff sim signoff/buck.toml count_bias --corner tt,ss,ff -j 3`` on revision 84e1405. The bench times are wall times of the three runs side by side, from the times of their run folders.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - count_errors
     - 0
     - 0
     - 0
   * - cycles sampled
     - 30
     - 30
     - 30
   * - timepoints
     - 1774
     - 1772
     - 1908
   * - bench time (s)
     - 18.3
     - 18.7
     - 25.2

The three corners cost about 1.0 core-minute, against the 4 core-minutes that vietile architecture, section Budgets, gives the lock and counter benches at three corners. ``tests/count_test.py``, run by ``make test``, checks the post step on made-up logs and runs the deck without the cell to compare its expected codes with a model of the counter written apart from it.

The bench also ran at the crossings of signoff/crossings.toml with ``signoff sim signoff/crossings.toml count_bias`` on revision 84e1405, four runs on three cores.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - ss, 1.35 V, −40 °C
     - ff, 1.35 V, 85 °C
     - ss, 1.35 V, 85 °C, low R and C
     - ff, 1.65 V, −40 °C, high R and C
   * - count_errors
     - 0
     - 0
     - 0
     - 0
   * - timepoints
     - 1740
     - 1747
     - 1772
     - 1908
   * - bench time (s)
     - 18.2
     - 17.0
     - 17.3
     - 25.2

Limits
------

- The three counters exceed their device budget by 60 devices, as above.
- The bench drives its inputs from ideal sources with 0.2 ns edges and holds them 50 ns before the rising edge. The setup and hold margins of the clock gate and the flip-flops at the sequencer's own timing are not measured.
- The grid router routes each net once, in a fixed order, and has no rip-up. A denser part may need another placement of its cells.
- Antenna rules are not run.
