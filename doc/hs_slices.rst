HS slices
=========

Release 1 draws three HS slices, one carry and two sum forms, on the slice template. No slice buffers its operands. An even bit takes true operands from the registers' ``Q`` outputs and an odd bit inverted operands from their ``QN`` outputs, at its carry slice and at its sum slice alike. The sum slices read their own bit's carry node on ``MAJN``, which is the inverted majority of the slice's three other inputs in both forms.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Slice
     - Inputs
     - Own-carry input
     - Output
   * - ``ftl_hs_carry``
     - ``A``, ``B``, ``CI``
     -
     - ``CON = !MAJ(A, B, CI)``
   * - ``ftl_hs_sum_even``
     - ``A``, ``B``, ``CI``
     - ``MAJN = !MAJ(A, B, CI)``
     - ``S = A ^ B ^ CI``
   * - ``ftl_hs_sum_odd``
     - ``AN``, ``BN``, ``CIN``
     - ``MAJN = !MAJ(AN, BN, CIN)``
     - ``S = AN ^ BN ^ !CIN``

Every slice also has ``CLK``, ``NCLK``, ``VREF``, ``VDD`` and ``VSS``. On an odd bit ``MAJN`` is the bit's true carry out, because the carry slice there works on inverted operands and the inverted carry in.

Sizes
-----

The sizes files give these widths in micrometres. They are those of point 0107 of the sizing loop's run ``loop-0d885bb-seed1``, which ``doc/pareto_hs.csv`` holds and the README's Sizing loop section explains. A device wider than its finger limit is drawn as equal fingers, so the slice width follows the sizes, as the Fingers section describes.

.. list-table::
   :header-rows: 1

   * - Device
     - ``ftl_hs_carry``
     - Sum slices
   * - NMOS block
     - 0.80
     - 0.60
   * - NMOS footer
     - 1.20
     - 0.90
   * - NMOS reset
     - 0.95
     - 0.95
   * - PMOS load
     - 0.24
     - 0.15
   * - PMOS reset
     - 0.90
     - 0.90
   * - Output inverter, NMOS and PMOS
     -
     - 0.36 and 0.96

The two sections below record how the hand-chosen sizes that came before the loop were found. Their figures belong to those sizes.

Sum gate
--------

The sum gate is off the carry path, and while its node is low its load draws about half of a bit's static current. Its block and load are therefore sized for the sum's own delay at the slow corner. Each point of the table below was written as a schematic by ``python3 -m isofeed.views.schematic CELL --sizes FILE --out NETLIST`` and characterised by ``python3 -m isofeed.timing.characterise CELL --corner ss --vref zero --netlist NETLIST`` with the code of commit 8ec79d5, on the schematic without layout parasitics. The delay is the largest over the arcs and both edges at the middle of the grid (0.1 ns input slew, 8 fF load), measured to the output's last entry into the band within 10% of its final level. The static current is the largest leakage state divided by the corner's 1.08 V. "No switch" marks a point where an output never reached its band, because the load held the sum node above the output inverter's threshold.

.. list-table::
   :header-rows: 1

   * - Block (um)
     - Load (um)
     - Even delay (ps)
     - Odd delay (ps)
     - Static current (uA)
   * - 0.40
     - 0.20
     - 1070
     - 882
     - 23.9
   * - 0.40
     - 0.25 to 0.40
     - no switch
     - no switch
     -
   * - 0.50
     - 0.20
     - 600
     - 589
     - 24.2
   * - 0.50
     - 0.25
     - 835
     - 724
     - 28.7
   * - 0.50
     - 0.30
     - no switch
     - 1513
     - 33.8
   * - 0.50
     - 0.40
     - no switch
     - no switch
     -
   * - 0.60
     - 0.20
     - 521
     - 502
     - 24.3
   * - 0.60
     - 0.25
     - 574
     - 553
     - 28.9
   * - 0.60
     - 0.30
     - 778
     - 665
     - 34.3
   * - 0.60
     - 0.40
     - no switch
     - no switch
     -
   * - 0.80
     - 0.20
     - 565
     - 543
     - 24.5
   * - 0.80
     - 0.25
     - 511
     - 493
     - 29.2
   * - 0.80
     - 0.30
     - 473
     - 483
     - 34.7
   * - 0.80
     - 0.40
     - 715
     - 610
     - 45.9

