TON line and bias lock
======================

``ton_line`` sets the on-time TON of the PMOS switch, about 300 ns, and ``bias_lock`` holds that delay to the CLK period. The lock runs a replica of the TON line against CLK and sets the BIAS code that all the delay lines of ``buck`` take, so that TON follows the CLK period rather than the process. The dead-time and turn-off lines take the same code, but their steps follow the TON line only as far as their own circuits track it, and at the lock's code they move with the corner (Delay lines, section Bias DAC). Both cells take their ramp from one description in the block's parameter file, ``ton_ramp``, and their bias DAC from another, ``ton_mirror``.

TON line
--------

``ton_line`` is a ramp line like ``delay_line_off`` without a code. A rising edge at IN releases the ramp node from VDD, and a starving nfet on VBN discharges it into four nfet_01v8_lvt capacitor units of 5.0/4.0 µm, whose plates sit at VSS, until the trip inverter turns and two inverters take the edge to OUT. IN low resets the line. A run of the ``ton`` bench, one traversal after the DAC has settled, takes about 250 timepoints. The delay is fixed, with no trim code. The lock holds the replica, the same circuit, to 300 ns at every corner, and what is left between the TON line and the replica is the random mismatch of the two cells (section Matching), which a trim code could only take out with a measurement of each chip that nothing in ``buck`` makes.

The DAC is the 8-bit bias DAC of the delay lines (Delay lines, section Bias DAC), with pfet units of 1.68/2.0 µm in place of 0.84/1.0 µm and a VBN diode of eight nfets of 0.84/4.8 µm. The sink is two of the same nfets, so the ramp draws a quarter of the DAC's current. The turn-off line's settled code spreads by about ±30 % of the current with mismatch, mostly from its sink of 0.42/0.7 µm against the VBN diode of 0.84/0.3 µm (Delay lines, section Mismatch), so the TON line takes long devices in strong inversion for both.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - IN
     - input
     - a rising edge starts the delay, low resets the line and holds the ramp at VDD
   * - OUT
     - output
     - rises TON after IN
   * - BIAS0 to BIAS7
     - input
     - bias code from ``bias_lock``, a higher code gives more current and a shorter delay
   * - EN
     - input
     - high turns the bias DAC on
   * - VDD
     - supply
     - controller supply
   * - VSS
     - ground
     - controller ground and substrate

The cell has 119 devices, 14 in the ramp and 105 in the DAC, and measures 165.3 µm by 32.5 µm, set by the reference row of the DAC with its larger units, from ``make`` on revision 44c274f. The ``ton`` bench searches the BIAS code whose delay lies nearest 300 ns on the extracted cell, with 5 fF on OUT, and prints the delay there, the delay at the next code and the step between them. The row ``bias_step_ton`` holds that step to at most 3 %. The figures are from the sign-off run on revision 44c274f.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - BIAS code nearest 300 ns
     - 63
     - 122
     - 24
   * - delay at that code (ns)
     - 298.89
     - 300.47
     - 297.80
   * - delay at the next code (ns)
     - 295.87
     - 298.74
     - 292.93
   * - step to the next code (%)
     - 1.01
     - 0.58
     - 1.63
   * - timepoints of the run
     - 250
     - 245
     - 258

Bias lock
---------

Replica and phase detector
~~~~~~~~~~~~~~~~~~~~~~~~~~

The replica is a chain of four ramps on one DAC. Each ramp is started by the output of the one before it and reset when that output falls. The first is the TON ramp of ``ton_line`` itself, from ``start`` to ``ton``. The extension, nine units of 5.0/4.0 µm and one of 2.5/2.5 µm, brings the chain to ``early`` at about 98 % of the CLK period, and two short ramps of one 2.5/1.2 µm unit each take it on to ``middle`` and ``late``. The window from ``early`` to ``late`` spans 3.7 % to 4.3 % of the period over the corners and crossings, wider than the largest DAC step at the settled codes, 1.7 % at ff. The chain's delay to ``middle`` is 3.30 to 3.34 times the TON ramp's, in ngspice runs of the schematic at tt, ss, ff and the slow and cold and fast and hot crossings, so the middle of the window is one CLK period when the TON ramp takes 300 ns.

``start`` rises at a rising edge of CLK and falls at the next, so every compare runs the chain against one whole period and uses rising edges only. At the edge that ends ``start`` three flip-flops sample ``early``, ``middle`` and ``late``. An edge that has come before the sampling edge means that the replica is fast and needs less current. When ``start`` falls the chain resets before the next compare.

