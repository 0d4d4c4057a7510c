Delay lines
===========

``buck`` has two signed-off delay lines that take a code from a counter and delay a rising edge. ``delay_line_dead`` sets the dead time before the NMOS turns on, in steps of about 25 ps, and ``delay_line_off`` sets how long the NMOS stays on, in steps of about 2 ns. Both take the same BIAS code bus and EN, so that one bias lock serves both, and each has its own copy of the bias mirror.

Dead-time line
--------------

``delay_line_dead`` delays the NMOS turn-on of ``buck`` by the code of the dead-time counter. A rising edge at IN leaves OUT as a rising edge after a delay that grows by one step of about 25 ps for each code, over 64 codes. The two high code bits choose one of four coarse segments, each the delay of one current-starved unit, and the four low bits divide the segment into 16 fine steps by interpolating between the two taps that bound it. The BIAS code sets the current of every starving device through the bias mirror inside the cell, and EN turns the mirror off between bursts.

The 63 steps span about 1.6 ns. The inductor study puts the VX fall time between 0.62 ns and 1.19 ns over VIN and L within ±20 % (The bench inductor, section Figures over VIN and L), so the range covers that spread with room for the driver and comparator delays around it, and the 25 ps step keeps the step term of the VX-at-turn-on budget at the plan's value.

The cell is drawn by the delay-line array tiler from its description in the block's parameter file, with the delay unit leaf, the mirror tiler and the row tiler. The schematic is written from the same description.

Operation
~~~~~~~~~

A chain of five delay units runs from IN through the taps ``tap_0`` to ``tap_4``. Each unit is a current-starved inverter, whose output falls through a starving nfet on VBN, followed by a plain inverter that restores the edge. A rising edge at IN is therefore slowed in every unit, and a falling edge, which resets the line, passes unstarved. The first unit only shapes the edge, so that every tap carries an edge of the same slope, and a lone starved inverter loads the last tap as each unit loads the tap before it. Two inverters read each tap, so that the selects do not load the chain.

Segment k, the value of CODE5 and CODE4, lies between taps k and k + 1. One select passes the even tap of the segment and the other the odd tap, each through one transmission gate, and two inverters drive each edge, ``even`` and ``odd``, to the ramp slots. The tap that two neighbouring segments share thus reaches the slots by the same path on both sides of their boundary. The odd select carries an off transmission gate, so that both select nodes see three gates. Two inverters drive the gates of every select.

The ramp node is held at VDD while IN is low and floats once IN rises. Sixteen slots pull it down, each through its own starving nfet on VBN once the edge it has been given arrives. The earlier edge of the segment goes to 16 − f slots and the later edge to f slots, where f is the value of CODE3 to CODE0. The slots of bit k number 2^k and a base slot always takes the earlier edge. In even segments the earlier edge is the even one, in odd segments the odd one, so each fine bit is compared with CODE4 before it enables its slots. Each comparison drives the enables of its slots through two inverters, and the base slot has a pair of its own. Three inverters take the ramp to OUT.

Every gate that an edge passes on its way to the ramp is held by an inverter. A slot that turns on kicks the gate of its enable through the channel, and an edge kicks every gate it couples to. A gate held only through a transmission gate or a stack recovers slowly, so the current of a slot or the edge through a select then depends on whether the other edge has already come, and that changes at every coarse boundary. With the enables and select gates held through transmission gates and the code inverters, the step from code 15 to code 16 came out 0.63 LSB and the step from code 47 to code 48 0.67 LSB at ss, 1.35 V and −40 °C, and the schematic alone showed the same excess at every boundary.

While the ramp crosses the threshold of the first output inverter after the later edge has arrived, the crossing comes f · Δ / 16 later than at f = 0, where Δ is the time between the two edges, since every slot draws the same current. The fine range therefore equals the coarse step at every corner and bias, as vietile architecture, section Error budgets, asks. At code 1, with 15 slots on the earlier edge, the ramp still stands at 1.36 V at tt, 1.27 V at ss and 1.46 V at ff when the later edge arrives, against output thresholds of 0.52 V, 0.41 V and 0.63 V, in ngspice runs of the extracted cell at the BIAS codes that the transfer search chose. The plan's thermometer-weighted drivers are built here as binary groups of equal slots: every code puts the same number of slots on each edge as a thermometer code would, and no decoder is needed, since the counter changes the code between pulses and never while an edge is in flight.