The load is the narrowest of the sweep, 0.20 um, which draws the least static current. Among the blocks with that load, 0.60 um gives the shortest delay of both forms. The release 1 sizes, a 0.80 um block under a 0.40 um load, were slower on both forms and drew 1.9 times the current. The narrower block also puts less gate capacitance on the carry node that drives ``CI`` and ``MAJN``.

A 0.20 um load is narrower than a contact needs, so the load's drain and source are drawn taller than its gate and take their contacts there, one Gat.d step away from the gate.

Reset devices
-------------

The reset transmission gate pulls each FTL node to Vref while ``CLK`` is high. At Vref = VDD/2 the PMOS of that gate had 0.50 um under an empty part of the PMOS row. It became 0.90 um in all three slices, then the widest single finger whose gate contact fitted on the ``NCLK`` Metal2 track below the VDD rail. The ``CLK`` pad above the load moved up to clear the taller reset device.

The reset levels below are the largest distance of the slice's FTL node from Vref at the end of a 1 ns reset at the slow corner, from the configuration at Vref = VDD/2. The figures before come from the sign-off run of the CI run on commit 75d54af. The figures after come from ``signoff run signoff/isofeed_half.toml --only spec`` on commit 4a5b8af, which also holds the new sum gate sizes.

.. list-table::
   :header-rows: 1

   * - Slice
     - Before (mV)
     - After (mV)
   * - ``ftl_hs_carry``
     - 14.09
     - 10.82
   * - ``ftl_hs_sum_even``
     - 20.60
     - 11.52
   * - ``ftl_hs_sum_odd``
     - 17.48
     - 9.73

Fingers
-------

The slice template gives each device a finger limit: 0.80 um for a block device, whose gate pad lies in the channel above the NMOS row, 0.96 um for any other NMOS device and 1.24 um for a PMOS device, whose row stops where Magic's rules pSD.i and pSD.d1 keep a pFET 0.33 um from the well tap. The schematic writer splits a wider device into the fewest equal fingers within its limit, and the generators draw exactly those fingers. A finger of a series stack is the whole stack with inner nodes of its own. The fingers of any other device share their drain and source nets.

The carry's NMOS strip holds, from left to right, the pairs with ``CI``, all the ``A``-``B`` pairs but one, the footers, the last ``A``-``B`` pair and the reset fingers. An odd number of footer fingers ends the strip on VSS, and the last pair then starts a strip of its own. The sum's first strip holds one all-stack, the footers and the other all-stacks. The any fingers follow, with the carry-in ones last, so that all their p nodes lie under one Metal1 strap. The carry fingers and the reset fingers come last. The carry fingers' further p nodes lie past the last f node and are joined on the f track. A sum strip breaks wherever its next part cannot start on the node that the last one ended on.

In both slices the reset PMOS fingers and then the load fingers lie on one strip over the right end of the block. The first load finger's ``CLK`` gate line is the first reset NMOS finger's carried on up, and poly bars join the other reset NMOS fingers and the other load fingers. The node before the reset NMOS fingers is widened where the PMOS strip would otherwise come too close to the last gate line that runs up through the PMOS row.

The ``NCLK`` pads sit on the ``NCLK`` track above the reset PMOS fingers, and the ``CLK`` pad sits above the first load finger. The ``NCLK`` pads fit there for reset PMOS fingers up to 0.955 um in the carry and 0.91 um in the sums, and the ``CLK`` pad while neither the load nor the reset PMOS fingers exceed 0.97 um. A taller group of fingers is joined by a poly bar above it, which runs out past the end of the strip to a pad beside it, ``NCLK`` on the left and ``CLK`` on the right. Each such pad costs the slice about one site.

The output inverters of the sum slices are drawn as one finger each, and the generator refuses output widths that need more.

Pitch
-----

Without operand buffers and at the committed sizes both sum forms are 15 sites wide and the carry 13, so the bit pitch is 28 sites, within the limit of 32. The README gives the drawn pitch from the generators. The HS chain page describes how the tiler places the slices in a row and wires them into a chain.
