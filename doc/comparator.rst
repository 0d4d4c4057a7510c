comparator_vout
===============

``comparator_vout`` is the clocked comparator of the PFM loop. At each rising edge of CLK it compares VOUT with the active threshold, VL or VH, and holds its decision on Q until the next rising edge. It is a StrongARM latch with a NAND RS latch on its outputs. The input pair is nfet_01v8_lvt, so that it works at a common mode near 0.8 V with VDD from 1.35 V to 1.65 V. The cell draws no static current.

Operation
---------

While CLK is low the tail device is off and four reset pfets hold the latch outputs ``out_p`` and ``out_n`` and the pair drains ``side_p`` and ``side_n`` at VDD. Both NAND inputs are then high, so the RS latch keeps the last decision.

When CLK rises the tail turns on and the input pair discharges ``side_p`` and ``side_n`` at rates set by INP and INN. The cross-coupled nfets and pfets regenerate the difference, and the output on the side of the higher input falls. If INP is above INN, ``out_p`` falls and Q is set high. If INN is above INP, ``out_n`` falls and QB is set high.

In each NAND the nfet driven by ``out_p`` or ``out_n`` sits next to VSS and the nfet driven by the other output of the RS latch sits next to the output. With the opposite order the load that a NAND presents to ``out_p`` and ``out_n`` depended on the previous decision, which gave about 6 mV of hysteresis on the schematic.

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
     - positive input, the threshold or VOUT
   * - INN
     - input
     - negative input
   * - CLK
     - input
     - rising edge starts a decision, low resets the latch
   * - Q
     - output
     - high when INP was above INN at the last rising edge
   * - QB
     - output
     - complement of Q
   * - VDD
     - supply
     - controller supply
   * - VSS
     - ground
     - controller ground and substrate

The nets ``tail``, ``side_p``, ``side_n``, ``out_p`` and ``out_n`` are labelled in the top cell for probing.

Devices
-------

The sizes are those of the ``comparator_vout`` description in the block's parameter file, from which both the layout and the schematic are built.

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - Description key
     - Device
     - Role
   * - ``pair``
     - nfet_01v8_lvt
     - input pair, one row of fingers in the order of ``pattern`` with a dummy at each end
   * - ``tail``
     - nfet_01v8
     - clocked tail switch
   * - ``latch_n``, ``latch_p``
     - nfet_01v8, pfet_01v8
     - cross-coupled latch
   * - ``reset``
     - pfet_01v8
     - reset of ``out_p``, ``out_n``, ``side_p`` and ``side_n``
   * - ``nand_n``, ``nand_p``
     - nfet_01v8, pfet_01v8
     - NAND RS latch

The pair is common-centroid along its row. The dummies have their gate on VSS and both diffusion sides on ``tail``, and they are written into the schematic as well, because the sign-off LVS keeps them.

Layout
------

The pair tiler draws the input pair along the bottom edge. Above it lie one row of nfets (the tail in the middle, then the latch nfets and the NAND nfets), the substrate tap, the pfets in the n-well and the well tap. A substrate guard ring tied to VSS surrounds all of it. Everything is drawn in mirror symmetry about the vertical axis. The pair's drain tracks are stacked between tail tracks, the input tracks twist at the middle of the row, and the core tracks that cross the axis twist on it, so that each net of one half sees the same neighbours as its partner. Before these measures the extracted cell had a systematic offset of 2.6 mV at tt, and after them it has −0.06 mV, the same as the schematic (``signoff sim signoff/buck.toml offset_vout --samples 0`` at tt, with and without ``--schematic``).

Ports are labelled on metal in the top cell. The guard ring and the reasons for its kind are described in Guard rings, section Rings of the comparators.

Results
-------

All figures below come from the sign-off run of this revision, ``signoff run signoff/buck.toml`` with signoff 1.6c, on the netlist extracted from the layout, unless the row says otherwise. The offset is taken over 40 fixed-seed mismatch samples at each corner.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - offset mean
     - 0.53 mV
     - 0.52 mV
     - 0.55 mV
   * - offset sigma
     - 2.61 mV
     - 2.69 mV
     - 2.54 mV
   * - offset mean + 3 sigma
     - 8.34 mV
     - 8.61 mV
     - 8.17 mV
   * - offset mean − 3 sigma
     - −7.28 mV
     - −7.56 mV
     - −7.07 mV
   * - kickback through 10 kΩ
     - 266 mV
     - 247 mV
     - 272 mV

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Value
   * - devices
     - 39, counted by the build from the schematic, dummies included
   * - area
     - 295.8 µm², 16.66 µm × 17.24 µm, with the guard ring
   * - wiring capacitance
     - 77.2 fF in all, from the sign-off extraction
   * - time of one offset sample
     - 2.2 s to 2.6 s on one core, of which about 1.3 s loads the models (sample 7 of the sign-off run, rerun three times at each corner)
   * - fault ``half_width_input``
     - caught, mean − 3 sigma of −50.6 mV at ff

The offset row of the specification allows ±20 mV for the mean and 3 sigma, and the design target is 10 mV, half of it. The worst corner, ss, reaches 8.61 mV.

Guard ring
----------

The guard ring was added to a cell that had already been signed off without it. The table compares the sign-off run of the cell without a ring (revision 56563d1, rerun in a clean clone) with the run of the cell in its ring, both with signoff 1.6c on the extracted layout and 40 samples at each corner.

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

Offset bench
------------

The offset bench searches the input difference at which Q changes, with the common mode at 0.8 V, by ten halvings of ±64 mV down to 1/8 mV. Each trial is a transient of 20 ns after a rising CLK edge, run after ``alterparam`` and ``reset`` so that the sample's mismatch is kept. Q starts low in every trial, so any hysteresis of the RS latch is counted into the offset. A trial whose latch outputs have not split by half of VDD, or whose Q does not agree with the latch outputs at the end of the window, voids the sample, and so does a threshold outside the search range. The slowest trial of four samples at ss settled within 10 ns of the edge.

The measurement was compared with a second simulation. With sample 1 of tt on the schematic, a 10 mV source in series with INP moved the measured threshold from −0.94 mV to −10.81 mV, by −9.88 mV against the −10 mV expected (``tests/offset_shift.py``, run by ``make test``).

Kickback
--------

The kickback row is a stretch row of 10 mV, and the cell misses it by a factor of about 27. Most of the disturbance comes from the evaluation edge. When CLK rises the tail falls from about 0.55 V and the pair drains fall from VDD, and the gate capacitance of the pair pulls both inputs down together. In the converter INP and INN see VOUT with its output capacitor and the threshold, and the source of the threshold must hold its node with a capacitance of its own.

Three ways of reducing it were simulated on the schematic, with the kickback bench at tt, ss and ff.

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

None of them was adopted. The first costs more bench time than the offset budget allows and still misses the row by a factor of seven. The third needs a topology change with a device-rating problem of its own. The figures of the first row came from ``signoff sim signoff/buck.toml kickback_vout --schematic`` with those sizes in the parameter file. The other two came from schematic netlists that were not kept.

Not run
-------

The crossings, noise, the offset at common modes other than 0.8 V, the kickback with mismatch, and extraction with wire resistance were not run.
