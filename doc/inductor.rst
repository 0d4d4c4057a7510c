Bench inductor
==============

The inductor of ``buck`` exists only in the testbenches. It is 10 µH with a DCR of 0.5 Ω and a tolerance of ±10 %, and every bench, the crossings and ``make settle`` use these values. The choice comes from the inductor study, ``python3 study/inductor.py``, which finds the range of inductance that the converter's own conditions allow and judges the part at every VIN corner with L at its tolerance ends. The study exits with 1 if the part fails any condition at any corner. All figures below come from that command unless a sentence names another.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Quantity
     - Value
     - Plan value
   * - L
     - 10 µH
     - 10 µH, confirmed
   * - DCR
     - 0.5 Ω, the largest allowed
     - 0.5 Ω, confirmed
   * - Tolerance
     - ±10 %
     - ±20 %, moved

Model
-----

The study computes one pulse into VOUT held at 0.8 V, with TON of 300 ns and CX of 12 pF. The NMOS turns off at zero current. Each figure is computed twice, once without any resistance (lossless) and once with 1 Ω in each switch and the DCR in the inductor (with losses), and each condition must hold in both.

When the PMOS opens, L and CX ring about VOUT. Without losses (VX − VOUT)² + (Z0·IL)² stays constant, with Z0 = √(L/CX), so the time at which VX reaches 0 and the current left at that instant follow in closed form. The VX fall time is that time, and the VX slew is the current at that instant divided by CX. With losses the ring starts from VIN − IPK·RON and is integrated by fourth-order Runge-Kutta with the DCR. Without losses the integration agrees with the closed form within 8.5 ppm (``check.integrated_against_closed_ppm``). The fall time differs from CX·VIN/IPK by at most 0.055 % (``check.fall_linear_against_resonance_pct``), because the fall takes only a small part of the ring's period.

Bounds on L
-----------

Each condition below bounds the actual inductance at every VIN corner. The study finds each bound by bisection and reports the tightest over the corners (keys ``bound.*``).

.. list-table::
   :header-rows: 1
   :widths: 26 40 16 18

   * - Condition
     - Rule
     - Bound on L
     - Binding corner
   * - VX at turn-on budget
     - (dead-time step + sampling skew) × slew + comparator offset ≤ 120 mV, with 25 ps, 15 ps and 20 mV, so the slew must stay at or below 2.5 V/ns
     - 8.50 µH or more
     - 1.65 V
   * - IL at turn-off budget
     - step × VOUT/L + VOUT·TD/(2L) + Voff·CX/TD + span × (TON + NMOS on-time)/L ≤ 450 µA, with 2 ns, 2 ns, 10 mV and 1 mV
     - 7.74 µH or more
     - 1.65 V
   * - VX fall time, short end
     - 0.5 ns or more
     - 6.44 µH or more
     - 1.65 V
   * - VX fall time, long end
     - 1.4 ns or less
     - 14.16 µH or less
     - 1.35 V
   * - Pulse rate at 400 Ω
     - 1.5 times the pulse rate stays at or below the CLK frequency
     - 13.57 µH or less
     - 1.35 V
   * - Current left when VX reaches 0
     - Z0²·IPK² > VOUT² − (VIN − VOUT)²
     - 6.72 mH or less
     - 1.35 V
   * - Pulse within the CLK period
     - TON + VX fall time + NMOS on-time ≤ 750 ns
     - none
     - none

The two budgets are those of vietile architecture, section Error budgets, and the fall-time range and the pulse-rate margin those of section Plan values. The last row keeps a quarter of the CLK period for the turn-off sampling, the comparator decisions and the counter steps. The pulse lasts at most 620 ns, at 1.65 V, and without losses its length does not depend on L.

The actual inductance must therefore lie between 8.50 µH and 13.57 µH. With ±10 % the nominal value may lie between 9.45 µH and 12.33 µH, and 10 µH sits 6 % above the bottom of that range. With ±20 % the nominal value would have to lie between 10.63 µH and 11.31 µH (``python3 study/inductor.py --set tolerance=0.2``), which leaves out the plan's part.

Figures over VIN and L
----------------------

The tables give each figure at the three VIN corners and at L from −20 % to +20 % of 10 µH. The delay lines of stage 3 take their ranges from the ±20 % columns, which hold the ±10 % part with margin. Values in parentheses are with losses (keys ``table.*``).