Acquisition and tracking
~~~~~~~~~~~~~~~~~~~~~~~~

While RST_N is low, every rising edge of CLK loads the start code, 128 on INIT0 to INIT7, into the counter and clears the sequencer's flip-flops, each of which takes its D through an and gate with RST_N. RST_N must therefore be low over at least one rising edge, and a pulse of RST_N between two edges changes nothing. The kit's flip-flop with an asynchronous reset, sky130_fd_sc_hd__dfrtp_1, missed edges of the phase counter in ngspice at ff at the tolerances of the lock bench, while sky130_fd_sc_hd__dfxtp_1 behind an and gate did not. After RST_N rises the lock acquires. A four-bit counter numbers the CLK cycles, and a compare runs every fourth cycle, with ``start`` high on the cycles of phase 3 modulo 4. At the rising edge after the sample the counter counts, and the next compare starts two cycles later, which gives the DAC 2 µs to settle to the new code.

The acquisition is the counter's non-restoring binary search (Counters, section Acquisition of the bias lock). The step is one bit below the lowest set bit of the code, STEP6 at 128 and STEP0 at the last step, and the count is down when ``middle`` had come. After seven compares the code is odd and within one code of the code whose ``middle`` meets the sampling edge. From then on a compare counts by one code and only when the replica lies outside its window, down when ``late`` had come and up when ``early`` had not. READY rises at the first compare that finds ``early`` come and ``late`` not, and from then on a compare runs only on the cycles of phase 15, one every 16 cycles. Since the window is wider than a step, some code lies inside it and the settled code holds still. The lock's DAC is on while READY is low, during the reset too, and afterwards from phase 14 to the end of each compare, and the compare's flip-flops then take their clock only from phase 14 to phase 1.

READY rises 33 cycles after the release of RST_N when the search ends inside the window and four cycles later for each compare after it, within the 64 cycles of vietile architecture, section Start-up. During the acquisition both switches of ``buck`` stay off, and the start-up of the converter waits for READY.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Cycle after release
     - Event
   * - 1 to 3
     - phase 1 to 3, the DAC on at code 128
   * - 3
     - ``start`` high, the chain runs against the period
   * - 4
     - ``early``, ``middle`` and ``late`` sampled, ``start`` low
   * - 5
     - the counter steps by 64, down if ``middle`` had come
   * - 7 to 29
     - six more compares every fourth cycle, by 32 down to 1
   * - 31 to 33
     - the first compare at the odd code, READY if the replica lies inside the window
   * - every 16 cycles after READY
     - a tracking compare at phase 15, the DAC woken at phase 14

A start code other than 128 is loaded the same way. An odd start code skips the search and tracks from the first compare, by one code every fourth cycle until the replica lies inside the window.

The counter and the sequencer change on the rising edge of CLK. The phase counter, the compare's flip-flops and the counter each take their clock through a sky130_fd_sc_hd__dlclkp_1 clock gate, the phase counter's always open, so that every flip-flop of the lock sees its clock at the same delay after CLK and a phase bit or a sample can't change before the flip-flops that read it have sampled it.

Pins
~~~~

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - CLK
     - input
     - 1 MHz clock, the lock's reference, rising edges only
   * - RST_N
     - input
     - low loads INIT0 to INIT7 at each rising edge of CLK and clears the sequencer
   * - INIT0 to INIT7
     - input
     - start code, 128 for the acquisition
   * - BIAS0 to BIAS7
     - output
     - bias code for ``ton_line`` and the delay lines, BIAS0 the least significant bit
   * - READY
     - output
     - high once the replica lies inside its window after the acquisition
   * - VDD
     - supply
     - controller supply
   * - VSS
     - ground
     - controller ground and substrate

Registers
~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 22 22 56

   * - Register
     - Kit cell
     - Contents
   * - ``phase0`` to ``phase3``
     - dfxtp_1
     - the CLK cycle modulo 16
   * - ``start``
     - dfxtp_1
     - high for the cycle of a compare
   * - ``sampled``
     - dfxtp_1
     - high for the cycle after a compare, in which the counter may count
   * - ``early_sample``, ``middle_sample``, ``late_sample``
     - dfxtp_1
     - the replica's edges at the edge that ends ``start``
   * - ``tracking``
     - dfxtp_1
     - high once the code is odd, after the search's last step
   * - READY
     - dfxtp_1
     - high once a compare found the replica inside the window
   * - BIAS0 to BIAS7
     - sdfxtp_1
     - the bias code, in ``counter_bias``'s slices