The bias mirror takes its reference current from a long nfet, on while EN is high, through four diode-connected pfet units. Binary groups of the same units, 63 in all, copy it into the VBN diode as the BIAS bits switch them in. EN low turns the reference off and pulls VBN to VSS, so that no unit or slot draws current. Four nfet capacitors of 25 µm² hold VBN while the units and slots switch. Each delay line of the block has its own mirror, and the bias lock sets one BIAS code for all of them, so that no analog bias crosses the block.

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
   * - BIAS0 to BIAS5
     - input
     - bias code, a higher code gives more current and a shorter delay
   * - EN
     - input
     - high turns the bias mirror on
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
   * - bias mirror
     - 100
     - reference, 67 pfet units 0.42/1.0 µm between two dummies, six switches with their inverters, VBN diode 0.84/0.3 µm and its decoupling

The cell has 338 devices, within the 450 of vietile architecture, section Budgets. It measures 120.5 µm by 57.2 µm, set by the row of mirror units, from ``make`` on revision 1c245c0.

Layout
~~~~~~

The row tiler stacks four pairs of rows: the mirror, the chain with each tap buffer beside the unit that drives its tap, the selects with the code logic, and the ramp with its slots and the output. Every gate is one group, whose n and p halves start at one x. The mirror units lie in one row in a pattern that reads the same from both ends, so that the reference units and each BIAS weight have their centroid on the middle of the row.

The even path takes the left end of the select row and the odd path the right end, with the code logic between them. In the slot row's gate band ``even`` has the VSS track beside it and ``odd`` the VSS and VDD tracks, from gates tied to the supplies at both ends of the slots. A coupling from one path into the other moves an edge by whether the other edge has already come, which changes at every coarse boundary. In an earlier placement, with the two edge drivers next to each other, the step from code 15 to code 16 came out 49.6 ps against an LSB near 25 ps, in an ngspice run of that extracted netlist at tt and BIAS 23. With the couplings between the two paths deleted from the netlist the same run gave 26.5 ps.

Transfer
~~~~~~~~

The ``transfer_dead`` bench measures the delay from IN to OUT at their VDD/2 crossings for every code on the extracted cell, with 5 fF on OUT. The bias lock does not exist yet. In its place the bench searches the BIAS code for the coarse step, a third of the delay from code 0 to code 48, nearest 400 ps. It takes the step as A/BIAS + B and predicts each trial's code from the last two trials, inside the codes still open, so the search ends after four trials at every corner. The code and BIAS bits are voltage sources that follow VDD, switched by ``alter`` between runs, so that no run expands the netlist again. It prints every delay, and the bench's post step, benches/transfer.py, takes the LSB as the delay from code 0 to code 63 divided by 63 and the DNL of every step from it. The figures below are from ``signoff sim signoff/crossings.toml transfer_dead --corner tt,ss,ff,slow_cold`` on the extracted cell on revision 1c245c0. The slow and cold column is ss at 1.35 V and −40 °C.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Figure
     - tt
     - ss
     - ff
     - slow and cold
   * - BIAS code
     - 25
     - 50
     - 12
     - 63
   * - coarse step (ps)
     - 397.8
     - 400.0
     - 407.5
     - 428.5
   * - LSB (ps)
     - 24.50
     - 24.82
     - 24.99
     - 26.77
   * - delay at code 0 (ps)
     - 2650.9
     - 3109.5
     - 2506.6
     - 3486.0
   * - range, code 0 to 63 (ps)
     - 1543.2
     - 1563.9
     - 1574.1
     - 1686.3
   * - largest DNL (LSB), at step
     - 0.411, 15
     - 0.334, 15
     - 0.480, 15
     - 0.273, 15
   * - smallest DNL (LSB), at step
     - −0.109, 23
     - −0.152, 23
     - −0.097, 48
     - −0.209, 23
   * - DNL at step 15 to 16 (LSB)
     - 0.411
     - 0.334
     - 0.480
     - 0.273
   * - DNL at step 31 to 32 (LSB)
     - 0.082
     - −0.036
     - 0.156
     - −0.127
   * - DNL at step 47 to 48 (LSB)
     - 0.224
     - 0.152
     - 0.324
     - 0.132
   * - monotonic
     - 1
     - 1
     - 1
     - 1
   * - timepoints, whole run
     - 17274
     - 18779
     - 16862
     - 19376
   * - timepoints, longest code
     - 250
     - 274
     - 245
     - 300

