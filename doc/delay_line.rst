Delay lines
===========

``buck`` has two signed-off delay lines that take a code from a counter and delay a rising edge. ``delay_line_dead`` sets the dead time before the NMOS turns on, and ``delay_line_off`` sets how long the NMOS stays on. Both take the same BIAS code bus and EN, so that one bias lock serves both, and each has its own copy of the bias DAC.

Each line's transfer bench searches a BIAS code of its own, the dead-time line's for a step of about 25 ps and the turn-off line's for a step of about 2 ns, and the figures of this document are taken at those codes unless a section names another. In ``buck`` the bias lock sets one code for every line from the TON line, and at that code the steps of both lines move with the corner (section Bias DAC).

Dead-time line
--------------

``delay_line_dead`` delays the NMOS turn-on of ``buck`` by the code of the dead-time counter. A rising edge at IN leaves OUT as a rising edge after a delay that grows by one step for each code, over 64 codes. The two high code bits choose one of four coarse segments, each the delay of one current-starved unit, and the four low bits divide the segment into 16 fine steps by interpolating between the two taps that bound it. The BIAS code sets the current of every starving device through the bias DAC inside the cell, and EN turns the DAC off between bursts.

At the BIAS code that its transfer bench searches, the step is about 25 ps and the 63 steps span about 1.6 ns. The inductor study puts the VX fall time between 0.62 ns and 1.19 ns over VIN and L within ±20 % (The bench inductor, section Figures over VIN and L), so there the range covers that spread with room for the driver and comparator delays around it, and the 25 ps step keeps the step term of the VX-at-turn-on budget at the plan's value. At the bias lock's code the step moves with the corner (section Bias DAC).

The cell is drawn by the delay-line array tiler from its description in the block's parameter file, with the delay unit leaf, the mirror tiler and the row tiler. The schematic is written from the same description.

Operation
~~~~~~~~~

A chain of five delay units runs from IN through the taps ``tap_0`` to ``tap_4``. Each unit is a current-starved inverter, whose output falls through a starving nfet on VBN, followed by a plain inverter that restores the edge. A rising edge at IN is therefore slowed in every unit, and a falling edge, which resets the line, passes unstarved. The first unit only shapes the edge, so that every tap carries an edge of the same slope, and a lone starved inverter loads the last tap as each unit loads the tap before it. Two inverters read each tap, so that the selects do not load the chain.

Segment k, the value of CODE5 and CODE4, lies between taps k and k + 1. One select passes the even tap of the segment and the other the odd tap, each through one transmission gate, and two inverters drive each edge, ``even`` and ``odd``, to the ramp slots. The tap that two neighbouring segments share thus reaches the slots by the same path on both sides of their boundary. The odd select carries an off transmission gate, so that both select nodes see three gates. Two inverters drive the gates of every select.

The ramp node is held at VDD while IN is low and floats once IN rises. Sixteen slots pull it down, each through its own starving nfet on VBN once the edge it has been given arrives. The earlier edge of the segment goes to 16 − f slots and the later edge to f slots, where f is the value of CODE3 to CODE0. The slots of bit k number 2^k and a base slot always takes the earlier edge. In even segments the earlier edge is the even one, in odd segments the odd one, so each fine bit is compared with CODE4 before it enables its slots. Each comparison drives the enables of its slots through two inverters, and the base slot has a pair of its own. Three inverters take the ramp to OUT.

Every gate that an edge passes on its way to the ramp is held by an inverter. A slot that turns on kicks the gate of its enable through the channel, and an edge kicks every gate it couples to. A gate held only through a transmission gate or a stack recovers slowly, so the current of a slot or the edge through a select then depends on whether the other edge has already come, and that changes at every coarse boundary. With the enables and select gates held through transmission gates and the code inverters, the step from code 15 to code 16 came out 0.63 LSB and the step from code 47 to code 48 0.67 LSB at ss, 1.35 V and −40 °C, and the schematic alone showed the same excess at every boundary.

While the ramp crosses the threshold of the first output inverter after the later edge has arrived, the crossing comes f · Δ / 16 later than at f = 0, where Δ is the time between the two edges, since every slot draws the same current. The fine range therefore equals the coarse step at every corner and bias, as vietile architecture, section Error budgets, asks. At code 1, with 15 slots on the earlier edge, the ramp still stands at 1.36 V at tt, 1.27 V at ss and 1.46 V at ff when the later edge arrives, against output thresholds of 0.52 V, 0.41 V and 0.63 V, in ngspice runs of the extracted cell at the BIAS codes that the transfer search chose. The plan's thermometer-weighted drivers are built here as binary groups of equal slots: every code puts the same number of slots on each edge as a thermometer code would, and no decoder is needed, since the counter changes the code between pulses and never while an edge is in flight.

Every starving nfet takes its gate from VBN, the diode of the bias DAC (section Bias DAC), and EN low pulls VBN to VSS, so that no unit or slot draws current. Each delay line of the block has its own DAC, and the bias lock sets one BIAS code for all of them, so that no analog bias crosses the block.

Pins
~~~~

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
     - rises after the delay of the code
   * - CODE0 to CODE5
     - input
     - dead-time code, CODE5 and CODE4 the segment, CODE3 to CODE0 the fine step
   * - BIAS0 to BIAS7
     - input
     - bias code, a higher code gives more current and a shorter delay
   * - EN
     - input
     - high turns the bias DAC on
   * - VDD
     - supply
     - controller supply
   * - VSS
     - ground
     - controller ground and substrate

