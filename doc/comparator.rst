Clocked comparators
===================

``buck`` has two clocked comparators, both drawn by the StrongARM leaf from their descriptions in the block's parameter file. ``comparator_vout`` is the comparator of the PFM loop. At each rising edge of CLK it compares VOUT with the active threshold, VL or VH, and holds its decision on Q until the next rising edge. Its input pair is nfet_01v8_lvt, for a common mode near 0.8 V. ``comparator_vx`` compares VX with PGND for the dead-time and turn-off loops, one instance for each loop. Its input pair is pfet_01v8, for a common mode near 0 V, and it is the complement of ``comparator_vout``, with a NOR RS latch and a decision on each falling edge of CLKB. Neither cell draws static current, and both work with VDD from 1.35 V to 1.65 V.

Operation
---------

In ``comparator_vout`` the tail device is off while CLK is low, and four reset pfets hold the latch outputs ``out_p`` and ``out_n`` and the pair drains ``side_p`` and ``side_n`` at VDD. Both NAND inputs are then high, so the RS latch keeps the last decision. When CLK rises the tail turns on and the input pair discharges ``side_p`` and ``side_n`` at rates set by INP and INN. The cross-coupled nfets and pfets regenerate the difference, and the output on the side of the higher input falls. If INP is above INN, ``out_p`` falls and Q is set high. If INN is above INP, ``out_n`` falls and QB is set high.

``comparator_vx`` swaps every nfet for a pfet and VDD for VSS. While CLKB is high four reset nfets hold ``out_p``, ``out_n``, ``side_p`` and ``side_n`` at VSS, and both NOR inputs are low. When CLKB falls the pfet tail turns on and the pfet pair charges ``side_p`` and ``side_n``, faster on the side of the lower input. The output on the side of the higher input rises, so again Q is set high when INP is above INN. In the converter INP is VX and INN is PGND.

In each NAND the nfet driven by ``out_p`` or ``out_n`` sits next to VSS and the nfet driven by the other output of the RS latch sits next to the output. With the opposite order the load that a NAND presents to ``out_p`` and ``out_n`` depended on the previous decision, which gave about 6 mV of hysteresis on the schematic. The NOR of ``comparator_vx`` keeps the same order in its pfet stack. Its parallel nfets have their drains on Q or QB, so their gate capacitance still depends on the last decision. They are nfet_01v8_lvt of 0.84/0.15 µm, so that the NOR switches as soon as the winning output passes about 0.7 V at ss and −40 °C.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Direction
     - Function
   * - INP
     - input
     - positive input, VOUT or the threshold in ``comparator_vout``, VX in ``comparator_vx``
   * - INN
     - input
     - negative input, PGND in ``comparator_vx``
   * - CLK
     - input
     - ``comparator_vout`` only. A rising edge starts a decision, and low resets the latch.
   * - CLKB
     - input
     - ``comparator_vx`` only. A falling edge starts a decision, and high resets the latch.
   * - Q
     - output
     - high when INP was above INN at the last decision
   * - QB
     - output
     - complement of Q
   * - VDD
     - supply
     - controller supply
   * - VSS
     - ground
     - controller ground and substrate

The nets ``tail``, ``side_p``, ``side_n``, ``out_p`` and ``out_n`` are labelled in the top cell of both cells for probing.

Devices
-------

The sizes are those of the cells' descriptions in the block's parameter file, from which both the layout and the schematic are built. The devices of the pair's type form the input row next to the pair, and the others the far row.

.. list-table::
   :header-rows: 1
   :widths: 18 22 22 38

   * - Description key
     - ``comparator_vout``
     - ``comparator_vx``
     - Role
   * - ``pair``
     - nfet_01v8_lvt, 2.75/0.5 µm
     - pfet_01v8, 4.0/1.0 µm
     - input pair, 8 fingers a side in the order of ``pattern`` with a dummy at each end
   * - ``tail``
     - nfet_01v8, 1 finger of 2.0/0.15 µm
     - pfet_01v8, 4 fingers of 2.0/0.15 µm
     - clocked tail switch
   * - ``latch_n``
     - nfet_01v8_lvt, 2 × 2.0/0.5 µm
     - nfet_01v8_lvt, 1 × 2.0/0.35 µm
     - cross-coupled latch nfets
   * - ``latch_p``
     - pfet_01v8, 2 × 2.0/0.15 µm
     - pfet_01v8, 2 × 2.0/0.15 µm
     - cross-coupled latch pfets
   * - ``reset``
     - pfet_01v8, 0.42/0.15 µm
     - nfet_01v8_lvt, 0.42/0.5 µm
     - reset of ``out_p``, ``out_n``, ``side_p`` and ``side_n``
   * - ``nand_n``, ``nand_p`` or ``nor_p``, ``nor_n``
     - NAND, nfet 0.84/0.15 µm, pfet 0.84/0.15 µm
     - NOR, pfet 2 × 0.84/0.15 µm, nfet_01v8_lvt 0.84/0.15 µm
     - RS latch

