Design review
=============

The plan was reviewed before design work by reading it against the specification, and a second time later
from the pins and the sequences. Each finding was worked as a concrete case. The table keeps the failing case,
how bad it was, the fix that is now in the design, and the run that shows the fix. Where that run does not
exist yet, the last column says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - DR1
     - One reference net fed all 16 CLSA reference gates. Each 1/0.5 input draws about 3 fC when SEN fires,
       so REF (60 fF) dropped about 0.46 V against 0.09 V on a matchline, and every one-bit miss read as a match.
     - fatal
     - The reference net is eight replica lines of twice a matchline's capacitance, one miss each, joined.
       It carries 16 reference gates on 16 matchline capacitances, so its kick per unit capacitance is a
       matchline's.
     - ``sense`` bench (``kick_mv`` beside the margins, all 16 rows loaded) and the function rows. In the CI
       run of 2026-12-25 REF stepped 35 to 53 mV more than a matching line over the 200 ps after SEN, part
       of it REF's own fall before its misses stop; the margins stayed above 346 mV at every corner.
   * - DR2
     - At 0.42/0.15 the pair sigma is 78 mV and at 1/0.15 it is 29 mV. Packets that stop a body below 0.25 V at
       ff_hot leave only about 45 mV of gate-referred range at ss_cold, too little for such a pair.
     - serious
     - Input pair of at least W/L = 1/0.5 (about 10 mV). Step count and packet share set at ff_hot; trim range of
       at least 3.5 sigma at ss_cold.
     - ``offset`` bench: ``offset_sigma``, ``offset_cut``, ``body_bias_high``.
   * - DR3
     - Packets gated by CLSA outputs that precharge high whenever SEN is low were dumped on both sides at each
       reset, and a CHG overlap drove a body to the rail.
     - fatal
     - Fixed event order in each TRAIN cycle, with the STEP pulse nested inside SEN and the output precharge
       following SEN.
     - ``offset`` bench, driven by the controller through d_cosim and the product's step pulse generator.
   * - DR4
     - A packet parked near VDD leaked into its body through one off nfet, so a stopped clock took the bodies
       past +0.3 V in about 0.35 ms.
     - serious
     - Packets parked at VSS outside TRAIN; CHG only inside it; every switch on a body leads toward VSS.
     - Retention run at ff_hot with the clock stopped for 100 us (``make retention``, outside CI).
   * - DR5
     - TSTROBE drove the MATCH latches, so MATCH read 0xFFFF after each training.
     - serious
     - The MATCH latches are enabled by the search clock only.
     - ``search`` bench: a periodic training between two searches, where any MATCH change is an error.
   * - DR6
     - With TEST_REF high the test gate held REF toward VREF_EXT during TRAIN, so training trimmed against the
       tester.
     - serious
     - The gate is off from the start of DISCHARGE to the end of TRAIN and REF is precharged then (see SR3).
     - Test-mode deck with a training inside a sweep: not built yet (pending).
   * - DR7
     - READY fell at the edge that started DISCHARGE, so a request at that edge was both taken and dropped.
     - serious
     - READY falls one cycle before a training, and a request is taken only if READY was high in the cycle
       before its edge.
     - ``search`` bench (requests around the periodic training); the logic bench holding SEARCH across a
       training start is not built yet (pending).
   * - DR8
     - A trimmed body at 0.25 V forward-biases its device's junctions while source and drain sit near VSS after
       a strobe, giving 11 mV of differential droop in 10 us at 37% duty.
     - minor
     - SEN is a self-timed pulse of about 1.2 ns in search cycles, and the stored bias stays below 0.25 V.
     - ``offset`` bench: 10 us of 125 MHz search strobes before the ramp.
   * - DR9
     - The whole-macro search bench might take 25 to 50 minutes a corner, past the default run limit.
     - serious
     - One search cycle is timed first; keys do double duty; only the measured nets are saved; the bench's
       minutes follow the measurement.
     - Per-bench CPU time in the README.
   * - SR1
     - KEY, ADDR and write data were not latched. A host that moves its bus just after the clock edge
       overwrote a second entry, or raised opposite search lines and discharged a matching line.
     - serious
     - Latches transparent while CLK is low hold KEY, KMASK, ADDR, WDATA, WMASK and the request qualifiers.
       Setup and hold are specified at the rising edge.
     - ``search`` bench: every input moves 0.5 ns after the rising edge.
   * - SR2
     - The controller's period put the second training right before the offset ramp, so the 10 us retention
       was never measured.
     - serious
     - The offset bench builds the controller with a period of 1600 cycles, starts its TRAIN_OFF half with
       RST_N, and prints the trainings that start between the first one and the end of the ramp.
     - ``offset`` bench and the project's row ``offset_no_stray_training``.
   * - SR3
     - A test-mode search taken in the cycle where READY falls lost VREF_EXT, because the gate followed READY,
       and all rows reported a match.
     - serious
     - The test gate enable is TEST_REF gated off from the start of DISCHARGE to the end of TRAIN (and during
       self-test), not READY.
     - Controller logic; the test-mode deck is not built yet (pending).
   * - DR10
     - The packet reached the body through two series nfets, gated by STEP and by the side's output. On the
       winning side STEP charged the node between them, and the next output precharge passed that charge to
       the body, so training moved both bodies and a trained offset came out larger than an untrained one.
     - serious
     - One share switch per side, gated by a local AND of STEP and the side's output. This was found by
       simulation while the slice was built, not by the reviews.
     - ``offset`` bench: ``offset_sigma`` and ``offset_cut``.