Peak current IPK in mA:

.. list-table::
   :header-rows: 1
   :widths: 15 17 17 17 17 17

   * - VIN
     - 8 µH
     - 9 µH
     - 10 µH
     - 11 µH
     - 12 µH
   * - 1.35 V
     - 20.6 (20.1)
     - 18.3 (17.9)
     - 16.5 (16.1)
     - 15.0 (14.7)
     - 13.8 (13.5)
   * - 1.5 V
     - 26.3 (25.5)
     - 23.3 (22.8)
     - 21.0 (20.5)
     - 19.1 (18.7)
     - 17.5 (17.2)
   * - 1.65 V
     - 31.9 (31.0)
     - 28.3 (27.6)
     - 25.5 (24.9)
     - 23.2 (22.7)
     - 21.3 (20.9)

NMOS on-time to zero current in ns. Without losses it is TON·(VIN − VOUT)/VOUT and does not depend on L. The losses shorten it by 3 % to 6 %, most where L is small.

.. list-table::
   :header-rows: 1
   :widths: 15 17 17 17 17 17

   * - VIN
     - 8 µH
     - 9 µH
     - 10 µH
     - 11 µH
     - 12 µH
   * - 1.35 V
     - 206 (197)
     - 206 (198)
     - 206 (199)
     - 206 (199)
     - 206 (200)
   * - 1.5 V
     - 262 (249)
     - 262 (251)
     - 262 (252)
     - 262 (253)
     - 262 (254)
   * - 1.65 V
     - 319 (301)
     - 319 (303)
     - 319 (305)
     - 319 (306)
     - 319 (307)

VX slew at VX = 0 in V/ns, without losses. The losses lower it by 2 % to 3 %.

.. list-table::
   :header-rows: 1
   :widths: 15 17 17 17 17 17

   * - VIN
     - 8 µH
     - 9 µH
     - 10 µH
     - 11 µH
     - 12 µH
   * - 1.35 V
     - 1.72
     - 1.53
     - 1.37
     - 1.25
     - 1.15
   * - 1.5 V
     - 2.19
     - 1.94
     - 1.75
     - 1.59
     - 1.46
   * - 1.65 V
     - 2.66
     - 2.36
     - 2.13
     - 1.93
     - 1.77

VX fall time from the PMOS turn-off to VX = 0 in ns:

.. list-table::
   :header-rows: 1
   :widths: 15 17 17 17 17 17

   * - VIN
     - 8 µH
     - 9 µH
     - 10 µH
     - 11 µH
     - 12 µH
   * - 1.35 V
     - 0.79 (0.80)
     - 0.88 (0.89)
     - 0.98 (0.99)
     - 1.08 (1.09)
     - 1.18 (1.19)
   * - 1.5 V
     - 0.69 (0.69)
     - 0.77 (0.78)
     - 0.86 (0.86)
     - 0.94 (0.95)
     - 1.03 (1.04)
   * - 1.65 V
     - 0.62 (0.63)
     - 0.70 (0.70)
     - 0.78 (0.78)
     - 0.85 (0.86)
     - 0.93 (0.94)

Pulse rate at 400 Ω in kHz, with losses. The rate at 800 Ω is half of it.

.. list-table::
   :header-rows: 1
   :widths: 15 17 17 17 17 17

   * - VIN
     - 8 µH
     - 9 µH
     - 10 µH
     - 11 µH
     - 12 µH
   * - 1.35 V
     - 400
     - 448
     - 496
     - 544
     - 592
   * - 1.5 V
     - 285
     - 319
     - 353
     - 386
     - 420
   * - 1.65 V
     - 215
     - 240
     - 265
     - 291
     - 316

Chosen part
-----------

