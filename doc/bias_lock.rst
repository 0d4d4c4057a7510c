Bias lock
=========

``bias_lock`` holds the bias code of the TON line to the CLK period. It holds a replica of the TON line as three ramps in a chain, from ``start`` to ``ton``, ``early`` and ``late``, with its own bias DAC, the 8-bit counter of ``counter_bias`` and a sequencer of kit cells. Its schematic is written by lib/schematic/bias_lock.tcl. This document gives its layout so far.

Layout
------

The cell has two blocks, one above the other. The kit cells of the counter and the sequencer stand in rows from y = 0 upwards, drawn into ``bias_lock`` itself. The transistor rows of the replica and its DAC stand below them as the subcell ``bias_lock_replica``. A channel between the two blocks joins the nets that they share: ``start``, ``early``, ``late``, ``wake``, BIAS0 to BIAS7, VDD and VSS. The tiler is lib/tiler/bias_lock.tcl, and it takes the cell's entry of the block's parameter file.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Part
     - Contents
   * - kit cells
     - 29 rows of the kit's 2.72 µm site, 22.08 µm wide and 78.88 µm high. From the bottom: the eight counter slices, two rows each, with the step gates of bit k at the end of the gate row of slice k; then the counter's end row, the three rows of the state, the five rows of the compare and the four rows of the phase counter, in the order of the schematic's parts
   * - channel
     - 8.7 µm high. One m2 track for each of the 12 shared signal nets, a VDD strap above the tracks and two VSS straps
   * - replica
     - ``bias_lock_replica``, 165.345 µm wide and 33.2 µm high, four pairs of rows of the row tiler (doc/rows.rst). From the bottom: the capacitor units of the TON ramp and of the window, those of the extension, the three ramps with their discharge, trip inverter and two output inverters as groups, and the DAC in the common-centroid order of ``ton_line``

The step gates of bit k, ``step_lower_k`` and ``step_k``, or ``step_0`` and ``step_track`` for bit 0, sit at the end of the gate row of slice k, so that STEP_k, BIAS_k and the chain of the lowest set bit stay within a few rows. The kit's tap cell stands at both ends of every row and wherever a cell would reach more than 13 µm from the last tap, as in the counter tiler. The rows, their grid and their routing are the counter tiler's, ``vietile::tiler::kit_rows`` (doc/counter.rst), with three changes.

- The rows are 22.08 µm wide, 4.6 µm more than the widest row, so that the nets that leave the block find room beyond the slices.
- The m1 levels differ from row to row. The slices and the end keep the counter's levels at 0.90 µm, 1.36 µm and 1.82 µm above the lower rail. The sequencer's rows take four levels, at 0.56 µm, 1.02 µm, 1.48 µm and 1.94 µm. sky130_fd_sc_hd__dfrtp_1 has first metal of its own from 1.075 µm to 1.985 µm over most of its width, with D under it, so a row that holds one takes its levels at 0.75 µm, 1.21 µm, 1.67 µm and 2.13 µm. The lowest of them reaches D, and its wire runs along the m1 of RESET_B. Rows that are turned upside down take their levels mirrored.
- The 12 shared signal nets also run to exits on the lowest rail, the m2 of every second node left of the supply straps, in the order of the mean x of their pins. The grid keeps the m2 of an exit for its net before any net is routed.

The routing of the kit cells starts again once, with the net that found no path first.

The channel lies between the top edge of the replica and the lowest rail of the kit cells. Each shared signal net leaves the kit cells through a via2 on its exit and runs down on m3 to its own m2 track, 0.28 µm wide at a pitch of 0.50 µm, along the track to a via2 on its column from the replica, and down that column into the replica's rows. The row tiler takes the columns of these nets, and the column that joins the replica's VDD rails, on to its top edge, and keeps every other column 0.63 µm away from them. The kit cells stand where no such column comes within 0.73 µm of an exit, at the x that makes the tracks shortest, which is over the right end of the replica, above the DAC's switches. The tracks are stacked in the order of their exits. The kit cells' VDD strap runs on down into the channel to an m2 strap 0.60 µm wide above the tracks, which meets the replica's VDD column. VSS runs from the replica's top rail, a substrate tap, to the lowest rail of the kit cells on two m1 straps 2.0 µm wide at the ends of the kit rows. The channel has no m1 but these straps.

The ports are labelled on metal in the top cell, the signals on m1 at the pad of their first kit pin and VDD and VSS on m2 on their straps. ``start``, ``early``, ``late``, ``wake``, DOWN, ``sampled`` and the other nets of the kit cells are labelled the same way, and ``ton`` and VBN on m3 on their columns in the replica, repeated in the top cell, so that a bench can probe each of them by name in the extracted netlist.

``make`` on revision a211fb5 gives ``bias_lock`` 1,179 devices, 151 transistors in the replica's rows and 1,028 inside 86 kit cells, in 165.345 µm by 120.620 µm. signoff's area figure is 19,998 µm². ``signoff run signoff/buck.toml --only drc,lvs,pex,lef`` passes it.

Limits
~~~~~~

- The kit cells stand over the right end of the replica only, so the cell's bounds leave about 128 µm by 79 µm above the capacitor rows and the ramps empty. Kit rows in two stacks side by side did not route with the grid router.
- The grid router routes each net once and starts again only with another order, without rip-up. Another placement of the kit cells may not route.
- In a trial with fill cells between the cells of the sequencer's rows, Magic's GDS output drew nsdm between a tap cell and the kit cells of the neighbouring row, which broke nsdm.1. The cell as drawn has no such place, but the DRC of a new arrangement of rows is the check.
