# vietile

vietile is a Tcl library of hand-drawn SKY130 leaf cells and Magic Tcl tilers that assemble them into analog blocks. A block is described by one parameter file. The build draws every cell of the block from that file in Magic, writes each cell's schematic from the same description, and writes the other views beside them.

The first block is `buck`, a synchronous PFM buck converter from a 1.5 V button cell to 0.8 V for loads of 800 Ω and 400 Ω. Its controller uses clocked comparators and self-adjusting delay lines for zero-voltage NMOS turn-on and turn-off at current reversal. The block is built in stages, and the cells that exist so far are listed below.

| cell | what it is | document |
|---|---|---|
| `comparator_vout` | clocked StrongARM comparator with a NAND RS latch, nfet_01v8_lvt input pair, in a substrate guard ring | doc/comparator.rst |
| `comparator_vx` | clocked StrongARM comparator with a NOR RS latch, pfet_01v8 input pair, in a substrate guard ring | doc/comparator.rst |
| `delay_line_dead` | dead-time line of 64 codes of about 25 ps, current-starved coarse units with an interpolating fine stage and its own bias mirror | doc/delay_line.rst |

Every cell is drawn from leaves and tilers of the library. The leaves so far are the StrongARM comparator, the tap ring segment and the current-starved delay unit, and the tilers are the common-centroid pair, the guard ring, the row tiler, the mirror and the delay-line array. `make test` runs two checks of the project's own on the built layouts, the centroid check on every input pair and the ring check on every guard ring, each with its own tests.

## Commands

| command | what it does |
|---|---|
| `make` | builds every view of every cell under build/ |
| `make test` | runs the project's own tests, then `signoff run signoff/buck.toml` |
| `make crossings` | runs the shortest benches of every built cell on the extracted cells at the crossings of signoff/crossings.toml and writes doc/crossings.rst |

`make test` also runs the inductor study, which chooses the bench inductor and exits with an error if the part fails a condition at any corner. Five benches characterise cells without being held to a row of the specification, `timing_vx`, `sampling_vx` and `range_vx` for `comparator_vx`, and `wake_dead` and `unstarved_dead` for `delay_line_dead`. The sign-off run leaves them out, and each runs on the extracted cell at every corner with `signoff sim signoff/buck.toml BENCH`. `make test` also runs the transfer bench of `delay_line_dead` at tt as it is and with a 10 ps step cap, to check the bench's own step control.

Only a sign-off run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items in signoff/pending, which CI prints.

## Tools

| tool | version used |
|---|---|
| signoff | the sign-off command of this machine (`signoff help`) |
| Magic | 8.3.629 |
| Netgen | 1.5.321 |
| ngspice | 45 |
| KLayout | 0.30.8 |
| Tcl | 8.6 |
| Python | 3.11 with NumPy |
| GNU Make | 4.4 |
| SKY130 PDK | sky130A under $PDK_ROOT |

`signoff` is needed: it runs the kit's DRC and LVS, extracts parasitics, runs the benches on the extracted netlists at the specification's corners and holds every figure to the specification.

## Layout of the repository

| folder | contents |
|---|---|
| lib/ | the vietile Tcl package: leaves, tilers, schematic writers, checks |
| blocks/buck/ | the parameter file and the assembly script of the converter |
| benches/ | ngspice decks |
| signoff/ | the sign-off configuration, the specification and the open items |
| tests/ | own tests, their inputs in tests/cases/, fault patches in tests/faults/ |
| study/ | studies of the plan |
| doc/ | design review, cell documents and design notes |

## Documents

| document | contents |
|---|---|
| doc/comparator.rst | `comparator_vout` and `comparator_vx`: operation, pins, layout and measured figures |
| doc/inductor.rst | the bench inductor: its bounds over VIN and L, the chosen part, and the IPK, NMOS on-time, VX slew and fall-time ranges for the delay lines |
| doc/guard_ring.rst | the ring segment, the guard ring tiler, the rings of the comparators and the ring check |
| doc/rows.rst | the row tiler: layout of its pairs, rows and routing, its arguments and results, and its limits |
| doc/delay_line.rst | `delay_line_dead` and its bias mirror: operation, pins, transfer at three corners, wake-up and the planted fault |
| doc/design_review.rst | findings of the reviews of the plan, each with its fix and the test or stage that covers it |
| doc/controller_notes.rst | rules for the sequencer and the counters that the review findings add |
