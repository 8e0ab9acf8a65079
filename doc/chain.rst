HS chain
========

The HS ripple-carry chain ``ftl_hs_rcaN`` places N bits side by side in one row. Bit i is a carry slice followed by a sum slice, the even form for an even i and the odd form for an odd i, and the slices abut with no gaps. The rails and the Metal2 Vref strap of the slices join by abutment. The chain's own wiring lies on Metal3 and Metal4, where the slices draw nothing.

``python3 -m isofeed.layout.tiler --bits N --out FOLDER`` writes ``FOLDER/ftl_hs_rcaN.gds`` and ``FOLDER/ftl_hs_rcaN.spice``, and ``make chain`` writes the 4-bit and 8-bit chains into ``build/chain/``. The GDS holds one instance of each built slice and the tiler's wiring and labels in the top cell. The schematic is written from the slices' schematics and never from the layout. It holds copies of the slices' subcircuits and then the chain, with the instances ``xcarry{i}`` and ``xsum{i}``.

The tiler takes every slice dimension from the slices. It calls each generator's ``draw`` at the slice's sizes, which runs no Magic, and reads the slice width, the Metal1 pins and the Metal2 access boxes from the drawing that it returns. The rail and strap boxes come from the pin shapes of the built GDS, and the tiler fails when a GDS is not as wide as its generator draws the slice at those sizes. With ``--sizes-dir DIR`` the sizes, schematic and GDS of each slice come from ``DIR/NAME/sizes.toml``, ``DIR/NAME/NAME.spice`` and ``DIR/NAME/NAME.gds``, as the sizing loop writes them for a point. Otherwise they are the committed sizes and schematics and the GDS in ``build/cells/``.

Ports
-----

The ports come in this order.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - ``A{i} B{i}`` for an even i, ``AN{i} BN{i}`` for an odd i, for each bit in order
     - Input
     - Operands, true on even bits and inverted on odd bits, as the registers give them from ``Q`` and ``QN``
   * - ``CI``
     - Input
     - Carry in of bit 0
   * - ``S0`` to ``S{N-1}``
     - Output
     - Sums
   * - ``CO``
     - Output
     - Carry node of the last bit
   * - ``CLK``, ``NCLK``
     - Input
     - Reset clock and its complement
   * - ``VREF``, ``VDD``, ``VSS``
     - Inout
     - Reset level and supplies

Nets
----

The carry node of bit i is the carry slice's ``CON`` output. It is the net ``con{i}`` for i below N-1 and the port ``CO`` for the last bit. It is the inverted carry out of an even bit and the true carry out of an odd bit, because the carry slice gives the inverted majority of its inputs.

.. list-table::
   :header-rows: 1

   * - Slice of bit i
     - Operands
     - Carry in
     - Own carry
     - Output
   * - ``xcarry{i}``
     - The bit's operand ports on ``A`` and ``B``
     - ``CI`` on ``CI`` for bit 0, otherwise the carry node of bit i-1
     - Its ``CON`` is the carry node of bit i
     -
   * - ``xsum{i}``
     - The bit's operand ports on ``A`` and ``B``, or on ``AN`` and ``BN``
     - The carry slice's carry in, on ``CI`` or ``CIN``
     - The carry node of bit i on ``MAJN``
     - ``S{i}`` on ``S``

``CLK``, ``NCLK``, ``VREF``, ``VDD`` and ``VSS`` are common to every slice. ``signoff extract`` keeps the schematic's net names in its flat netlist, where ``x1/n`` becomes ``x1_n``. The carry nodes are therefore ``con0`` and up, and a slice's inner node is named like ``xcarry1_f``. A bench probes them as ``v(x.con3)`` on its chain instance ``x``.

Wiring
------

Each wired pin reaches up through a Via2 placed in one of the slice's Metal2 access boxes for its net. A vertical Metal3 riser carries it to a Via3 on the net's horizontal Metal4 track. Every wire is 0.20 um wide, and the tracks lie on a 0.41 um pitch, one wire and one space of the kit's Metal3 and Metal4 rules.