Devices
~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - Part
     - Devices
     - Contents
   * - replica ramps
     - 56
     - the TON ramp, the extension and the two halves of the window, each with its sink of two 0.84/4.8 µm nfets, start switch, reset pfet, trip inverter and two output inverters
   * - bias DAC
     - 105
     - ``ton_mirror``, the delay lines' DAC with eight VBN diode fingers
   * - counter
     - 538
     - the slices and end logic of ``counter_bias`` (Counters, section Devices)
   * - phase counter
     - 184
     - a clock gate, four flip-flops with their and gates and the next-state logic
   * - compare
     - 228
     - the compare's clock gate, ``start`` and ``sampled``, the three samples, the decodes of ``go`` and ``wake`` and the count logic
   * - state
     - 90
     - ``tracking`` and READY with their logic, the tie cell
   * - step decode
     - 98
     - the chain of the lowest set bit and the step inputs

The cell has 1,299 devices, 161 transistors of its own and 1,138 inside 99 kit cells, from ``make`` on revision 44c274f. vietile architecture, section Budgets, gives the TON line, the bias lock and the mirror DAC 450 devices, with the counter counted among the counters. Without the counter the two cells hold 880 devices, 430 over that budget. The sequencer of 600 devices is most of it, and its eleven flip-flops with their and gates take 330. The budget's line holds one DAC, and these cells hold two.

Matching
--------

The TON line and the replica are the same circuit from one description, ``ton_ramp`` and ``ton_mirror``, each with its own DAC on the shared BIAS code, so the lock takes out the replica's error but not the difference between the two cells. ``make ton-match`` (study/ton_match.py) runs the schematic of ``ton_line`` and the transistor part of ``bias_lock``, cut out of its schematic, from one edge at BIAS 57 with 20 mismatch seeds at tt. It prints for each seed the two delays, the difference of the two cells' VBN 100 ns into the ramp, and the ratio of the two ramps' spans from VDD to the ramp voltage at which the trip inverter turns. The figures are from that run on revision 44c274f.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure over 20 seeds
     - Mean
     - Sigma
   * - TON line against the replica
     - −0.91 %
     - 5.55 %
   * - VBN, TON line less replica
     -
     - 4.66 mV
   * - ramp span ratio, from the trip inverters
     -
     - 1.40 %

The delays differed by −11.20 % to +10.29 %. Most of the difference comes from the two DACs' reference currents, seen as VBN, and the trip inverters of 0.42/0.5 µm devices add about 1.4 %.

After the lock TON therefore lies within the lock's own error of 300 ns, with a further spread of about 5.6 % sigma from chip to chip, about ±17 % at three sigma. IPK and the charge of a pulse move with it, inside the range of 14 mA to 32 mA that VIN and L already span (vietile architecture, section Plan values). A TON line and a replica on one DAC would leave only the ramps' part of the spread. That needs the two ramps in one cell, which the present split into ``ton_line`` and ``bias_lock``, each with a DAC of its own, does not give.

Lock bench
----------

The ``lock`` bench runs the extracted ``bias_lock`` from reset. CLK runs at 1 MHz with 0.2 ns edges, RST_N rises at 2.2 µs after two rising edges that load 128, and BIAS0 to BIAS7 and READY carry 5 fF each. The long run goes on to 100 µs, through the acquisition and four tracking compares, at a relative tolerance of 1e-3 with trtol=1 and a step cap of 50 ns. It reads the code, READY and ``start`` 50 ns before every rising edge. A second run starts from the settled code with a relative tolerance of 1e-4 and a 20 ns cap and measures the replica's TON delay, from ``start`` to ``ton`` at VDD/2, at its first compare. The post step, benches/lock.py, gives the cycles from the release of RST_N to READY, the code changes after READY, the settled code and the TON error against 300 ns. It refuses a log in which READY never rises or falls again, in which fewer than four compares follow READY, in which a code reads between the levels, or whose second run used another code. ``tests/lock_test.py`` checks it on made-up logs, with cases just inside and just past ±3 %.

The own rows ``lock_error`` (within ±3 %), ``lock_settled`` (no change) and ``lock_acquisition`` (at most 64 cycles) hold the bench's figures at tt, ss and ff. The figures are from the sign-off run on revision 44c274f.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - settled BIAS code
     - 63
     - 121
     - 23
   * - replica's TON delay (ns)
     - 299.37
     - 303.16
     - 303.78
   * - lock_error_pct
     - −0.21
     - +1.05
     - +1.26
   * - cycles from RST_N to READY
     - 33
     - 33
     - 33
   * - code changes over 4 tracking compares
     - 0
     - 0
     - 0
   * - timepoints, long run and second run
     - 10,672 and 1,362
     - 10,597 and 1,216
     - 10,579 and 1,308
   * - bench time on eight shared cores (s)
     - 344
     - 339
     - 375