The taps, the selects, ``even``, ``odd``, ``ramp``, ``VBN`` and the other routed nets are labelled in the top cell for probing.

Devices
~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 25 12 63

   * - Part
     - Devices
     - Contents
   * - delay units
     - 28
     - five units and the load of the last tap, starving nfet 3.0/0.25 µm
   * - tap buffers
     - 20
     - two inverters for each tap
   * - selects and edge drivers
     - 20
     - five transmission gates, the off gate and two inverters for each edge
   * - code logic
     - 76
     - code inverters, the even-tap decoder with two inverters for the gates of each select, the parity compare of the fine bits with two inverters for each bit's enables, and the base slot's enable pair
   * - ramp, slots and output
     - 94
     - 16 slots of five nfets, starving nfet 0.84/0.25 µm, four shield gates, three 4 µm² ramp capacitors, the reset and three output inverters
   * - bias DAC
     - 98
     - section Bias DAC

The cell has 336 devices, within the 450 of vietile architecture, section Budgets, which also hold the PMOS replica of stage 4. It measures 107.6 µm by 57.6 µm, set by the reference row of the DAC, from ``make`` on revision cd8cb8c.

Layout
~~~~~~

The row tiler stacks four pairs of rows: the bias DAC, the chain with each tap buffer beside the unit that drives its tap, the selects with the code logic, and the ramp with its slots and the output. Every gate is one group, whose n and p halves start at one x.

The even path takes the left end of the select row and the odd path the right end, with the code logic between them. In the slot row's gate band ``even`` has the VSS track beside it and ``odd`` the VSS and VDD tracks, from gates tied to the supplies at both ends of the slots. A coupling from one path into the other moves an edge by whether the other edge has already come, which changes at every coarse boundary. In an earlier placement, with the two edge drivers next to each other, the step from code 15 to code 16 came out 49.6 ps against an LSB near 25 ps, in an ngspice run of that extracted netlist at tt and BIAS 23. With the couplings between the two paths deleted from the netlist the same run gave 26.5 ps.

Transfer
~~~~~~~~

The ``transfer_dead`` bench measures the delay from IN to OUT at their VDD/2 crossings for every code on the extracted cell, with 5 fF on OUT. Each code is a single edge from rest, one transient from the operating point with IN low. The bench searches a BIAS code of its own, whose coarse step, a third of the delay from code 0 to code 48, lies nearest 400 ps, while in ``buck`` the code comes from the bias lock. It takes the step as A/(BIAS + 32) + B, with the DAC's pedestal of 32 LSB, and predicts each trial's code from the last two trials, inside the codes still open, so the search ends after three to five trials at every corner. The code and BIAS bits are voltage sources that follow VDD, switched by ``alter`` between runs, so that no run expands the netlist again. It prints every delay, and the bench's post step, benches/transfer.py, takes the LSB as the delay from code 0 to code 63 divided by 63 and the DNL of every step from it. The figures below are from ``signoff run signoff/buck.toml`` on revision cd8cb8c, whose slow and cold column is the run of the cold rows, ss at 1.35 V and −40 °C.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Figure
     - tt
     - ss
     - ff
     - slow and cold
   * - BIAS code
     - 71
     - 169
     - 19
     - 255
   * - coarse step (ps)
     - 399.4
     - 399.6
     - 402.0
     - 416.5
   * - LSB (ps)
     - 24.60
     - 24.80
     - 24.64
     - 26.03
   * - delay at code 0 (ps)
     - 2656.0
     - 3106.2
     - 2478.3
     - 3393.5
   * - range, code 0 to 63 (ps)
     - 1549.5
     - 1562.3
     - 1552.2
     - 1640.0
   * - largest DNL (LSB), at step
     - 0.399, 15
     - 0.333, 15
     - 0.468, 15
     - 0.255, 15
   * - smallest DNL (LSB), at step
     - −0.111, 23
     - −0.152, 23
     - −0.097, 48
     - −0.217, 23
   * - DNL at step 15 to 16 (LSB)
     - 0.399
     - 0.333
     - 0.468
     - 0.255
   * - DNL at step 31 to 32 (LSB)
     - 0.092
     - −0.038
     - 0.150
     - −0.135
   * - DNL at step 47 to 48 (LSB)
     - 0.208
     - 0.154
     - 0.321
     - 0.126
   * - monotonic
     - 1
     - 1
     - 1
     - 1
   * - timepoints, whole run
     - 17303
     - 18766
     - 16739
     - 18997
   * - timepoints, longest code
     - 251
     - 274
     - 242
     - 293

The run holds 73 transients at tt, ss and ff: 8 for the search, one for the run lengths and one for each code, and 71 in the slow and cold row, whose search ends at the top code. Each code's run stops 0.2 ns and a sixteenth of the range after the edge that codes 0 and 63 predict. At slow and cold the search ends at BIAS 255, the top of the DAC, where the coarse step is 416.5 ps, 4 % above the target, since the units there run close to their unstarved delay. The LSB there is 26.0 ps. On revision 4f21886 the bisection took 82 transients, 22936 to 24900 timepoints and 122 s to 139 s a corner.

The transfer holds for a line at rest, as in ``buck``, where the line fires at most once a CLK cycle and IN is low through TON before each edge. A line fired again soon after an edge comes slightly earlier than from rest, and fired at a rate far above once a CLK cycle it is not monotonic at ss. No bench of the project fires the line more than once for a code, so the project has no figure for either effect.