The run holds 73 transients at tt, ss and ff: 8 for the search, one for the run lengths and one for each code, and 71 in the slow and cold row, whose search ends at the top code, and each code's run stops 0.2 ns and a sixteenth of the range after the edge that codes 0 and 63 predict. On revision 4f21886 the bisection took 82 transients, 22936 to 24900 timepoints and 122 s to 139 s a corner.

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
     - 2650.9
     - 3109.5
     - 2506.6
     - 3485.9
   * - 8
     - 2863.6
     - 3328.9
     - 2718.9
     - 3729.9
   * - 15
     - 3054.8
     - 3523.5
     - 2911.7
     - 3947.8
   * - 16
     - 3089.4
     - 3556.6
     - 2948.7
     - 3981.8
   * - 24
     - 3266.9
     - 3732.3
     - 3133.2
     - 4162.2
   * - 31
     - 3428.0
     - 3891.4
     - 3301.4
     - 4325.4
   * - 32
     - 3454.5
     - 3915.4
     - 3330.3
     - 4348.8
   * - 40
     - 3644.1
     - 4108.2
     - 3522.3
     - 4555.7
   * - 47
     - 3814.3
     - 4280.8
     - 3695.9
     - 4741.3
   * - 48
     - 3844.3
     - 4309.4
     - 3729.0
     - 4771.6
   * - 56
     - 4027.9
     - 4500.7
     - 3913.1
     - 4982.2
   * - 63
     - 4194.1
     - 4673.4
     - 4080.7
     - 5172.3

Each transient is capped at 20 ps. ``tests/transfer_step.py`` builds a short deck from the bench, with the bench's circuit, step and cap, on the extracted cell at tt and BIAS 23, and runs it once as it is and once with a 10 ps cap. It compares the step between two adjacent codes in the two runs, in LSB of a nominal 25 ps, and requires them to agree within 0.05 LSB. ``make test`` runs it at the coarse boundary from code 15 to code 16, where the step control of this line matters, for 15 core-seconds, and ``make step-control`` runs every code. In that run on revision b5f0c1b the steps agreed within 0.0088 LSB, the worst at the step from code 26 to code 27, and within 0.002, 0.006 and 0.000 LSB at the three coarse boundaries. In CI the boundary gave 0.0020 LSB. On revision 4f21886 the whole bench at both caps differed by at most 0.013 LSB in the delay from code 0.

Unstarved delay
~~~~~~~~~~~~~~~

The bias lock can only slow the units down, so the coarse step it holds must lie well above the delay of a unit with its starving devices fully on (design review finding T1). The ``unstarved_dead`` bench holds VBN at VDD from outside the cell and takes a third of the delay from ``tap_1`` to ``tap_4``. The sign-off run leaves it out as well, and the figures are from ``signoff sim signoff/buck.toml unstarved_dead`` on the extracted cell.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - unstarved unit (ps)
     - 155.3
     - 231.9
     - 110.3

At ss the 400 ps coarse step is 1.7 times the unstarved unit.

Wake-up and disabled current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``wake_dead`` bench raises EN at 100 ns and takes the wake-up time as the last moment at which VBN lies more than 1 mV from its value at 3 µs, at BIAS codes 16, 32 and 63. It also gives the supply current of the idle line, enabled at BIAS 32 and disabled. The sign-off run leaves it out, since no row uses it, and the figures are from ``signoff sim signoff/buck.toml wake_dead`` on the extracted cell.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - wake-up, longest of the three codes (ns)
     - 237.5
     - 394.5
     - 137.5
   * - current enabled, BIAS 32 (µA)
     - 14.2
     - 7.8
     - 26.7
   * - current disabled (nA)
     - 4.36
     - 13.2
     - 0.88