The latch devices of the pair's type have their sources on the pair drains. The pair is common-centroid along its row. The dummies have their gate on the rail that the tail switches, VSS or VDD, and both diffusion sides on ``tail``. They are written into the schematic as well, because the sign-off LVS keeps them. The build counts 39 devices in ``comparator_vout`` and 44 in ``comparator_vx``, dummies included.

Layout
------

The pair tiler draws the input pair along the bottom edge. Above it lies the input row (the tail in the middle, then the input row's latch devices and RS latch devices), the tap of the rail that the tail switches, the far row and its tap. In ``comparator_vout`` these are the nfet row, the substrate tap, the pfets in the n-well and the well tap. In ``comparator_vx`` one n-well covers the pair, the pfet row and the well tap, and the nfet row and the substrate tap lie above it, with the nfet diffusion 0.34 µm from the well's edge. A substrate guard ring tied to VSS surrounds each cell.

Everything is drawn in mirror symmetry about the vertical axis. The pair's drain tracks are stacked between tail tracks, the input tracks twist at the middle of the row, and the core tracks that cross the axis twist on it, so that each net of one half sees the same neighbours as its partner. The tracks of ``out_p`` and ``out_n`` twist with an empty level between them, which cut their coupling from 3.8 fF to 2.8 fF in ``comparator_vout`` and from 3.9 fF to 2.2 fF in ``comparator_vx``. Before these measures the extracted ``comparator_vout`` had a systematic offset of 2.6 mV at tt, and after them it had −0.06 mV, the same as the schematic. With the sizes of Decision time below, the extracted ``comparator_vout`` has +0.06 mV at tt and ss, +0.19 mV at ff and −0.06 mV at ss, 1.35 V and −40 °C, and ``comparator_vx`` has −0.31 mV at tt, ss and ff and −0.06 mV at ss, 1.35 V and −40 °C (``signoff sim signoff/crossings.toml offset_vout offset_vx --samples 0`` at those four corners on revision b7fd47f).

Ports are labelled on metal in the top cell. The guard rings and the reasons for their kind are described in Guard rings, section Rings of the comparators.

Results
-------

All figures in this section come from the sign-off run of revision b7fd47f, ``signoff run signoff/buck.toml`` with signoff 1.6c, on the netlists extracted from the layouts. The offset is taken over 40 fixed-seed mismatch samples at each corner. The offset rows of the specification allow ±20 mV for the mean and 3 sigma, and the design target of both cells is 10 mV, half of it. The cold column is the slow and cold crossing, ss at 1.35 V and −40 °C, where the project's own rows ``offset_vout_cold`` and ``offset_vx_cold`` hold the same limits.

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 10 10 10 10 10 10

   * - Figure
     - vout tt
     - vout ss
     - vout ff
     - vout cold
     - vx tt
     - vx ss
     - vx ff
     - vx cold
   * - offset mean
     - 0.03 mV
     - −0.03 mV
     - 0.11 mV
     - −0.07 mV
     - −0.21 mV
     - −0.14 mV
     - −0.18 mV
     - 0.04 mV
   * - offset sigma
     - 2.16 mV
     - 2.19 mV
     - 2.15 mV
     - 2.13 mV
     - 2.66 mV
     - 2.57 mV
     - 2.49 mV
     - 1.99 mV
   * - offset mean + 3 sigma
     - 6.50 mV
     - 6.54 mV
     - 6.55 mV
     - 6.30 mV
     - 7.77 mV
     - 7.58 mV
     - 7.29 mV
     - 6.02 mV
   * - offset mean − 3 sigma
     - −6.44 mV
     - −6.60 mV
     - −6.33 mV
     - −6.45 mV
     - −8.18 mV
     - −7.86 mV
     - −7.65 mV
     - −5.94 mV
   * - clock to Q at 1 mV
     - 1.13 ns
     - 1.70 ns
     - 0.79 ns
     - 2.29 ns
     - 1.81 ns
     - 2.66 ns
     - 1.28 ns
     - 4.55 ns
   * - kickback through 10 kΩ
     - 271 mV
     - 248 mV
     - 388 mV
     - not run
     - 468 mV
     - 292 mV
     - 721 mV
     - not run

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Figure
     - ``comparator_vout``
     - ``comparator_vx``
   * - area with the guard ring
     - 310.0 µm², 16.66 µm × 18.08 µm
     - 510.6 µm², 25.95 µm × 19.24 µm
   * - wiring capacitance
     - 75.9 fF
     - 120.4 fF
   * - supply energy a decision at tt
     - 361 fJ
     - 646 fJ
   * - fault
     - ``half_width_input`` caught, mean − 3 sigma of −50.2 mV at ff
     - none planted

The clock to Q rows are the project's own, ``decision_vout`` and ``decision_vx`` at tt, ss and ff and ``decision_vout_cold`` and ``decision_vx_cold`` at the crossing, each at most 5 ns. The energy is the charge drawn from VDD over one clock period that holds a decision and the following reset, times VDD, with 1 mV at the input and 5 fF on each output. It was compared with a second simulation in ``tests/decision_energy.py``, run by ``make test``, in which VDD is a charged 100 pF capacitor and the energy is taken from its loss of stored energy over the same period. On the extracted cells at tt the two agree within 0.4 % for ``comparator_vout`` and 1.5 % for ``comparator_vx``.

Decision time
-------------

The ``timing_vout`` and ``timing_vx`` benches make three decisions, low, high and low, with INN at the common mode and INP at the overdrive, and 5 fF on Q and on QB for the gate inputs of the sequencer and their wiring. The time from the clock edge to Q is taken from the clock edge through VDD/2 to Q or QB rising through VDD/2, and the slower of the two rising outputs counts. The latch time is taken from the same edge to the point where ``out_p`` and ``out_n`` are VDD/2 apart. ``comparator_vout`` has 20 ns of each 40 ns clock period high and ``comparator_vx`` 10 ns of each 20 ns low. The table gives the figures of the cells as first built and as they are now, on the extracted cells without mismatch, from ``signoff sim signoff/crossings.toml timing_vout timing_vx`` at four corners with the benches of revision b7fd47f, on revision dc5911a and on revision b7fd47f.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - tt
     - ss
     - ff
     - ss, 1.35 V, −40 °C
   * - ``comparator_vout`` first build, clock to Q at 1 mV
     - 4.43 ns
     - 6.89 ns
     - 3.10 ns
     - wrong decision
   * - ``comparator_vout`` first build, latch at 1 mV
     - 1.22 ns
     - 1.89 ns
     - 0.82 ns
     - wrong decision
   * - ``comparator_vout``, clock to Q at 1 mV
     - 1.13 ns
     - 1.70 ns
     - 0.79 ns
     - 2.29 ns
   * - ``comparator_vout``, latch at 1 mV
     - 0.97 ns
     - 1.45 ns
     - 0.67 ns
     - 1.90 ns
   * - ``comparator_vout``, clock to Q at 10 mV
     - 0.91 ns
     - 1.33 ns
     - 0.65 ns
     - 1.42 ns
   * - ``comparator_vx`` first build, clock to Q at 1 mV
     - 2.45 ns
     - 3.72 ns
     - 1.70 ns
     - 8.36 ns
   * - ``comparator_vx`` first build, latch at 1 mV
     - 1.73 ns
     - 2.57 ns
     - 1.21 ns
     - 6.74 ns
   * - ``comparator_vx``, clock to Q at 1 mV
     - 1.81 ns
     - 2.66 ns
     - 1.28 ns
     - 4.55 ns
   * - ``comparator_vx``, latch at 1 mV
     - 1.46 ns
     - 2.12 ns
     - 1.04 ns
     - 3.75 ns
   * - ``comparator_vx``, clock to Q at 10 mV
     - 1.49 ns
     - 2.14 ns
     - 1.08 ns
     - 3.25 ns

The supply energy a decision at tt was 374 fJ in the first ``comparator_vout`` and 532 fJ in the first ``comparator_vx``, and is now 361 fJ and 646 fJ. The larger pair of ``comparator_vx`` draws the difference.

Decision at ss, 1.35 V and −40 °C
---------------------------------

At the slow and cold crossing a pfet_01v8 of 0.15 µm needs a gate drive of 0.97 V for 0.1 µA per square, an nfet_01v8 0.75 V and an nfet_01v8_lvt of 0.35 µm 0.58 V (a dc sweep of single devices with the ss models at −40 °C). The two thresholds of the latch add up to more than VDD, so while both outputs sit between them neither device of the latch is in strong inversion, and the outputs regenerate on subthreshold currents. Four things made the first cells slow or wrong there, each found by ngspice runs of the extracted cells with internal nets printed, or with a group of wiring capacitances deleted from the extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 22 42 36

   * - Limit
     - Seen in the first build
     - Change
   * - RS latch of ``comparator_vout``
     - The NAND pfets of 0.42/1.0 µm took 2.9 ns at tt and 4.4 ns at ss to pull Q up after the latch had decided.
     - NAND pfets of 0.84/0.15 µm, which have less gate area than before.
   * - reset of ``comparator_vout``
     - The reset pfets of 0.42/0.5 µm needed about 18 ns at the crossing to bring ``out_n`` and ``side_n`` back to VDD after a decision. At the next edge ``out_n`` still stood 16 mV below ``out_p``, and a 1 mV input was decided the wrong way.
     - Reset pfets of 0.42/0.15 µm.
   * - regeneration in both cells
     - Both outputs stalled between the two thresholds, near 0.7 V in ``comparator_vout`` and near 0.5 V in ``comparator_vx``, for 3 ns to 4 ns.
     - Latch nfets of nfet_01v8_lvt, 2.0/0.5 µm in ``comparator_vout`` and 2.0/0.35 µm in ``comparator_vx``, whose threshold of 0.56 V to 0.58 V narrows the stall. In ``comparator_vx`` smaller latch devices (2 pfets and 1 nfet a side) and 4 tail fingers, with a pair of 4.0 µm fingers that keeps the offset of the first build.
   * - output load of the latch in ``comparator_vx``
     - Of the 15.4 fF of wiring on each latch output, 3.9 fF lay between ``out_p`` and ``out_n``, whose tracks ran side by side. Deleting that capacitance from an extracted netlist shortened the decision at the crossing from 5.93 ns to 4.77 ns.
     - The two tracks twist with an empty level between them, and the NOR nfets are nfet_01v8_lvt of 0.84/0.15 µm, so that the RS latch follows the winning output sooner.

The tail was not a limit. A stronger tail shortened the decision in ``comparator_vx`` by about as much as it raised the offset, and the first build's reset of ``comparator_vx``, nfets of 0.42/0.5 µm, kept its outputs clear of the next decision. The following variants of ``comparator_vx`` were built on the layout with the twisted latch outputs and run with ``timing_vx`` at the crossing and at tt and ``offset_vx`` at tt. All have a reset of nfet_01v8_lvt 0.42/0.5 µm and NOR pfets of 2 × 0.84/0.15 µm. They were not kept.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Tail, latch pfets, latch nfets and NOR nfets
     - Clock to Q at the crossing
     - Clock to Q at tt
     - Offset at tt
   * - 4, 4, 2 × 2.0/0.35 lvt, 0.42/0.15 lvt
     - 5.68 ns
     - 1.84 ns
     - mean − 3 sigma −6.68 mV, 40 samples
   * - 6, 4, 2 × 2.0/0.35 lvt, 0.42/0.15 lvt
     - 5.36 ns
     - 1.68 ns
     - not run
   * - 6, 2, 1 × 2.0/0.35 lvt, 0.42/0.15 lvt
     - 4.45 ns
     - 1.61 ns
     - sigma 3.91 mV, 40 samples
   * - 4, 2, 1 × 2.0/0.35 lvt, 0.42/0.15 lvt
     - 4.67 ns
     - 1.74 ns
     - sigma 3.09 mV, 160 samples
   * - 4, 2, 1 × 2.0/0.35 lvt, 0.84/0.15 lvt
     - 4.53 ns
     - 1.66 ns
     - sigma 3.08 mV, 160 samples
   * - the same with a pair of 4.0/1.0 µm fingers (chosen)
     - 4.38 ns
     - 1.72 ns
     - sigma 2.55 mV, 160 samples

These runs had no load on Q and QB, and the chosen variant takes 4.55 ns at the crossing with the bench's 5 fF. The first build's sizes on the same layout give a sigma of 2.54 mV over 160 samples at tt.

Near its balance point the latch of ``comparator_vx`` regenerates with a time constant of about 2.5 ns at the crossing, against a few hundred picoseconds at tt. An input within about 1/16 mV of the threshold therefore holds both outputs near 0.55 V for 15 ns or more, which is why the offset and sampling searches run such a trial again with a longer window (Offset benches below). In the converter the comparator has the rest of the CLK high phase, or the NMOS on-time, to settle.

The figures of the sampling instant come from ``signoff sim signoff/buck.toml sampling_vx`` on revision b7fd47f, on the extracted cell without mismatch.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - sampling instant after the CLKB edge, L = 10 µH
     - 427 ps
     - 612 ps
     - 312 ps
   * - sampling instant, L = 9 µH
     - 436 ps
     - 623 ps
     - 317 ps
   * - sampling instant, L = 11 µH
     - 420 ps
     - 602 ps
     - 308 ps
   * - VX slew of the ramp, L = 10 µH
     - 1.75 V/ns
     - 1.38 V/ns
     - 2.13 V/ns
   * - ``offset_gain``, VX moved per input offset
     - 2.48
     - 2.95
     - 2.13

The sampling instant is measured with VX as the converter drives it when the PMOS opens. VX falls from VDD at the slew IPK/CX, with IPK = (VDD − VOUT)·TON/L and the plan's TON of 300 ns and CX of 12 pF, through PGND and on to 0.7 V below it. A binary search to 1/4 ps finds the time after the CLKB edge at which VX must cross PGND for the decision to change. The bench runs it with the bench inductor at 10 µH and at both ends of its ±10 % tolerance (Bench inductor, section Chosen part), and a trial that has not settled voids the figures.

The dead-time comparator must sample as the NMOS gate crosses the switch's threshold (design review T2). Its clock therefore comes from a point of the NMOS gate driver that switches 427 ps before that crossing at tt. The instant spreads by 300 ps from ff to ss, and the driver stages that lie between that point and the switch's gate must track it within the 15 ps of sampling skew that the VX-at-turn-on budget allows. The instant moves by about 8 ps for each 10 % of slew, later at the faster slew.

The instant is long for a StrongARM because of the pair's channel charge. As the tail rises from about 0.65 V to VDD, the pair's channels draw charge out of ``side_p`` and ``side_n``, which fall below VSS before the pair starts to charge them. The pair's area is set by the offset target, so the instant was shortened with the tail's strength instead, as the sizing study below shows.

The measurement was compared with a second simulation. With the CLKB edge moved 50 ps later, the instant on the schematic at tt moved from 185.42 ps by +50.05 ps (``tests/comparator_vx.py``, run by ``make test``). The same test reads the clock-to-Q delay again from the bench's waveform. On the schematic, which lacks the diffusion and wiring capacitance of the layout, the instant is 185 ps against 427 ps on the extracted cell.

An offset at the input moves the instant by more than an ideal sampler would. The bench runs the search once more with INN raised to +10 mV and prints the move as ``offset_gain``, the VX at the ramp's slew that corresponds to it, per millivolt of input. An ideal sampler gives 1. The INP devices are weak while VX is still above PGND in the early part of the aperture, which weighs most in the decision, so the extracted cell gives 2.48 at tt, 2.95 at ss and 2.13 at ff, moves of 14.2 ps, 21.5 ps and 10.0 ps. An input offset therefore moves VX at turn-on by 2.1 to 3.0 times its size. With the offset of 8 mV at 3 sigma this is 17 mV to 24 mV, about the 20 mV that the VX-at-turn-on budget allows for the offset. On the schematic ``offset_gain`` is 1.58, and the test holds the move there between one and two times the ideal and checks the printed figure against a run with INN raised in the deck.

Sizing of comparator_vx
-----------------------

The first sizes mirrored ``comparator_vout``. On the schematic at ss two of them decided wrongly. With latch pfets of 0.5 µm length the latch regenerated only after 6 ns to 15 ns, while both outputs sat near the nfet threshold, and the NOR nfets of 0.42/1.0 µm then loaded the output on the side of Q more than the other, which set Q high at −2 mV. Latch pfets of 0.15 µm and NOR nfets of 0.42/0.15 µm decide within 2 ns at ss with ±2 mV.

The offset then came to about 3 sigma of 9 mV on the schematic at tt. A pair of 2.75/1.0 µm fingers and four latch pfets a side brought the sigma to 1.9 mV. The table gives the variants that were built and run on the extracted cell at tt, ss and ff, each with ``signoff sim`` of ``offset_vx``, ``sampling_vx`` and ``timing_vx`` and the sizes changed in the parameter file. The offset column gives the extremes of mean ± 3 sigma over the three corners. The variants were not kept.

.. list-table::
   :header-rows: 1
   :widths: 28 14 22 18 18

   * - Pair and tail
     - Area
     - Sampling instant tt, ss, ff
     - Clock to Q, 10 mV, ss
     - Offset
   * - 2.75/1.0 µm, tail 1 finger
     - 455.9 µm²
     - 1005, 1389, 757 ps
     - 4.09 ns
     - −5.26 mV to 5.63 mV
   * - 2.75/1.0 µm, tail 2 fingers
     - 455.9 µm²
     - 637, 894, 472 ps
     - 3.13 ns
     - −8.06 mV to 6.83 mV
   * - 2.75/1.0 µm, tail 3 fingers (chosen)
     - 455.9 µm²
     - 484, 691, 354 ps
     - 2.85 ns
     - −6.96 mV to 5.57 mV
   * - 2.75/1.0 µm, tail 4 fingers
     - 455.9 µm²
     - 397, 571, 290 ps
     - 2.63 ns
     - −8.92 mV to 7.54 mV
   * - 2.75/1.0 µm, tail 6 fingers
     - 455.9 µm²
     - 307, 443, 226 ps
     - 2.46 ns
     - −9.19 mV to 6.52 mV
   * - 2.75/0.75 µm, tail 2 fingers
     - 377.6 µm²
     - 492, 691, 367 ps
     - 2.78 ns
     - −7.79 mV to 6.73 mV
   * - 2.75/0.5 µm, tail 1 finger
     - 299.3 µm²
     - 620, 852, 471 ps
     - 3.19 ns
     - −9.59 mV to 9.69 mV
   * - 2.75/0.5 µm, tail 2 fingers
     - 299.3 µm²
     - 363, 502, 276 ps
     - 2.43 ns
     - −11.45 mV to 9.15 mV

A pair of 5.5/0.5 µm fingers, with the same gate area as the chosen one, gave −6.64 mV to 6.93 mV in 346.6 µm² with one tail finger, and its instant was not measured. The chosen variant keeps a third of the offset target in hand and halves the instant of the first. A stronger tail shortens the instant further but raises the pair's overdrive, and with it the offset.

Input range and device voltages
-------------------------------

The figures in this section come from ``signoff sim signoff/buck.toml range_vx`` on revision b7fd47f, on the extracted cell without mismatch. The bench holds INN at PGND and VX at 16 levels from 0.7 V below PGND to 0.7 V above VDD, which stands for PVIN, and makes one decision at each. Every decision was right at tt, ss and ff, from −0.7 V to VDD + 0.7 V, including ±10 mV and ±30 mV.

The bench also takes the largest voltage across each pair of device terminals over the reset phase and the decision. The INP devices are the only ones whose gate sees VX, and they see the largest voltages.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Largest voltage
     - tt
     - ss
     - ff
   * - INP devices, VX at −0.7 V, gate to source, drain and well
     - 2.20 V
     - 2.05 V
     - 2.35 V
   * - INP devices, VX at VDD + 0.7 V, gate to drain
     - 2.27 V
     - 2.11 V
     - 2.42 V
   * - INP devices, VX from −0.1 V to VDD
     - 1.60 V
     - 1.45 V
     - 1.75 V
   * - any other two terminals, VX from −0.7 V to VDD + 0.7 V
     - 1.86 V
     - 1.67 V
     - 2.05 V
   * - pair drains to their n-well
     - 2.21 V
     - 1.97 V
     - 2.42 V

With VX a diode drop below PGND the INP devices' gate sits at −0.7 V while their tail, drains and well are at VDD during the decision, so they see VDD + 0.7 V, up to 2.35 V at ff. With VX a diode drop above PVIN their gate sits at VDD + 0.7 V over drains held at VSS, and they see up to 2.42 V at ff. Both are above the 1.8 V rating of the device. VX reaches these levels only for a few nanoseconds of a pulse, while a body diode conducts. The start-up and settle runs of stage 6 record how long and how often.

With VX from −0.1 V to PVIN, as in normal operation with IL·RON up to 100 mV, the INP devices stay within 1.75 V. The largest voltage in normal operation is 2.05 V at ff, 1.86 V at tt and 1.67 V at ss. In the first build it was 1.91 V at ff, between the tail and ``side_n`` across the INN devices, at the start of a decision when ``side_n`` falls below VSS while the tail is already at VDD. The larger pair and tail of the mended cell draw the pair drains further below VSS, and the terminals of the new figure were not traced. It lies above the 1.8 V rating at tt and ff for a part of each decision, and stage 6 records it with the other device voltages. The pair drains against their n-well are reverse-biased junctions and are listed apart. These figures were compared with a hand calculation, VDD + 0.7 V for the gate of an INP device at −0.7 V, and 0.7 V from gate to well at VDD + 0.7 V, in ``tests/comparator_vx.py``. The same test shows that the bench counts two wrong decisions when INN is raised to +50 mV, and sixteen when the window ends before any decision.

Guard ring of comparator_vout
-----------------------------

The guard ring of ``comparator_vout`` was added to a cell that had already been signed off without it. The table compares the sign-off run of the cell without a ring (revision 56563d1, rerun in a clean clone) with the run of the cell in its ring, both with signoff 1.6c on the extracted layout and 40 samples at each corner.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - without ring
     - with ring
   * - area
     - 243.6 µm², 15.32 µm × 15.90 µm
     - 295.8 µm², 16.66 µm × 17.24 µm
   * - wiring capacitance
     - 75.7 fF
     - 77.2 fF
   * - offset mean ± 3 sigma at tt
     - −7.28 mV to 8.34 mV
     - −7.28 mV to 8.34 mV
   * - offset mean ± 3 sigma at ss
     - −7.56 mV to 8.61 mV
     - −7.56 mV to 8.61 mV
   * - offset mean ± 3 sigma at ff
     - −7.07 mV to 8.17 mV
     - −7.07 mV to 8.17 mV
   * - kickback at tt, ss and ff
     - 267 mV, 248 mV, 273 mV
     - 266 mV, 247 mV, 272 mV

The ring costs 52.2 µm², 21 % of the area of the cell without it, and leaves the offset where it was. The search resolves 1/8 mV, and of the 120 samples only sample 37 at ff moved, by one step from 1.0625 mV to 1.1875 mV. All of the extra 1.5 fF of wiring is capacitance to VSS. Of it, 0.86 fF lies between VDD and VSS, and 0.28 fF on INP and 0.27 fF on INN come from the input tracks along the bottom side of the ring, which leaves the two inputs 0.20 fF apart as before.

Offset benches
--------------

The offset benches search the input difference at which Q changes by ten halvings of ±64 mV down to 1/8 mV, with the common mode at 0.8 V for ``comparator_vout`` and at PGND for ``comparator_vx``. Each trial is a transient of 20 ns after a clock edge, run after ``alterparam`` and ``reset`` so that the sample's mismatch is kept. Q starts low in every trial, so any hysteresis of the RS latch is counted into the offset. A trial whose latch outputs have not split by half of VDD, or whose Q does not agree with the latch outputs, at the end of 20 ns is run again for 45 ns of the 50 ns clock phase. A trial that has not settled then voids the sample, and so does a threshold outside the search range. The second run is for inputs within about 1/16 mV of the threshold at the slow and cold crossing (Decision at ss, 1.35 V and −40 °C). In the sign-off run of revision b7fd47f sample 5 of ``offset_vx_cold`` needed it, and with a single window of 20 ns that sample printed no figure. The sampling bench reruns a trial in the same way, from 20 ns to 48 ns after its clock edge.

With Q starting high instead, the extracted ``comparator_vx`` without mismatch moves from −0.31 mV to +0.44 mV at tt and ff and to +0.31 mV at ss, so the hysteresis of its RS latch is below 0.8 mV on revision b7fd47f. The first build's schematic alone, without the capacitance of the layout, moved from +6.19 mV to −8.19 mV at ff. These runs were made with the bench's initial condition edited and were not kept.

Both measurements were compared with a second simulation. With sample 1 of tt on the schematic, a 10 mV source in series with INP moved the measured threshold of ``comparator_vout`` from −0.56 mV to −10.56 mV, by −10.00 mV, and that of ``comparator_vx`` from −7.56 mV to −17.31 mV, by −9.75 mV, against the −10 mV expected (``tests/offset_shift.py``, run by ``make test``).

Kickback
--------

The kickback rows are stretch rows of 10 mV, and both cells miss them, ``comparator_vout`` by a factor of about 27 and ``comparator_vx`` by a factor of 67 at ff. Most of the disturbance comes from the evaluation edge. When CLK rises in ``comparator_vout`` the tail falls from about 0.55 V and the pair drains fall from VDD, and the gate capacitance of the pair pulls both inputs down together. ``comparator_vx`` does the same in the other direction with a pair of twice the gate area and a stronger tail. In the converter INP and INN of ``comparator_vout`` see VOUT with its output capacitor and the threshold, whose source must hold its node with a capacitance of its own. Those of ``comparator_vx`` see VX, held by the inductor and about 12 pF of CX, and PGND.

Three ways of reducing the kickback of ``comparator_vout`` were simulated on the schematic, with the kickback bench at tt, ss and ff.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Change
     - Kickback
     - Cost
   * - tail 0.42/2 µm and reset pfets 0.42/1.25 µm, sizes only
     - 57 mV to 73 mV
     - decision 18 ns at ss, and an offset sample of about 3.1 s, since each trial must run 40 ns
   * - long tail and reset devices, 0.42/20 µm and 0.42/10 µm
     - 420 mV at ff and 426 mV at tt, and the ss run stopped when the kit's model for that length failed to load
     - the channel charge of the long devices, switched by the fast CLK edge, kicks harder
   * - a local slow clock inverter pair driving the tail and reset gates
     - 3 mV to 11 mV
     - decision 97 ns to 169 ns at ss, and the side and out nodes overshoot to 2.15 V at ff, above the 1.8 V rating of the NAND gates

None of them was adopted. The first costs more bench time than the offset budget allows and still misses the row by a factor of seven. The third needs a topology change with a device-rating problem of its own. The figures of the first row came from ``signoff sim signoff/buck.toml kickback_vout --schematic`` with those sizes in the parameter file. The other two came from schematic netlists that were not kept. For ``comparator_vx`` a slower tail would lengthen the sampling instant, and no change was tried.

Crossings
---------

``make crossings`` ran ``offset_vout``, ``offset_vx``, ``timing_vout``, ``timing_vx`` and ``sampling_vx`` on the extracted cells at the crossings of signoff/crossings.toml on revision 48dab15, whose cells are those of revision b7fd47f. The report Crossings holds every figure. Every offset and decision row is met at every crossing.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - ss, 1.35 V, −40 °C
     - ff, 1.35 V, 85 °C
     - ss, 1.35 V, 85 °C, low R and C
     - ff, 1.65 V, −40 °C, high R and C
   * - ``comparator_vout`` offset, worst of mean ± 3 sigma
     - −6.45 mV
     - 7.00 mV
     - −6.60 mV
     - 6.55 mV
   * - ``comparator_vx`` offset, worst of mean ± 3 sigma
     - 6.02 mV
     - −6.78 mV
     - −7.86 mV
     - −7.65 mV
   * - ``comparator_vout`` clock to Q at 1 mV
     - 2.29 ns
     - 1.12 ns
     - 1.70 ns
     - 0.79 ns
   * - ``comparator_vx`` clock to Q at 1 mV
     - 4.55 ns
     - 1.75 ns
     - 2.66 ns
     - 1.28 ns
   * - ``comparator_vx`` sampling instant, L = 10 µH
     - 1190 ps
     - 440 ps
     - 612 ps
     - 312 ps
   * - ``comparator_vx`` ``offset_gain``
     - 7.92
     - 2.45
     - 2.95
     - 2.13

The sampling instant at ss, 1.35 V and −40 °C is twice that at ss and 85 °C. The pair and the latch pfets need 0.97 V of gate drive there before the outputs move, so the point of the NMOS gate driver that clocks ``comparator_vx`` must track this spread as well as that of the three corners. There the instant hardly moves with the inductor (1190 ps at 9 µH and 10 µH, 1188 ps at 11 µH), and ``offset_gain`` is 7.92, so an offset of 7 mV would move VX at turn-on by about 55 mV, well past the 20 mV that the VX-at-turn-on budget allows for the offset. The cause was not traced, and the budget at this crossing stays open for stage 4. These figures come from the logs of the same ``make crossings`` run.

Not run
-------

Noise, the offset at common modes other than 0.8 V and 0 V, the kickback at the crossings, the kickback with mismatch, the sampling instant with mismatch, and extraction with wire resistance were not run. ``comparator_vx`` has no planted fault.
