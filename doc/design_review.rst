Design review
=============

This is the review table of the ``buck`` converter. Each row is a finding from a review of the plan in vietile architecture, with the case that fails, how much it matters, the fix that the design carries and the test or run that covers it. Stages are those of vietile architecture, section Order of work. Stage 2 is complete, with the ring segment, the guard ring tiler, the ring check, ``comparator_vx`` and the inductor study built. Stage 3 has the dead-time line ``delay_line_dead`` and the turn-off line ``delay_line_off``, each with its 8-bit bias DAC, the counter of the bias code ``counter_bias``, the TON line ``ton_line`` and the bias lock ``bias_lock``. A finding that no current test covers is open until the stage named in its row.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 14 23 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - After a turn-off near zero current, L and CX ring around VOUT with 0.5 mA to 0.9 mA and decay only over tens of microseconds (2L/DCR is about 40 µs). Each pulse starts from whatever current the ring has reached. With frozen codes IL at turn-off spread from −0.87 mA to +0.63 mA with the gap before the pulse, and a bang-bang walk reached −0.9 mA to +1.3 mA. The ring also added 3,700 to 7,800 timepoints to the transient.
     - Blocks the il_off rows and the CI time budget.
     - A damping switch of about 0.5 kΩ, a long-channel pfet or a transmission gate, holds VX at VOUT from the end of the turn-off sampling until the next pulse.
     - Open. The damping switch is built in stage 4. The transient of stage 6 prints IL at PMOS turn-on and holds the il_off rows at tt, ss and ff.
   * - R2
     - One current-starved inverter pair takes 93 ps at ff and 238 ps at ss with its starving devices fully on, so it cannot serve as a 50 ps dead-time step. At 2 V/ns one such code moves VX at turn-on by 170 mV to 280 mV.
     - Blocks the vx_on rows.
     - The dead-time line is a coarse chain of units followed by a fine stage whose load is switched by a thermometer code, in steps of 25 ps or finer.
     - Stage 3. ``transfer_dead`` runs every code of ``delay_line_dead`` at tt, ss and ff, with an LSB near 25 ps at the BIAS codes of its own search (Delay lines, section Transfer). At the lock's code the step moves with the corner (Delay lines, section Bias DAC). The vx_on rows wait for the transient of stage 6.
   * - R3
     - The VX-at-turn-on budget did not close. A 50 ps step, 25 ps of skew and a 20 mV offset gave 170 mV to 182 mV at 2 V/ns. The 1 Ω switches alone give only about 2 pF, so CX was near 4 pF and the slew near 4.3 V/ns.
     - Blocks the vx_on rows.
     - One summed budget, (step + skew) × slew + offset, stays below 120 mV at each corner's fastest slew. An on-chip MOS capacitor raises CX to about 12 pF, and the dead-time comparator is clocked from the NMOS gate driver, which holds the skew to 15 ps.
     - Open. The CX capacitor is built in stage 4. The transient of stage 6 holds the vx_on rows and prints the extracted CX.
   * - R4
     - The turn-off comparator samples TD after the NMOS opens and reads zero at about VOUT·TD/(2L), 121 µA at 3 ns in an LC deck. With a 5 ns code step, a 20 mV offset and L at −20 % the worst IL at turn-off came to 575 µA to 882 µA.
     - Blocks the il_off rows.
     - The budget step × VOUT/L + VOUT·TD/(2L) + Voff·CX/TD stays below 400 µA with L at −20 %. TD is about 2 ns from plain inverters, the turn-off code has 6 bits of 2 ns, and ``comparator_vx`` is designed for 10 mV.
     - Stage 2 for the offset. ``comparator_vx`` is designed for 10 mV, and ``offset_vx`` holds its mean ± 3 sigma between −8.18 mV and 7.77 mV over tt, ss and ff on the extracted cell, and ``offset_vx_cold`` between −5.94 mV and 6.02 mV at ss, 1.35 V and −40 °C (sign-off run of revision b7fd47f). Open for the rest. Stage 3 holds ``transfer_off``, and stage 6 the transient, which prints TD and holds the il_off rows, and the crossing with L at the tolerance of the bench inductor.
   * - R5
     - With VH − VL at 20 mV a burst held 4 to 11 pulses instead of one to three. A measuring window of whole pulses read the ripple as 16 mV instead of 23 mV and put the mean off by up to half the ripple.
     - Risks the vout_mean and ripple rows.
     - COUT and VH − VL are chosen together for bursts of one or two pulses, 0.47 µF and about 8 mV in the plan and revised by S2. Mean, ripple and efficiency are measured over whole burst periods, at least two at each load.
     - Open, stage 6. The transient windows and the numpy recheck of its waveform.
   * - R6
     - The delay bias had no reference, and a mirrored long-channel bias moved the unit delay from 0.58 times (ff) to 2.14 times (slow and cold) its typical value. At ff TON fell to 144 ns and a pulse carried 1.8 nC, so at 400 Ω with L at +20 % VOUT sagged to 0.726 V. A 5-bit code could not span ss to ff.
     - Blocks vx_on at ss and vout_mean_400 at a crossing.
     - The bias lock compares the TON line, run as a replica, with the CLK period and sets the starving current through a binary-weighted mirror DAC.
     - Stage 3. ``bias_lock`` runs its replica of the TON line against the CLK period and sets the BIAS code of every delay line, and the row ``lock_error`` holds the replica's TON at tt, ss and ff (TON line and bias lock, section Lock bench). Open for the vx_on and vout_mean_400 rows, which wait for the transient of stage 6.
   * - R7
     - From VOUT = 0 V the NMOS on-time removes almost no current. A pulse model ratcheted the inductor current to 85 mA at ss and to about 200 mA at the slow and cold crossing with L at −20 %, while the turn-off code ran up.
     - Risks every transient row after a start from 0 V, and the device ratings.
     - Start-up mode fires a pulse on every fourth CLK edge at most with both counters held, until VOUT is first found above VL (extended by S1). The bias lock runs before the first pulse, and VX, PVIN and PGND are sized for the start-up peak.
     - Open. The sequencer is built in stage 5. Stage 6 runs start-up outside CI, recording the peak IL and the lowest VX, and ``make settle`` from 0 V.
   * - R8
     - A fault planted in the layout alone either fails LVS, 31 units against a schematic of 32, or leaves an input floating, which voids the bench. A crash is no catch.
     - Risks the faults check.
     - Each fault is planted in the description that both the tiler and the schematic writer read. The skipped delay unit joins the output of unit k−1 to the input of unit k+1.
     - Stages 1 and 2. The fault ``half_width_input`` is planted in the pair description of ``comparator_vout``, which the pair tiler and the schematic writer both read, and its faulty copy passes LVS. ``open_guard_ring`` is planted in the guard ring tiler, which leaves one straight piece out. A ring is a wire to the schematic, so that faulty copy still passes DRC and LVS, and only the ring check finds the gap. Stage 3 plants ``skipped_delay_unit`` in the description of ``delay_line_dead``, whose faulty copy passes LVS and is measured at every code, and the sign-off run catches it through dnl_min_dead. ``swapped_dead_counter`` follows in stage 5.
   * - R9
     - Counting the parts the plan fixed gave about 3,500 extracted devices, or 4,500 with 5 µm fingers and set-reset flip-flops. That is about 10 minutes a corner and 59 core-minutes for the transient and its fault rerun.
     - Blocks CI.
     - A device budget of 3,000 split by part, switch fingers of 20 µm or more and own transmission-gate tap selects. The build prints device counts and every bench log prints its timepoints.
     - Stage 1. The build prints the device count of each cell.
   * - R10
     - The CI table added up to 62.5 minutes on 2 cores, about 70 with a realistic transient, and it left out the idle and kickback benches and the faults' rebuilds.
     - Blocks CI.
     - A budget of 50 minutes that lists every bench at every corner and each fault's rebuild, extraction and rerun.
     - Stage 1. CI prints the time of every sign-off item from the sign-off report.
   * - R11
     - The always-on delay bias draws about 3 µA at tt, three times the idle-current stretch target.
     - Costs the idle_current stretch row.
     - The mirror is switched off between bursts and woken by the VL decision, and the bias lock repeats once every 16 CLK cycles.
     - Open. The mirror of ``delay_line_dead`` is off while EN is low, when the line draws 0.9 nA to 13.2 nA, and VBN settles within 138 ns to 395 ns of EN rising (Dead-time delay line, section Wake-up and disabled current). Its wake-up in the sequencer follows in stage 5, and the ``idle`` bench of stage 6 runs at tt, ss and ff.

