Design review
=============

This table holds every finding against the Isofeed architecture with its fix and what covers it. Rows 1 to 14 come from the design review of the architecture, rows 15 to 20 from a second review of the clocking, yield, loop and comparison rules, which worked from the plan alone and simulated nothing, rows 21 to 24 from drawing and simulating the release 1 HS slices, rows 25 and 26 from drawing the static reference cells, rows 27 to 30 from characterising the cells, rows 31 to 33 from routing the block, rows 34 and 35 from moving every cell into one description, rows 36 to 44 from measuring the release 1 slices and their views, rows 45 and 46 from the review of the slice and view changes in the design review of the architecture, row 47 from drawing the slices' devices as fingers, rows 48 to 51 from running the sizing loop, row 52 from characterising its chosen point, and row 53 from routing its slices in the block. The table is kept true as findings get their tests, and a row names a key in ``signoff/pending`` only until a check or test covers it.

.. list-table::
   :header-rows: 1
   :widths: 3 18 20 7 28 24

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - The odd sum slice had the inverse of its stated function, and the function left out the own-carry pin of the mirror sum gate.
     - For the addition 1 + 0 with carry in 0, bit 1 must give S = 0, and the old function table gave 1.
     - high
     - Each sum form has its own pin function, the even form ends in one inverter and the odd form in two, and the own-carry pin is tied to the operands through ``legal``.
     - Now by sign-off ``logic`` of ``ftl_hs_sum_even`` and ``ftl_hs_sum_odd`` at tt and ss. The chain's logic is pending as ``plan:chain:ftl_hs_rca8``.
   * - 2
     - The clock period left out the registers.
     - At the slow corner, clock-to-Q and the input buffers end after ``CLK`` has fallen, and setup had no place in the period.
     - high
     - The period runs from register to register with both phases bounded (see Clocking).
     - Pending as ``isofeed:spec:capture_hold`` and ``isofeed:spec:carry_yield``, both run at the chosen period.
   * - 3
     - The chosen clock left no room for mismatch.
     - An evaluation phase set to the nominal delay is missed by about half of the mismatch samples of an 8-bit HS0 chain at the slow corner, in the review's 12-seed run.
     - high
     - The evaluation time in the period is a high percentile of a pilot Monte Carlo run on seeds apart from the yield seeds (see Clocking).
     - Pending as ``plan:rule:evaluation_time`` and ``isofeed:spec:carry_yield``.
   * - 4
     - A delay taken at the VDD/2 crossing misreads an FTL node.
     - At the slow corner a node waits above VDD/2, so it crosses VDD/2 long before it reaches its level.
     - high
     - A node counts as evaluated at its last entry into the band around its final level, for every delay, yield sample and loop score (see Clocking).
     - ``tests/test_measure.py`` on waveforms of both edges, among them one that waits above VDD/2 and one that ends just outside the band. The Liberty libraries no longer use the band, since they are read beside the kit's cells (row 39).
   * - 5
     - At Vref = VDD/2 the HS nodes were not held at Vref during reset.
     - Without a footer, a generate bit holds its node near VSS against the reset gate and draws static current from Vref.
     - high
     - A footer Tn under every logic block, and a reset-level row at both Vref values.
     - Now by the rows ``ftl_hs_carry_reset_level``, ``ftl_hs_sum_even_reset_level`` and ``ftl_hs_sum_odd_reset_level`` on single slices in both configurations. The chain's row is pending as ``isofeed:spec:reset_level`` and ``isofeed_half:spec:reset_level``.
   * - 6
     - The CI time budget did not close.
     - The review's count of transients came to well over the 60 minutes that CI allows on two cores.
     - high
     - Characterisation steps its grid with ``alter`` in one process per cell and corner, constraint grids are smaller, cells that do not touch Vref and identical macro bits are characterised once, the yield row runs in one configuration, and the budget is re-measured at each landing.
     - Pending as ``plan:rule:ci_budget``, a timed run of ``make check`` recorded in the README.
   * - 7
     - The LP carry and sum pair could not be drawn in the HS bit pitch.
     - The gate columns of the pair need more width per column than 32 sites give.
     - high
     - The bit pitch is set per family by its widest drawn pair, with a larger limit for LP.
     - Pending as ``plan:cell:ftl_lp_carry``, ``plan:cell:ftl_lp_sum_even`` and ``plan:cell:ftl_lp_sum_odd``.
   * - 8
     - The carry out had a tighter capture race than the sums, and nothing measured it.
     - The raw last carry node begins its reset one inverter delay before any sum.
     - medium
     - Every captured output, the carry out included, leaves through a buffer, and the hold margin is measured on each.
     - Pending as ``isofeed:spec:capture_hold``.
   * - 9
     - Nothing caught a runner that gives every sample the same seed.
     - With one seed the 200 samples are one circuit, and a passing circuit reports 100% yield.
     - medium
     - Each sample prints the threshold shift of a reference device, and the spread check bounds its standard deviation (see Monte Carlo).
     - Pending as ``plan:check:spread`` and ``plan:fault:same_seed``.
   * - 10
     - The provenance test passed a stale netlist.
     - A point whose extraction fails leaves the previous point's extracted netlist in place.
     - medium
     - The netlist is deleted before extraction, a failure fails the point, and scored device sizes must match the point's sizes (see Sizing loop).
     - Now by ``test_screen_scores_only_extracted_netlists``, ``test_the_schematic_is_refused``, ``test_a_netlist_of_other_sizes_is_refused`` and ``test_a_failed_extraction_leaves_no_netlist`` in ``tests/test_loop_run.py``, and by the fault ``prelayout_netlist``, which the first of them catches.
   * - 11
     - The Vref strap dropped too much along a row.
     - With static current from Vref and the strap fed from one end, the drop grows with the row length.
     - medium
     - The footer removes the static current, the strap is fed at both ends of a row, and the reset-level row bounds what remains.
     - Pending as ``isofeed:spec:reset_level`` and ``isofeed_half:spec:reset_level`` on the 8-bit chain. The single-slice rows do not see a strap along a row.
   * - 12
     - The loop's area score did not measure the product.
     - At a fixed pitch every point tiles to the same 8 x 15.36 x 3.78 um2 = 464.5 um2, whatever its score.
     - medium
     - Wide devices become fingers, the pitch follows the sizes, and the area score is the tiled chain at that pitch.
     - Now by the area column of ``doc/pareto_hs.csv``, which follows each point's drawn pitch, and by ``tests/test_fingers.py``, which builds slices that grow with their sizes.
   * - 13
     - A loop point cost too much for a fine sweep, and part of the range did not work.
     - A fine grid over every width is out of reach, and a wide Tp against a narrow pair gives an unusable low level.
     - medium
     - A coarse grid of ratios refined near the front, screening on a 4-bit chain, and rejection of points whose low level exceeds the swing.
     - Now by ``tests/test_loop_points.py``, ``tests/test_loop_low_level.py`` and ``make loop-check`` in CI. The run of ``make loop`` in ``doc/pareto_hs.csv`` gives its point count and CPU time.
   * - 14
     - The strap-cut fault could have planted nothing.
     - Skipping a strap drawn over one that every slice already draws cuts no metal.
     - low
     - The fault cuts the strap that the slice generator draws in the bit 3 slice.
     - Pending as ``plan:fault:vref_strap_cut``, which must fail LVS of the chain.
   * - 15
     - The low phase of ``CK`` had no time for the last sum gate.
     - The sum gate of bit 7 reads its own carry out, so S7 settles after the last carry. With the review's assumed delays of 50 ps skew, 800 ps carry, 120 ps sum gate, 70 ps buffer and 80 ps setup, S7 needs 1120 ps against the 1000 ps that the plan's sum gives. Both sums were computed from those figures.
     - high
     - The case holds. The evaluation time runs to the last buffered output entering its band, and its pilot percentile plus skew and setup bound the low phase (see Clocking). It is taken at the buffered outputs rather than at the sum-gate node plus a buffer delay, because even and odd bits end in different buffers.
     - Pending as ``plan:rule:evaluation_time``.
   * - 16
     - The yield row accepted carries that resolve too late to be captured.
     - A carry in its band at the end of evaluation still has its sum gate, buffer and setup ahead, which is up to 120 + 70 + 80 = 270 ps with the same assumed delays (sum checked).
     - high
     - The case holds. An evaluation passes only if every carry is right and every buffered sum and the carry out is in its band one setup time before the rising edge of ``CK`` (see Monte Carlo).
     - Pending as ``plan:rule:yield_capture`` and ``isofeed:spec:carry_yield``.
   * - 17
     - Each yield sample tested every carry node in one direction only.
     - A node's high level depends on Tp and its low level on the block and footer. Two disjoint 4% failure sets report 96% yield against a real 92% (checked, and 92.2% if the sets are independent), on either side of the 95% bar.
     - high
     - The case holds. Each sample evaluates the full-propagate operands with CI = 1 and CI = 0 on one draw and passes only if both pass, the pilot run does the same, and the yield row's estimated cost doubles. One pull-down branch of each node is still left untested (see Monte Carlo).
     - Pending as ``plan:rule:yield_both_levels``.
   * - 18
     - The loop's delay score used the VDD/2 crossing, against the band rule.
     - A waiting node counts as resolved, so the loop ranks points on delays that are too short.
     - medium
     - The case holds. The delay score runs to the last entry of every carry and buffered sum into its band (see Sizing loop).
     - Now by ``test_waiting_carry_scores_at_its_late_settling`` in ``tests/test_loop_bench.py``, on a recorded waveform whose carry nodes cross VDD/2 early and settle late on both edges, and by the tests beside it of a level just past the band and of a truncated waveform.
   * - 19
     - The static adder was measured with its registers and the FTL chain without.
     - From the kit's LEF, 26 ``sg13g2_dfrbp_1`` of 13.92 x 3.78 um take 1368.1 um2, about 2.9 times the chain's bound of 464.5 um2 (both computed).
     - medium
     - The case holds. The same 26 registers sit around both adders and count on both sides, and the report also gives each area without them (see Static comparison).
     - Pending as ``plan:rule:comparison_boundary``.
   * - 20
     - The energy score left out the charge that drives ``CLK`` and ``NCLK``.
     - Ideal clock sources supply the gate charge of Tp, Tn and Tr unmeasured, so the loop favours oversized clocked devices.
     - medium
     - The case holds. The loop and comparison benches drive the clocks through tapered chains of kit inverters and count their supply charge (see Clocking).
     - Now for the loop by ``test_clock_drivers_count_in_the_energy`` in ``tests/test_loop_bench.py``, where wider reset devices raise a chain's energy and its drivers' part. The comparison bench is pending as ``plan:rule:clock_drive_energy``.

   * - 21
     - The HS carry and sum pair cannot be drawn in 32 sites.
     - Under the slice template every NMOS device lies in one row between y = 0.48 and 1.44 um. The odd sum form has 16 NMOS gates that need at least four diffusion strips, which is 9.80 um or 21 sites at the closest contacted spacing, and the carry has 11 gates, at least 5.32 um or 12 sites (both computed from the kit's rules for contacts, gates and diffusion spacing). The drawn pair is 13 + 22 = 35 sites.
     - high
     - The sum slices lost their operand buffers (row 36), which leaves 11 NMOS gates in the odd form. Both sum forms are 15 sites and the carry 13, so the pair is 28 sites. The drawn pitch is stated in the README.
     - ``test_drawn_pitch_within_limit``, and sign-off ``drc``, ``lvs`` and ``abutment`` on the redrawn slices.
   * - 22
     - The plan's NMOS finger of 0.99 um does not fit the row.
     - The kit's rule pSD.j, with the pSD band over the substrate tap, keeps an NMOS gate 0.33 um above the tap's Activ, so the finger runs from 0.48 to at most 1.44 um.
     - low
     - The slice template gives the NMOS finger as 0.96 um, and the schematic writer splits wider devices into fingers at that width.
     - Magic's DRC in every generator run and sign-off ``drc``, with the finger bounds tested in ``tests/test_sizes.py``.
   * - 23
     - With a reset NMOS of 0.40 um the nodes did not reach Vref = VDD/2 in time.
     - At the slow corner the carry's CON ended a 1 ns reset 52 mV below Vref on its schematic and 42 mV on its extracted netlist, and the sum forms 44 to 49 mV, against 30 mV. The NMOS of the reset gate does most of the pull towards VDD/2, and the PMOS very little.
     - high
     - The reset NMOS is 0.80 um in all three slices. ``signoff run signoff/isofeed_half.toml`` on commit 3fc338d gives 14.1 mV for the carry, 20.0 mV for the even sum and 18.3 mV for the odd sum at Vref = VDD/2, all at the slow corner.
     - The rows ``ftl_hs_carry_reset_level``, ``ftl_hs_sum_even_reset_level`` and ``ftl_hs_sum_odd_reset_level`` of the configuration at Vref = VDD/2, written into ``signoff/cells_vrefhalf.toml``.
   * - 24
     - The sum gate's series branch could not pull its node low at the slow corner.
     - Three block devices and the footer in series against a 0.50 um load left the sum node at 0.56 V for A = B = CI = 1 on the schematic at the slow corner, and the even form's output read 0.43 V where 1 was due.
     - high
     - The sum slices' load was made 0.40 um, which brought that node to 0.34 V on the schematic. The carry keeps its 0.50 um load, with two devices in each branch. Row 37 later sized the sum gate apart, with a 0.60 um block under a 0.20 um load.
     - Sign-off ``logic`` of both sum forms at tt and ss, with the carry inputs driven at the carry's stated low level of 0.35 V.

   * - 25
     - A register output taken from a latch node puts the output's load on the stored value.
     - In a master-slave bit whose slave holds its value through an inverter and a transmission gate, that inverter's output is the natural ``QN``, and any load on ``QN`` then sits on the slave's hold path while ``CK`` is low.
     - medium
     - Each latch of ``ms_reg2`` passes data through a transmission gate and holds it with a clocked inverter, and ``QN`` comes from an inverter of its own on ``Q``. The bit has 18 transistors and the cell 40, with the shared clock driver.
     - Sign-off ``logic`` of ``ms_reg2`` at tt and ss, and the ngspice test of its schematic in ``tests/test_static_cells.py``.
   * - 26
     - The static cells carry no Vref strap, so a row that places one of them between FTL slices breaks the strap there.
     - ``mirror_adder`` and ``ms_reg2`` do not touch Vref, and the plan draws the strap only across FTL slices.
     - low
     - None in the cells. The tiler of the pipelined macro keeps the FTL slices of a row contiguous, or feeds each run of slices at both ends.
     - Pending as ``plan:macro:ftl_add8p``.

   * - 27
     - At Vref = VDD/2 no Liberty function can state an FTL cell's reset level.
     - A reset holds the node at 0.6 V, which is neither 0 nor 1, so a function with ``CLK`` in it is wrong in reset and one without it is wrong there too.
     - medium
     - The libraries at Vref = VDD/2 leave ``CLK`` out of the function and hold every arc while ``CLK`` is low. The configuration judges these cells through vectors that leave the reset unjudged, and their Verilog there, ``cells/NAME/NAME_half.v``, reads x in reset.
     - Sign-off ``logic``, ``liberty`` and ``arcs`` in ``signoff/isofeed_half.toml``.
   * - 28
     - An HS block's inner nodes carry charge from one input state to the next, so a delay depends on the way the inputs came.
     - On the carry at Vref = VDD/2, B falling from A = B = CI = 1 took 136 ps when the inputs walked there and 122 ps from an operating point.
     - medium
     - At Vref = VDD/2 the characteriser measures each arc along the same walk of single-input changes that the sign-off's vectors take, written once by ``isofeed.timing.arcs.walk_vectors``.
     - Sign-off ``arcs`` at Vref = VDD/2, and ``test_half_configuration_walks_as_the_characteriser_does``.
   * - 29
     - The even sum slice's single output inverter rose slowly on its reduced-swing input.
     - At the slow corner S reached 0.887 V in 1 ns against a band from 0.972 V, with a 0.60 um output NMOS.
     - medium
     - The sum slices' output NMOS is 0.36 um, and the slow corner's characterisation runs twice as long.
     - Sign-off ``arcs`` of both sum forms at the slow corner.
   * - 30
     - The slowest side state at the middle of the grid was not the slowest at its corners.
     - The carry's CI to CON fall at 20 ps and 30 fF at the slow corner gave 1012 ps in the table and 1224 ps in another side state.
     - medium
     - Every side state within 15% of the slowest at the middle of the grid is carried through the grid, and each point keeps the slowest.
     - Sign-off ``arcs`` at both corners.
   * - 31
     - The LEF abstracts gave only the labelled Metal1 of a pin, so a Metal2 wire of the pin's own net stood over it as an obstruction.
     - The router found no access point for ``A`` of ``ftl_hs_carry``, ``A`` of ``mirror_adder`` and the carry inputs of both sum forms in the first routed block.
     - high
     - A pin holds every shape of its net that joins the labelled one through Via1 and Via2.
     - ``test_pin_follows_via_to_metal2``, ``test_pin_follows_vias_to_metal3``, ``test_short_through_vias`` and sign-off ``routed``.
   * - 32
     - Three pins lay under Metal2 wires of other nets with no room beside them for the router's via.
     - ``CLK`` of the carry and both sum forms and ``D0`` of ``ms_reg2`` had no access point.
     - high
     - Each of these pins has a Via1 and a Metal2 pad of its own in the cell, placed where the router can reach it from Metal2 or through Via2. The carry's NCLK track rose by 15 nm to make room.
     - Sign-off ``routed``, ``drc``, ``lvs`` and ``arcs`` on the redrawn cells.
   * - 33
     - The router's vias overlapped the cuts of the cells, which the LEF did not show.
     - KLayout's deck found six Via1 width errors (V1.a) and four Metal2 end-cap errors (M2.c1) where the router's vias met vias inside the two carry instances.
     - high
     - The LEF gives every Via1 and Via2 cut of a cell as an obstruction.
     - ``test_cuts_of_unlabelled_nets_are_obstructions`` and sign-off ``routed``.

   * - 34
     - The characteriser accepted an extracted netlist whose ports stood in another order than the cell's.
     - With ``A`` and ``CI`` swapped on the ``.subckt`` line of ``ftl_hs_carry``, the characteriser of commit aa5db75 ended with exit 0 at tt and Vref = 0 and wrote the ``CI`` to ``CON`` fall delay at the middle of the grid as 357.0 ps and the ``A`` to ``CON`` one as 350.9 ps, the other way round from the true netlist, with the input capacitances of ``A`` and ``CI`` swapped too.
     - high
     - The characteriser and the reset-level bench read the port order of the netlist's ``.subckt`` line and stop when it differs from the cell's description, before any simulation.
     - ``test_swapped_ports_stop_the_characteriser``, ``test_swapped_ports_stop_the_bench`` and ``test_swapped_ports_fail``.
   * - 35
     - The three places that ran ngspice each had their own error pattern, and each pattern missed lines that another caught.
     - The characteriser's pattern lacked ``no such vector`` and ``failed``, the reset-level bench's lacked ``singular`` and ``fatal``, and the register test had a third copy.
     - medium
     - One runner, ``isofeed/timing/ngspice.py``, holds the model setup and one pattern that is the union of the three, and every caller uses it.
     - ``test_error_line_matches_no_line_of_a_full_characterisation``, on the distinct lines of the 60 logs of a full characterisation, and ``test_error_line_matches_ngspice_failures``.

   * - 36
     - The sum slices buffered their operands, and the odd form's second buffer inverters drove no gate.
     - In ``ftl_hs_sum_odd`` of commit aa5db75 the inverters that drive ``ab`` and ``bb`` load nothing, while the odd carry slice of the routed block already takes ``QN`` from the register. The bound of 21 sites in row 21 counted these devices.
     - medium
     - No slice buffers its operands. An even bit takes ``Q`` of the operand registers and an odd bit ``QN``, at its carry slice and its sum slice alike, and the odd form's operand pins are ``AN`` and ``BN``. The block's Verilog takes ``QN`` for bit 1.
     - Sign-off ``lvs`` and ``logic`` of both sum forms at tt and ss, ``test_block_adds_its_operands`` on the block in Icarus Verilog, and ``test_drawn_pitch_within_limit``.
   * - 37
     - The sum gate was sized like the carry although it is off the carry path.
     - At tt and Vref = 0 on commit aa5db75 each sum slice drew about 80 uA while its node was low, against about 100 uA for a carry slice, so the sums carried about 44% of a chain's static current. The sum's ``CI`` and own-carry pins loaded the carry node with about 7.9 fF, against 3.1 fF for the next carry's ``CI``.
     - medium
     - The sum gate has a 0.60 um block under a 0.20 um load, chosen from a sweep of both forms at ss as the narrowest load and then the block of shortest delay. The load's drain and source are drawn taller than its gate to hold their contacts.
     - The sweep in the HS slices document, section Sum gate, and the README's static current table, which comes from the libraries that CI rebuilds. Sign-off ``logic`` and ``arcs`` of both sum forms at tt and ss.
   * - 38
     - The reset PMOS was 0.50 um under an empty part of the PMOS row.
     - At Vref = VDD/2 the reset levels of the CI run on commit 75d54af were 14.09 mV for the carry, 20.60 mV for the even sum and 17.48 mV for the odd sum, against the limit of 30 mV.
     - medium
     - The reset PMOS is 0.90 um in all three slices, the widest single finger whose gate contact fits on the ``NCLK`` track. ``signoff run signoff/isofeed_half.toml --only spec`` on commit 4a5b8af gave 10.82, 11.52 and 9.73 mV.
     - The rows ``ftl_hs_carry_reset_level``, ``ftl_hs_sum_even_reset_level`` and ``ftl_hs_sum_odd_reset_level`` in both configurations, with the figures before and after in the HS slices document.
   * - 39
     - The libraries measured outputs at 90% rising and 10% falling, while the kit's cells use 50%.
     - A path through an Isofeed cell and a kit cell counts the tail of an edge twice, and a hold path looks slower than it is. The README's table against the kit could only bound the comparison.
     - high
     - Delays run from the input's 50% point to the output's 50% point and slews from 20% to 80%, and the headers say so. The kit delay report stops when the two libraries' thresholds differ.
     - Sign-off ``arcs`` at tt and ss in both configurations, ``compare-delay-check`` in ``make check``, and the threshold tests of ``tests/test_kit_delay.py``.
   * - 40
     - Most energy entries that an HS output drew were negative.
     - 81 of the 432 energy entries of ``lib/isofeed_tt_vref0.lib`` on commit aa5db75 were negative, because the static power of the state after was taken off from the input's 50% point. Switching from the state before to the state after at the output's 50% point alone, as the Views section of the architecture states it, still left 17 of the 72 entries of the carry of commit aa5db75 at tt negative, down to -20.8 fJ, all on a rising ``CON`` at 8 and 30 fF.
     - medium
     - The static power switches from the state before to the state after at the output's 50% point, and the energy up to that point is never taken below nothing. The static current of the state before stops once the FTL node has moved, which on a sum slice comes well before its output inverter crosses, and while it flows it may be charging a rising output.
     - ``test_committed_library_has_no_negative_energy`` on every committed library, the hand-worked cases of ``tests/test_energy.py``, and ``test_carry_energy_agrees_with_a_hand_integration``, which compares both edges of the carry with a transient that ngspice integrates itself. Sign-off's ``arcs`` gives the carry's ``CI`` arcs another energy by its own accounting of leakage, smaller than the library's at the hand-chosen sizes and larger at the sizes of the sizing loop's point 0107, where one item at ss and Vref = 0 stands in ``signoff/pending`` with the reason.
   * - 41
     - ``ms_reg2`` gave each clock edge's whole energy to both outputs that it switched.
     - A power tool adds the ``Q0`` rise and the ``QN0`` fall of one edge, so it counted that edge twice, and ``Q0``'s energy also held the charge into ``QN0``'s load. The mirror adder did the same where one input edge switches ``S`` and ``CO``.
     - medium
     - Every rising output's load charge comes off the run, and the rest is divided equally between the outputs that switch in it, in the register and in every combinational cell.
     - ``test_register_outputs_share_their_run``, ``test_register_share_follows_each_output_crossing`` and ``test_outputs_of_one_edge_share_its_energy``.
   * - 42
     - The Verilog models had no ``VREF`` port.
     - ``flow/block/block.v`` connects ``VREF`` on every FTL slice, so it did not elaborate in Icarus Verilog or under ``yosys hierarchy -check`` with the models.
     - high
     - The specify writer writes each model's ports from the cell's description, with ``VREF`` in every FTL model at both Vref values.
     - ``test_block_elaborates_in_icarus``, ``test_block_passes_the_hierarchy_check_in_yosys``, ``test_block_adds_its_operands``, and the garbled-model cases of ``tests/test_block_verilog.py``.
   * - 43
     - The sum slices' own-carry inputs were named ``CON`` and ``CO``, which read as outputs.
     - A user wiring a sum slice met two output names among its inputs, one of them the same name as the carry slice's output.
     - low
     - Both forms call the input ``MAJN``, the inverted majority of the slice's other three inputs.
     - The descriptions, and sign-off ``lvs`` port order of both sum forms.
   * - 44
     - With the kit's thresholds some delays became negative and the typical and slow tables no longer shared a value.
     - The carry's ``CI`` to ``CON`` rise at a 400 ps input slew crosses 50% about 95 ps before its input at tt, beyond the characteriser's floor of -1 ps, and the odd sum's ``AN`` to ``S`` rise spans 0.19 to 0.31 ns at tt and 0.34 to 0.52 ns at ss, so no single specify delay lay within both.
     - medium
     - A delay fails only when the output crosses before its input has moved a tenth of its swing. Each specify delay is written as typical:typical:slow, each the least value that is not negative within its own library's tables.
     - ``test_negative_delay_is_allowed_once_the_input_has_moved_a_tenth``, ``test_typical_and_slow_tables_need_not_overlap``, ``test_negative_delays_give_the_least_that_is_not_negative``, ``test_iverilog_applies_the_written_delays`` at typical and slow delays, and sign-off ``liberty``.

   * - 45
     - The kit's 20% to 80% slew points cannot be measured on a raw HS node.
     - Carry ``CI`` to ``CON`` falling with ``A = 1`` and ``B = 0``: ``CON`` settles at 0.31 V at tt, above the 20% point of 0.24 V, so neither its falling nor its rising slew exists. The characteriser of commit aa5db75 timed it to its settled band instead, 0.398 V for 10%, which a tool reads as 0.12 V.
     - high
     - An output with a stated swing must pass its stated level, and its 50%, 20% and 80% points are then taken between the levels that its edge starts and ends at, as sign-off's ``arcs`` take them. Points within the stated swing itself, 0.35 V to 1.15 V, put the carry's delays up to 24% and its slews up to 21% away from sign-off's at tt in the sign-off run of ``make check`` on commit 2e747c6.
     - ``test_recorded_edge_is_measured_within_the_stated_swing``, ``test_recorded_edge_has_no_slew_on_the_full_swing`` and ``test_recorded_edge_must_pass_the_stated_low_level`` on a recorded ``CON`` edge, and sign-off ``arcs`` on the carry at tt and ss.
   * - 46
     - The odd sum's own-carry relation was left in true-operand terms after its pins took inverted operands.
     - Operands a = b = 1 with carry in 0 arrive as ``AN = BN = 0`` and ``CIN = 1``. The chain gives a carry out of 1, the old relation gave 0, so ``legal`` would drive a vector that no chain makes.
     - medium
     - ``S = AN ^ BN ^ !CIN`` and ``MAJN = !MAJ(AN, BN, CIN)``, the bit's true carry out.
     - ``test_odd_own_carry_is_the_true_carry_of_inverted_operands``, ``test_sum_functions_add``, and sign-off ``logic`` of ``ftl_hs_sum_odd`` at tt and ss. The chain's logic is pending as ``plan:chain:ftl_hs_rca8``.
   * - 47
     - The template's PMOS finger of 1.27 um cannot be drawn.
     - A PMOS finger from y = 2.06 to 3.33 um ends 0.30 um below the well tap's Activ, and Magic's DRC reports pSD.i + pSD.d1, which keep a pFET 0.33 um from the tap.
     - low
     - The template's PMOS row ends at y = 3.30 um, so a PMOS finger is at most 1.24 um for the generators and the schematic writer alike, and the slice strip refuses a PMOS gate that crosses it.
     - ``test_strip_refuses_a_pmos_gate_nearer_the_well_tap_than_psd_allows`` and ``test_carry_builds_at_one_finger``, which builds the carry at one full finger of every device.
   * - 48
     - The clock drivers of the loop's bench could not raise ``CLK`` of an extracted 8-bit chain before the operands launched.
     - Drivers sized from the clocked gate width alone left out the wiring of the ``CLK`` and ``NCLK`` straps, which the tiler draws the length of the chain. In the first trial sweep, of eight points on the work that followed commit b297921, every 8-bit point failed because ``CLK`` had not risen 200 ps after ``CK``.
     - medium
     - The bench adds the capacitance of every extracted capacitor on each clock net, taken as the gate width of ``sg13g2_inv_1`` with the same input capacitance in the kit's Liberty, before it tapers the drivers.
     - ``test_wiring_sums_every_capacitor_on_the_net`` and ``test_clock_wiring_enlarges_the_drivers`` in ``tests/test_loop_bench.py``.
   * - 49
     - Reset devices sized as a ratio to the block left the sum slices out of the reset-level row.
     - The sum block is about half the carry's, so a reset ratio that suits the carry leaves the sum node farther from Vref at the end of reset. In a trial sweep of nine points on the work that followed commit 0e99d68, eight points failed the 30 mV row, the worst sum slice at 64.45 mV, and the ninth failed its extraction (row 50), and nothing in the loop looked at the reset level.
     - medium
     - Every slice takes the same absolute Tr widths, and the loop runs the single-slice reset-level bench on all three extracted slices before any chain and fails a point past the row.
     - ``test_reset_level_just_past_the_row_fails`` in ``tests/test_loop_run.py``, and the reset column of ``doc/pareto_hs.csv``.
   * - 50
     - A carry with a reset PMOS finger over 0.97 um and a short load had its load gate open.
     - The ``CLK`` pad moves beside the strip and a poly bar joins the gate lines to it, above the tallest node. The short load's gate line ended below the bar. Magic's DRC was clean, and the extraction in the same trial sweep reported the open ``CLK`` gate.
     - high
     - Every gate line of a joined group runs up to its bar.
     - ``test_tall_reset_pmos_beside_a_short_load_matches_its_schematic`` in ``tests/test_loop_run.py``, and the layout-to-schematic match of every point's extraction in the loop.
   * - 51
     - The full-propagate operands are not the slowest addition of an HS chain.
     - The Sizing loop section of the Isofeed architecture takes the delay score from the full-propagate operands alone, which exercise one pull-down path of each sum gate. The chosen point of the sweep ``loop-b9a5efd-seed1`` settled its full-propagate additions in 1827.7 ps at ss, and the bench, run again on the same extracted chain with the generate addition judged as well, found that addition, which pulls every sum node down through the three-device stack, settled at 1872.3 ps. On the 4-bit schematic chain of ``test_energy_matches_ngspice_integrals`` at tt and Vref = VDD/2, the kill addition settled at 641.0 ps against 402.3 ps for the full-propagate ones. A clock built from the full-propagate delay would capture such additions wrong, and the libraries of that point could not be characterised within the characteriser's window.
     - high
     - The bench scores kill, both full-propagate additions and generate, each after one that left every carry at the opposite level, and the delay score is the worst of the four.
     - ``test_every_evaluation_but_the_first_is_scored`` and ``test_scored_evaluation_follows_carries_at_the_opposite_level`` in ``tests/test_loop_bench.py``.
   * - 52
     - The characteriser's windows cut off the tail of a rising ``CON`` once the carry's load was narrowed.
     - At the sizes of point 0107 the carry's load PMOS is 0.24 um, and a rising ``CON`` nears VDD slowly. The window of 0.6 ns plus twice the slew and 25 ps per fF after the input edge took the static power after the edge from that tail, and gave the rising edge of ``CI`` to ``CON`` at 0.1 ns and 8 fF at tt 4.55 fJ, where the hand integration gave 5.01 fJ. At Vref = VDD/2 and ss the walk took the static power after a change from 2.0 to 2.5 ns after it, while ``CON`` still charged 30 fF, and eight of the carry's energy entries came out negative, down to -1.21 fJ.
     - medium
     - The window starts from 1.0 ns, doubled at ss as before, and the walk steps 6 ns apart at ss instead of 5 ns. A step of 8 ns also left no negative entry, but sign-off's ``arcs`` then found the carry's energy from ``B`` at ss, 5.73 fJ, below the 9.72 to 11.56 fJ of its own runs, in a CI run on commit 979c622. At 6 ns the library gives 5.70 fJ and ``arcs`` passes.
     - ``test_carry_energy_agrees_with_a_hand_integration`` in ``tests/test_energy.py`` and ``test_committed_library_has_no_negative_energy`` in ``tests/test_liberty_energy.py``, each of which failed on the libraries of the shorter windows and passes on the committed ones.
   * - 53
     - The router left a Metal2 spacing error at the carry's ``CI`` pin under a power stripe.
     - With the slices of point 0107 and the block placed at a density of 0.5, the detailed router reached ``CI`` of one carry through a via whose Metal2 landing came 0.19 um from the Metal2 landing of the power grid's via stack on the VDD rail. The router reported it in its own DRC report, and sign-off's ``routed`` failed on M2.b. The ``CI`` pin lies 0.22 um below the VDD rail. Routing seeds 1 to 4 gave the same error, and densities of 0.45 and 0.55 gave none.
     - medium
     - The block is placed at a density of 0.55. The ``CI`` pin is not moved, so a block that puts a carry under a stripe's via stack can meet the error again.
     - Sign-off ``routed`` in both configurations. The pin's reach from the rail is left to the block of utilisation 40% or more, which will place the slices at many more places.

Rows 1 and 5 are covered in part by checks that the sign-off configurations hold today, on the single slices, rows 22 to 24 by checks on the drawn slices, row 25 by the register's checks, rows 4 and 27 to 30 by the characterisation's tests and sign-off checks, rows 31 to 33 by the routed block, rows 34 and 35 by the project's tests, rows 21 and 36 to 46 by the redrawn slices, their libraries and the block's simulation, row 47 by the slice strip's tests, rows 10, 12, 13, 18 and 48 to 51 by the sizing loop's tests, row 52 by the characterisation's tests, row 53 by the routed block, and row 20 in part by the chain bench's tests. Every other row is only pending, because the part that would cover it is not built yet. The sums and areas quoted in rows 12, 15, 16, 17 and 19 were computed from the figures given there and from the kit's standard-cell LEF, and no simulation was run for rows 15 to 20.