Delay from IN to OUT in ps at some codes, from the same run:

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Code
     - tt
     - ss
     - ff
     - slow and cold
   * - 0
     - 2656.0
     - 3106.2
     - 2478.3
     - 3393.5
   * - 8
     - 2869.8
     - 3325.5
     - 2688.6
     - 3631.8
   * - 15
     - 3062.0
     - 3519.9
     - 2879.3
     - 3844.3
   * - 16
     - 3096.4
     - 3552.9
     - 2915.5
     - 3877.0
   * - 24
     - 3274.7
     - 3728.6
     - 3097.2
     - 4052.1
   * - 31
     - 3436.4
     - 3887.4
     - 3262.5
     - 4210.2
   * - 32
     - 3463.3
     - 3911.3
     - 3290.8
     - 4232.8
   * - 40
     - 3653.3
     - 4104.0
     - 3480.4
     - 4433.8
   * - 47
     - 3824.4
     - 4276.2
     - 3651.8
     - 4613.7
   * - 48
     - 3854.1
     - 4304.8
     - 3684.3
     - 4643.1
   * - 56
     - 4038.5
     - 4495.9
     - 3865.7
     - 4848.4
   * - 63
     - 4205.6
     - 4668.5
     - 4030.6
     - 5033.4

Each transient is capped at 20 ps. ``tests/transfer_step.py`` builds a short deck from the bench, with the bench's circuit, step and cap, on the extracted cell at tt and BIAS 71, the code of the tt search, and runs it once as it is and once with a 10 ps cap. It compares the step between two adjacent codes in the two runs, in LSB of a nominal 25 ps, and requires them to agree within 0.05 LSB. ``make test`` runs it at the coarse boundary from code 15 to code 16, where the step control of this line matters, for about 15 core-seconds, and ``make step-control`` runs every code. In that run on revision cd8cb8c the steps agreed within 0.0084 LSB, the worst at the step from code 3 to code 4, and within 0.003, 0.006 and 0.006 LSB at the three coarse boundaries. The delay from code 0 to code 63 differed by 0.008 LSB.

Unstarved delay
~~~~~~~~~~~~~~~

The bias lock can only slow the units down, so the coarse step it holds must lie well above the delay of a unit with its starving devices fully on (design review finding T1). The ``unstarved_dead`` bench holds VBN at VDD from outside the cell and takes a third of the delay from ``tap_1`` to ``tap_4``. The sign-off run leaves it out as well, and the figures are from ``signoff sim signoff/buck.toml unstarved_dead`` on the extracted cell on revision cd8cb8c.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - unstarved unit (ps)
     - 159.2
     - 237.7
     - 113.0

At ss the 400 ps coarse step is 1.7 times the unstarved unit.

Wake-up and disabled current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``wake_dead`` bench raises EN at 100 ns and takes the wake-up time as the last moment at which VBN lies more than 1 mV from its value at 3 µs, at BIAS codes 32, 96 and 255. It also gives the supply current of the idle line, enabled at BIAS 96 and disabled. The sign-off run leaves it out, since no row uses it, and the figures are from ``signoff sim signoff/buck.toml wake_dead`` on the extracted cell on revision cd8cb8c.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - wake-up, longest of the three codes (ns)
     - 238.5
     - 393.5
     - 138.5
   * - current enabled, BIAS 96 (µA)
     - 16.2
     - 9.1
     - 30.5
   * - current disabled (nA)
     - 5.98
     - 16.9
     - 1.24

The longest wake-up is at BIAS 32 at every corner. It is well inside the 1 µs that the first pulse of a burst waits.

Fault
~~~~~

The planted fault ``skipped_delay_unit`` leaves out the unit that drives ``tap_2`` in the description, joins ``tap_1`` to the unit after it and reads ``tap_1`` for the select of tap 2. The faulty copy still matches its schematic, and every code is measured. The sign-off run on revision cd8cb8c catches it through the smallest DNL, −1.132 LSB at ss and −1.062 LSB or lower at every corner.

Crossings
~~~~~~~~~

``make crossings`` ran the transfer, wake and unstarved benches on the extracted cell at the crossings of signoff/crossings.toml on revision 1c654d3, and the report Crossings holds every figure.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - ss, 1.35 V, −40 °C
     - ff, 1.35 V, 85 °C
     - ss, 1.35 V, 85 °C, low R and C
     - ff, 1.65 V, −40 °C, high R and C
   * - BIAS code
     - 255
     - 104
     - 169
     - 19
   * - LSB
     - 26.03 ps
     - 24.60 ps
     - 24.80 ps
     - 24.64 ps
   * - largest DNL
     - 0.255 LSB
     - 0.413 LSB
     - 0.333 LSB
     - 0.468 LSB
   * - smallest DNL
     - −0.217 LSB
     - −0.105 LSB
     - −0.152 LSB
     - −0.097 LSB
   * - monotonic
     - 1
     - 1
     - 1
     - 1
   * - unstarved unit
     - 308 ps
     - 166 ps
     - 238 ps
     - 113 ps
   * - wake-up
     - 374 ns
     - 288 ns
     - 394 ns
     - 139 ns
   * - disabled current
     - 0.18 nA
     - 887 nA
     - 16.9 nA
     - 1.24 nA

