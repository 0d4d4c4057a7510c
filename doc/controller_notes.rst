Controller design notes
=======================

The sequencer and the three saturating counters follow vietile architecture, section The controller. This note adds the rules that the cases S1 and S2 of the design review need, together with the bench values those rules assume. The sequencer, the counters and the behavioural model are built in stage 5 and must carry these rules from the start.

Values
------

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Quantity
     - Value
     - Used by
   * - COUT
     - 4.7 µF, ESR 10 mΩ
     - every bench of ``buck``, ``make settle`` and the crossings
   * - VH and VL
     - both 0.796 V, from one source
     - every bench of ``buck``
   * - Start-up cycle limit
     - 2048 CLK cycles
     - the sequencer and the behavioural model
   * - VOUT when start-up mode ends
     - 0.5 V or more
     - the start-up run at every corner and crossing, both loads
   * - VOUT at pulse starts
     - spread of 1 mV or less
     - the transient, over the settled windows at each load

Bursts
------

At each rising CLK edge the sequencer takes the decision of ``comparator_vout``. An idle converter that finds VOUT below VL wakes the mirror and fires its first pulse at the next CLK edge. The burst then fires one pulse on each edge at which VOUT is still below the threshold, and ends at the first edge at which it is not.

With VH equal to VL the threshold select has no effect. It stays in the sequencer, so that a window can be restored from the bench without a layout change.

Turn-off counter
----------------

The turn-off counter steps by one code after every pulse of a burst, in normal operation. It steps up when the turn-off comparator finds VX below PGND and down otherwise, and it saturates at both ends. No pulse position of a burst is skipped, because stepping on the first pulse alone leaves the later pulses of a burst free to reverse their current.

The IL-at-turn-off budget of vietile architecture, section Error budgets, gains a fourth term, the spread of VOUT at pulse starts times (TON + NMOS on-time)/L. At the 1 mV spread of the table above and L at −20 % the term is about 70 µA, and the budget comes to about 430 µA, inside the 500 µA limit of the il_off rows.

Start-up mode
-------------

Start-up mode begins when the bias lock has finished after RST_N is released. In this mode a pulse fires on every fourth CLK edge at most, on an edge at which VOUT is below VL, and both counters hold their start codes.

The mode ends at the first CLK edge at which ``comparator_vout`` finds VOUT above VL, or when the start-up cycle limit has passed since the mode began, whichever comes first. The converter then continues in normal operation, and the next decision below VL starts a burst. Once ended, the mode does not return until RST_N is asserted again.

The limit is a count of CLK cycles, not of pulses, and needs 11 bits that stop at the end rather than wrap. Extending the counter that limits the first bias lock to 64 cycles costs five more bits instead of eleven.

The limit follows COUT. It is sized so that VOUT has passed 0.5 V before the mode ends by count at every corner and load, with a margin of at least 1.5 over the slowest case, which is 1.35 V with L at +20 % and 400 Ω. A change of COUT scales the limit in proportion.