Second reading of the plan
--------------------------

A second reading of the plan raised two cases about start-up and about bursts, S1 and S2. Both were checked with a pulse-level model of the power stage and the controller, ``study/pulse_model.py``, with the plan values at tt. The model integrates the inductor, its DCR, COUT with its ESR, the switch resistances and the load exactly within each switch state. It takes ideal comparators, an NMOS body diode of 0.65 V that carries whatever current the NMOS leaves at turn-off, no dead time, and the one-cycle bias wake-up before the first pulse of a burst. Both cases hold in the model. Running the same model at the ends of the VIN range showed a third case, S3.

.. list-table::
   :header-rows: 1
   :widths: 5 38 14 23 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Start-up mode fires one pulse every fourth CLK edge at most and ends only when VOUT is found above VL. Near 0.8 V a pulse carries about 5.9 nC, which supplies about 1.5 mA against the 2 mA of a 400 Ω load. ``study/startup_mode.py`` starts from VOUT = 0 V with the plan's 0.47 µF. At tt with 400 Ω the mode never ends and VOUT at the CLK edges settles at 0.712 V on average. At 1.35 V with L at +20 % it never ends either, settling at 0.758 V with 800 Ω and 0.599 V with 400 Ω. Only tt with 800 Ω leaves the mode, at cycle 185. The counters stay frozen and VOUT stays below the 0.76 V limit of vout_mean.
     - Blocks start-up from 0 V at 400 Ω and at low VIN, and with it the start-up run and ``make settle``.
     - Start-up mode also ends after a fixed number of CLK cycles, given in Controller design notes, section Start-up mode, and sized for the COUT of S2. In ``study/startup_mode.py`` VOUT passes 0.5 V by cycle 1153 in the slowest case, 1.35 V with L at +20 % and 400 Ω. When the count ends VOUT is 0.683 V at tt with 400 Ω, and 0.676 V and 0.569 V at 1.35 V with L at +20 % and 800 Ω and 400 Ω. At tt with 800 Ω the mode ends on VL first, at cycle 1909. Every case reaches VL by cycle 2437. With the plan's 0.47 µF a count of 256 would serve, since the slowest case passes 0.5 V by cycle 109 and sits at 0.580 V when the count ends.
     - ``study/startup_mode.py`` now. The count is built into the sequencer and the behavioural model in stage 5. Stage 6 runs start-up and ``make settle`` from 0 V at tt, and start-up at the crossing with 1.35 V and L at +20 % at both loads.
   * - S2
     - With the plan's 0.47 µF and an 8 mV window, a pulse with its losses raises VOUT by about 12 mV and the 400 Ω load takes 4.3 mV a CLK cycle. A pulse thus gains 7.8 mV net, a little less than the window, so bursts hold two or three pulses and the pulse starts spread over 16.0 mV. At one code, IL at turn-off falls by (TON + NMOS on-time)/L, 56 µA for each millivolt of VOUT at the pulse start. In ``study/burst_pulses.py`` the settled loop turns the NMOS off between −478 µA and +677 µA at tt with 400 Ω, from every start code. At 800 Ω the settled pattern depends on the start code and reaches +611 µA or −500 µA. Stepping the code only on the first pulse of a burst moves the 400 Ω range to −803 µA and +198 µA.
     - Blocks the il_off rows at both loads.
     - COUT is raised tenfold and VH is lowered to VL, with the values in Controller design notes, section Values, and the turn-off counter steps on every pulse. The pulse starts then span 0.85 mV at 400 Ω and 0.21 mV at 800 Ω, IL at turn-off stays between 10 µA and 215 µA from every start code, and the ripple falls to 1.8 mV. Bursts hold one or two pulses at tt, and up to three at 1.35 V with L at +20 % and 400 Ω, where the pulse rate is 582 kHz. More bursts start, each after a wake-up edge, so 65 % of the CLK edges are used at tt with 400 Ω and 79 % at 1.35 V, against 50 % and 70 % with the plan's window. A burst still continues on every edge while VOUT stays low, so the converter can deliver up to one pulse per CLK edge as before. A 0.5 mV window or a 2.2 µF COUT leaves a span of 1.2 mV or 1.8 mV, and 10 µF gives 0.40 mV but needs a start-up count of 4096 and reaches VL twice as late. The IL-at-turn-off budget gains a term span × (TON + NMOS on-time)/L, about 60 µA for the model's 0.85 mV with L at −20 %. The model's comparators are ideal, and the noise of ``comparator_vout`` adds to the span.
     - ``study/burst_pulses.py`` now. Stage 6 holds the il_off rows with the bench values of Controller design notes at tt, ss and ff, and runs the crossing with L at −20 %.
   * - S3
     - The switch and inductor losses shorten the NMOS on-time that the turn-off loop settles on, most of all at low VIN. ``study/burst_pulses.py --set vin=1.35`` settles the turn-off code at 0 and 1 of 63 at both loads, on the bottom end of the 200 ns fixed part. With 1.6 Ω switches as well (``--set ron_nmos=1.6 --set ron_pmos=1.6``) the code is pinned at 0 and, with the values of S2, the NMOS turns off between −164 µA and −124 µA at 400 Ω. At 1.65 V (``--set vin=1.65``) the code settles at 48 to 54. The 6-bit code of 2 ns spans 128 ns, about as much as the two ends of the VIN range need, which leaves nothing for L, the switch resistance and the bias lock.
     - Risks the il_off rows at ss, where VIN is 1.35 V.
     - None yet. The turn-off line of stage 3 must reach down to about 170 ns, either by a shorter fixed part with a seventh code bit of 2 ns or by another split of its range, within the line's device budget.
     - ``study/burst_pulses.py`` with the options above now. ``delay_line_off`` has a seventh code bit and reaches down to 160.0 ns at tt, 171.9 ns at ss and 153.0 ns at ff, and up to 414.3 ns, 426.3 ns and 407.8 ns, in ``transfer_off`` of the sign-off run on revision 5acfaf0 (Delay lines, section Turn-off line). The transient of stage 6 holds the il_off rows at ss.

