Sizing loop
===========

The sizing loop sizes the HS slices. It sweeps seven free variables, lays out and extracts each point, simulates chains of the extracted slices, and keeps the points that no other point beats in delay, energy and area. ``make loop`` runs a full sweep and writes the chosen point's sizes into the slices' ``sizes.toml``. ``make loop-check`` runs a fixed sweep of the chosen point and a neighbour on the front, checks that the slices carry the chosen point's sizes and that its scores come out within 1% of the committed table, and CI runs it at every landing.

Free variables
--------------

Block widths and the two halves of the reset transmission gate (Tr) are in micrometres, and every slice takes the same Tr. The charge that Tr returns to Vref depends on the node's capacitance more than on its block, and a reset ratio to the small sum block left the sum slices farther from Vref at the end of reset than the reset-level row allows. The load and footer widths are ratios to the block of the same slice, so one value sets the carry and the sum slices alike.

.. list-table::
   :header-rows: 1

   * - Variable
     - Meaning
     - Coarse levels
   * - ``carry_block``
     - NMOS width of each device of the carry's block
     - 0.5, 0.65, 0.8
   * - ``carry_load``
     - Width of the carry's load PMOS (Tp) over its block width
     - 0.3, 0.45, 0.6
   * - ``sum_block``
     - NMOS width of each device of the sum gate's block
     - 0.3, 0.4, 0.6
   * - ``sum_load``
     - Width of the sum gate's load PMOS over its block width
     - 0.25, 0.5
   * - ``reset_n``
     - Width of the reset NMOS
     - 0.5, 0.8, 1.1
   * - ``reset_p``
     - Width of the reset PMOS
     - 0.6, 0.9, 1.2
   * - ``footer``
     - Width of the footer (Tn) over the block width
     - 1.5, 2.0, 2.5

The grid stops at a carry block of 0.80 um. A wider block needs two fingers of every stack, which makes the carry 21 sites wide and puts the bit pitch over the HS limit of 32 sites with any sum slice.

Widths are rounded to the 5 nm grid and kept at or above the kit's least Activ width. The sum's output inverters keep 0.36 um NMOS and 0.96 um PMOS, because they drive the capture register, whose load does not follow the gate. A device wider than its finger limit is drawn as fingers of equal width (NMOS 0.96 um, PMOS 1.24 um, and 0.80 um for a block device, whose gate is contacted in the channel). A series stack is drawn and written as whole stacks, each with its own inner nodes. The slice width and the bit pitch therefore follow the sizes.

Sweep
-----

A sweep takes a count of points from the coarse grid in an order that a fixed seed sets, and screens each. It then refines near the front of the screened points, trying the points half a coarse step away in one variable at a time, up to a second count. Every point screened within 5% of the screening front in all three scores goes on to the 8-bit chain.

For each point a worker takes a folder of its own and one thread. It writes the sizes files and the schematics, generates the three slices in Magic, and writes a candidate sign-off configuration that lists the slices and chains. Before each extraction it deletes any netlist that an earlier run left, then runs ``signoff extract`` in that folder. A failed generation, extraction or simulation fails the point, and the sweep lists each failed point with its stage and reason.

.. list-table::
   :header-rows: 1

   * - Stage
     - Does
     - Fails the point when
   * - Pitch
     - Adds the carry and sum slice widths
     - The pitch exceeds the HS limit of 32 sites
   * - Low level
     - Extracts the carry slice and finds its output level at ss through one pull-down path, with ``A`` and ``CI`` high or ``B`` and ``CI`` high, from an operating point
     - The level is above the carry's stated low level
   * - Reset level
     - Extracts the two sum slices and runs the reset-level bench of the single-slice reset rows on all three slices at ss and Vref = VDD/2
     - A slice ends its reset farther from Vref than the reset-level row allows
   * - Screen
     - Tiles, extracts and simulates the 4-bit chain at ss
     - A bench fails
   * - Full
     - Tiles, extracts and simulates the 8-bit chain at ss and at tt
     - A bench fails

Scores
------

Every score is taken at Vref = 0, the configuration that holds the yield row.

.. list-table::
   :header-rows: 1

   * - Score
     - Definition
   * - Delay
     - From ``CLK`` falling through VDD/2 to the last entry of every carry node and every buffered sum into the band of its final level, the worst of the four scored additions
   * - Energy
     - Energy drawn from VDD, from Vref and by the clock drivers, from the start of the reset to ``CLK`` falling plus the point's delay, the mean of the four scored additions
   * - Area
     - The 8-bit chain, eight bit pitches by one row

The band is the one on the Clocking page. It is 10% of VDD around a sum's final level, and 10% of the stated swing around a carry node's final level, which must lie beyond the carry's stated level. A score taken at the VDD/2 crossing would count nodes that still wait near their threshold as resolved.

The bench runs five cycles of one reset and one evaluation each: generate, kill with carry in 0, full propagate with carry in 1, full propagate with carry in 0, and generate again. The last four are scored, and each follows one that left every carry at the opposite level. The operands change early in each reset as registers launch them. The full-propagate additions are not the slowest. In the kill addition every sum node rises through its load, and in the generate addition every sum node falls through its three-device stack, and either may settle last (see the design review, row 51). Every sum and the carry out drive the data input of a ``sg13g2_dfrbp_1``, whose capacitance comes from the kit's Liberty at the corner.

``CLK`` and ``NCLK`` come from an ideal clock through chains of the kit's inverters, ``sg13g2_inv_1`` up to parallel ``sg13g2_inv_16``, tapered by about four per stage up to the clocked gate width of the chain. The ``CLK`` chain has an even number of stages and the ``NCLK`` chain an odd number. The chains run from a supply of their own, whose charge counts in the energy. The gate charge of Tp, Tn and Tr is thereby part of the point's energy, and a point gains nothing from clocked devices larger than its delay needs.

Results
-------

A point is kept when no other point is at least as good in all three scores and better in one. ``python3 -m isofeed.loop.sweep`` writes the kept points to ``doc/pareto_hs.csv`` with their sizes, their scores at ss and tt and the run that made them, and draws the front beside it in ``doc/pareto_hs.svg``, delay against energy at ss with the marker area following the chain area. It marks one kept point as chosen. ``python3 -m isofeed.loop.choose`` writes that point's sizes into the slices' sizes files, and ``--check`` fails when they differ. The chosen point is the one of least energy-delay product at ss among the kept points whose slices end their reset within half the reset-level row, because the single-slice bench sees neither the strap along a row nor operands that change during the reset. The README gives the committed run, its point count and CPU time, and the chosen point.

Provenance
----------

The loop scores only netlists that come from extraction. Before a bench runs, the provenance check reads the netlist and the point's own schematic. The netlist must hold parasitic capacitors, and its transistors must be those of the schematic, count for count, with widths and lengths within 1%. A schematic, or a netlist left by another point or by an extraction that failed, therefore fails the point. The fault ``prelayout_netlist`` makes the loop score the schematic, and ``tests/test_loop_run.py`` catches it.
