Clocked comparators
===================

``buck`` has two clocked comparators, both drawn by the StrongARM leaf from their descriptions in the block's parameter file. ``comparator_vout`` is the comparator of the PFM loop. At each rising edge of CLK it compares VOUT with the active threshold, VL or VH, and holds its decision on Q until the next rising edge. Its input pair is nfet_01v8_lvt, for a common mode near 0.8 V. ``comparator_vx`` compares VX with PGND for the dead-time and turn-off loops, one instance for each loop. Its input pair is pfet_01v8, for a common mode near 0 V, and it is the complement of ``comparator_vout``, with a NOR RS latch and a decision on each falling edge of CLKB. Neither cell draws static current, and both work with VDD from 1.35 V to 1.65 V.

Operation
---------

In ``comparator_vout`` the tail device is off while CLK is low, and four reset pfets hold the latch outputs ``out_p`` and ``out_n`` and the pair drains ``side_p`` and ``side_n`` at VDD. Both NAND inputs are then high, so the RS latch keeps the last decision. When CLK rises the tail turns on and the input pair discharges ``side_p`` and ``side_n`` at rates set by INP and INN. The cross-coupled nfets and pfets regenerate the difference, and the output on the side of the higher input falls. If INP is above INN, ``out_p`` falls and Q is set high. If INN is above INP, ``out_n`` falls and QB is set high.

``comparator_vx`` swaps every nfet for a pfet and VDD for VSS. While CLKB is high four reset nfets hold ``out_p``, ``out_n``, ``side_p`` and ``side_n`` at VSS, and both NOR inputs are low. When CLKB falls the pfet tail turns on and the pfet pair charges ``side_p`` and ``side_n``, faster on the side of the lower input. The output on the side of the higher input rises, so again Q is set high when INP is above INN. In the converter INP is VX and INN is PGND.

In each NAND the nfet driven by ``out_p`` or ``out_n`` sits next to VSS and the nfet driven by the other output of the RS latch sits next to the output. With the opposite order the load that a NAND presents to ``out_p`` and ``out_n`` depended on the previous decision, which gave about 6 mV of hysteresis on the schematic. The NOR of ``comparator_vx`` keeps the same order in its pfet stack. Its parallel nfets have their drains on Q or QB, so their gate capacitance still depends on the last decision, and they are kept at the smallest size, 0.42/0.15 µm.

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
     - pfet_01v8, 2.75/1.0 µm
     - input pair, 8 fingers a side in the order of ``pattern`` with a dummy at each end
   * - ``tail``
     - nfet_01v8, 1 finger of 2.0/0.15 µm
     - pfet_01v8, 3 fingers of 2.0/0.15 µm
     - clocked tail switch
   * - ``latch_n``, ``latch_p``
     - nfet 2 × 2.0/0.5 µm, pfet 2 × 2.0/0.15 µm
     - nfet 2 × 2.0/0.15 µm, pfet 4 × 2.0/0.15 µm
     - cross-coupled latch, the input row's devices with their sources on the pair drains
   * - ``reset``
     - pfet_01v8, 0.42/0.5 µm
     - nfet_01v8, 0.42/0.5 µm
     - reset of ``out_p``, ``out_n``, ``side_p`` and ``side_n``
   * - ``nand_n``, ``nand_p`` or ``nor_p``, ``nor_n``
     - NAND, nfet 0.84/0.15 µm, pfet 0.42/1.0 µm
     - NOR, pfet 0.84/0.15 µm, nfet 0.42/0.15 µm
     - RS latch

The pair is common-centroid along its row. The dummies have their gate on the rail that the tail switches, VSS or VDD, and both diffusion sides on ``tail``. They are written into the schematic as well, because the sign-off LVS keeps them. The build counts 39 devices in ``comparator_vout`` and 45 in ``comparator_vx``, dummies included.

Layout
------