The longest wake-up is at BIAS 16 at every corner. It is well inside the 1 µs that the first pulse of a burst waits.

Fault
~~~~~

The planted fault ``skipped_delay_unit`` leaves out the unit that drives ``tap_2`` in the description, joins ``tap_1`` to the unit after it and reads ``tap_1`` for the select of tap 2. The faulty copy still matches its schematic, and every code is measured. The sign-off run catches it through the smallest DNL, −1.0035 LSB at ff and −0.9404 LSB or lower at every corner.

Crossings
~~~~~~~~~

``make crossings`` ran the transfer, wake and unstarved benches on the extracted cell at the crossings of signoff/crossings.toml on revision 48dab15, whose line is that of revision 4f21886. The report Crossings holds every figure.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - ss, 1.35 V, −40 °C
     - ff, 1.35 V, 85 °C
     - ss, 1.35 V, 85 °C, low R and C
     - ff, 1.65 V, −40 °C, high R and C
   * - BIAS code
     - 60
     - 30
     - 44
     - 11
   * - LSB
     - 27.00 ps
     - 25.35 ps
     - 26.23 ps
     - 25.85 ps
   * - largest DNL
     - 0.665 LSB
     - 0.375 LSB
     - 0.454 LSB
     - 0.359 LSB
   * - smallest DNL
     - −0.334 LSB
     - −0.163 LSB
     - −0.238 LSB
     - −0.133 LSB
   * - monotonic
     - 1
     - 1
     - 1
     - 1
   * - unstarved unit
     - 300 ps
     - 162 ps
     - 232 ps
     - 110 ps
   * - wake-up
     - 362 ns
     - 286 ns
     - 395 ns
     - 138 ns
   * - disabled current
     - 0.18 nA
     - 540 nA
     - 13.2 nA
     - 0.88 nA

The crossings with R and C against the transistors give the figures of ss and ff, since the cell has no bench passives and its extracted capacitances carry no corner scale. The table holds the line of revision 4f21886. On revision 1c245c0 the largest DNL at ss, 1.35 V and −40 °C is 0.273 LSB (section Transfer), but the BIAS search there ends at the top code, 63, with a coarse step of 428.5 ps. The rows ``dnl_min_dead_cold`` and ``monotonic_dead_cold`` hold the line there in every sign-off run. The largest DNL there is not yet a row of the sign-off run. ``make crossings`` reports it as missed, and its row ``dnl_max_dead_cold`` comes with the redesigned bias DAC. The disabled current rises to 540 nA at ff and 85 °C, and where it flows was not traced.

Limits
~~~~~~

- At ff the search settles at BIAS 11, where one code moves the current by about 9 %. The lock's step at ff is that coarse, against the 2 % step of design review finding T3. The DNL does not depend on the BIAS code, since the fine range follows the coarse step.
- The delay at code 0 is 2.7 ns to 3.5 ns, most of it the ramp, which must stay above the output threshold until the later edge. The dead-time loop needs 0.5 ns to 1.4 ns, so stage 4 has to start the line that much earlier in the PMOS turn-off path or delay the PMOS gate by a copy of it.
- The sign-off bench runs without mismatch, and with mismatch no sample of ``make monte-carlo`` holds ±0.5 LSB (section Mismatch).
- The boundary DNL depends on the coupling between the even and odd paths in the layout, which the row tiler does not control beyond placement and band order.

Turn-off line
-------------

``delay_line_off`` holds the NMOS on for the delay of the turn-off code. A rising edge at IN leaves OUT as a rising edge after a delay of about 160 ns at code 0 that grows by about 2 ns a code over 128 codes, to about 414 ns at code 127 at tt. The range reaches below the 170 ns that design review finding S3 asks for, and its top lies 30 % above the longest NMOS on-time of the inductor study, 319 ns at 1.65 V, which does not depend on L. The margin above it is for the switch resistance, the step of the bias lock and the spread that the lock leaves. The code is 7 bits wide, since 2 ns steps over that range need 128 codes.

