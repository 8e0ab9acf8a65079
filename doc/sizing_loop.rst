Sizing loop
===========

The sizing loop sizes the FTL slices. It sweeps the sizes of a slice family, lays out and extracts each point, simulates chains of the extracted slices, and keeps the points that no other point beats in delay, energy and area. It runs under ``make loop`` and is not part of CI.

The loop is not built yet. Until it is, the HS slices carry sizes written by hand.

Free variables
--------------

.. list-table::
   :header-rows: 1

   * - Variable
     - Meaning
   * - Block width
     - NMOS width of the logic block, with each compensating device equal to its twin
   * - Load ratio
     - Width of Tp over the block width
   * - Reset ratio
     - Width of Tr over the block width
   * - Footer
     - Width of Tn

A width above one finger of the slice template is drawn as more fingers, so the slice width and the bit pitch follow the sizes.

Sweep
-----

The sweep starts on a coarse grid of ratios and refines near the front. A fixed seed orders the points, and a count of points bounds each sweep. A point whose low level at the slow corner exceeds the stated swing is rejected before any chain is simulated. Each surviving point is screened on a 4-bit chain, and only points near the front go on to the 8-bit chain.

For each point the loop writes the sizes, generates the layout, deletes any earlier netlist and extracts with ``signoff extract`` on a candidate configuration in the worker's own run folder. A failed generation, extraction or simulation fails the point.

Scores
------

.. list-table::
   :header-rows: 1

   * - Score
     - Definition
   * - Delay
     - From the falling edge of ``CLK`` to the last entry of every carry node and every buffered sum into the band of its final level, worst input pattern, slow corner
   * - Energy
     - Charge drawn from VDD and from Vref over one reset and one evaluation, each times its voltage, per addition, with the drivers of ``CLK`` and ``NCLK`` on VDD
   * - Area
     - Area of the tiled 8-bit chain at the bit pitch that the point needs

The band is the one given on the Clocking page. A score taken at the VDD/2 crossing would count nodes that still wait near their threshold as resolved, and the loop would rank points on delays that are too short.

``CLK`` and ``NCLK`` come from the inverter chains that the Clocking page describes, sized from the point's own clocked devices. The gate charge of Tp, Tn and Tr is thereby part of the point's energy, and a point gains nothing from clocked devices larger than its delay needs.

Results
-------

A point is kept when no other point is better in all three scores. The loop writes the kept points to ``doc/pareto_hs.csv`` with the run that produced them and the point count of the sweep. The README names the point chosen for release.

Provenance
----------

The loop scores only netlists that come from extraction. Its provenance test checks that every scored netlist holds extracted parasitic capacitors, and that its device widths and lengths match the point's sizes file within 1%. A schematic, or a stale netlist left by another point, therefore fails the point. The fault that feeds the loop the pre-layout netlist must be caught by this test.

Status
------

.. list-table::
   :header-rows: 1

   * - Part
     - State
     - Pending key
   * - The loop, its tests and ``doc/pareto_hs.csv``
     - Not built
     - ``plan:loop:sizing``
   * - Delay score on the band
     - Not built
     - ``plan:rule:loop_delay_band``
   * - Clock drivers counted in the energy score
     - Not built
     - ``plan:rule:clock_drive_energy``
   * - Provenance test with a stale-netlist case
     - Not built
     - ``plan:test:loop_provenance``
   * - Pre-layout netlist fault
     - Not built
     - ``plan:fault:prelayout_netlist``