The crossings with R and C against the transistors give the figures of ss and ff, since the cell has no bench passives and its extracted capacitances carry no corner scale. At ss, 1.35 V and −40 °C the line meets all three of its rows, which the cold rows ``dnl_max_dead_cold``, ``dnl_min_dead_cold`` and ``monotonic_dead_cold`` hold in every sign-off run, but its search ends at the top of the bias DAC (section Transfer). The disabled current rises to 887 nA at ff and 85 °C, and where it flows was not traced.

Limits
~~~~~~

- At slow and cold the search ends at the top of the bias DAC, BIAS 255, with a coarse step of 416.5 ps, so the line has no margin in current there. The bias lock sets the code from the TON line, BIAS 181 at that crossing in ``make crossings`` on revision 44c274f, so with the lock the line gets less current there and its coarse step is longer still (design review finding T1).
- The delay at code 0 is 2.7 ns to 3.5 ns, most of it the ramp, which must stay above the output threshold until the later edge. The dead-time loop needs 0.5 ns to 1.4 ns, so stage 4 has to start the line that much earlier in the PMOS turn-off path or delay the PMOS gate by a copy of it.
- The sign-off bench runs without mismatch, and with mismatch no sample of ``make monte-carlo`` holds ±0.5 LSB (section Mismatch).
- The boundary DNL depends on the coupling between the even and odd paths in the layout, which the row tiler does not control beyond placement and band order.

Turn-off line
-------------

``delay_line_off`` holds the NMOS on for the delay of the turn-off code. A rising edge at IN leaves OUT as a rising edge after a delay that grows with the code over 128 codes. At the BIAS code that its transfer bench searches, the delay is about 160 ns at code 0 and grows by about 2 ns a code to about 414 ns at code 127 at tt. There the range reaches below the 170 ns that design review finding S3 asks for, and its top lies about 30 % above the longest NMOS on-time of the inductor study, 319 ns at 1.65 V, which does not depend on L. That margin is meant for the switch resistance, the step of the bias lock and the spread that the lock leaves. The code is 7 bits wide, since 2 ns steps over that range need 128 codes.

In ``buck`` the bias lock sets a higher code than that search at every corner, so the steps are shorter and the whole range lies lower (section Bias DAC). At ff, the 1.65 V corner where the NMOS on-time is longest, the lock's current lies further above the searched one than at tt and ss. The LSB falls about as the DAC current to the power −0.77 (section Transfer), and the delay at code 0, charge drawn by the same sink, falls alike, which brings the top of the range there down close to 319 ns, so the margin is not there (design review finding V3).

The line is a ramp, so that an edge in flight costs few timepoints (design review finding T5). It is drawn by the ramp-line tiler, with the capacitor array tiler, the mirror tiler and the row tiler, from its description in the block's parameter file, and the schematic is written from the same description.

Operation
~~~~~~~~~

While IN is low a pfet holds the ramp node at VDD, and OUT is low. A rising edge at IN turns the pfet off and switches an nfet in series with the starving nfet, whose gate is VBN, so the ramp falls at a current set by the BIAS code. The ramp is the gate of every unit of a capacitor array. When it falls through the threshold of the trip inverter, two inverters take the edge to OUT. IN low resets the line.

Each capacitor unit is an nfet_01v8_lvt of 2.0/0.5 µm whose gate is the ramp and whose source and drain, the plate, go to a driver of its code bit. While the bit is set the plate sits at VSS and the channel is inverted over the whole ramp, down to the trip point. While the bit is clear the plate sits at VDD, no channel forms, and the unit holds only its depletion and overlap charge. Bit k switches 2^k units, and 7 more units have their plates on VSS and set the delay at code 0.

The delay is the charge that the sink removes from the ramp between VDD and the trip point, divided by the sink's current. Every unit is drawn alike, and the sink current depends only on the ramp voltage, so the delay is the charge of the fixed part plus the code times the difference between the charge of an inverted unit and that of an empty one. That difference is positive at every ramp voltage, so the delay rises with the code by construction, and the step at every code is one unit's difference. At the major transitions the step is that of one unit plus the mismatch of the units that turn on against those that turn off, 64 against 63 at the step from code 63 to code 64.

No switch lies in the ramp node. The plates are driven between pulses, when the counter changes the code, and not while an edge is in flight, so no charge is injected into the ramp. The driver's own capacitance hangs on the plate, and the ramp's couplings to the plate tracks and to the rails see nodes held steady during the ramp, so they add to the fixed part whatever the code. The one effect of the drivers on the weights is the lift of a set bit's plates while the ramp draws inversion charge through its nfet, which shifts that bit's delay by the square of its weight. The driver nfet therefore widens with the weight, 0.125 µm a unit and at least 0.42 µm, up to four fingers of 2.0 µm for bit 6, so that every bit's plates lift alike.

The sink is an nfet_01v8 of 0.42/0.7 µm on VBN, the diode of the bias DAC (section Bias DAC), which is the dead-time line's, from the same part of the schematic writer and the same description in the parameter file.

Pins
~~~~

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
     - rises after the delay of the code
   * - CODE0 to CODE6
     - input
     - turn-off code, bit k switches 2^k capacitor units
   * - BIAS0 to BIAS7
     - input
     - bias code, a higher code gives more current and a shorter delay
   * - EN
     - input
     - high turns the bias DAC on
   * - VDD
     - supply
     - controller supply
   * - VSS
     - ground
     - controller ground and substrate

The ramp, the plates, ``trip``, ``VBN`` and the other routed nets are labelled in the top cell for probing.