The line is a ramp, so that an edge in flight costs few timepoints (design review finding T5). It is drawn by the ramp-line tiler, with the capacitor array tiler, the mirror tiler and the row tiler, from its description in the block's parameter file, and the schematic is written from the same description.

Operation
~~~~~~~~~

While IN is low a pfet holds the ramp node at VDD, and OUT is low. A rising edge at IN turns the pfet off and switches an nfet in series with the starving nfet, whose gate is VBN, so the ramp falls at a current set by the BIAS code. The ramp is the gate of every unit of a capacitor array. When it falls through the threshold of the trip inverter, two inverters take the edge to OUT. IN low resets the line.

Each capacitor unit is an nfet_01v8_lvt of 2.0/0.5 µm whose gate is the ramp and whose source and drain, the plate, go to a driver of its code bit. While the bit is set the plate sits at VSS and the channel is inverted over the whole ramp, down to the trip point. While the bit is clear the plate sits at VDD, no channel forms, and the unit holds only its depletion and overlap charge. Bit k switches 2^k units, and 7 more units have their plates on VSS and set the delay at code 0.

The delay is the charge that the sink removes from the ramp between VDD and the trip point, divided by the sink's current. Every unit is drawn alike, and the sink current depends only on the ramp voltage, so the delay is the charge of the fixed part plus the code times the difference between the charge of an inverted unit and that of an empty one. That difference is positive at every ramp voltage, so the delay rises with the code by construction, and the step at every code is one unit's difference. At the major transitions the step is that of one unit plus the mismatch of the units that turn on against those that turn off, 64 against 63 at the step from code 63 to code 64.

No switch lies in the ramp node. The plates are driven between pulses, when the counter changes the code, and not while an edge is in flight, so no charge is injected into the ramp. The driver's own capacitance hangs on the plate, and the ramp's couplings to the plate tracks and to the rails see nodes held steady during the ramp, so they add to the fixed part whatever the code. The one effect of the drivers on the weights is the lift of a set bit's plates while the ramp draws inversion charge through its nfet, which shifts that bit's delay by the square of its weight. The driver nfet therefore widens with the weight, 0.125 µm a unit and at least 0.42 µm, up to four fingers of 2.0 µm for bit 6, so that every bit's plates lift alike.

The bias mirror is the one of the dead-time line, from the same part of the schematic writer, with its reference, 63 units in six binary groups between two dummies, the VBN diode and its decoupling. The sink is an nfet_01v8 of 0.42/0.7 µm on VBN. Both lines take the mirror's width and weights from one description in the parameter file, so the finer bias DAC of the bias lock replaces the mirror of both without touching the ramp, the array or the ports other than the BIAS bus.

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
   * - BIAS0 to BIAS5
     - input
     - bias code, a higher code gives more current and a shorter delay
   * - EN
     - input
     - high turns the bias mirror on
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
   * - bias mirror
     - 100
     - as in the dead-time line

The cell has 261 devices, within the 300 of vietile architecture, section Budgets. It measures 120.2 µm by 31.4 µm, set by the row of mirror units.

The row tiler stacks four pairs of rows: the two rows of the capacitor array on either side of one VDD rail, the plate drivers with the ramp and its output, and the mirror. The second row of the array is the first turned end for end, so every bit whose units split evenly between the rows has its centroid on the middle of the array in both directions. Bit 0, a single unit, takes the middle of the first row and a fixed unit the middle of the second, so its centroid lies half a row off the middle. A fixed unit stands at each end of both rows as a dummy, and the remaining places are dealt so that each bit spreads along the row. ``tests/capacitor_order.tcl``, run by ``make test``, checks the centroids of the array by place, row and group for the parameter file's array and for made-up ones, and that the array refuses a set of units it can't place.

Transfer
~~~~~~~~

