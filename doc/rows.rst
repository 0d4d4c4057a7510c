Row tiler
=========

The row tiler draws a cell made of rows of transistors from a flat device list, and the cell's schematic is written from the same list. Each device entry is one finger. The tiler places the fingers in the order given, shares diffusion between neighbours where it can, routes every net on m2 tracks and m3 columns, and makes the ports. It suits cells of many small devices, such as current-starved delay lines, where the placement order is the designer's and the wiring is routine.

Pairs
-----

A cell is a stack of pairs, each a row of nfets below a row of pfets. The first pair holds, from the bottom:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Part
     - Contents
   * - VSS rail
     - substrate tap under an m1 rail
   * - n source band
     - m2 tracks of the n row's diffusion nodes, from under the gate pads downwards
   * - n row
     - the nfet strips, gate pads on top
   * - n gate band
     - m2 tracks of the n row's gates, from the pads upwards
   * - p gate band
     - m2 tracks of the p row's gates, from the pads downwards
   * - p row
     - the pfet strips, gate pads below
   * - p source band
     - m2 tracks of the p row's diffusion nodes, from over the gate pads upwards
   * - VDD rail
     - well tap under an m1 rail

The second pair is the first one mirrored, with its p row on the VDD rail of the first pair and a VSS rail on top, and the pairs alternate in this way, so that each rail between two pairs serves both. Parts are placed 0.3 µm apart. One n-well covers each well tap and the p rows on either side of it. A pair may have an empty n list or an empty p list but not both, and its rails are drawn either way. Where an n row meets a VDD rail because its pair has no p row, the row moves away from the rail until its diffusion is 0.34 µm from the least well that the tap can have.

Rows
----

The devices of a row are placed from x = 0 to the right, in the order listed. Consecutive devices of one model that share a diffusion node form one strip, and a device is turned round, drain for source, where that lets it share. A device of a different model, or one that shares no node with the device before it, starts a new strip 0.27 µm to the right. All strips of a row share one line of gate pads, and neighbouring fingers on one gate net share one poly bar. Fingers in a strip may differ in width.

A pair given as groups places each group at the same x in both of its rows, at the first place to the right of the group before it in either row. The n and p halves of a gate then stay above each other, whatever the widths of the gates before them, and a net between the halves stays short. Diffusion is not shared across groups.

Routing
-------

A diffusion node on the row's own supply, VSS in an n row or VDD in a p row, runs straight to its rail in m1 and takes no track. Every other terminal is routed, including gates on VDD or VSS and nodes on the other supply.

A net with two or more routed terminals in one band gets one m2 track there, from its leftmost to its rightmost terminal, with a via1 on each terminal's m1 strap. A net with a single terminal needs no track. Tracks whose spans do not meet share a level, and the levels fill from the row outwards. The nets that a pair's ``order`` names take the first levels of their band in the order given, so that a designer can place a quiet net between two that must not couple. A net with terminals in two or more bands gets one m3 column that joins its tracks in all of them. The column is placed as near the mean x of the net's terminals as the other columns allow, and the tracks are extended just far enough to take its via2. Columns are at least 0.63 µm apart, centre to centre, unless a whole band or rail lies between their spans, in which case they may share an x. A column that runs on to the top edge spans every band above its own, so no other column shares its x there.

Supply nets are routed pair by pair. The routed terminals of VDD or VSS in one pair share a column that lands on that pair's rail of the same net, through a via1 and an m2 pad on the rail. Where a cell has more than one rail of a net, one more column near the left end of the rows joins the VSS rails and one near the right end joins the VDD rails.

Ports
-----

The ports are labelled and made in the order given, followed by VDD and VSS where the list leaves them out. A net with a column is labelled on the column at its lowest via2, a net with tracks on the left end of its lowest track, and VDD and VSS on the left end of their lowest rail. A port net with a single terminal gets a short track over that terminal to carry its label. Routed nets that are not ports are labelled the same way without a port.

Interface
---------

``vietile::tiler::rows CELL PAIRS PORTS ?OPTIONS?`` draws the cell into CELL in Magic.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Argument
     - Contents
   * - ``PAIRS``
     - list of pairs from the bottom, each a dict ``{n DEVICES p DEVICES}``, where either list may be empty or left out, or ``{groups GROUPS}``, and either form may add ``order``
   * - ``GROUPS``
     - list from left to right of ``{n DEVICES p DEVICES}``, each a gate or a block of devices whose two halves start at one x
   * - ``order``
     - ``{n {source NETS gate NETS} p {..}}``, nets that take the first levels of a band, in that order
   * - ``DEVICES``
     - list from left to right of ``{name d g s b model w l}``, one finger each, with w and l in µm
   * - ``PORTS``
     - list of ``{net class use}``, class ``input``, ``output`` or ``inout``, use ``signal``, ``clock``, ``power`` or ``ground``
   * - ``OPTIONS``
     - dict, ``top`` the nets whose columns run on to the top edge of the cell, so that a cell above can reach them: a net gets a column there even with terminals in one band only, and for VDD or VSS it is the column that joins the net's rails

An n list takes ``nfet_01v8`` and ``nfet_01v8_lvt`` with the body on VSS, and a p list takes ``pfet_01v8`` with the body on VDD. Widths start at 0.42 µm and lengths at 0.15 µm, on the 5 nm grid. Device and net names are words of letters, digits and underscores, device names are unique, and no two nets differ only in case, since the schematic is read without regard to case.

The result is a dict in internal units of 5 nm.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Key
     - Contents
   * - ``bounds``
     - ``{x0 y0 x1 y1}`` of everything drawn, n-wells included
   * - ``columns``
     - for each net with columns, the x of each
   * - ``rails``
     - ``{net y}`` of each rail from the bottom
   * - ``pins``
     - for each port, its label box ``{layer x0 y0 x1 y1}``
   * - ``edges``, ``top``
     - with ``top`` given, the x of the column of each of its nets, and the y of the top edge, the top of the last rail

Errors
------

The tiler stops with an error, before it draws anything, on an input that it can't draw as given: a pair with no device, a model that does not belong in its row, a body on the wrong supply, a size below the minimum or off the grid, a repeated device name, nets that differ only in case, or a port that is no net of the devices. It also stops if two columns that share an x would come closer than the m3 spacing, which the placement of the columns is meant to prevent.

Limits
------

The tiler draws no guard ring, no dummy devices and no matched or mirrored routing, and it routes on m2 and m3 only. A multi-finger device is given as several entries. Diffusion is shared only between consecutive entries of one group, and rows are not centred on one another. Bands grow as many levels as their nets need, so a dense net list makes a taller cell rather than an error.