The pair tiler draws the input pair along the bottom edge. Above it lies the input row (the tail in the middle, then the input row's latch devices and RS latch devices), the tap of the rail that the tail switches, the far row and its tap. In ``comparator_vout`` these are the nfet row, the substrate tap, the pfets in the n-well and the well tap. In ``comparator_vx`` one n-well covers the pair, the pfet row and the well tap, and the nfet row and the substrate tap lie above it, with the nfet diffusion 0.34 µm from the well's edge. A substrate guard ring tied to VSS surrounds each cell.

Everything is drawn in mirror symmetry about the vertical axis. The pair's drain tracks are stacked between tail tracks, the input tracks twist at the middle of the row, and the core tracks that cross the axis twist on it, so that each net of one half sees the same neighbours as its partner. Before these measures the extracted ``comparator_vout`` had a systematic offset of 2.6 mV at tt, and after them it has −0.06 mV, the same as the schematic (``signoff sim signoff/buck.toml offset_vout --samples 0`` at tt, with and without ``--schematic``). The extracted ``comparator_vx`` has −0.31 mV at tt and ss and −0.44 mV at ff (``signoff sim signoff/buck.toml offset_vx --samples 0``).

Ports are labelled on metal in the top cell. The guard rings and the reasons for their kind are described in Guard rings, section Rings of the comparators.

Results
-------

All figures in this section come from the sign-off run of this revision, ``signoff run signoff/buck.toml`` with signoff 1.6c, on the netlists extracted from the layouts. The offset is taken over 40 fixed-seed mismatch samples at each corner. The offset rows of the specification allow ±20 mV for the mean and 3 sigma, and the design target of both cells is 10 mV, half of it.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Figure
     - vout tt
     - vout ss
     - vout ff
     - vx tt
     - vx ss
     - vx ff
   * - offset mean
     - 0.53 mV
     - 0.52 mV
     - 0.55 mV
     - −0.74 mV
     - −0.67 mV
     - −0.76 mV
   * - offset sigma
     - 2.61 mV
     - 2.69 mV
     - 2.54 mV
     - 2.07 mV
     - 2.08 mV
     - 2.02 mV
   * - offset mean + 3 sigma
     - 8.34 mV
     - 8.61 mV
     - 8.17 mV
     - 5.47 mV
     - 5.57 mV
     - 5.29 mV
   * - offset mean − 3 sigma
     - −7.28 mV
     - −7.56 mV
     - −7.07 mV
     - −6.96 mV
     - −6.91 mV
     - −6.82 mV
   * - kickback through 10 kΩ
     - 266 mV
     - 247 mV
     - 272 mV
     - 411 mV
     - 276 mV
     - 666 mV

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Figure
     - ``comparator_vout``
     - ``comparator_vx``
   * - area with the guard ring
     - 295.8 µm², 16.66 µm × 17.24 µm
     - 455.9 µm², 25.95 µm × 17.15 µm
   * - wiring capacitance
     - 77.2 fF
     - 114.6 fF
   * - fault
     - ``half_width_input`` caught, mean − 3 sigma of −50.6 mV at ff in the sign-off run that added it
     - none planted

One offset sample of ``comparator_vout`` takes 2.2 s to 2.6 s on one core, of which about 1.3 s loads the models, and one of ``comparator_vx`` 2.4 s to 2.9 s (sample 7 at ss of the sign-off run, rerun three times).

Timing of comparator_vx
-----------------------

The figures in this section come from ``signoff sim signoff/buck.toml timing_vx`` and ``signoff sim signoff/buck.toml sampling_vx`` on this revision, on the extracted cell without mismatch. The sign-off run does not run these benches, since no row of the specification uses them.

The time from the clock edge to Q is taken from the falling CLKB edge through VDD/2 to Q or QB rising through VDD/2, with INN at PGND and INP at the overdrive. The bench makes three decisions, low, high and low, and takes the slower of the two rising outputs.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - clock to Q, 1 mV overdrive
     - 2.27 ns
     - 3.44 ns
     - 1.57 ns
   * - clock to Q, 10 mV overdrive
     - 1.91 ns
     - 2.85 ns
     - 1.35 ns
   * - sampling instant after the CLKB edge, L = 10 µH
     - 484 ps
     - 691 ps
     - 354 ps
   * - sampling instant, L = 9 µH
     - 495 ps
     - 703 ps
     - 362 ps
   * - sampling instant, L = 11 µH
     - 474 ps
     - 679 ps
     - 348 ps
   * - VX slew of the ramp, L = 10 µH
     - 1.75 V/ns
     - 1.38 V/ns
     - 2.13 V/ns
   * - ``offset_gain``, VX moved per input offset
     - 2.95
     - 3.49
     - 2.44

The sampling instant is measured with VX as the converter drives it when the PMOS opens. VX falls from VDD at the slew IPK/CX, with IPK = (VDD − VOUT)·TON/L and the plan's TON of 300 ns and CX of 12 pF, through PGND and on to 0.7 V below it. A binary search to 1/4 ps finds the time after the CLKB edge at which VX must cross PGND for the decision to change. The bench runs it with the bench inductor at 10 µH and at both ends of its ±10 % tolerance (Bench inductor, section Chosen part), and a trial that has not settled voids the figures.

The dead-time comparator must sample as the NMOS gate crosses the switch's threshold (design review T2). Its clock therefore comes from a point of the NMOS gate driver that switches 484 ps before that crossing at tt. The instant spreads by 337 ps from ff to ss, and the driver stages that lie between that point and the switch's gate must track it within the 15 ps of sampling skew that the VX-at-turn-on budget allows. The instant moves by about 10 ps for each 10 % of slew, later at the faster slew.

The instant is long for a StrongARM because of the pair's channel charge. As the tail rises from about 0.65 V to VDD, the pair's channels draw charge out of ``side_p`` and ``side_n``, which fall to about −0.4 V at tt before the pair starts to charge them. The pair's area is set by the offset target, so the instant was shortened with the tail's strength instead, as the sizing study below shows.

The measurement was compared with a second simulation. With the CLKB edge moved 50 ps later, the instant on the schematic at tt moved from 203.25 ps by +49.80 ps (``tests/comparator_vx.py``, run by ``make test``). The same test reads the clock-to-Q delay again from the bench's waveform. On the schematic, which lacks the diffusion capacitance of the layout, the instant is 203 ps against 484 ps on the extracted cell.

An offset at the input moves the instant by more than an ideal sampler would. The bench runs the search once more with INN raised to +10 mV and prints the move as ``offset_gain``, the VX at the ramp's slew that corresponds to it, per millivolt of input. An ideal sampler gives 1. The INP devices are weak while VX is still above PGND in the early part of the aperture, which weighs most in the decision, so the extracted cell gives 2.95 at tt, 3.49 at ss and 2.44 at ff, moves of 16.9 ps, 25.4 ps and 11.5 ps. An input offset therefore moves VX at turn-on by 2.4 to 3.5 times its size. With the offset of 7 mV at 3 sigma this is 17 mV to 24 mV, about the 20 mV that the VX-at-turn-on budget allows for the offset. On the schematic ``offset_gain`` is 1.67, and the test holds the move there between one and two times the ideal and checks the printed figure against a run with INN raised in the deck.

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

The figures in this section come from ``signoff sim signoff/buck.toml range_vx`` on this revision, on the extracted cell without mismatch. The bench holds INN at PGND and VX at 16 levels from 0.7 V below PGND to 0.7 V above VDD, which stands for PVIN, and makes one decision at each. Every decision was right at tt, ss and ff, from −0.7 V to VDD + 0.7 V, including ±10 mV and ±30 mV.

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
     - 2.29 V
     - 2.13 V
     - 2.44 V
   * - INP devices, VX from −0.1 V to VDD
     - 1.60 V
     - 1.45 V
     - 1.75 V
   * - any other two terminals, VX from −0.7 V to VDD + 0.7 V
     - 1.72 V
     - 1.53 V
     - 1.91 V
   * - pair drains to their n-well
     - 2.04 V
     - 1.80 V
     - 2.25 V

With VX a diode drop below PGND the INP devices' gate sits at −0.7 V while their tail, drains and well are at VDD during the decision, so they see VDD + 0.7 V, up to 2.35 V at ff. With VX a diode drop above PVIN their gate sits at VDD + 0.7 V over drains held at VSS, and they see up to 2.44 V at ff. Both are above the 1.8 V rating of the device. VX reaches these levels only for a few nanoseconds of a pulse, while a body diode conducts. The start-up and settle runs of stage 6 record how long and how often.

With VX from −0.1 V to PVIN, as in normal operation with IL·RON up to 100 mV, the INP devices stay within 1.75 V. The largest voltage in normal operation is 1.91 V at ff between the tail and ``side_n``, across the INN devices, at the start of a decision when ``side_n`` falls below VSS while the tail is already at VDD. It is 1.72 V at tt and 1.53 V at ss. The pair drains against their n-well are reverse-biased junctions and are listed apart. These figures were compared with a hand calculation, VDD + 0.7 V for the gate of an INP device at −0.7 V, and 0.7 V from gate to well at VDD + 0.7 V, in ``tests/comparator_vx.py``. The same test shows that the bench counts two wrong decisions when INN is raised to +50 mV, and sixteen when the window ends before any decision.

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

The offset benches search the input difference at which Q changes by ten halvings of ±64 mV down to 1/8 mV, with the common mode at 0.8 V for ``comparator_vout`` and at PGND for ``comparator_vx``. Each trial is a transient of 20 ns after a clock edge, run after ``alterparam`` and ``reset`` so that the sample's mismatch is kept. Q starts low in every trial, so any hysteresis of the RS latch is counted into the offset. A trial whose latch outputs have not split by half of VDD, or whose Q does not agree with the latch outputs at the end of the window, voids the sample, and so does a threshold outside the search range. The slowest trial of four samples of ``comparator_vout`` at ss settled within 10 ns of the edge, and ``comparator_vx`` decides within 3.5 ns at ss with 1 mV.

With Q starting high instead, the extracted ``comparator_vx`` without mismatch moves from −0.31 mV to +0.31 mV at tt, from −0.31 mV to +0.19 mV at ss and from −0.44 mV to +0.31 mV at ff, so its hysteresis is below 0.8 mV. The schematic alone, without the diffusion capacitance of the layout, moves from +6.19 mV to −8.19 mV at ff. These runs were made once with the bench's initial condition edited and were not kept.

Both measurements were compared with a second simulation. With sample 1 of tt on the schematic, a 10 mV source in series with INP moved the measured threshold of ``comparator_vout`` from −0.94 mV to −10.81 mV, by −9.88 mV, and that of ``comparator_vx`` from −3.06 mV to −13.06 mV, by −10.00 mV, against the −10 mV expected (``tests/offset_shift.py``, run by ``make test``).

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

Not run
-------

The crossings, noise, the offset at common modes other than 0.8 V and 0 V, the kickback with mismatch, the sampling instant with mismatch, and extraction with wire resistance were not run. ``comparator_vx`` has no planted fault.