The ``transfer_off`` bench measures the delay from IN to OUT at their VDD/2 crossings for every code on the extracted cell, with 5 fF on OUT. The bias lock does not exist yet, and in its place the bench searches the BIAS code whose LSB, the delay from code 0 to code 127 divided by 127, lies nearest 2 ns. The LSB falls about as 1/BIAS, so each trial predicts the next code from its own LSB inside the codes still open, and the search ends after four trials at every corner. Each run stops 20 ns after the edge that code 0 and the LSB predict. The ramp is slow and the output edge fast, and with ngspice's default tolerances the step ran over the edge, so the bench sets trtol=1 and reltol=1e-4 and caps the step at only 10 ns. The bench's post step, benches/transfer.py, gives the LSB, the range and the DNL of every step, and the DNL at the step where each bit first rises and all bits below it fall. The figures are from ``signoff run signoff/buck.toml`` on revision 5acfaf0.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - BIAS code
     - 20
     - 36
     - 10
   * - LSB (ns)
     - 2.002
     - 2.003
     - 2.006
   * - delay at code 0 (ns)
     - 160.0
     - 171.9
     - 153.0
   * - delay at code 127 (ns)
     - 414.3
     - 426.3
     - 407.8
   * - largest DNL (LSB), at step
     - 0.050, 14
     - 0.049, 63
     - 0.061, 28
   * - smallest DNL (LSB), at step
     - −0.042, 62
     - −0.029, 47
     - −0.062, 27
   * - DNL at step 1 to 2
     - 0.006
     - 0.028
     - 0.009
   * - DNL at step 3 to 4
     - −0.008
     - 0.013
     - −0.052
   * - DNL at step 7 to 8
     - −0.018
     - 0.022
     - −0.006
   * - DNL at step 15 to 16
     - −0.006
     - 0.031
     - 0.002
   * - DNL at step 31 to 32
     - −0.019
     - 0.001
     - −0.037
   * - DNL at step 63 to 64
     - 0.036
     - 0.049
     - 0.043
   * - monotonic
     - 1
     - 1
     - 1
   * - timepoints, whole run
     - 14675
     - 14320
     - 15321
   * - timepoints, longest code
     - 114
     - 110
     - 118
   * - bench time (s)
     - 64
     - 65
     - 75

The longest traversal costs at most 118 timepoints against the 300 that the line may cost. The run holds 136 transients, 8 for the search and one for each code, and the bench times are wall times of that run, in which other benches shared the eight cores. The delay at code 0 is 76 to 86 LSB, with the fixed units, the depletion charge of the empty units and the wiring of the ramp all in the fixed part.

Reset and idle current
~~~~~~~~~~~~~~~~~~~~~~

The ``reset_off`` bench holds IN high for 1 µs at code 127 and BIAS 20, the code that the tt search chose, and measures the time from IN falling to OUT falling and to the ramp coming back within 10 mV of VDD, and the supply current of the enabled line before IN rises. The sign-off run leaves it out, since no row uses it, and the figures are from ``signoff sim signoff/buck.toml reset_off`` on the extracted cell on revision 790f58f with the bench added.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - delay at code 127 and BIAS 20 (ns)
     - 414.3
     - 665.6
     - 249.0
   * - IN falling to OUT falling (ns)
     - 5.4
     - 7.8
     - 4.0
   * - IN falling to the ramp within 10 mV of VDD (ns)
     - 19.7
     - 25.0
     - 16.3
   * - supply current, enabled and idle, BIAS 20 (µA)
     - 9.6
     - 5.3
     - 18.2

A hand estimate of the reset agrees in size: the 134 units of about 10 fF each, about 1.4 pF, charged back by 0.75 V through the 1.68/0.15 µm pfet at about 0.4 mA take about 3 ns, and the tail to 10 mV through its resistance of about 2 kΩ takes about 12 ns more. The line is ready for the next pulse well within the microsecond of a CLK cycle. The idle current is that of the mirror, which EN turns off between bursts.

Crossings
~~~~~~~~~

