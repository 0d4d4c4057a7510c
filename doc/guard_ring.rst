Guard rings
===========

Every comparator and every power switch of ``buck`` sits inside a closed guard ring of tap. A ring is drawn by the guard ring tiler from pieces of the tap ring segment leaf, around everything else that its cell holds, and the ring check proves on the built GDS that the ring is closed and that every transistor of the cell lies inside it.

Ring segment
------------

The ring segment leaf draws one piece of a ring in its own frame. It has two shapes and two kinds.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Shape
     - Contents
   * - straight
     - tap of the ring's width and of any length, a row of contacts along its axis that stops 0.12 µm short of each end, li and mcon over the contacts, and m1 as wide as the tap
   * - corner
     - a square of tap as wide as the ring, with li across it in both directions and m1 over the whole square

A substrate piece is p+ tap in the substrate. A well piece is n+ tap with n-well around it, 0.18 µm beyond the tap or wider where the n-well would otherwise fall below its minimum width of 0.84 µm. The li of a straight piece runs to both of its ends, so pieces that are laid end to end share one li, one tap and one m1 with no notch and no overlap. A corner has no contact, because a cut needs 0.12 µm of tap beyond it along the tap, which the square of a 0.33 µm ring does not leave. The narrowest ring is 0.33 µm, the width of the rails' taps.

Guard ring tiler
----------------

The tiler draws a closed ring around the bounds of what a cell holds. The ring's description sits in the cell's entry of the block's parameter file, under the key ``ring`` or under keys that begin with ``ring_``, and the rings of one cell are drawn in the order written, each around all that was drawn before it.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Key
     - Meaning
   * - ``kind``
     - ``substrate`` or ``well``
   * - ``width``
     - width of the tap in µm, 0.33 or more on the 10 nm grid
   * - ``clearance``
     - space in µm between the bounds of the cell and the inside edge of the tap
   * - ``segment``
     - longest straight piece in µm

Each side between two corners is split into the fewest equal straight pieces no longer than ``segment``, and a remainder of the 5 nm grid goes one step each to the first pieces. The pieces are listed counterclockwise from the lower left corner. A ring needs nothing in the schematic, since the sign-off LVS treats taps as wires, and the cell joins the ring's m1 to the rail of the ring's net.

The clearance must keep the kit's spacing between the ring and what it surrounds. For a substrate ring that is 0.27 µm to n+ diffusion and 0.13 µm to n-well, and for a well ring the n-well reaches 0.255 µm inside the tap of a 0.33 µm ring and must stay 0.34 µm from n+ diffusion and 0.13 µm from p+ tap.

Rings of the comparators
------------------------

``comparator_vout`` and ``comparator_vx`` each have one substrate ring, 0.33 µm wide at 0.34 µm from the cell, tied to VSS. The ring's m1 meets the VSS rail at both of its ends.

The ring holds the substrate around the input pair at VSS while the switching currents of the power stage move the substrate elsewhere on the die. A substrate ring suits a comparator because the noise that reaches it is a substrate voltage, and a p+ ring close around the cell is the shortest path from that noise to the controller ground. A well ring collects minority carriers, which this converter injects only at the NMOS switch while VX is below PGND, and the switch array's own ring collects them where they arise. A well ring around the comparator would add about 1.3 µm on each side and would need its VDD tie to cross the substrate ring on m2. The tiler can draw both kinds around one cell, but the comparator leaf joins only its innermost ring to a rail and stops with an error on a second ring.

Each cell keeps its own taps. In ``comparator_vout`` the substrate tap between the nfet row and the pfets carries the VSS rail that the nfet sources reach and ties the body next to the nfets, and it stands between the nfets and the n-well. The well tap along the top edge is the n-well's only tie and carries the VDD rail. ``comparator_vx`` has the two taps the other way round, the well tap between its pfet row and its nfets and the substrate tap along the top edge. The two taps beside the tail strip stay as well, so that the strips of both halves face the same net across the gap. The ring lies outside all of them.

The ring of ``comparator_vout`` costs 52.2 µm², 21 % of the area of the cell without it. The results of the ring are given in Clocked comparators, section Guard ring of comparator_vout.

Ring check
----------

The ring check runs in Magic on the built GDS of every cell that lists a ring, as part of ``make test``, and by hand as ``lib/check/run.sh ring GDS CELL PARAMETERS``. It reads and flattens the cell once and then judges each listed ring in the order of the parameter file. A cell may list one ring of each kind, so the kind names the ring.

The check proves this rule for each ring. One connected piece of tap of the ring's kind keeps every transistor of the cell out of a fill that starts outside the cell. Pieces of tap are joined only where they share an edge of positive length, and the fill steps diagonally as well as straight, so two pieces that meet only at a corner leave an opening. Every region of a Magic transistor type counts as one transistor. Metal and li are not looked at, so a ring that is closed in m1 but broken in tap is open.