Over the three VIN corners with L at 9 µH, 10 µH and 11 µH, with and without losses, the part has the extremes below (keys ``chosen.*``). The figures of the plan's ±20 % part come from ``python3 study/inductor.py --set tolerance=0.2``, which exits with 1.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - 10 µH ±10 %
     - 10 µH ±20 %
     - Corner
   * - IPK
     - 14.7 mA to 28.3 mA
     - 13.5 mA to 31.9 mA
     - 1.35 V long L to 1.65 V short L
   * - NMOS on-time
     - 198 ns to 319 ns
     - 197 ns to 319 ns
     - 1.35 V with losses to 1.65 V
   * - VX slew, highest
     - 2.36 V/ns
     - 2.66 V/ns
     - 1.65 V, short L
   * - VX fall time
     - 0.70 ns to 1.09 ns
     - 0.62 ns to 1.19 ns
     - 1.65 V short L to 1.35 V long L
   * - VX at turn-on budget
     - 114.5 mV
     - 126.3 mV, fails
     - 1.65 V, short L
   * - IL at turn-off budget
     - 395 µA
     - 437 µA
     - 1.65 V, short L
   * - Charge a pulse
     - 3.68 nC to 8.77 nC
     - 3.38 nC to 9.86 nC
     - 1.35 V long L to 1.65 V short L
   * - Pulse rate at 400 Ω, highest
     - 544 kHz
     - 592 kHz
     - 1.35 V, long L, with losses
   * - Pulse length, longest
     - 620 ns
     - 620 ns
     - 1.65 V
   * - Loss in the DCR, share of the output power
     - 1.15 %
     - 1.29 %
     - 1.65 V, short L
   * - Least CX for the VX budget
     - 11.3 pF
     - 12.8 pF
     - 1.65 V, short L

The DCR costs about one point of efficiency against the efficiency row of 60 %, so 0.5 Ω is kept as the largest DCR that the bench part may have. The loss share is taken as DCR·IPK²·(TON + NMOS on-time)/3 over the charge times VOUT.

Changes to the plan
-------------------

The study confirms L, the DCR, TON, the dead-time range and the pulse-rate margin of vietile architecture, section Plan values, and moves the tolerance of L from ±20 % to ±10 %. With ±20 % the VX at turn-on budget reaches 126 mV at 1.65 V with L at −20 %, outside the 120 mV budget. A ±20 % part would need a nominal value between 10.63 µH and 11.31 µH, and 11 µH would leave about 3 % to spare on each side. The ±10 % part keeps the plan's nominal figures and leaves 6 % to spare below and 23 % above. Its worst case of the VX budget is 114.5 mV.

.. list-table::
   :header-rows: 1
   :widths: 24 34 42

   * - Quantity
     - Plan value
     - Study
   * - L tolerance
     - ±20 %
     - ±10 %, moved. The crossings take L at 9 µH and 11 µH.
   * - IPK
     - 21 mA, 14 mA to 32 mA
     - 21 mA confirmed. The range becomes 15.0 mA to 28.3 mA without losses.
   * - NMOS on-time
     - 262 ns, 206 ns to 319 ns
     - Confirmed without losses. With losses it falls to 198 ns at 1.35 V, which adds to the shortening of design review S3.
   * - Charge a pulse
     - about 5.9 nC, 3.5 nC to 9.9 nC
     - 5.9 nC confirmed. The range becomes 3.7 nC to 8.8 nC.
   * - Pulses
     - at most 575 kHz
     - At most 544 kHz with losses, at 1.35 V and 11 µH. With ±20 % the losses raise the plan's 575 kHz to 592 kHz.
   * - VX slew
     - 1.75 V/ns, 2.1 V/ns at ff, 2.7 V/ns at ff with L at −20 %
     - 1.75 V/ns and 2.13 V/ns confirmed. The highest becomes 2.36 V/ns at ff with L at −10 %.
   * - VX at turn-on at the ff crossing
     - 128 mV, watched
     - 114.5 mV, inside the budget
   * - IL at turn-off budget
     - 430 µA with L at −20 % at the slowest corner
     - 395 µA at 1.65 V with L at −10 %. The worst corner is 1.65 V, where the NMOS on-time is longest, and with L at −20 % it is 437 µA there.
   * - Dead-time range
     - 0.5 ns to 1.4 ns
     - Confirmed. The fall times lie between 0.62 ns and 1.19 ns over the ±20 % columns.
   * - CX
     - about 12 pF
     - At least 11.3 pF at 1.65 V, or the VX budget fails with L at −10 %.

The weak cases of the pulse studies, ``study/burst_pulses.py`` and ``study/startup_mode.py``, still take L at +20 % (12 µH), which is harsher than the part's +10 %.

Paper, continuous conduction
----------------------------

Design of Synchronous Buck Converter Employing an Adaptive Zero Voltage Switching for Ultra Low Power Systems, section 2.1, states that a 1 MHz, 1 mA converter needs about 350 µH for continuous conduction. The study recomputes that figure for 1.5 V to 0.8 V under three readings and compares it with the paper's figure only (keys ``ccm.*``).