``make crossings`` ran ``transfer_off`` on the extracted cell at the crossings of signoff/crossings.toml on revision 1ebb55f, and the report Crossings holds every figure. The line holds its rows at every crossing.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - ss, 1.35 V, −40 °C
     - ff, 1.35 V, 85 °C
     - ss, 1.35 V, 85 °C, low R and C
     - ff, 1.65 V, −40 °C, high R and C
   * - BIAS code
     - 38
     - 21
     - 36
     - 10
   * - LSB
     - 1.988 ns
     - 2.001 ns
     - 2.003 ns
     - 2.006 ns
   * - delay at code 0
     - 193.9 ns
     - 165.7 ns
     - 171.9 ns
     - 153.0 ns
   * - largest DNL
     - 0.079 LSB
     - 0.063 LSB
     - 0.049 LSB
     - 0.061 LSB
   * - smallest DNL
     - −0.025 LSB
     - −0.050 LSB
     - −0.029 LSB
     - −0.062 LSB
   * - monotonic
     - 1
     - 1
     - 1
     - 1

At ss, 1.35 V and −40 °C the delay at code 0 rises to 193.9 ns, 98 LSB, against 80 LSB at tt. The cause was not traced. A higher threshold of the units in the cold, which leaves less of the ramp in inversion, would shrink each unit's step against the fixed charge in this way. At 1.35 V the turn-off code settles lowest (design review finding S3), and the shortest NMOS on-time of the inductor study, 198 ns with losses, lies only 4 ns above the bottom of the range there.

Cost of the transfer benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

vietile architecture, section Budgets, gives the transfers of both lines at three corners, their slow and cold rows and the rerun of ``skipped_delay_unit`` 16 core-minutes. CI prints each bench's time, summed from the times of its run folders, since the sign-off report times whole checks only. In the sign-off run on revision 0ddcce7 on eight shared cores ``transfer_dead`` took 6.6 core-minutes at three corners and its cold row, ``transfer_off`` 3.3 and the rerun of ``skipped_delay_unit`` 4.4, 14.3 in all. These are wall times of runs that shared the cores, so they count a run's waits as well. Before this revision the dead-time line alone took about 13.5. The saving comes from fewer transients in its search, from runs that end sooner after the edge, and from codes switched by ``alter`` in place of ``alterparam``, which expanded the netlist again for every run. How much each gives was not separated.

Step control
~~~~~~~~~~~~

``tests/transfer_step.py`` builds a short deck from ``transfer_off``, with the bench's circuit, options, step and cap, on the extracted cell at tt and BIAS 20, and runs each code once as the bench does and once capped at 10 ps. It compares the step between adjacent codes in the two runs, in LSB of a nominal 2 ns. ``make test`` runs the cheapest pair, codes 0 and 1, whose capped runs cost 34,442 timepoints and about one core-minute (54 to 62 core-seconds in three runs of the test), and the pair agreed within 0.0105 LSB. ``make step-control`` adds codes 31, 32, 63, 64, 126 and 127. In its run on revision b5f0c1b the steps agreed within 0.0285 LSB, the worst at the step from code 31 to code 32, and within 0.010, 0.017 and 0.009 LSB at the steps from code 0, 63 and 126. The capped runs of the eight codes cost 225,768 timepoints and 351 core-seconds. The span from code 0 to code 127 came out 0.195 LSB, 0.39 ns, longer in the bench than in the capped run, a gain error of 0.15 % that moves no step by more than the figures above.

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

The LSB follows the reference current, which spreads 3.7:1 from slow and cold to ff, while both lines settle near 8 µA of DAC current at every corner. The table below gives the code that each transfer bench's search settles on, the step of the DAC's current at that code from ``dac_off``, and for the turn-off line the change of its LSB between the two codes around its 2 ns target, which the bench prints as ``bias_step_pct`` and the row ``bias_step_off`` holds to at most 3 % at tt, ss and ff. The LSB of the turn-off line moves by less than the DAC current, because the sink's length differs from the VBN diode's. The settled codes are from ``signoff sim signoff/crossings.toml transfer_off transfer_dead`` on revision d337852.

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
     - 0.91 %
     - 62
     - 1.05 %
   * - ss
     - 112
     - 0.69 %
     - 0.54 %
     - 146
     - 0.56 %
   * - ff
     - 10
     - 2.33 %
     - 1.73 %
     - 16
     - 2.04 %
   * - slow and cold
     - 125
     - 0.60 %
     - 0.45 %
     - 220
     - 0.37 %