The second review's three cases are taken as follows. SR1 is fixed in the controller's input latches and
exercised by the search bench. SR2 is fixed in the offset bench, with its own row. SR3 is fixed in the
controller; the test-mode deck that would show it is not built yet.

Third review
------------

The first whole circuit was read and rerun against the revised plan. Its eight findings, with the fix now in
the design and the run that shows it, are below. Figures are schematic unless the run is said to use the
extracted slice.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - RV1
     - ``body_bias_high`` was missed (0.322 V at tt, 9 of 90 trained bodies above 0.3 V). The untrained offset
       sigma was 30 to 37 mV against the plan's 10 mV, so the largest trims ran past 0.3 V and at ss_cold
       the range ran out with up to 13.7 mV left.
     - serious
     - A deck of 30 slices with mismatch on one device group at a time showed the latch nfets at 1/0.15
       setting 36.5 of the 36.7 mV (input pair 12.0 mV, latch pfets 2.3 mV). Longer latch devices moved the
       offset onto the pfets and slowed the decision past the SEN pulse at ss_cold, so the latch is now wide
       and short (nfets 4/0.15, pfets 2/0.15) and the pair is 4/0.5. The untrained sigma is 6.7 mV in that
       deck and the decision 0.23 ns at tt.
     - ``offset`` bench on 30 samples (schematic, ``signoff sim`` of 2026-12-25 12:11 to 12:56): highest
       body 0.138 / 0.147 / 0.157 V and trained sigma 1.19 / 1.07 / 0.86 mV at tt / ss_cold / ff_hot,
       untrained sigma 6.3 to 7.1 mV. In the CI run of 2026-12-25 13:46 on the extracted slice: highest body
       0.190 / 0.198 / 0.200 V, trained sigma 1.28 / 0.98 / 1.39 mV, untrained sigma 8.8 / 10.3 / 8.3 mV.
   * - RV2
     - With the clock stopped the bodies sat at 1.56 V at fs and 85 C (gmin 1e-18), because the pair's
       drain and source junctions in the p-well out-leak the off switches; ngspice's default gmin hid it.
     - serious
     - Each body has an n+ diode in the grounded substrate (``sky130_fd_pr__diode_pw2nd_05v5``, 8.7 um2,
       60.6 um), reverse-biased by the body, which leaks 3.5 to 3.6 times the pair's junctions at every
       corner because both follow the same junction model.
     - ``make stopped``: the stopped operating point at the five corners holds the bodies 2.6 to 6.3 mV
       above VSS at gmin 1e-21 and 1e-24 (shift under 0.04 mV). At the hot corners it does not move from
       gmin 1e-15 down; at tt and ss_cold it moves until gmin is below 1e-18, since the leaks at -40 C
       are attoamperes. Without the diode the fs_hot body sits at 1.36 V.
   * - RV3
     - CI spent 243 CPU-minutes (63 minutes with four workers, memory-bound); a two-core machine would need
       more than CI's 120 minutes.
     - serious
     - The whole-macro benches cap the internal step at 1 ns instead of the 0.2 ns output step (the sense run at
       tt went from 153 s to 124 s of CPU with its margins within 0.2 mV). Three ways to cut the offset bench were
       tried and not taken (failure notes): a successive-approximation trip search on the product's strobe path
       (173 to 184 s a run), the XSPICE time-step tolerance restored over the whole run (51 s against 74 s, but the
       training of one sample ended a step away) and over the 10 us hold only (17% saved, the highest body moved).
       The CI bench then took the tester's successive-approximation search of VREF_EXT (nine strobes of 0.5 mV in
       place of each 128-strobe ramp), which shortens each run from 1,578 to 1,336 cycles.
       The search and sense benches do run at the analog tolerance, which took the search run at tt from 21 to 12
       minutes with the same match vectors. CI now prints its CPU total. Later the build asked glibc for
       transparent huge pages, about a tenth off each whole-macro run with the same figures; device bypass,
       a quarter off, was dropped after it gave wrong match vectors at ss_cold (failure notes).
     - The CI run of 2026-12-25 13:46 on a clean clone: 191.0 CPU-minutes in all (49 minutes on four
       workers). The CI run of 2026-12-25 20:04, which adds the model, logic and flow benches and their faults,
       took 205.8 CPU-minutes, over the budget. The CI run of 2026-12-26 00:50, with the huge pages, took
       190.0 CPU-minutes, and that of 2026-12-26 08:15, with the replica's faults on the model bench, 181.4;
       per-bench times in the README.
   * - RV4
     - The reference misses turned on again when SEN fell, and the reference net was drained to VSS before
       CLK fell in every search (about 2 pJ).
     - minor
     - The enable is set only during precharge (TEST_REF, PRE_B and SEN low in series) and held by a weak
       latch, so the misses stay off from SEN to the next precharge.
     - ``energy`` at tt 8.39 pJ against 10.72 pJ before, and REF at 1.506 V when CLK fell after the sense
       run's search (``signoff sim`` of 2026-12-25 11:00, schematic slice).
   * - RV5
     - The offset bench made SEN and the reference precharge from XSPICE gates with ideal delays.
     - serious
     - The bench now exists on the product's replica, key gate, clock buffer, test gate, step pulse generator and
       output buffers, with the other 15 slices as current mirrors on each column line and a tester that searches
       VREF_EXT by successive approximation (``benches/offset_product.sp``). It costs about 550 s of CPU a run at
       tt, 0.24 s a cycle even at the analog time-step tolerance, so the 90 runs of the offset rows would take 360
       to 800 CPU-minutes against CI's 200, and the CI bench keeps the stand-ins, listed as open. Outside CI,
       ``make strobe-path`` runs both benches. Without mismatch the product path reads the trained offset 7 to
       12 mV higher than the stand-ins (+5.9, +10.5, +7.7 mV against -1.9, -2.0, +0.6 mV at tt, ss_cold,
       ff_hot) and the untrained one 2 to 6 mV higher. On four mismatch samples at tt the trained offsets were +5.98, +3.90, +3.31 and
       +5.83 mV, a sigma of 1.35 mV against 1.28 mV for the stand-in bench's 30 samples.
     - ``make strobe-path`` of 2026-12-25 16:58 (nominal, Magic's extraction without the well junction) and
       17:22 (four samples at tt, with the well junction); listed as open.
   * - RV6
     - A key that masks every bit raises no search line, so the measurement printed no delay and voided both
       delay rows.
     - serious
     - Such a search is judged on its match vector only; a search line that rises in it is an error. The
       test pattern ends with an all-ones, an all-zeros and an all-masked key.
     - ``search`` bench at tt with the extracted slice (``signoff sim`` of 2026-12-25 12:27): all three
       keys right, 0 errors, delay 0.884 ns. Tests of the measurement in ``tests/test_search_check.py``.
   * - RV7
     - The sf and fs corners were swapped against the kit, so neither stressed case was simulated.
     - minor
     - The corners are sf_hot at 1.98 V with low res and cap and fs_hot at 1.62 V with high res and cap; the
       other two combinations are crossing runs.
     - Every row in the CI run; ``make crossings``.
   * - RV8
     - The kit's p-well to deep n-well card pumps charge into a kicked floating node, so the first cut carried
       only its capacitance, and its leakage was not bounded.
     - minor
     - The case deck ``tests/cases/pw2dn_pump.sp`` shows the artifact: a 165 fF node at 85 C kicked through
       1 fF at 125 MHz moves +1.05 mV in 1.5 us with a 20 ps step ceiling and -7.02 mV with 5 ps, while a
       linear capacitor of the card's value and the unkicked card move under 0.01 mV. By the card's js
       (1.47e-17 A/um2) and jsw (7.41e-18 A/um) the drawn 7 x 3 um p-well leaks about 0.43 pA at 85 C
       (0.52 pA in an ngspice operating point), about 0.025 mV in 10 us on the body, a fiftieth of the
       leak diode's current. Magic's extraction does not return the well junction, and an ideal capacitor
       fails LVS, so the simulated netlist is the project's own: Magic's capacitance extraction of the flat
       slice with each body's p-well junction added as a linear capacitor to VDD, 11.38 fF from the card's
       cj and cjsw at 1.8 V of reverse bias over the drawn 25.39 um2 and 20.16 um (``make extracted``). LVS
       still compares the drawing with the schematic, and the capacitor keeps its typical value at every
       corner (the card moves about 30% across process, some 3 fF on a body of about 200 fF).
     - The case deck and its note in the failure notes; ``signoff run signoff/slice.toml`` of 2026-12-25
       17:14 (SIGNOFF PASS with the new netlist); every row of the CI run.

Fourth review
-------------

The self-test, with the MATCH vector fed back into the controller, was reviewed after it was built, against the
specification and the plan's pins, request rule and test mode, by working its sequences in Icarus on the RTL and a
cell-level behavioural array with one defect a run, and its MATCH timing on the CI search runs of 2026-12-25 20:04
and on the routed controller in OpenSTA. Four findings:

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - BR1
     - Only a row's own one-bit-miss key left it a single mismatching bit, so a defect that removes one pull-down
       went unseen: a search line stuck low escaped in 6 (one polarity) and 10 (the other) of 16 columns, and an
       open compare stack or a cell that cannot hold a cared bit escaped in every cell off the diagonal. Such a
       macro passed its self-test and read a one-bit miss as a match in use.
     - serious
     - Three backgrounds before the pattern: all X searched with the all-zeros and all-ones keys (all match), all
       zeros searched with a walking one and all ones with a walking zero (all miss), so each search line and each
       compare stack is once the only pull-down of its row. 64 writes and 82 searches; the checks gather in every
       step, since a background's last search is checked while the next is written.
     - ``logic`` bench: a search line stuck low for either key bit, a compare stack open on either side and a cell
       that holds X each fail the self-test (each passed it before the fix); ``make bist`` on the transistor
       macro at tt (run of 2026-12-26 01:50, extracted slice): BIST_PASS high after 167 cycles.
   * - BR2
     - A stored X that compares as the inverted data bit escaped in rows 1, 5, 9 and 13, where no wildcard key
       compares the X column while the row must match.
     - minor
     - The all-X background of BR1, where every row must match both the all-zeros and all-ones keys.
     - ``logic`` bench: cell 1, 9 comparing X as a 1 fails the self-test (it passed before the fix).
   * - BR3
     - TEST_EN came back one edge after READY at the end of a self-test, so a test-mode search taken at the first
       edge with READY high saw REF still moving from its precharge toward VREF_EXT; in the tester run of
       2026-12-25 18:26 REF settled toward VREF_EXT with a time constant of about 1 ns after the gate closed,
       17 to 22 mV off when SEN fires.
     - minor
     - TEST_EN rises with READY at the self-test's end (it still falls one cycle after READY at the start).
     - ``logic`` bench: TEST_EN high in the cycle before every test-mode host search, and high again in the cycle
       that ends the self-test (both failed before the fix).
   * - BR4
     - A BIST_START still high when RST_N is released starts the self-test again, which overwrites the host's
       entries; a rising BIST_START during a self-test is ignored. Neither was written down.
     - minor
     - Both are now in the pin description of the README and the datasheet.
     - Documents.

Cases worked that did not fail: MATCH settles at the pin at most 2.39 ns after CLK at ss_cold (1.30 ns at ff_hot)
in the CI search runs and is read at the next edge; on the routed controller the MATCH path to the comparator had
about 2.2 ns of setup margin at the slow library and the next search cannot move MATCH before about 1.4 ns after
CLK at the fast one; a training between two self-test searches, or falling due at any cycle of the period when the
self-test starts, drops and doubles no request and keeps READY low; BIST_START held high, pulsed, raised during a
training or beside a pending host search; RST_N at 18 points of the run; TEST_REF high through the self-test; and a
row stuck at match or miss, a search line stuck high, a key or write mask ignored or always on, bridged MATCH bits
and a stuck address bit, which the first self-test already caught.

Fifth review
------------

The landing with the drawn slice was read against its own netlists and rerun: the strobe path at ss_cold with the
schematic, resized and extracted slices, the search bench's waveforms search by search, and the self-test on the
transistor macro at ss_cold and fs_hot. Four of its findings belong to the reference and the strobe.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - RV9
     - The drawn slice puts about 9 fF of wiring on SEN, 143 fF over the 16 slices, and the single SEN buffer
       stage kept its schematic size. SEN rose in 560 ps at ss_cold instead of 200 ps, and the worst search
       delay went from 0.85 to 1.37 ns. The reference misses were stopped from the loaded rail, so REF fell on
       during the decision.
     - serious
     - A three-stage SEN buffer of fan-out about 3 (last stage 24/12). The misses are stopped from a small
       inverter beside the last stage (RV19).
     - ``sense`` bench prints SEN's 10 to 90% rise at every corner, held to 300 ps by the project row
       ``sen_rise``, and the ``search`` bench the search delay. In
       the CI run of 2026-12-26 08:15 SEN rose in 151 / 209 / 128 / 144 / 166 ps and the worst search delay was
       0.787 / 1.074 / 0.639 / 0.708 / 1.041 ns at tt / ss_cold / ff_hot / sf_hot / fs_hot (1.367 ns at ss_cold
       before). In the case deck of RV20 SEN rises in 187 to 191 ps at ss_cold (530 to 546 ps before).
   * - RV14
     - RV4's saving was quoted from the schematic slice, and the README and the replica's comment said that
       REF holds its strobe level, which it did not while the misses stopped late.
     - minor
     - The energy bench rerun on the mended replica and the text corrected: REF moves with the strobe's kick
       as the matchlines do once the misses stop.
     - ``energy`` at tt: 12.17 pJ in the CI run of 2026-12-26 08:15, against 11.99 pJ in the CI run of 00:50
       before the larger SEN buffer.
   * - RV19
     - REF's raw fall during the decision includes the common-mode kick, so a row on it would fail a correct
       circuit or be too loose to see a miss left on. Stopping the misses at the SEN buffer's input would
       freeze REF one buffer delay early, above the midpoint.
     - serious
     - The enable's pull-down is driven by a small inverter beside SEN's last stage, sized so that the
       enable falls through mid-supply as SEN does at the slices (16 to 34 ps after it at the five corners in
       the case deck). The sense bench prints REF minus the mean matching line from SEN's mid-point to the
       slowest row's decision, and the project row ``decision_drift`` holds it to a quarter of the smaller
       margin of the same search.
     - ``sense`` bench at every corner (``decision_drift``): 10.2 / 9.6 / 11.4 / 14.3 / 4.7% of the smaller margin
       (+41 / +37 / +45 / +56 / +12 mV, REF moving toward the matching lines, most of it while the latches
       regenerate) in the CI run of 2026-12-26 08:15, and 6.2 to 13.2% at the six crossings
       (``make crossings`` of 08:08).
   * - RV20
     - At ss_cold the reference did not fall in a search that followed a search: its enable, cleared at SEN,
       was set again in the precharge through three pfets against the hold latch's keeper nfet and reached
       only 0.78 V. REF stood at 1.41 to 1.59 V at SEN in the CI search run's back-to-back searches, and the
       self-test on the transistor macro at ss_cold failed ten wildcard searches.
     - serious
     - The keeper's pull-down is cut by an nfet that PRE_B turns off in the precharge, so the stack sets the
       enable unopposed. The sense bench strobes a search after a write and a search after a search and takes
       the worst of each figure; the search bench prints REF at SEN for every search and its pattern puts
       wildcard searches with four or five matches right after a search.
     - Case deck ``tests/cases/replica_enable.sp`` (``make replica-case``, runs of 2026-12-26 07:21): the
       enable at VDD before every search and REF at SEN within 4.5 mV over the searches after a search and
       after a write, at the five corners and four crossings. CI run of 2026-12-26 08:15: every match vector
       right; the sense margins at least 266 mV over both searches; REF at SEN spread by 13.5 to 34.7 mV over the
       pattern, most of it the strobe's scatter at the bench's time-step tolerance (failure notes), held by the
       project row ``reference_spread`` at 50 mV. ``make bist`` at the five corners (runs of 06:33 to 08:07):
       BIST_PASS high at each.

Sixth review
------------

The landing with the drawn slice on every matchline was read against its netlists and its extraction, and parts
of it were rerun, first for its offset and then for the CPU that the repairs would need. Seven findings:

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - RV10
     - Inside the extracted slice the matchline input carried 9.6 fF and REF 4.5 fF, since the precharge and
       keeper sat on ML alone, and the control tracks coupled unequally onto the two halves. With the pair's kick
       at SEN the untrained trip without mismatch was +15 mV with both inputs held and +19 mV floating at tt.
     - serious
     - REF carries dummies of the precharge and keeper: the precharge's gate is tied off, and the keeper's
       long pfet is a capacitor with source and drain on REF and its gate on its own inverter, low while REF is
       high, so REF has the on keeper's channel without a path to VDD. The slice is drawn as two mirror halves
       with one packet charge inverter a side, and OUT and OUTB cross at the axis. The reference lines were
       refit to sixteen matchlines with the new load (73 dummy stacks, 62 of them data off, and 19.05 fF of
       wire).
     - ``make mirror-caps``: REF 10.24 fF against ML 9.73 fF, every coupling to PARK, DIS, CHG and SEN alike
       within 0.06 fF (REF 4.49 against ML 9.59 fF before). Slice bench ``trip`` (rows ``slice_trip_held``,
       ``slice_trip_floating``, ``slice_trip_decision_level``) in the CI run of 2026-12-26 19:15: -0.27, -0.02, +1.70 / -0.30, -0.25, +0.16 / -0.08, +0.23, +2.02 / -0.14, -0.05, +1.12 / -0.39, +0.17, +2.88 mV (held,
       floating, floating 0.4 V low) at tt / ss_cold / ff_hot / sf_hot / fs_hot. Model bench row
       ``reference_line_ratio`` in the same run: 2.004 / 1.988 / 2.005 / 1.997 / 2.012.
   * - RV11
     - The offset rows measure in test mode with both inputs near VDD, while the product decides with REF
       about 0.4 V below VDD and the matchline moving, and the model's residual was zero-mean without the
       SEN-time kick.
     - serious
     - ``make decision-point`` finds each trained slice's trip in normal mode, with REF falling as in a search
       and the matchline falling as a one-bit miss does, on the product's strobe. The model takes the trained
       trip's lean (half a step toward ML, which steps last) and the REF-minus-ML kick at SEN, measured on its
       transistor reference and counted whole against the side that it favours.
     - ``make decision-point`` (run of 2026-12-26 12:36 to 13:11, 30 seeds at tt, 169 s of CPU a run): REF - ML
       at SEN's mid-point at the trip is -121.6 mV trained (sigma 6.0 mV) and -115.4 mV untrained (sigma
       9.0 mV), and -119.2 and -116.8 mV without mismatch. Read at SEN the trip carries a large systematic
       term, since ML still falls about 1 mV/ps while the latch decides and REF has stopped. Against the
       trip without mismatch the trained mean is -2.4 mV and the untrained +1.8 mV. The seeds also draw the
       mismatch of the strobe, the reference share and the step pulse, which the product shares across its
       rows, and REF at SEN alone correlates 0.85 with the trained trip. The ss_cold run without mismatch gave
       no figure (failure notes). Model bench at tt (``signoff sim`` of 2026-12-26 12:53): lean +1.88 mV,
       kick +53.2 mV, the kick counted whole.
   * - RV12
     - The REF-minus-ML kick, the trained offset's mean and the controller's latch borrow were printed with no
       limit.
     - serious
     - Project rows ``strobe_kick`` (the kick within a quarter of the smaller margin of the same search),
       ``offset_trained_bound`` (trained mean plus and minus 3 sigma inside the specification's 5 mV at the
       offset corners) and ``latch_borrow`` (at most half of what the latch can lend).
     - CI run of 2026-12-26 19:15: kick 9.4 / 9.7 / 12.9 / 14.7 / 10.2% of the smaller margin at the five corners, latch
       borrow at most 37.6%, trained offset mean -4.83 / -2.15 / -5.44 mV with sigma 1.20 / 1.07 / 1.16 mV at tt / ss_cold /
       ff_hot. The mean's row is missed and stays on the pending list with its three attempts.
   * - RV13
     - The 10 us hold before the trip search was all-masked searches in test mode, so ML and REF stayed near
       VDD and the rows judged a gentler case than the product's.
     - serious
     - ``benches/offset_traffic.sp`` holds with the sampled row matching and missing in turn and REF swinging
       as in a search, on the product's strobe, step pulse and test gate. It does not fit CI (RV15), so the CI
       bench keeps its test-mode hold and the item is open.
     - 30 samples at tt (``make offset-traffic``, run of 2026-12-26 11:19 to 12:44, before the symmetric
       slice and the step pulse fix): trained sigma 1.41 mV, mean -1.14 mV, untrained sigma 6.40 mV, every
       offset row met. Without mismatch on the symmetric slice and the
       four-stage step width (``make offset-traffic``, runs of 2026-12-26 12:53 to 13:03): trained -7.45 /
       -4.86 / -7.61 mV, untrained -10.02 / -7.84 / -11.70 mV and kick 56.3 / 55.7 / 63.0 mV at tt / ss_cold /
       ff_hot, no stray training.
   * - RV15
     - An offset bench on the product's strobe path costs more per run than CI's budget leaves for 90 runs.
     - serious
     - Probed before replacing the CI bench: 100 hold cycles with traffic took 239 time points and 0.49 s of
       CPU a cycle at the XSPICE tolerance, 128 and 0.33 s at the analog one. Three attempts brought a run to
       276 s against the CI bench's 147 s on the same loaded machine (about 2.2 times; pending list), since its
       129 devices against 43 set the cost. The CI bench is kept. It alone takes about 60% of CI's CPU, which
       is over its budget (pending item ``ci_cpu``, with its attempts).
     - Pending items ``offset_sen_stand_in`` and ``ci_cpu``; CPU per bench in the README from the CI run of
       2026-12-26 19:15.
   * - RV16
     - With the other slices as capacitors REF carried a sixteenth of its kick while ML carried a whole one.
     - serious
     - In the traffic bench REF's node holds a sixteenth of the reference net: half a replica line's header,
       precharge and keeper, half a reference miss behind the product's enable, and the rest as a capacitor,
       43.0 fF against ML's 47.3 fF at VDD - 0.4 V as the model bench gives at tt.
     - Kick at tt: 37.9 mV in the traffic bench (``signoff sim`` of 2026-12-26 11:03) against 39.5 mV in the
       sense bench's search after a write (10:16), both before the symmetric slice. ML falls about 1.1 mV/ps
       at SEN, so the placement of time points alone moves this figure by about 10 mV.
   * - RV17
     - On the product's strobe path the training did not move the bodies at ss_cold. The cause was not the
       training strobe's branch but the step pulse: its two-stage width let STEP peak at 1.25 V on its 16
       slices' load, and no share switch opened.
     - serious
     - The step pulse's width chain has four slow stages. A training SEN now rises through the search
       strobe's pair and buffer (TSTROBE raises ``fire`` through a NAND with the timing line) and is held to
       the end of TSTROBE. The search bench prints the smallest step of the losing body over the 16 slices in
       the power-up training, held to half a packet by the row ``search_training_step``. The half-size last
       packet that would centre the training's end needs a new slice device and column line and is not
       built; the trained mean's row is open.
     - ``make training-case`` (runs of 2026-12-26 12:38): the losing body steps at ss_cold (18.4 mV) and tt
       (21.9 mV), where before the fix 20 losing strobes at ss_cold gave no step. CI run of 2026-12-26 19:15: ``search_training_step``
       23.2 / 18.5 / 20.6 / 20.2 / 14.8 mV at tt / ss_cold / ff_hot / sf_hot / fs_hot.
   * - RV21
     - The energy bench ran the controller through d_cosim, so its clock tree (22 clkbuf_16) drew nothing.
     - serious
     - The bench adds the routed controller as transistor cells, and the tree takes small buffers.
     - ``energy``: 17.33 pJ, open (pending list).
   * - RV22
     - The documents gave a 0.5 ns input hold at the pins and called the CI bench's trained mean test mode's shift.
     - minor
     - Hold given as the controller's clock insertion delay. Means named as the stand-in bench's.
     - README and datasheet.
   * - RV23
     - The pin hold given was the clock latency from an ideal edge, short of that through the input buffer.
     - serious
     - Hold and latency taken with the SDC's CLK drive; project rows guard the hold.
     - Rows ``input_hold_slow``, ``input_hold_fast``.