After the sign-off run, ``make test`` runs ``tests/lock_compare.py``, which simulates the extracted ``ton_line`` at the BIAS code on which the lock settled at tt and compares its delay with the replica's from the bench. They must agree within 5 %, which catches a factor of 2 and a measurement on the wrong edge. In the run on revision 44c274f the TON line took 298.89 ns at BIAS 63 against 299.37 ns for the replica.

A TON line and a replica that match exactly would settle where the window's middle meets the CLK period, and the error would be the chain's own ratio error, −0.1 % at tt, −0.5 % at ss and +0.2 % at ff in the schematic, plus up to one code. The search's last step leaves the middle within one code of the sampling edge, and tracking stops at the first code inside the window, so the settled delay can lie anywhere within the window's half width, about 2 %, of 300 ns.

Crossings
---------

``make crossings`` ran both cells' benches on the extracted cells at the four crossings of vietile architecture, section Corners, on revision 44c274f (doc/crossings.rst). Every run passed its rows. The crossings of the passives against the transistors gave the same figures as ss and ff, as for the other cells.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Figure
     - ss, 1.35 V, −40 °C
     - ff, 1.35 V, 85 °C
     - ss, 1.35 V, 85 °C, low R and C
     - ff, 1.65 V, −40 °C, high R and C
   * - ``ton`` BIAS code nearest 300 ns
     - 180
     - 78
     - 122
     - 24
   * - ``ton`` step to the next code (%)
     - 0.41
     - 0.83
     - 0.58
     - 1.63
   * - ``lock`` settled BIAS code
     - 181
     - 77
     - 121
     - 23
   * - ``lock`` replica's TON delay (ns)
     - 300.72
     - 302.74
     - 303.16
     - 303.78
   * - lock_error_pct
     - +0.24
     - +0.92
     - +1.05
     - +1.26
   * - cycles to READY
     - 33
     - 33
     - 33
     - 33
   * - code changes after READY
     - 0
     - 0
     - 0
     - 0

The settled codes span 23 at ff to 181 at slow and cold, 55 to 213 LSB of current, a ratio of 3.9, inside the DAC's 255 codes with 74 codes to spare at the top.

Layout
------

The cell has two blocks, one above the other. The kit cells of the counter and the sequencer stand in rows from y = 0 upwards, drawn into ``bias_lock`` itself. The transistor rows of the replica and its DAC stand below them as the subcell ``bias_lock_replica``. A channel between the two blocks joins the nets that they share: ``start``, ``early``, ``middle``, ``late``, ``wake``, BIAS0 to BIAS7, VDD and VSS. The tiler is lib/tiler/bias_lock.tcl, and it takes the cell's entry of the block's parameter file.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Part
     - Contents
   * - kit cells
     - 31 rows of the kit's 2.72 µm site, 22.08 µm wide and 84.32 µm high. From the bottom: the eight counter slices, two rows each, with the step gates of bit k at the end of the gate row of slice k; then the counter's end row, the three rows of the state, the six rows of the compare and the five rows of the phase counter, in the order of the schematic's parts
   * - channel
     - 9.1 µm high. One m2 track for each of the 13 shared signal nets, a VDD strap above the tracks and two VSS straps
   * - replica
     - ``bias_lock_replica``, 165.345 µm wide and 33.6 µm high, four pairs of rows of the row tiler (doc/rows.rst). From the bottom: the capacitor units of the TON ramp and of the two halves of the window, those of the extension, the four ramps with their discharge, trip inverter and two output inverters as groups, and the DAC in the common-centroid order of ``ton_line``

The step gates of bit k, ``step_lower_k`` and ``step_k``, or ``step_0`` and ``step_track`` for bit 0, sit at the end of the gate row of slice k, so that STEP_k, BIAS_k and the chain of the lowest set bit stay within a few rows. The kit's tap cell stands at both ends of every row and wherever a cell would reach more than 13 µm from the last tap, as in the counter tiler. The rows, their grid and their routing are the counter tiler's, ``vietile::tiler::kit_rows`` (doc/counter.rst), with three changes.