The codes span 10 to 220 of 255. At the bottom the turn-off line at ff settles 10 codes above code 0, where the DAC gives 76 % of its settled current, and at the top the dead-time line at slow and cold settles where the full code gives 14 % more current than it uses. A pedestal of 32 LSB balances the two ends for these two lines. The bias lock will set one code from the TON line, which is built like the turn-off line and spans 10 to 125, so its margin at the top is far larger. The mismatch of the DAC alone moves the settled code by about ±10 % of the current, inside both margins. The mismatch of the whole turn-off line moves it by about ±30 % at tt (section Mismatch), mostly from the sink against the VBN diode, which at ff would take the code below 0. The TON line of the lock therefore needs a sink and a diode that match better than the turn-off line's.

With mismatch the DAC is not monotonic. Of the 20 samples of ``make dac`` only 3 are monotonic. The largest DNL ranges from 0.31 to 3.71 LSB and the smallest from −4.91 to −0.24 LSB, nearly all at the steps from code 63, 127 and 191, where 16 or 8 coarse units hand over to the rest. The LSB spreads from 86.9 to 106.0 nA and the pedestal from 29.4 to 36.6 LSB. The pfet unit of 0.84/1.0 µm has a current spread of 9.9 % between a diode and its copy at tt, from an ngspice run of 80 such pairs with the kit's mismatch models, and the step where 16 units hand over to 15 and the fine part sums the spread of 32 units. A unit of 0.84/2.0 µm halves that spread but doubles the gate area on the reference node and with it the wake-up time, which is 394 ns at ss now. The lock therefore has to take a step of up to about 5 LSB around a major transition, 3 % of the current at the codes where it can fall, and its dead band has to be wider than half of that step.

The wake-up from EN, which ``wake_dead`` measures on the extracted dead-time line at BIAS 32, 96 and 255, is 239 ns at tt, 394 ns at ss and 139 ns at ff, and 374 ns at the slow and cold crossing, from ``signoff sim signoff/crossings.toml wake_dead`` on revision d337852. The longest is at BIAS 32. The enabled line draws 16.2 µA at BIAS 96 at tt.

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

The dead-time line's figures are from the same run.

.. list-table::
   :header-rows: 1
   :widths: 16 14 22 22 26

   * - Sample (seed)
     - BIAS code
     - largest DNL (LSB), at step
     - smallest DNL (LSB), at step
     - monotonic
   * - 1
     - 19
     - 0.956, 23
     - −1.367, 39
     - 0
   * - 2
     - 24
     - 0.912, 55
     - −0.709, 39
     - 1
   * - 3
     - 21
     - 0.766, 61
     - −1.014, 23
     - 0
   * - 4
     - 21
     - 1.039, 55
     - −0.483, 17
     - 1
   * - 5
     - 23
     - 0.612, 15
     - −0.278, 32
     - 1

No sample of the dead-time line holds ±0.5 LSB, and samples 1 and 3 are not monotonic. These are misses. The worst steps lie inside the segments, most of them where the fine code goes from 7 to 8 and the eight slots of the top fine bit change edge (the steps from code 23, 39 and 55), and not at the coarse boundaries, whose DNL stays within 0.61 LSB. The fine step is the current of the slots that move, so the mismatch of the slots' starving nfets of 0.84/0.25 µm sets it, and a line that holds its DNL with mismatch needs larger slot devices or slots placed in common centroid. The sign-off rows run without mismatch and do not see this.

Limits of the turn-off line
---------------------------

- At ff the search settles at BIAS 10, where one code moves the current by about 10 %, so a lock on today's mirror could hold the LSB only within about ±5 % there. The finer bias DAC comes with the bias lock.
- The delay at code 0 is 153 ns at ff and 172 ns at ss, slightly above the 170 ns that S3 asks for, and 194 ns at the slow and cold crossing, 4 ns below the shortest NMOS on-time of the inductor study. This is a miss of the range at that crossing. The fixed part was set to 7 units from runs of the extracted cell, since the wiring of the ramp adds to it.
- The charge that the line draws during a ramp and the wake-up of its mirror are not measured.
- The trip point follows VDD, so a supply step during a ramp moves the delay. That is not characterised.