The fill runs on a grid compressed to the edges of the piece and of the gates, with a frame of free cells around them, so its size follows the number of shapes and not the size of the cell. Only pieces of tap that reach beyond the bounding box of the gates are tried.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Line
     - Meaning
   * - ``ring CELL KEY: closed, KIND tap around N transistors, W um x H um``
     - one piece encloses every transistor; W and H are the piece's outer size
   * - ``ring CELL KEY: closed, but K of N transistors lie outside it, the first at (X, Y) um``
     - a closed piece encloses some transistors and not the others, the first of which is named by the centre of its gate, counted from the left
   * - ``ring CELL KEY: open, gap at (X, Y) um``
     - no piece encloses anything, and the gap is located
   * - ``ring CELL KEY: open, gap not located``
     - no piece encloses anything, and the walk below found no uncovered stretch
   * - ``ring CELL KEY: not found, no KIND tap lies outside the transistors``
     - no tap of the ring's kind reaches beyond the gates
   * - ``ring CELL: pass`` or ``ring CELL: fail``
     - the verdict, always the last line

Only the first line passes. The check also fails, with a line that names the cause, on a missing, unreadable or garbled GDS, a GDS without the cell, a cell with no transistor, a parameter file that can't be read or is garbled, a cell that lists no ring, a ring without a kind or a width, an unknown kind and two rings of one kind. A run passes only when Magic exits with 0 and the last line is ``ring CELL: pass``, so a crash, a time-out of 600 s or a run that stops early fails.

The gap of an open ring is located by walking the centre line of a band of the ring's listed width along the inside of the bounding box of the ring's pieces, counterclockwise from the lower left corner. These pieces are the largest piece that reaches beyond the gates and the others whose bounding boxes overlap it in turn, so that a stray tap beside the ring does not move the band. A tap covers the line only where the line passes through its inside. The reported place is the middle of the first stretch that no tap covers, with a stretch that runs on around a corner or past the start counted as one.

Tests
-----

``tests/ring.sh`` paints its layouts in Magic, runs the check on each of the cases in ``tests/cases/ring/cases`` and compares the verdict and the exact lines, in order, with the table. The gap places in the table are worked out from the painted coordinates, apart from the check.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Group
     - Cases
   * - closed rings
     - a ring of the tiler, a ring of hand-drawn bars, a transistor against the ring's inside edge, a stray tap outside a closed ring, a substrate ring inside a well ring
   * - open rings
     - one straight piece left out, the first corner left out, a gap of one 5 nm grid step in the tap with the same ring without the gap passing, two pieces that meet only at a corner, a corner pinched to a point, two bars meeting at a point on the band's centre line, a tap gap bridged in li and m1, a stray tap beside an open ring
   * - transistors outside
     - a transistor beyond the ring and a transistor one grid step beyond the ring's outer edge
   * - two rings
     - a closed substrate ring inside a well ring that is open, listed in both orders, with both lines printed each time in the listed order
   * - missing rings and bad inputs
     - a listed kind that is not drawn, a cell without transistors, a missing GDS, a text file named as a GDS, a truncated GDS, a cell absent from the GDS, a missing and a garbled parameter file, a cell that lists no ring, an unknown kind and two rings of one kind

All 28 cases give their expected lines in about 11 s. The fill was checked for its diagonal steps by running the cases with a fill that steps only straight, which passed the pinched corner, the missing first corner and the pinch on the centre line as closed.

Fault
-----

The fault ``open_guard_ring`` is a patch to the guard ring tiler that leaves the second straight piece of every ring's bottom side out. Its faulty copy still builds, and it passes the sign-off DRC and LVS, since a ring is a wire that the rest of the tap still joins to VSS (``signoff run signoff/buck.toml --only drc,lvs`` on a copy with the patch applied). Its ``[[fault]]`` entry runs ``make checks`` on that copy, where the check prints ``ring comparator_vout ring: open, gap at (-2.0000, -3.2400) um``, the middle of the piece that was left out.

Limits
------

The walk assumes a rectangular ring whose tap is at least half as wide as the listed width. A ring with a jog, or a drawn tap much narrower than listed, fails as it should but may report a gap away from the true one. A lone tap rail of the listed kind that reaches beyond the gates, such as the well tap of ``comparator_vout`` if a well ring were listed without being drawn, gives ``open, gap not located`` in place of ``not found``. A drawn ring with transistors outside it on all four sides can read as ``not found``, since that decision uses the bounding box of all the gates. Each of these still fails the cell. A run of ``lib/check/run.sh`` on ``comparator_vout``, with its 39 transistors and 675 rectangles of tap, takes 0.5 s with Magic's start, and a probe with a ring of the tiler around a box of 200 µm took 1.3 s. The check has not been run on a cell the size of ``buck``.
