Design review
=============

The plan was reviewed against the specification alone before any design work. Each finding below names a case that broke the plan, the fix that the design carries, and the test or run that covers it. A second reading of the plan added the cases S1 to S5. A finding whose part is not built yet names the part and is listed in ``signoff/pending``.

First reading
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - A sensor from rgnd to vss with rgnd above vss has V_GS = 0, and every rgnd-side switch held off at vss conducts.
     - Sensor NMOS drain on vss, source on rgnd, with its drain-source voltage held small by a loop. Off switches on rgnd see at most that voltage.
     - ``search_whole`` and ``search_step`` (whole circuit), ``sensor_loop``, ``sensor_dc``
   * - R2
     - serious
     - A diode sensor drops 0.1 to 0.3 V, so the rectifier is ranked well above its delivery voltage and the search picks one step too many stages.
     - Regulated sensor with a small drop. Accuracy is scored on current delivered with the bypass closed.
     - ``search_whole`` (delivered current from rectifier runs with the bypass closed), accuracy rows of the model (not built yet)
   * - R3
     - serious
     - A diode sensor at fast_hot and 2 uA falls out of the log law, and a 15% step gives less than the error stack.
     - Constant drain-source voltage keeps the gate at n U_T ln I at every current. The sense window is positive, with boosted hold-switch gates.
     - ``sensor_dc`` and ``sensor_loop`` at every corner, ``search_step`` at -15 dBm at fast_hot
   * - R4
     - serious
     - A later search from 12 stages has no step up in stage count and stops.
     - At either end of the list the first probe goes to the only neighbour.
     - RTL sequence bench (climbs from configuration 0 and 4), ``search_step`` from either end of its pair
   * - R5
     - serious
     - ``trim_test`` alone leaves the bias off, so the tester's search sees no tail current.
     - ``trim_test`` enables bias and strobe, keeps the configuration, and both capacitors track and hold together.
     - RTL sequence bench (trim mode), ``trim`` bench through the sensor's trim path
   * - R6
     - serious
     - An lv input pair held at about 1 V for 5 us draws 65 to 100 pA of gate current at 70 C and biases every decision toward the older sample.
     - Strobe of about 100 ns and an output latch. The droop budget includes the input pair's gate current.
     - ``hold`` with the strobed comparator attached
   * - R7
     - serious
     - The whole-circuit search costs 47 minutes with trapezoidal integration and 197 with gear.
     - Rate measured on the rectifier before any RF bench, instance count kept as a budget, rectifier runs of each bench started in parallel.
     - Simulation rate and integration comparison in ``doc/notes/integration.md``, CI time in the README
   * - R8
     - serious
     - A bias start-up bench from all nodes at zero cannot fail.
     - The bench also starts from the powered-down state and reports the slower start.
     - ``bias_startup``
   * - R9
     - serious
     - A full, unloaded store at -5 dBm puts about 2.4 V across diode oxides.
     - Shunt clamp on vstore. A stress bench at -5 dBm at fast_hot, store held and released.
     - ``stress`` (project check in ``make test``)
   * - R10
     - minor
     - Coarse fine steps and trim-step drift push the corner residual to 2 mV.
     - Fine steps of about 0.5 mV out to 4.9 mV, coarse steps to at least 20 mV, untrimmed sigma at most 1.35 mV.
     - ``trim`` rows at typical and every corner
   * - R11
     - minor
     - Five microseconds of settling is under two time constants for 12 stages at 1 uA, and the first sample was taken while the bias started.
     - Warm-up period before the first sample, logic clocked about 400 ns after the edge.
     - RTL sequence bench, ``search_step``, ``search_whole``
   * - R12
     - minor
     - A phase bit that toggles every period overwrites the starting sample before the reverse probe.
     - Each new sample goes into the capacitor that does not hold its reference.
     - RTL sequence bench (reverse probe cases), ``search_step`` order from the lower configuration
   * - R13
     - minor
     - A single-decision binary search leaves 0.5% of trims beyond 1 mV under comparator noise.
     - Majority of several strobes per bit.
     - Trim procedure tests with a seeded noisy stub comparator
   * - R14
     - minor
     - The match inductor's loss reaches 27 to 30% at an input Q of 10, and corners detune the fixed match.
     - Input Q at most 8 at -13 dBm, detuning carried in the sensitivity estimate.
     - ``sensitivity`` at every corner
   * - R15
     - minor
     - A step bench on a pair far from 15%, stopped at its first decision, never shows the 15% edge or the reverse probe.
     - Each ``search_step`` run takes the neighbouring pair closest above 15% and runs it from both ends, through the reverse probe where the climb reaches it.
     - ``search_step``

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Id
     - Case
     - Fix
     - Covered by
   * - S1
     - At -15 dBm the best configuration can deliver under the sensor's 2 uA floor. A search that ended at 2 stages at -5 dBm then compares two samples at the floor, and the comparator's offset can keep it at 2 stages for good.
     - The sensor's log law holds down to 0.5 uA at every corner (``sensor_dc``), and at typical the best configuration at -15 dBm delivers 2.88 uA (``rect_config``). A configuration that delivers nothing still leaves the decision to the offset, so the no-current flag is open and listed as ``sensor_floor``.
     - ``rect_config`` at -15 dBm, ``sensor_dc`` below 2 uA
   * - S2
     - A 40 mV sensor drop makes the rectifier work into 1.04 V during a search, which moves a 15% pair by several percent against a 3.6 mV decision budget.
     - The sensor holds about 16 mV, so the rectifier is ranked at about 1.016 V. At -10 dBm the currents at 1.04 V lie 0.8 to 3.1% below those at 1.00 V and keep their order, so the shift at 16 mV is about 1%.
     - ``sensor_dc`` (drop held at every corner), ``rect_config`` at 1.00 and 1.04 V
   * - S3
     - The logic clock came from bias-starved delays, but only the logic clock can turn the bias on, so no search could start.
     - The logic-clock delay runs from vdd alone. Only the strobe is starved.
     - ``timing`` with the bias off and on, ``search_whole`` from a powered-down bias
   * - S4
     - A step bench on a pair 50% apart passes with a stuck decision or an 8 mV error.
     - ``search_step`` takes the pair closest above 15% from rectifier runs at that corner and power and runs it from both ends. Every decision on a pair 15% or more apart must match the ideal search.
     - ``search_step``, Tcl tests of the pair choice and the judge
   * - S5
     - In trim mode nothing pulls rgnd below vss, so the loop sits at its rail and sense leaves its range. The trim bench held only the core.
     - In trim mode the loop output is disconnected and a bias-fed diode device holds sense near 0.25 V. The trim bench holds the sensor in trim mode.
     - ``trim``

