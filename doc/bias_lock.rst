TON line and bias lock
======================

``ton_line`` sets the on-time TON of the PMOS switch, about 300 ns, and ``bias_lock`` holds that delay to the CLK period. The lock runs a replica of the TON line against CLK and sets the BIAS code that all the delay lines of ``buck`` take, so that TON, the dead-time step and the turn-off step follow the CLK period rather than the process. Both cells take their ramp from one description in the block's parameter file, ``ton_ramp``, and their bias DAC from another, ``ton_mirror``.

TON line
--------

``ton_line`` is a ramp line like ``delay_line_off`` without a code. A rising edge at IN releases the ramp node from VDD, and a starving nfet on VBN discharges it into four nfet_01v8_lvt capacitor units of 5.0/4.0 µm, whose plates sit at VSS, until the trip inverter turns and two inverters take the edge to OUT. IN low resets the line. A traversal costs about 250 timepoints. The delay is fixed, with no trim code. The lock holds the replica, the same circuit, to 300 ns at every corner, and what is left between the TON line and the replica is the random mismatch of the two cells (section Matching), which a trim code could only take out with a measurement of each chip that nothing in ``buck`` makes.

The DAC is the 8-bit bias DAC of the delay lines (Delay lines, section Bias DAC), with pfet units of 1.68/2.0 µm in place of 0.84/1.0 µm and a VBN diode of eight nfets of 0.84/4.8 µm. The sink is two of the same nfets, so the ramp draws a quarter of the DAC's current. With the delay lines' diode of 0.84/0.3 µm and sink of 0.42/0.7 µm, the ramp currents of two cells at one code differed by 21 % (one sigma, 16 mismatch seeds at tt), and with these by 5 %.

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

The cell has 119 devices, 21 in the ramp and 98 in the DAC, and measures 165.3 µm by 32.5 µm, set by the reference row of the DAC with its larger units, from ``make`` on revision REVISION_BUILD. The ``ton`` bench searches the BIAS code whose delay lies nearest 300 ns on the extracted cell, with 5 fF on OUT, and prints the delay there, the delay at the next code and the step between them. The row ``bias_step_ton`` holds that step to at most 3 %. The figures are from the sign-off run on revision REVISION_SIGNOFF.

TON_TABLE

Bias lock
---------

Replica and phase detector
~~~~~~~~~~~~~~~~~~~~~~~~~~

The replica is a chain of four ramps on one DAC. Each ramp is started by the output of the one before it and reset when that output falls. The first is the TON ramp of ``ton_line`` itself, from ``start`` to ``ton``. The extension, nine units of 5.0/4.0 µm and one of 2.5/2.5 µm, brings the chain to ``early`` at about 98 % of the CLK period, and two short ramps of one 2.5/1.2 µm unit each take it on to ``middle`` and ``late``. The window from ``early`` to ``late`` spans 3.7 % to 4.3 % of the period over the corners and crossings, wider than the largest DAC step at the settled codes, 1.7 % at ff. The chain's delay to ``middle`` is 3.30 to 3.34 times the TON ramp's, in ngspice runs of the schematic at tt, ss, ff and the slow and cold and fast and hot crossings, so the middle of the window is one CLK period when the TON ramp takes 300 ns.

``start`` rises at a rising edge of CLK and falls at the next, so every compare runs the chain against one whole period and uses rising edges only. At the edge that ends ``start`` three flip-flops sample ``early``, ``middle`` and ``late``. An edge that has come before the sampling edge means that the replica is fast and needs less current. When ``start`` falls the chain resets before the next compare.

Acquisition and tracking
~~~~~~~~~~~~~~~~~~~~~~~~

While RST_N is low, every rising edge of CLK loads the start code, 128 on INIT0 to INIT7, into the counter and clears the sequencer's flip-flops, each of which takes its D through an and gate with RST_N. RST_N must therefore be low over at least one rising edge, and a pulse of RST_N between two edges changes nothing. The kit's flip-flop with an asynchronous reset, sky130_fd_sc_hd__dfrtp_1, missed edges of the phase counter in ngspice at ff at the tolerances of the lock bench, while sky130_fd_sc_hd__dfxtp_1 behind an and gate did not. After RST_N rises the lock acquires. A four-bit counter numbers the CLK cycles, and a compare runs every fourth cycle, with ``start`` high on the cycles of phase 3 modulo 4. At the rising edge after the sample the counter counts, and the next compare starts two cycles later, which gives the DAC 2 µs to settle to the new code.

The acquisition is the counter's non-restoring binary search (Counters, section Acquisition of the bias lock). The step is one bit below the lowest set bit of the code, STEP6 at 128 and STEP0 at the last step, and the count is down when ``middle`` had come. After seven compares the code is odd and within one code of the code whose ``middle`` meets the sampling edge. From then on a compare counts by one code and only when the replica lies outside its window, down when ``late`` had come and up when ``early`` had not. READY rises at the first compare that finds ``early`` come and ``late`` not, and from then on a compare runs only on the cycles of phase 15, one every 16 cycles. Since the window is wider than a step, some code lies inside it and the settled code holds still. The lock's DAC is on from RST_N's release until READY and afterwards from phase 14 to the end of each compare, and the compare's flip-flops then take their clock only from phase 14 to phase 1.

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

DEVICE_TABLE

Matching
--------

MATCH_TEXT

Lock bench
----------

LOCK_TEXT

Crossings
---------

CROSSING_TEXT

Layout
------

LAYOUT_TEXT

Limits
------

LIMITS_TEXT