Review before stages 2 and 3
----------------------------

Before ``comparator_vx``, the delay lines and the bias lock were built, a further review of the revised plan looked for faults in those parts. It worked from hand calculations, two small python models and, for T5, a chain of 100 current-starved inverter pairs timed in ngspice with the sky130 models.

.. list-table::
   :header-rows: 1
   :widths: 5 38 14 23 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - A bias lock can only slow a delay unit down, and one unit with its starving devices fully on already takes 238 ps at ss. A line of 16 coarse units of about 100 ps with 4 fine steps of 25 ps therefore has coarse steps of at least 238 ps at ss. The step across each coarse boundary is then 163 ps, a DNL of +1.82 LSB, and each fine step −0.57 LSB. A settled loop that sits on a boundary moves VX at turn-on by 224 mV.
     - Blocks the DNL rows of the dead-time line, and vx_on at ss.
     - The coarse step is locked well above the unstarved delay at ss, about 400 ps from 4 units, and the fine stage divides the actual coarse step into 16 steps of about 25 ps, for example by interpolating between adjacent taps with thermometer-weighted drivers. The fine range then equals the coarse step at every corner.
     - Stage 3. ``delay_line_dead`` interpolates between adjacent taps, 400 ps apart, with 16 equal ramp slots, so the fine range is the coarse step. ``transfer_dead`` prints the DNL at the coarse boundaries, at most 0.399 LSB at tt, 0.333 LSB at ss, 0.468 LSB at ff and 0.255 LSB at ss, 1.35 V and −40 °C, in the sign-off run on revision cd8cb8c (Delay lines, section Transfer). With VBN at VDD a unit takes 238 ps at ss, so the 400 ps coarse step lies 1.7 times above it. At ss, 1.35 V and −40 °C the search reaches the top of the bias DAC with a coarse step of 416.5 ps. A TON lock will give the dead-time line less current there than its own search does, so its coarse step at that crossing is still open for the lock.
   * - T2
     - If the dead-time comparator samples VX when the NMOS gate passes VIN/2, it samples late. By then the switch is about 0.3 V above its threshold and has already pulled VX down, so the loop reads near 0 V while VX was +81 mV to +226 mV when the channel opened. A StrongARM that integrates for some 100 ps after its clock sees mostly −IL·RON, so the loop drifts earlier whatever its code, and tt reaches 168 mV to 175 mV.
     - Blocks the vx_on rows, or lets them pass while the switch turns on hard.
     - The comparator is clocked from an earlier stage of the NMOS gate driver, chosen so that its sampling instant falls where the NMOS gate crosses the switch's threshold. The instant is measured on ``comparator_vx`` with a ramp at the VX slew, and the transient takes VX at turn-on at that threshold crossing.
     - Stage 2 for the measurement. ``sampling_vx`` gives 484 ps at tt, 691 ps at ss and 354 ps at ff after the CLKB edge (Clocked comparators, section Timing of comparator_vx). An input offset moves VX at turn-on by 2.4 to 3.5 times its size, which the VX budget must carry. Open for the rest. Stage 4 picks the driver stage that clocks the comparator, and the transient of stage 6 holds the vx_on rows.
   * - T3
     - A bang-bang bias lock that changes its code every 16 cycles moves the dead time at each change by the code step times the VX fall time plus the line's delay. At ff a 2 % step gives 25 ps, which adds 53 mV to the 104 mV budget. A 6-bit DAC gives 210 mV to 261 mV at ff.
     - Blocks vx_on at ff.
     - The lock has a dead band of about ±1 %, so that its settled code holds still, and the VX budget carries the code step times the fall time and line delay for the DAC width that is chosen.
     - Stage 3. Both delay lines have an 8-bit bias DAC. At ff the turn-off line's search settles at BIAS 10, where one code moves the DAC's current by 2.33 % and the line's LSB by 1.71 %, and the dead-time line's at BIAS 19 (Delay lines, section Bias DAC). With mismatch the DAC's major transitions move by up to about 5 LSB, so the dead band has to cover a step of up to 3 % of the current. ``bias_lock`` compares its replica with a window of 3.7 % to 4.3 % of the CLK period in schematic runs over the corners and crossings, so some code always lies inside it, and tracks only when the replica lies outside (TON line and bias lock, section Acquisition and tracking). In the sign-off run on revision 44c274f the ``lock`` bench settled at BIAS 63 at tt, 121 at ss and 23 at ff with no code change over four tracking compares, and the row ``lock_settled`` holds that. ``tests/lock_logic.tcl`` finds no change in eight tracking compares after READY at any target from code 1 to 254 with a behavioural replica, and a window narrower than a step toggling as this finding says.
   * - T4
     - A turn-off line of 128 codes from 170 ns to 424 ns, as S3 asks, needs about 38,000 timepoints a corner at a 1 ns step cap, 240 s on 450 devices or 12 core-minutes at three corners, and as much again if ``skipped_delay_unit`` is planted in that line. CI then takes 62 to 75 minutes, and the lock bench was in no budget.
     - Blocks CI.
     - ``skipped_delay_unit`` is planted in the dead-time line, whose rerun is short. The transfer benches are budgeted from the sum of the code delays, the device count and the measured time per device and timepoint, and the lock bench has its own budget row.
     - Stage 3. ``skipped_delay_unit`` is planted in the dead-time line. The turn-off line is a ramp whose traversal costs at most 155 timepoints, and both transfer benches set their codes without expanding the netlist again. In the sign-off run on revision bbc2aa5 on eight shared cores the transfers of both lines at three corners, the dead-time line's cold rows and the rerun of ``skipped_delay_unit`` took 13.9 core-minutes of wall time, against 16, and the count bench of ``counter_bias`` at three corners 1.4 core-minutes, against the 4 of the lock and counter benches. CI prints the time of every sign-off item and of every bench, the latter from its run folder. The ``lock`` bench is not within its budget: 100 µs of the extracted ``bias_lock``, 1,299 devices, took about 10,600 timepoints and a second run of about 1,300 at the tolerances that keep its compares right, 17.6 core-minutes at three corners in the sign-off run on revision 44c274f on eight shared cores, and with the count bench it passes the 4 core-minutes of its row (finding V2).
   * - T5
     - Without a step cap, 100 starved pairs of 1.1 ns each came out 6 % short, 103.6 ns against 110.1 ns at a 10 ps cap, and a 100 ps cap cost 1,511 timepoints, about 14 a unit. With tapped chains for TON and the turn-off delay, about 560 ns of edges are in flight in every pulse, at some 5,600 timepoints a pulse, so the plan's 7,000 timepoints a corner hold barely one pulse. A 351 ns delay from a starved nfet discharging a 1.6 pF MOS capacitor into an inverter came within 0.02 % of its 10 ps capped run at the default step control.
     - Blocks CI through the transient.
     - The transient is budgeted by the pulse, about 1,200 timepoints a pulse and 150 an idle CLK cycle at 2,500 devices. TON and the turn-off delay are built as ramps, for example a current-starved unit charging a capacitor array that the code switches, in place of long chains of short units.
     - Stage 3. ``transfer_dead`` prints its timepoints, 242 to 293 for the longest code in the sign-off run on revision cd8cb8c. ``delay_line_off`` is a starved nfet discharging a capacitor array, and ``transfer_off`` prints 150 to 155 timepoints for its longest code at tt, ss and ff (sign-off run on revision bbc2aa5). Its step control agrees with a 10 ps cap within 0.0105 LSB at codes 0 and 1 in ``make test`` and within 0.0285 LSB at the major transitions and the top code in ``make step-control`` on revision b5f0c1b. Open for the transient of stage 6, which prints its timepoints per pulse.