Review of the whole circuit
---------------------------

The first cut of the whole circuit was read as built (netlists, notes, bench logs and a CI run), and the revised plan once more against the specification alone.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - W1
     - serious
     - The logic's input bridge read the band between 0.45 and 0.55 of vdd as x, and Icarus took 0 to x and x to 1 as two rising edges, so the logic stepped twice on every lclk edge. A whole search from reset delivered 25.8% of the best current.
     - One threshold at vdd/2 for every logic input, in the shared binding ``search_io``.
     - ``logic_clock`` and ``logic_ramp`` at every corner in ``make test`` (planted fault ``bridge_two_thresholds``), ``search_whole``, ``search_step``
   * - W2
     - serious
     - The sensor's pull-down on sense was two bias units (about 40 nA), so a tracking 1 pF capacitor left high by an earlier search, or by the operating point, slewed at about 41 mV/us and was still far off at the end of its 5 us window, with the sensor out of regulation. Three of twelve step runs decided wrongly on pairs 28 to 67% apart.
     - The sensor settles a tracking capacitor from either side within its window (see the sensor note). The step runs start with the capacitor of the worse configuration at the top of the sense window and the other at the bottom.
     - ``settle`` at every corner in ``make test``, ``search_step_m15`` and ``search_step_m5``
   * - W3
     - serious
     - The trim DAC covered 5 mV each side against the specification's 20 mV, and 32 uniform levels over 40 mV would be 1.3 mV apart.
     - Segmented DAC with a decoder: fine steps of at most 0.4 mV out to at least 4.5 mV, a coarse segment out to at least 20 mV each side.
     - ``comparator`` prints every level at its corner, trim rows
   * - W4
     - serious
     - The offset moved by up to 1.2 mV between the 0.05 and 0.45 V common modes while the trim is made at one, so 7 of 30 typical samples ended beyond 1 mV.
     - The comparator is sized for a change of at most 0.3 mV over the window and an untrimmed sigma of at most 1.2 mV. The residual is judged at both ends of the window. On the extracted core cells the change is at most 0.28 mV and the sigma at most 1.17 mV (fast_hot) in the CI run of commit 0552c7d.
     - ``offset_trimmed_typical``, ``offset_trimmed_corners``
   * - W5
     - serious
     - A re-check of the found code and the next one refuses good parts, because the threshold lies between them.
     - The procedure reads the code one below and the code two above the found one again and refuses unless they decide low and high.
     - Trim procedure tests with a contradicting stub and with 0.23 mV rms of seeded noise
   * - W6
     - serious
     - The corner offset budget left out the change over the window, and a sample at 4.9 mV summed to 2.23 mV against 2 mV.
     - Four terms budgeted: fine step 0.4 mV, window 0.3 mV, drift of the trim step and of the untrimmed offset, giving 1.76 mV at the corners.
     - ``offset_trimmed_corners``
   * - W7
     - minor
     - The plan had the logic clock bias-starved, which would leave the logic unclocked while the bias is off.
     - The circuit already derives lclk from clk through an RC delay, and the plan follows it.
     - ``timing`` with the bias off, ``search_whole`` from reset
   * - W8
     - minor
     - The CPU table assumed 40 s per simulated microsecond, and the whole search alone costs about an hour.
     - The whole-circuit runs stop just after their last decision and run at a 100 ps step limit chosen on the ratio of two configurations' currents. The project tests run beside the sign-off run.
     - CI wall time and critical path in the README
   * - W9
     - minor
     - Below a few tens of nA the sensor's own feed into rgnd exceeds the rectifier current and sense sits at a floor, so two samples at the floor are ranked by the offset.
     - The model carries the floor and its accuracy rows start from every configuration. Not built yet.
     - Accuracy rows at -15 and -18 dBm on the model (listed in ``signoff/pending``)
   * - W10
     - serious
     - With both hold switches off, sense lost its 1 pF and the sensor loop had 30.8 deg at slow_cold.
     - 0.75 pF on sense and a third class-A unit.
     - ``sensor_loop_holding`` at every corner
   * - W11
     - serious
     - The trim gave code 0 or 30 to offsets between the fine segment and a coarse level, leaving up to 31 mV.
     - Results 0 and 30 are refused.
     - ``test_offsets_across_the_range``
