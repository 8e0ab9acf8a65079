Clocking
========

One global clock ``CK`` drives the registers, and the FTL slices run on ``CLK`` and ``NCLK``, which are derived from it. ``CLK`` lags ``CK`` by a fixed skew. The registers capture on the rising edge of ``CK``, and the FTL chain resets while ``CLK`` is high and evaluates while it is low. In release 1 the benches derive ``CLK`` and ``NCLK``, and in release 2 the clock-driver slice ``ftl_clkdrv`` does.

None of the parts on this page is built yet. The 8-bit chain is tiled, as the HS chain page describes, but there is no pipelined bench, no pilot run and no clock-driver slice, so no period has been chosen.

Phases
------

.. list-table::
   :header-rows: 1

   * - Phase
     - CK and CLK
     - Registers
     - FTL slices
   * - Reset
     - High
     - Launch new operands at the rising edge
     - Every node is held at Vref while the inputs settle
   * - Evaluation
     - Low
     - Hold
     - The nodes pre-evaluate, then the carries and sums resolve
   * - Capture
     - Rising edge
     - Capture the sums and the carry out
     - The next reset begins one skew later

Clock period
------------

The period runs from register to register, and each phase has its own lower bound.

.. list-table::
   :header-rows: 1

   * - Phase
     - Must cover
   * - CK high
     - Register clock-to-Q, the slice input buffers and the reset of every node to Vref, less the skew
   * - CK low
     - The skew, the evaluation time and the setup time of the capture register

The evaluation time runs from the falling edge of ``CLK`` to the moment when the last buffered output of the chain enters its band for the last time. The buffered outputs are every sum and the carry out, each loaded by the input of its capture register. The value that goes into the period is the 99th percentile of this time over a pilot Monte Carlo run at the slow corner, on seeds kept apart from the yield seeds. The Monte Carlo page describes the pilot run.

The time is taken at the buffered outputs and not at the last carry node, because the mirror sum gate of each bit reads that bit's own carry out. The sum of bit 7 starts its final transition only after the last carry has resolved, so the last sum gate and its output buffer lie on the critical path. Taking the time at the outputs also covers the different output buffers of even bits (one inverter) and odd bits (two inverters), and puts their mismatch inside the percentile.

The chosen period, its two phases and the margin are stated beside the chosen Pareto point, with the runs that produced them.

Evaluated node
--------------

A node counts as evaluated when it enters, for the last time, the band within 10% of its final level. For a reduced-swing HS node the final level is bounded by the cell's stated swing. FTL nodes wait near their switching threshold, which at the slow corner lies above VDD/2, so a VDD/2 crossing would count a waiting node as resolved. Every chain delay, every yield sample and every loop score uses this band. The Liberty libraries are read by STA beside the kit's cells, so their delays use the kit's 50% points instead, with a reduced-swing output's points taken between the levels of its edge. A chain is not timed by adding slice arcs, because its nodes pre-evaluate together.

Capture race
------------

The rising edge of ``CK`` captures every output, and one skew later the same edge starts the reset that destroys them. Every captured output must therefore stay valid for the hold time of its register after the edge. The skew is set from the hold time of the capture register at the slow corner, and at the fast corner once that corner exists.

Every captured output, the carry out included, leaves the chain through a buffer, so no raw carry node reaches a register. The spec row ``capture_hold`` takes the hold margin of every captured output at every corner from the pipelined-adder bench.

Clock drive in the benches
--------------------------

An ideal source on ``CLK`` or ``NCLK`` supplies the gate charge of Tp, Tn and Tr without any of it reaching a supply that the bench measures. A loop that scores energy would then favour oversized clocked devices. Every bench that reports energy therefore drives ``CLK`` and ``NCLK`` from an ideal ``CK`` through chains of the kit's inverters, ``sg13g2_inv_1`` up to ``sg13g2_inv_16``. Each chain is tapered by about four per stage up to the clocked gate load of the point under test, and the charge that the chains draw from VDD counts in the energy per addition. This applies to the sizing loop and to the static comparison.

Clock-driver slice
------------------

``ftl_clkdrv`` is a release 2 row cell that derives ``CLK`` and ``NCLK`` for one row of slices from ``CK``. Its delay sets the skew, which is the delay of the FTL reset after the register edge. Once it exists, the benches use it in place of the inverter chains above.

Status
------

.. list-table::
   :header-rows: 1

   * - Part
     - State
     - Pending key
   * - Pilot run and the evaluation time in the period
     - Not built
     - ``plan:rule:evaluation_time``
   * - Pipelined-adder bench and its hold margins
     - Not built
     - ``isofeed:spec:capture_hold``
   * - Inverter chains on ``CLK`` and ``NCLK`` in the energy benches
     - Built in the sizing loop's chain bench, not yet in the static comparison
     - ``plan:rule:clock_drive_energy``
   * - ``ftl_clkdrv``
     - Not built, release 2
     - ``plan:cell:ftl_clkdrv``