Review before the lock and the power stage
------------------------------------------

Before the bias lock, the power stage and the power path were built, one more review of the revised plan read the documents of the built cells and looked for faults in the parts about to be built. Its numbers came from hand calculations and short single-threaded ngspice decks with the sky130 models. The findings on the damping switch, the CX capacitor, the lock's acquisition and the device budget go into this table with the parts that they concern.

.. list-table::
   :header-rows: 1
   :widths: 5 38 14 23 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U3
     - The settled bias current spans 4:1 from ff to ss, so a DAC whose step stays within 3 % needs about 8 bits, and a lock that walks one code a compare cannot acquire within the 64-cycle start-up window. A lock bench that waits for such a walk, one compare every 16 cycles, needs about 1,150 cycles, 13 core-minutes a corner.
     - Blocks the start-up and the lock bench's CI budget.
     - The lock acquires by successive approximation, one compare a bit, and then tracks by one code with a dead band wider than half a step. The lock bench in CI runs the acquisition from reset and a few tracking compares, and ``make settle`` runs a far start.
     - Stage 3. Both delay lines have an 8-bit bias DAC with a pedestal of 32 LSB, whose step is at most 3 % of its current at every code from 1 at tt, ss and ff and from 8 at ss, 1.35 V and −40 °C (``make dac`` on revision d337852). The searches of the transfer benches settle at BIAS 10 to 255, where the step is 0.37 % to 2.33 %, and the row ``bias_step_off`` holds the change of the turn-off line's LSB at its settled code to 3 % in every sign-off run, 0.53 % to 1.71 % on revision bbc2aa5 (Delay lines, section Bias DAC). ``counter_bias`` counts at one bit with STEP0 to STEP7 from the start code 128 and cannot wrap during the acquisition (Counters, section Acquisition of the bias lock). ``count_bias`` runs one acquisition against a fixed target without a wrong cycle at tt, ss and ff on revision 84e1405 and in the sign-off run on revision cd8cb8c. ``bias_lock`` acquires by that search from 128 against its replica and raises READY 33 CLK cycles after the release of RST_N at tt, ss and ff in the sign-off run on revision 44c274f, against 64, which the row ``lock_acquisition`` holds. The bench runs the acquisition from reset and four tracking compares. A far start stays for ``make settle``.
   * - U4
     - With the kit's cell sizes (dfxtp_1 24 devices, dfrtp_1 28, dfbbp_1 40, mux2_1 12) the 11-bit start-up limit alone takes 330 devices, the three counters about 1,300, the dead-time line with its replica about 434 and the switch fingers about 265, some 3,650 in all against 3,000. The transient then takes about 470 s a corner.
     - Blocks the CI budget.
     - A device budget of 3,600 split by these counts, a transient budget of 7 minutes a corner with device bypass where it leaves the figures unchanged, and the rerun of ``swapped_dead_counter`` on the shortest closed-loop bench.
     - The build prints each cell's transistor count, with the kit's subcircuits expanded in cells of kit cells. ``counter_bias`` has 538 devices, and with the 6-bit and 7-bit counters of the same tiler the three counters come to 1,360 against their 1,300, a miss of 60 devices (Counters, section Devices). ``delay_line_dead`` has 336 devices against 450 with its replica to come, and ``delay_line_off`` 259 against 300, each with its 8-bit bias DAC of 98 devices. ``ton_line`` has 119 devices and ``bias_lock`` 1,299, of which 538 are its counter, so the TON line, the lock and their two DACs take 880 devices against the 450 of their line, a miss of 430 devices, most of it the lock's sequencer of 600 devices (TON line and bias lock, section Devices). Open for the other parts and the transient.
   * - U5
     - The own tests took 400 s to 790 s against 6 minutes, the turn_on and turn_off benches of ``power_path`` had no CI line (about 20 core-minutes at every code), and a comparison of the turn-off line with a 10 ps step cap at codes 0, 63, 64 and 127 costs about 119,000 timepoints, 4 to 6 core-minutes. The sum came to 85 to 97 minutes.
     - Blocks CI.
     - Every bench has a CI line before it is built. turn_on and turn_off run three codes each in CI and every code outside it. The capped comparison runs in CI only at the cheapest code pair and the rest outside CI.
     - Stage 3 for the delay lines. ``tests/transfer_step.py`` compares each line's step control with a 10 ps cap at one code pair in ``make test``, about 15 core-seconds for the dead-time line and one core-minute for the turn-off line, and ``make step-control`` runs the major transitions and the top code outside CI. The whole test took 60 s to 65 s, against about 4 minutes for the dead-time line alone before. CI prints the time of each step of ``make test`` before the sign-off run. Open for ``power_path``.