.. list-table::
   :header-rows: 1
   :widths: 55 20 25

   * - Reading
     - L
     - Ratio to 350 µH
   * - boundary of continuous conduction, ripple twice the load current
     - 186.7 µH
     - 0.53
   * - ripple equal to the load current, duty VOUT/VIN
     - 373.3 µH
     - 1.07
   * - ripple equal to the load current, PMOS on for half the period
     - 350.0 µH
     - 1.00

The paper's figure is reproduced exactly by (VIN − VOUT) × 0.5 µs / 1 mA, a ripple equal to the load current with a 50 % duty. A converter from 1.5 V to 0.8 V runs at a duty of 0.533, and the same ripple then needs 373 µH. The boundary of continuous conduction needs only half of that.

Paper, reversal before VX reaches zero
--------------------------------------

Section 2.3 of the same paper sizes the least inductor for discontinuous conduction from the condition that the inductor current must not reverse before VX reaches 0. From the conserved ring energy the current is still positive at VX = 0 when L·IPK² > CX·(VOUT² − (VIN − VOUT)²). For a given peak current this is the paper's least L. With a fixed TON, IPK = (VIN − VOUT)·TON/L turns it into an upper bound, L < ((VIN − VOUT)·TON)² / (CX·(VOUT² − (VIN − VOUT)²)).

At 1.35 V the bound is 6.72 mH, by the closed form and by bisection on the integrated ring alike, and 6.72 mH with the DCR. Above 1.6 V, where VIN − VOUT exceeds VOUT, the ring reaches 0 even without current, and there is no bound. The table gives the margin at both ends of the VIN range (keys ``zvs.*``).

.. list-table::
   :header-rows: 1
   :widths: 13 13 14 24 18 18

   * - VIN
     - L
     - IPK
     - IL at VX = 0, closed form (with losses)
     - Bound over L
     - Paper's least L for this IPK
   * - 1.35 V
     - 8 µH
     - 20.6 mA
     - 20.6 mA (20.0 mA)
     - 840
     - 9.5 nH
   * - 1.35 V
     - 10 µH
     - 16.5 mA
     - 16.5 mA (16.1 mA)
     - 672
     - 14.9 nH
   * - 1.35 V
     - 12 µH
     - 13.8 mA
     - 13.7 mA (13.5 mA)
     - 560
     - 21.4 nH
   * - 1.65 V
     - 8 µH
     - 31.9 mA
     - 31.9 mA (31.0 mA)
     - no bound
     - none
   * - 1.65 V
     - 10 µH
     - 25.5 mA
     - 25.5 mA (24.9 mA)
     - no bound
     - none
   * - 1.65 V
     - 12 µH
     - 21.3 mA
     - 21.3 mA (20.9 mA)
     - no bound
     - none

The condition is far from binding for a board inductor. The ring loses almost none of its current on the way to 0, and the least L that the paper's rule gives for these peak currents is in the nanohenry range of on-chip inductors, as the paper notes.

Tests
-----

``python3 tests/inductor_test.py`` checks the study against hand calculations (IPK of 21 mA, the 262.5 ns on-time, the 0.857 ns fall and 1.75 V/ns slew at 1.5 V and 10 µH, the three readings of the paper), the lossy pulse against the pulse model of ``study/pulse_model.py``, and the integrated ring against the closed form. It places an inductance 0.1 % on each side of the reversal bound and each judged figure 0.1 % on each side of its limit. Every selection of a highest, lowest or tightest value is tried with unequal values in both orders and with a NaN. Negative, non-numeric and non-finite values, an empty corner list and VIN below VOUT are refused with an error. The study itself must pass with the chosen part and fail with ``--set tolerance=0.2`` and ``--set inductance=14e-6``.

Limits
------

CX is taken as 12 pF at every corner. The extracted CX at ff must be at least 11.3 pF, which stage 4 checks. The budget terms (dead-time step, sampling skew, offsets, turn-off step, TD and span) are the plan's design targets, not measured values. The inductor is linear. A real part must carry the start-up peak of design review R7, not only IPK, and the start-up peaks have not been recomputed for ±10 %. Whether a 10 µH part with ±10 % and 0.5 Ω or less is available was not checked.