Devices and layout
~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 25 12 63

   * - Part
     - Devices
     - Contents
   * - capacitor array
     - 134
     - 127 switched units and 7 fixed units, nfet_01v8_lvt 2.0/0.5 µm
   * - plate drivers
     - 18
     - one inverter for each bit, the nfet of the heavy bits in fingers of 2.0 µm
   * - ramp and output
     - 9
     - reset pfet 1.68/0.15 µm, sink 0.42/0.7 µm and its start switch, trip inverter of 0.42/0.5 µm devices and two output inverters
   * - bias DAC
     - 98
     - section Bias DAC

The cell has 259 devices, within the 300 of vietile architecture, section Budgets. It measures 107.3 µm by 31.9 µm, set by the reference row of the DAC, from ``make`` on revision cd8cb8c.

The row tiler stacks four pairs of rows: the two rows of the capacitor array on either side of one VDD rail, the plate drivers with the ramp and its output, and the bias DAC. The second row of the array is the first turned end for end, so every bit whose units split evenly between the rows has its centroid on the middle of the array in both directions. Bit 0, a single unit, takes the middle of the first row and a fixed unit the middle of the second, so its centroid lies half a row off the middle. A fixed unit stands at each end of both rows as a dummy, and the remaining places are dealt so that each bit spreads along the row. ``tests/capacitor_order.tcl``, run by ``make test``, checks the centroids of the array by place, row and group for the parameter file's array and for made-up ones, and that the array refuses a set of units it can't place.

Transfer
~~~~~~~~

The ``transfer_off`` bench measures the delay from IN to OUT at their VDD/2 crossings for every code on the extracted cell, with 5 fF on OUT. Each code is a single edge from rest, one transient from the operating point with IN low. The bench searches a BIAS code of its own, whose LSB, the delay from code 0 to code 127 divided by 127, lies nearest 2 ns, while in ``buck`` the code comes from the bias lock. The DAC's pedestal of 32 LSB is always on and the sink is longer than the VBN diode, so the LSB falls about as (BIAS + 32) to the power −0.77. Each trial predicts the next code from its own LSB in that way inside the codes still open, and the search ends after three or four trials at tt, ss and ff. The two codes around the target are both measured, and the bench prints the change of the LSB between them as ``bias_step_pct``. Each run stops 20 ns after the edge that code 0 and the LSB predict. The ramp is slow and the output edge fast, and with ngspice's default tolerances the step ran over the edge, so the bench sets trtol=1 and reltol=1e-4 and caps the step at only 5 ns. With a 10 ns cap and the 8-bit DAC the step from code 31 to code 32 differed from a 10 ps capped run by 0.056 LSB, past the 0.05 LSB of section Step control, and the 5 ns cap brought it to 0.005 LSB for 29 % more timepoints at tt. The bench's post step, benches/transfer.py, gives the LSB, the range and the DNL of every step, and the DNL at the step where each bit first rises and all bits below it fall. The figures are from ``signoff run signoff/buck.toml`` on revision bbc2aa5.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - BIAS code
     - 51
     - 112
     - 10
   * - change of the LSB to the next BIAS code (%)
     - 0.92
     - 0.53
     - 1.71
   * - LSB (ns)
     - 1.993
     - 2.003
     - 1.994
   * - delay at code 0 (ns)
     - 159.5
     - 172.2
     - 152.1
   * - delay at code 127 (ns)
     - 412.6
     - 426.5
     - 405.3
   * - largest DNL (LSB), at step
     - 0.040, 63
     - 0.049, 63
     - 0.030, 63
   * - smallest DNL (LSB), at step
     - −0.012, 101
     - −0.023, 126
     - −0.010, 2
   * - DNL at step 1 to 2
     - 0.007
     - 0.017
     - 0.018
   * - DNL at step 3 to 4
     - 0.011
     - 0.009
     - 0.020
   * - DNL at step 7 to 8
     - 0.010
     - 0.003
     - −0.009
   * - DNL at step 15 to 16
     - 0.007
     - 0.002
     - 0.009
   * - DNL at step 31 to 32
     - 0.015
     - 0.012
     - 0.008
   * - DNL at step 63 to 64
     - 0.040
     - 0.049
     - 0.030
   * - monotonic
     - 1
     - 1
     - 1
   * - timepoints, whole run
     - 18400
     - 18883
     - 19631
   * - timepoints, longest code
     - 152
     - 150
     - 155
   * - bench time (s)
     - 53
     - 58
     - 73

The longest traversal costs at most 155 timepoints against the 300 that the line may cost. The run holds 134 to 136 transients, 6 or 8 for the search and one for each code, and the bench times are wall times of that run, in which other benches shared the eight cores. The delay at code 0 is 76 to 86 LSB, with the fixed units, the depletion charge of the empty units and the wiring of the ramp all in the fixed part.

Reset and idle current
~~~~~~~~~~~~~~~~~~~~~~

The ``reset_off`` bench holds IN high for 1 µs at code 127 and BIAS 51, the code that the tt search chose, and measures the time from IN falling to OUT falling and to the ramp coming back within 10 mV of VDD, and the supply current of the enabled line before IN rises. The sign-off run leaves it out, since no row uses it, and the figures are from ``signoff sim signoff/buck.toml reset_off`` on the extracted cell on revision cd8cb8c.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - delay at code 127 and BIAS 51 (ns)
     - 412.7
     - 653.3
     - 249.3
   * - IN falling to OUT falling (ns)
     - 5.4
     - 7.8
     - 4.0
   * - IN falling to the ramp within 10 mV of VDD (ns)
     - 19.7
     - 25.0
     - 16.2
   * - supply current, enabled and idle, BIAS 51 (µA)
     - 11.9
     - 6.6
     - 22.3

