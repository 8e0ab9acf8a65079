Static comparison
=================

The static comparison sets the FTL chain ``ftl_hs_rca8`` beside a static 8-bit ripple-carry adder built from the kit's standard cells. One bench measures both at the same clock, corner and load, and the report gives delay, energy per addition and area for each, and their ratios. The ratios are reported and never gated.

Neither the static reference nor the chain is built yet.

Static reference
----------------

The reference is an 8-bit ripple adder written in Verilog, mapped by Yosys onto ``sg13g2_stdcell`` with ``sg13g2_dfrbp_1`` registers, placed and routed with the flow in ``$FLOW_HOME``, and extracted with ``signoff extract``. ``make static`` builds it.

Boundary
--------

Both adders sit between the same registers, 17 input registers for A, B and CI and 9 output registers for the sums and CO, all ``sg13g2_dfrbp_1``. The static reference has them in its netlist. For ``ftl_hs_rca8`` the bench places the same cells, from the kit's transistor-level netlist, in front of and behind the extracted chain. Area and energy per addition count the registers on both sides.

The registers are large beside the chain, which is why the boundary must be the same on both sides. The kit's standard-cell LEF gives ``sg13g2_dfrbp_1`` as 13.92 um by 3.78 um, which is 52.6 um2, so the 26 registers take 1368.1 um2. The 8-bit HS chain takes at most 8 x 15.36 um x 3.78 um = 464.5 um2, about a third of that. With registers on the static side only, the area ratio would mostly measure the registers. The report therefore also gives the area of each adder without its registers.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - Delay
     - From the rising edge of ``CK`` to the last sum or carry out entering its band at the inputs of the output registers, worst input pattern
   * - Energy per addition
     - Charge drawn from every supply over one addition, each times its voltage, with the registers and every clock driver included
   * - Area
     - Sum of the cell areas inside the boundary, the tiled chain counting as one cell, given with and without the registers

The band is the one given on the Clocking page. Both sides take ``CK`` for their registers through the same kind of inverter chain, and the FTL side also takes ``CLK`` and ``NCLK`` through the chains that the Clocking page describes. The gate charge of every clocked device, FTL or register, is therefore drawn from a supply that the energy counts.

Status
------

.. list-table::
   :header-rows: 1

   * - Part
     - State
     - Pending key
   * - Static reference adder and the comparison bench
     - Not built
     - ``plan:static:reference``
   * - The same registers around both adders
     - Not built
     - ``plan:rule:comparison_boundary``
   * - Clock drivers counted in the energy per addition
     - Not built
     - ``plan:rule:clock_drive_energy``
   * - ``ftl_hs_rca8``
     - Tiled by ``make chain``, not yet in the sign-off configurations
     - ``plan:chain:ftl_hs_rca8``
