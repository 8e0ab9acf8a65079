Monte Carlo
===========

The Monte Carlo runner simulates the extracted 8-bit HS chain ``ftl_hs_rca8`` with device mismatch at the slow corner. Its pilot run sets the evaluation time in the clock period, its yield row judges the chain at the chosen clock, and its word-length study finds the chain length at which carry evaluation breaks.

None of it is built yet. The runner, the pilot run, the spread check, the word-length study and the chain itself are all still to come.

Mismatch model
--------------

Mismatch uses the parameters that the kit's model cards carry for ``sg13_lv_nmos`` and ``sg13_lv_pmos``, which are ``delvto``, ``factuo``, ``dw`` and ``dl``. The kit scales ``delvto`` and ``factuo`` by one over the square root of the device area and applies ``dw`` and ``dl`` to the drawn width and length as they stand. The Monte Carlo report reads their names and values from the kit's mismatch library and lists them, so the report and the kit cannot disagree.

Yield sample
------------

Each sample is one transient on one mismatch draw. The chain is reset and evaluated twice with the full-propagate operands A = FF and B = 00, first with CI = 1 and then with CI = 0. The carry nodes alternate in level along the chain, and the second evaluation leaves every carry node at the level opposite to the first. The high level of a carry node depends on Tp, and the low level on the NMOS block and footer overcoming Tp, so one draw can fail in one direction and pass in the other. Both evaluations share the draw because they run in the same transient.

An evaluation passes when every carry node ends at its right value, and every buffered sum and the carry out has entered the band of its right value for the last time no later than one setup time of the capture register before the rising edge of ``CK``. The band is the one given on the Clocking page. A sample passes when both of its evaluations pass.

The rule is set at the register inputs because a carry that settles by the end of the evaluation phase can still be too late for capture. The sum gate of its bit, the output buffer and the register's setup time all come after it.

The low level of a carry node is pulled through either its CI and A branch or its CI and B branch, depending on which operand of the bit is high. With A = FF and B = 00 each node is pulled low through one of its two branches only, since even and odd bits see inverted operands. Testing the other branch needs A = 00 and B = FF at both CI values, which would double the cost of the row again, and the row does not include it.

Yield row
---------

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Samples
     - Corner
     - Bar
   * - ``carry_yield``
     - ``mc_chain8.carries_ok``, 1 for a passing sample and 0 otherwise
     - 200, fixed seeds
     - ss
     - mean at least 0.95

The row runs in the Vref = 0 configuration at the chosen clock, and the failing seeds are printed. The budget counts about 3 CPU-seconds for one reset and one evaluation of the chain. Two evaluations per sample therefore bring the row from about 10 to about 20 CPU-minutes over 200 samples. These are estimates from the budget, not measurements, and the timed run at each landing replaces them.

Pilot run
---------

The pilot run draws its seeds apart from the 200 yield seeds and runs at the slow corner with the same two evaluations per draw as the yield sample. It records the evaluation time of each evaluation as the Clocking page defines it. The percentile that the Clocking page names, taken over the draws with each draw counting the later of its two times, sets the evaluation time in the clock period.

Spread check
------------

Each sample also prints the threshold shift of a reference ``sg13_lv_nmos`` of 1 um by 0.13 um placed in the bench. The kit gives ``delvto`` for ``sg13_lv_nmos`` as 3.9 mV for 1 um2, so the expected standard deviation of the shift is 3.9 mV / sqrt(0.13) = 10.8 mV, computed from the kit's value. The project's spread check fails when the standard deviation over the samples lies outside 0.8 to 1.2 times that value. It catches a runner that repeats one seed as well as one that loads the models without mismatch. The same-seed fault runs the spread check on 20 samples.

Word-length study
-----------------

The study repeats the yield sample on HS and LP chains of growing length to find the length at which carry evaluation breaks. It sets the result beside the limits of 16 bits for HS and 8 bits for LP per pipeline stage that section 9 of the book chapter "Feedthrough: An Energy Efficient CMOS Logic Family for Arithmetic Circuits" gives, and gates on neither. It runs under ``make study`` and is not part of CI.

Status
------

.. list-table::
   :header-rows: 1

   * - Part
     - State
     - Pending key
   * - Yield row on the 8-bit chain
     - Not built
     - ``isofeed:spec:carry_yield``
   * - Capture rule of the yield sample
     - Not built
     - ``plan:rule:yield_capture``
   * - Both carry levels on one draw
     - Not built
     - ``plan:rule:yield_both_levels``
   * - Pilot run
     - Not built
     - ``plan:rule:evaluation_time``
   * - Spread check
     - Not built
     - ``plan:check:spread``
   * - Same-seed fault
     - Not built
     - ``plan:fault:same_seed``