A hand estimate of the reset agrees in size: the 134 units of about 10 fF each, about 1.4 pF, charged back by 0.75 V through the 1.68/0.15 µm pfet at about 0.4 mA take about 3 ns, and the tail to 10 mV through its resistance of about 2 kΩ takes about 12 ns more. The line is ready for the next pulse well within the microsecond of a CLK cycle. The idle current is that of the bias DAC, which EN turns off between bursts.

Crossings
~~~~~~~~~

``make crossings`` ran ``transfer_off`` on the extracted cell at the crossings of signoff/crossings.toml on revision 1c654d3, and the report Crossings holds every figure. The line holds its rows at every crossing.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - ss, 1.35 V, −40 °C
     - ff, 1.35 V, 85 °C
     - ss, 1.35 V, 85 °C, low R and C
     - ff, 1.65 V, −40 °C, high R and C
   * - BIAS code
     - 125
     - 56
     - 112
     - 10
   * - change of the LSB to the next BIAS code
     - 0.46 %
     - 0.93 %
     - 0.53 %
     - 1.71 %
   * - LSB
     - 1.997 ns
     - 1.992 ns
     - 2.003 ns
     - 1.994 ns
   * - delay at code 0
     - 194.8 ns
     - 165.3 ns
     - 172.2 ns
     - 152.1 ns
   * - largest DNL
     - 0.062 LSB
     - 0.044 LSB
     - 0.049 LSB
     - 0.030 LSB
   * - smallest DNL
     - −0.012 LSB
     - −0.010 LSB
     - −0.023 LSB
     - −0.010 LSB
   * - monotonic
     - 1
     - 1
     - 1
     - 1

At ss, 1.35 V and −40 °C the delay at code 0 rises to 194.8 ns, 98 LSB, against 80 LSB at tt. The cause was not traced. A higher threshold of the units in the cold, which leaves less of the ramp in inversion, would shrink each unit's step against the fixed charge in this way. At 1.35 V the turn-off code settles lowest (design review finding S3), and the shortest NMOS on-time of the inductor study, 198 ns with losses, lies only 3 ns above the bottom of the range there.

Cost of the transfer benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

vietile architecture, section Budgets, gives the transfers of both lines at three corners, their slow and cold rows and the rerun of ``skipped_delay_unit`` 16 core-minutes. CI prints each bench's time, summed from the times of its run folders, since the sign-off report times whole checks only. In the sign-off run on revision bbc2aa5 on eight shared cores ``transfer_dead`` took 6.0 core-minutes at three corners and its cold row, ``transfer_off`` 3.1 and the rerun of ``skipped_delay_unit`` 4.8, 13.9 in all. These are wall times of runs that shared the cores, so they count a run's waits as well. On revision 0ddcce7, with the 6-bit mirror and a 10 ns cap in ``transfer_off``, the same came to 14.3, and before that revision the dead-time line alone took about 13.5. The saving on revision 0ddcce7 came from fewer transients in the dead-time line's search, from runs that end sooner after the edge, and from codes switched by ``alter`` in place of ``alterparam``, which expanded the netlist again for every run. How much each gives was not separated.

Step control
~~~~~~~~~~~~

``tests/transfer_step.py`` builds a short deck from ``transfer_off``, with the bench's circuit, options, step and cap, on the extracted cell at tt and BIAS 51, the code of the tt search, and runs each code once as the bench does and once capped at 10 ps. It compares the step between adjacent codes in the two runs, in LSB of a nominal 2 ns. ``make test`` runs the cheapest pair, codes 0 and 1, whose capped runs cost about one core-minute. ``make step-control`` adds codes 31, 32, 63, 64, 126 and 127. In its run on revision bbc2aa5 the steps agreed within 0.0205 LSB, the worst at the step from code 63 to code 64, and within 0.002, 0.005 and 0.006 LSB at the steps from code 0, 31 and 126. The capped runs of the eight codes cost 225,768 timepoints and 315 core-seconds. The span from code 0 to code 127 came out 0.142 LSB, 0.28 ns, longer in the bench than in the capped run, a gain error of 0.11 % that moves no step by more than the figures above. On revision cd8cb8c, with the bench's cap at 10 ns, the step from code 31 to code 32 disagreed by 0.056 LSB, a failure of the comparison that the 5 ns cap mended.

Bias DAC
--------

Both lines take their starving current from a bias DAC of 8 bits inside each cell, drawn from one description in the parameter file. A long nfet, on while EN is high, draws the reference current out of two diode-connected pfet units of 0.84/1.0 µm. On that gate, four units form a pedestal that is always on, two units feed the fine diode, and the five coarse bits BIAS3 to BIAS7 switch binary groups of 1 to 16 units into the VBN diode. The feed current enters an nfet mirror of 2:1, which draws one unit's current out of a second diode of eight units, and the three fine bits BIAS0 to BIAS2 switch groups of 1, 2 and 4 units on that diode's gate. A fine unit therefore carries an eighth of a coarse unit, and the DAC's current is the LSB times the code plus 32. A pedestal of 32 LSB puts the step at every code from 1 upwards at most 3 % of the current, since the step is one LSB in at least 33. Each weight reaches VBN through a pfet switch, widened by one 0.42 µm width for every two units behind it, so that the drop across the switch of the 16 units leaves them in saturation. EN low turns the reference off and pulls VBN to VSS, so that no unit or slot draws current, and four nfet capacitors of 25 µm² hold VBN while the units and slots switch.