.. list-table::
   :header-rows: 1

   * - Track, from the bottom up
     - Height (um)
     - Nets
     - Extent
   * - Operand x
     - 1.22
     - ``A{i}`` or ``AN{i}``
     - From the carry slice's via to the sum slice's via of the bit
   * - Carry 0
     - 1.63
     - Carry nodes of even bits
     - From the bit's carry slice to the sum slice of the next bit
   * - Carry 1
     - 2.04
     - ``CI`` and the carry nodes of odd bits
     - As carry 0
   * - Operand y
     - 2.45
     - ``B{i}`` or ``BN{i}``
     - As operand x
   * - ``CLK``
     - 2.86
     - ``CLK``
     - The whole chain
   * - ``NCLK``
     - 3.68
     - ``NCLK``
     - The whole chain

The heights are those of the slices at their committed sizes. The tiler keeps the order of the tracks and places them as near to the mean height of their nets' access boxes as the pitch and the row allow, by least squares. The two carry tracks lie between the two operand tracks, so that the carry wires of even and odd bits have like neighbours. The ``CLK`` and ``NCLK`` straps switch in opposite directions, so they lie two pitches apart. While the tiler was written, on the slices of commit 0e239e7, ``signoff extract`` gave 14.6 fF between the two straps of the 4-bit chain with them one pitch apart, against 6.0 fF at two pitches.

A carry wire runs from the carry slice of its bit to the sum slice of the next bit, so the wires of neighbouring bits overlap and alternate between the two carry tracks. Each carry riser spans both carry tracks and takes its Via3 on its own bit's track, so that every bit's carry wire has one shape and one length. ``CI`` takes the carry 1 track in bit 0, and ``CO`` ends at the last sum slice.

The tiler chooses one Via2 site for each slice port and uses it in every bit, and both sum forms take the same site for each port. It places the carry ports first, as they lie on the critical path, and then the others, the ports with the fewest sites first. Each port takes the site nearest the mean position of its net's access boxes whose riser keeps the Metal3 space from the risers already placed and still leaves a site for every port after it. Risers and short wires are stretched to the kit's least metal area.

Labels
------

Every port is labelled in the top cell with a text on its metal's label layer, over a shape of that metal, which the top cell also draws on the pin layer.

.. list-table::
   :header-rows: 1

   * - Ports
     - Layer
     - Place
   * - Operands, ``CI`` and ``CO``
     - Metal4
     - The middle of the net's track
   * - ``CLK``, ``NCLK``
     - Metal4
     - The middle of the strap
   * - ``S{i}``
     - Metal1
     - The sum slice's ``S`` pin, drawn over in the top cell
   * - ``VREF``
     - Metal2
     - Both ends of the strap, which is fed at both ends
   * - ``VDD``, ``VSS``
     - Metal1
     - The left end of the rails

Checks
------

Before it writes anything, the tiler checks its own Metal3, Metal4, Via2 and Via3 shapes. Two shapes of different nets on one layer must not touch, and two shapes that do not touch must be at least the layer's space apart. It also fails, with a message that names the slice and port, when a slice GDS or schematic is missing, when an access box is too small for a Via2 with the Metal2 enclosure, when no site clears the other risers, and when the two sum forms differ in width or share no site for a port.

The chain is not yet part of the sign-off configurations, so CI runs no DRC on it. The sizing loop's extraction matches each point's chains to their schematics. ``signoff run`` with ``--only drc,lvs`` on a configuration of kind ``cells`` that lists ``ftl_hs_rca4`` and ``ftl_hs_rca8`` with ``row = false``, as the loop writes it, passed on both chains at the sizes of point 0107, and ``signoff extract`` keeps the carry nodes ``con0`` and up in the flat netlist.

At the sizes of point 0107 of the sizing loop the bit pitch is 13.44 um and every carry wire is 22.07 um long. In ``signoff extract`` of ``ftl_hs_rca4`` as ``python3 -m isofeed.layout.tiler`` tiles it at those sizes, each inner carry node carries 14.4 to 14.8 fF of wiring capacitance, ``CO``, which has no next bit, 8.0 fF, and ``CLK`` and ``NCLK`` 17.8 and 17.4 fF, of which 5.4 fF lies between the two straps.