Findings of stage 3
-------------------

These findings came from building and running the TON line and the bias lock. Their numbers come from the runs named in each row.

.. list-table::
   :header-rows: 1
   :widths: 5 38 14 23 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The TON line and the lock's replica are the same circuit, but each cell has a DAC of its own, and the lock corrects only the replica. At one BIAS code the TON line's delay differed from the replica's with a sigma of 5.55 % over 20 mismatch seeds at tt, from −11.20 % to +10.29 %, mostly from the two DACs' reference currents (VBN differed with a sigma of 4.66 mV), in ``make ton-match`` on revision 44c274f. TON and IPK then spread by about ±17 % at three sigma from chip to chip.
     - Moves IPK and the charge of a pulse, inside the range that VIN and L already span.
     - Run the TON ramp and the replica from one DAC, which needs the two ramps in one cell. Until then the spread is recorded and the VX and IL budgets take IPK over its whole range.
     - Open. ``make ton-match`` prints the spread. The transient of stage 6 runs at the nominal TON.
   * - V2
     - The lock bench runs 100 CLK cycles of 1,299 devices with four ramps in flight at each compare. In ngspice runs of the schematic at the default tolerances its TON ramp ran 5 % short and the compares decided wrongly, and a phase counter of sky130_fd_sc_hd__dfrtp_1 flip-flops missed an edge at ff at the default charge tolerance of 10 fC. At 3 fC it held, with 13,000 to 14,000 timepoints a corner. With behavioural sources for the start code 20 µs of the extracted run took over three times as long as with plain sources.
     - Blocks the 4 core-minutes of the lock and count benches.
     - The sequencer's flip-flops are sky130_fd_sc_hd__dfxtp_1 that clear through an and gate, the bench sets trtol=1, caps the step at 50 ns and drives the start code from plain sources, and the replica's delay at the settled code comes from a second short run at tight tolerances.
     - Not met. The bench takes about 10,600 and 1,300 timepoints on the extracted cell, 17.6 core-minutes at three corners in the sign-off run on revision 44c274f on eight shared cores, against 4 for the lock and count benches together.
   * - V3
     - The transfers are single edges from rest at each bench's own code. At the lock's code at ff the turn-off range's top nears 319 ns.
     - Risks il_off at ff.
     - A longer turn-off range.
     - Open (Delay lines, section Turn-off line).