The units of each gate lie in one row between two dummies, in a pattern that reads the same from both ends, so that every group, the reference, the pedestal, the feed and each weight, has its centroid on the middle of its row. ``tests/mirror_order.tcl``, run by ``make test``, checks both rows of the parameter file's DAC.

.. list-table::
   :header-rows: 1
   :widths: 25 12 63

   * - Part
     - Devices
     - Contents
   * - reference row
     - 52
     - reference source of four nfets 0.42/4.0 µm in series, its off pfet, 39 pfet units between two dummies, VBN diode 0.84/0.3 µm, its off nfet and four decoupling nfets of 5.0/5.0 µm
   * - fine row
     - 20
     - fine diode of eight units, seven fine units, two dummies, the feed mirror of nfets 0.84/2.0 µm
   * - switches
     - 26
     - a pfet switch and an inverter for each bit, and the EN inverter

The current was measured with ``dac_off``, a bench of operating points at every BIAS code on ``delay_line_off``, which reads the current of the VBN diode by its name in the schematic and so runs on the schematic. The extracted netlist adds only capacitance, which does not move an operating point. ``tests/dac_test.py`` checks the bench's post step, benches/dac.py, on made-up currents, and at codes 0 and 255 compares the rise of the diode's current with the rise of the supply current, which agree within 0.01 %. ``make dac`` runs the bench at tt, ss and ff and with 20 mismatch samples at tt. The figures below are from that run on revision d337852, with the slow and cold crossing from ``signoff sim signoff/crossings.toml dac_off --schematic`` on the same revision.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - tt
     - ss
     - ff
     - slow and cold
   * - LSB (nA)
     - 95.8
     - 53.4
     - 179.9
     - 48.6
   * - pedestal (LSB)
     - 32.4
     - 32.4
     - 32.5
     - 32.7
   * - largest DNL (LSB), at step
     - 0.089, 71
     - 0.067, 55
     - 0.125, 71
     - 0.446, 215
   * - smallest DNL (LSB), at step
     - −0.046, 127
     - −0.024, 127
     - −0.059, 127
     - −0.063, 179
   * - lowest code from which every step is at most 3 %
     - 1
     - 1
     - 1
     - 8

The LSB follows the reference current, which spreads 3.7:1 from slow and cold to ff, while both lines settle near 8 µA of DAC current at every corner. The table below gives the code that each transfer bench's search settles on, the step of the DAC's current at that code from ``dac_off``, and for the turn-off line the change of its LSB between the two codes around its 2 ns target, which the bench prints as ``bias_step_pct`` and the row ``bias_step_off`` holds to at most 3 % at tt, ss and ff. The LSB of the turn-off line moves by less than the DAC current, because the sink's length differs from the VBN diode's. The settled codes and the turn-off line's LSB change are from the sign-off run on revision bbc2aa5 and ``make crossings``, and the dead-time line's step at code 255 is the step into it.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - turn-off code
     - current step
     - LSB change
     - dead-time code
     - current step
   * - tt
     - 51
     - 1.19 %
     - 0.92 %
     - 71
     - 1.05 %
   * - ss
     - 112
     - 0.69 %
     - 0.53 %
     - 169
     - 0.49 %
   * - ff
     - 10
     - 2.33 %
     - 1.71 %
     - 19
     - 1.91 %
   * - slow and cold
     - 125
     - 0.60 %
     - 0.46 %
     - 255
     - 0.33 %

The codes span 10 to 255. At the bottom the turn-off line at ff settles 10 codes above code 0, where the DAC gives 76 % of its settled current. At the top the dead-time line's search at slow and cold reaches code 255 with a coarse step of 416.5 ps, 4 % above its target, so that line has no margin there. Its units run close to their unstarved delay at that crossing (design review finding T1). With its pedestal an 8-bit DAC whose step stays within 3 % at ff spans about 9:1 in current, and the two lines' searches already need about 7:1 from the turn-off line at ff to the dead-time line at slow and cold. The bias lock sets one code from the TON line, which settles at BIAS 63, 121 and 23 at tt, ss and ff in the sign-off run and at 181 at slow and cold in ``make crossings``, both on revision 44c274f (TON line and bias lock, sections Lock bench and Crossings), so its margin at the top is larger. The mismatch of the DAC alone moves the settled code by about ±10 % of the current, inside the margin at the bottom. The mismatch of the whole turn-off line moves it by about ±30 % at tt (section Mismatch), mostly from the sink against the VBN diode, which at ff would take the code below 0. The TON line and its replica therefore take a DAC with long diode and sink devices, which leaves a spread of 5.6 % sigma between the two cells (TON line and bias lock, section Matching).

In ``buck`` no line runs at the code of its own search but at the lock's. A higher code gives more current and a shorter delay, so at the lock's code the dead-time step is longer than at its searched code at tt and ss and shorter at ff. The turn-off step is shorter at every corner (section Turn-off line). The steps of both lines therefore move with the corner, and so do their ranges. No bench of the project runs the transfers at the lock's code, so the project has no figure for these steps.