- The rows are 22.08 µm wide, 4.6 µm more than the widest row, so that the nets that leave the block find room beyond the slices.
- The m1 levels differ from row to row. The slices and the end keep the counter's levels at 0.90 µm, 1.36 µm and 1.82 µm above the lower rail. The sequencer's rows take four levels, at 0.56 µm, 1.02 µm, 1.48 µm and 1.94 µm. sky130_fd_sc_hd__dfrtp_1 has first metal of its own from 1.075 µm to 1.985 µm over most of its width, with D under it, so a row that holds one takes its levels at 0.75 µm, 1.21 µm, 1.67 µm and 2.13 µm. The lowest of them reaches D, and its wire runs along the m1 of RESET_B. Rows that are turned upside down take their levels mirrored.
- The 13 shared signal nets also run to exits on the lowest rail, the m2 of every second node left of the supply straps, in the order of the mean x of their pins. The grid keeps the m2 of an exit for its net before any net is routed.

The routing of the kit cells starts again once, with the net that found no path first.

The channel lies between the top edge of the replica and the lowest rail of the kit cells. Each shared signal net leaves the kit cells through a via2 on its exit and runs down on m3 to its own m2 track, 0.28 µm wide at a pitch of 0.50 µm, along the track to a via2 on its column from the replica, and down that column into the replica's rows. The row tiler takes the columns of these nets, and the column that joins the replica's VDD rails, on to its top edge, and keeps every other column 0.63 µm away from them. The kit cells stand where no such column comes within 0.73 µm of an exit, at the x that makes the tracks shortest, which is over the right end of the replica, above the DAC's switches. The tracks are stacked in the order of their exits. The kit cells' VDD strap runs on down into the channel to an m2 strap 0.60 µm wide above the tracks, which meets the replica's VDD column. VSS runs from the replica's top rail, a substrate tap, to the lowest rail of the kit cells on two m1 straps 2.0 µm wide at the ends of the kit rows. The channel has no m1 but these straps.

The ports are labelled on metal in the top cell, the signals on m1 at the pad of their first kit pin and VDD and VSS on m2 on their straps. ``start``, ``early``, ``middle``, ``late``, ``wake``, DOWN, ``sampled`` and the other nets of the kit cells are labelled the same way, and ``ton`` and VBN on m3 on their columns in the replica, repeated in the top cell, so that a bench can probe each of them by name in the extracted netlist.

``make`` on revision 44c274f gives ``bias_lock`` 1,299 devices, 161 transistors in the replica's rows and 1,138 inside 99 kit cells, in 165.345 µm by 126.975 µm. signoff's area figure is 21,048 µm², and the sign-off run on that revision passes its DRC, LVS and LEF.

Limits
------

- The TON line and the replica each have a DAC of their own, so TON spreads from chip to chip with a sigma of about 5.6 % after the lock (section Matching, design review finding V1).
- The TON line, the lock and their DACs hold 880 devices against the 450 of their budget line, and the lock bench takes about 6 minutes a corner on eight shared cores against the 4 core-minutes that the lock and count benches have at three corners (design review findings U4 and V2).
- The search leaves ``middle`` within one code of the sampling edge. Where a code is larger than half the window, below about code 23, the settled code can put ``early`` or ``late`` within a few tens of ps of the sampling edge. ``tests/lock_logic.tcl`` lists the smallest margins over all targets.
- An odd start code skips the search and tracks at one code every fourth cycle, so from a code more than about 15 codes off READY comes later than 64 cycles.
- RST_N must be low over at least one rising edge of CLK. A shorter pulse changes nothing.
- The lock's DAC wakes one cycle before each tracking compare. Its wake time with the larger VBN diode is not measured on its own. The tracking compares of the lock bench include it at tt, ss and ff.
- The setup and hold margins of the sequencer's kit cells are not timed. ``tests/lock_logic.tcl`` uses round delays.
- The lock bench has not been run with mismatch, and a far start and a long tracking run are left for ``make settle``.
- The kit cells stand over the right end of the replica only, so the cell's bounds leave about 128 µm by 84 µm above the capacitor rows and the ramps empty. Kit rows in two stacks side by side did not route with the grid router.
- The grid router routes each net once and starts again only with another order, without rip-up. Another placement of the kit cells may not route.
- In two arrangements of the sequencer's rows a tap cell stood under the edge between two kit cells of the neighbouring row, and Magic's GDS output drew nsdm there that broke nsdm.1. In the cell as drawn the inverter of the phase counter's first bit shares a row with that bit's flip-flop, which moves the tap, and DRC is the check of any new arrangement.