With mismatch the DAC is not monotonic. Of the 20 samples of ``make dac`` only 3 are monotonic. The largest DNL ranges from 0.31 to 3.71 LSB and the smallest from −4.91 to −0.24 LSB, nearly all at the steps from code 63, 127 and 191, where 16 or 8 coarse units hand over to the rest. The LSB spreads from 86.9 to 106.0 nA and the pedestal from 29.4 to 36.6 LSB. The pfet unit of 0.84/1.0 µm has a current spread of 9.9 % between a diode and its copy at tt, from an ngspice run of 80 such pairs with the kit's mismatch models. The step from code 127 to 128, where 16 units take over from 15 units and the fine part, carries the spread of 32 units. A unit of 0.84/2.0 µm halves that spread but doubles the gate area on the reference node and with it the wake-up time, which is 394 ns at ss now. The lock therefore has to take a step of up to about 5 LSB around a major transition, 3 % of the current at the codes where it can fall, and its dead band has to be wider than half of that step.

The wake-up of the DAC from EN is given in section Wake-up and disabled current of the dead-time line. It is longest at BIAS 32, 394 ns at ss, and came out the same to 1 ns on revision d337852, before the dead-time line's held gates.

Mismatch
--------

``make monte-carlo`` runs ``transfer_off`` at tt with 10 mismatch samples and ``transfer_dead`` with 5, through ``signoff sim`` with its fixed seeds, each sample with its own BIAS search. These are characterisation figures outside CI. The turn-off line's figures are from that run on revision 342414a, with the 8-bit bias DAC.

.. list-table::
   :header-rows: 1
   :widths: 14 12 14 20 20 20

   * - Sample (seed)
     - BIAS code
     - LSB change at the code (%)
     - largest DNL (LSB), at step
     - smallest DNL (LSB), at step
     - DNL at step 63 to 64 (LSB)
   * - 1
     - 59
     - 0.90
     - 0.093, 63
     - −0.047, 65
     - 0.093
   * - 2
     - 56
     - 1.24
     - 0.087, 63
     - −0.057, 56
     - 0.087
   * - 3
     - 56
     - 1.70
     - 0.053, 45
     - −0.056, 60
     - −0.008
   * - 4
     - 51
     - 0.81
     - 0.071, 11
     - −0.062, 10
     - 0.022
   * - 5
     - 29
     - 0.81
     - 0.052, 63
     - −0.045, 55
     - 0.052
   * - 6
     - 42
     - 0.96
     - 0.066, 4
     - −0.059, 3
     - −0.016
   * - 7
     - 63
     - 0.96
     - 0.069, 63
     - −0.049, 84
     - 0.069
   * - 8
     - 76
     - 0.55
     - 0.087, 63
     - −0.062, 15
     - 0.087
   * - 9
     - 56
     - 0.93
     - 0.079, 3
     - −0.051, 2
     - 0.001
   * - 10
     - 65
     - 0.64
     - 0.062, 13
     - −0.057, 12
     - 0.019

Every sample is monotonic and within ±0.5 LSB, the worst at 0.093 LSB (seed 1) and −0.062 LSB (seeds 4 and 8). Mismatch moves the BIAS code that the search settles on between 29 and 76, against 51 without it, which is the DAC current from 61 to 108 LSB against 83, about ±30 %. The DAC alone spreads its LSB by about ±10 % (section Bias DAC), so most of the spread comes from the sink against the VBN diode and from the trip point. The change of the LSB at the settled code stays between 0.55 % and 1.70 %.

The dead-time line's figures are from ``signoff sim signoff/buck.toml transfer_dead --corner tt --samples 5`` on revision cd8cb8c, the command that ``make monte-carlo`` runs.

.. list-table::
   :header-rows: 1
   :widths: 16 14 22 22 26

   * - Sample (seed)
     - BIAS code
     - largest DNL (LSB), at step
     - smallest DNL (LSB), at step
     - monotonic
   * - 1
     - 78
     - 1.037, 23
     - −0.402, 51
     - 1
   * - 2
     - 71
     - 0.690, 59
     - −0.689, 43
     - 1
   * - 3
     - 65
     - 0.593, 15
     - −0.316, 19
     - 1
   * - 4
     - 61
     - 1.346, 11
     - −0.496, 33
     - 1
   * - 5
     - 46
     - 0.946, 27
     - −0.553, 39
     - 1

Every sample of the dead-time line is monotonic now, against three of five before the held gates and the 8-bit DAC, but none holds ±0.5 LSB. These are misses. The worst steps lie inside the segments, where a fine bit's slots change edge, and not at the coarse boundaries. The fine step is the current of the slots that move, so the mismatch of the slots' starving nfets of 0.84/0.25 µm sets it, and a line that holds its DNL with mismatch needs larger slot devices or slots placed in common centroid. The sign-off rows run without mismatch and do not see this.

Limits of the turn-off line
---------------------------

- At ff the search settles at BIAS 10, 10 codes above the bottom of the bias DAC, where one code moves the LSB by 1.71 %. The mismatch of the line moves the settled current by about ±30 % (section Mismatch), so a chip at ff can need less current than the DAC's pedestal gives.
- The delay at code 0 is 153 ns at ff and 172 ns at ss, slightly above the 170 ns that S3 asks for, and 194 ns at the slow and cold crossing, 4 ns below the shortest NMOS on-time of the inductor study. This is a miss of the range at that crossing. The fixed part was set to 7 units from runs of the extracted cell, since the wiring of the ramp adds to it.
- The charge that the line draws during a ramp and the wake-up of its mirror are not measured.
- The trip point follows VDD, so a supply step during a ramp moves the delay. That is not characterised.

