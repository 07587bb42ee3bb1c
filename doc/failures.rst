Design failures
===============

Each failure met while building the macro, with its cause and the fix now in the design. Runs are schematic
simulations unless a note says otherwise.

Matchline level depended on the previous search
   With the search-line device next to the matchline (ML, SL, data, VSS), a full match right after a miss on
   the same row sat 70 mV low at tt (1.733 V against 1.818 V). The stack nodes drained by the earlier miss
   shared charge with the line. The stacks are now ML, data, SL, VSS, and the match level stays at 1.818 V
   whatever came before.

Reference lines lighter than two matchlines
   With one keeper per reference line, a line had 1.81 times a matchline's capacitance, and REF fell 60% of
   the way to a one-bit miss. The long keeper gate adds about 5 fF, so each reference line now carries two
   keepers, which gives exactly 2.00 times (78.9 fF against 39.4 fF at tt).

Strobe late with a third-size timing line
   The strobe path behind the timing line's trip inverter takes 150 to 230 ps, while a one-bit miss falls about
   2.7 V/ns at tt. With a timing line of a third of a matchline the strobe came 390 ps after the search line.
   The timing line is now about a fifth of a matchline and its trip inverter is skewed high (313 ps at tt).

Packet charge leaked onto the winning body
   The packet reached the body through two series nfets, one gated by STEP and one by the side's output. On
   the winning side STEP still charged the node between them from the packet, and the next output precharge
   turned the output switch on and dumped that charge onto the body. Training then moved both bodies and left
   a larger offset than no training (42.9 mV against 26.4 mV on one tt sample). The packet now shares with the
   body through one switch gated by a local AND of STEP and the side's output.

Controller outputs one nanosecond late
   d_cosim delays each output by 1 ns unless told otherwise, which shifted every strobe and precharge 1 ns
   after CLK. The benches then set ``delay=10p`` on the controller's model, and the bridges have 10 ps delays;
   that delay later proved too short for the co-simulation (see "Controller co-simulation stopped at tt").

Array storage cells without a supply
   The array subcircuit listed VDD and VSS last among its 130 ports. In ngspice its cells then powered up with
   both storage nodes near 0.1 V, and a written 1 stayed at the access device's VDD - Vt (1.03 V at tt). The
   compare stacks ran at about a quarter of their current, so one- and two-bit misses stayed above REF and read
   as matches (72 wrong bits at tt). A 4 x 16 array failed the same way and a 16 x 4 array did not. The cause
   inside ngspice was not found; with the supplies first on the line the cells power up and write at full rail.

Bodies drifting during search strobes
   With the kit's p-well to deep n-well diode on a body, the body fell from 0.27 V to 0.12 V in 800 ns with no
   signal at all: in a transient the diode drew a reverse current near 1 uA above about 1 V of reverse bias,
   while the operating point showed none. The first cut carried the junction's capacitance (7 fF, from an AC
   run of the diode) as a capacitor on the schematic. Since the slice is drawn, the simulated netlist is
   Magic's extraction with each body's p-well junction added as a linear capacitor (11.38 fF at 1.8 V of
   reverse bias), and the leakage is bounded by hand.

Preloaded benches stuck at the operating point
   The sense and energy benches preload the array with .ic. The operating point through 2,000 latched storage
   nodes had not finished after 10 minutes, so these benches start from the initial conditions (uic).

Offsets read as invalid near the trip point
   Near its trip point the losing output of a CLSA dips to about 0.85 V before the latch resolves, which the
   first offset measurement took as a second decision. A side now counts as fallen below VDD/4. At ss_cold one
   strobe of a ramp can stay undecided for the whole SEN pulse; such a strobe is skipped, and a ramp with more
   than two is void.

Whole-macro runs killed for memory
   Each whole-macro run holds about 5.5 GB, because ngspice keeps the kit's model bins for every transistor
   (about 770 kB each). With eight runs at once the machine ran out of memory and four search corners were
   killed. A swap file did not help, since the runs kept touching those pages. CI now gives signoff only as
   many CPUs as memory holds.

Search bench too long for CI
   The first whole search bench, with the product's 42-cycle trainings and a ``.tran`` step of 20 ps, would
   have run for hours. ngspice caps its internal step at the ``.tran`` step, which cost a factor of six on
   the array alone; the benches now give 0.2 ns and leave the rest to the truncation-error control. The
   benches' controller build then kept the training sequence with four steps a phase, which brought the
   search bench to 71 cycles and 29 minutes at tt, still too long beside CI's other whole-macro runs. The
   build now takes one step a phase and a 35-cycle period, so the bench is 59 cycles with two trainings; it
   took 22 to 24 minutes a corner at ss_cold, sf_hot and tt, three runs at a time.

Controller co-simulation stopped at tt
   The search bench at tt twice ended with "Error: time reversal in Icarus Shim VPI" from d_cosim (at 288 ns,
   and at 240 ns in the 59-cycle bench), after several "XSPICE time is behind vtime" warnings; the same deck
   ran clean at the other corners. With a 10 ps output delay, d_cosim cuts the analog step at each controller
   output to 3.3 ps after it. When that cut step was itself rejected and retried shorter, ngspice accepted a
   time point up to 1.6 ps before the time Icarus had already reached, and Icarus cannot go back; past its
   1 ps tick the shim reports the reversal. The run went on to the end, but its log holds the error, so it
   gives no figure. The controller's outputs now follow its inputs by 100 ps, a clock-to-output delay closer
   to synthesised logic, so d_cosim cuts a step only where it runs more than 100 ps past an output; the tt
   search run then ran through with no "behind" warning and no error (0 wrong bits,
   0.597 ns, ``signoff sim`` of 2026-12-25 03:04, schematic).

Miss outputs stalling at sf_hot
   At sf_hot and ss_cold the CLSA resolved every row correctly, but the falling output of a missing row stopped
   near 0.5 V, because its pull-down runs through the REF-side input device while REF itself kept falling
   toward 0.8 V. The match latch still read it, but the output never reached 90% of its swing, so the search
   delay was undefined there. The reference misses were then gated by NOR(TEST_REF, SEN), so they stop once
   SEN rises (how late they stop is in "Strobe slowed by the drawn slice's SEN wiring"). In the sense bench at
   sf_hot the missing rows' outputs then fell to VSS within about 0.5 ns, with the margins unchanged (831.6,
   429.8 and 401.8 mV).

REF kick measured against a falling trend
   The sense bench's ``kick_mv`` first took REF's step 200 ps after SEN with REF's own falling trend
   subtracted. Once REF was frozen at SEN that trend no longer existed and the figure came out at 199 mV at
   sf_hot, which was the subtraction, not a kick. The kick is now the plain step of each line over the
   200 ps after SEN, and a run that ends inside that window fails instead of giving a figure.

Offset runs too slow for their sample count
   One offset run takes about 100 s of CPU (about 98 accepted points in each 8 ns cycle, 74 s of it device
   evaluation), so the 90 runs of the three offset corners take about 150 CPU-minutes. Tighter and looser
   tolerances, slower edges and Gear integration gained little; ``bypass=1`` saved 14% but moved the trained
   offset by 1.5 to 3 mV on two samples, so it was not taken. The cost stays (63 to 84 s a run with the resized
   slice); CI came under its budget through the whole-macro benches instead.

Preloaded benches started with the controller unknown
   The sense bench, which starts with VDD up and the array preloaded by initial conditions, gave no figure at
   ss_cold (SEN high from 10 ns on, so the strobe of the search was never seen) and nonsense at ff_hot (no
   search at all, READY never high, every line at VDD at the strobe) in the CI run of 2026-12-25 03:30. Short runs
   that saved the controller's outputs showed why. With every node at 0 V at the start, the input buffers'
   outputs passed through mid-supply as they settled, so the controller read CLK and RST_N edges at time
   zero while its flip-flops were still unknown. At ff_hot the reset never reached the analog side (DIS stayed
   low and TSTROBE sat at VDD/2 whenever CLK was high); at ss_cold TSTROBE stayed at VDD/2 after the reset,
   which the TSTROBE buffer turned into a high SEN. The benches that start with VDD up now set each input pin
   and its buffer to the pin's first level, and the host asserts RST_N with a falling edge 2 ns into the run,
   as it does after power-up. The sense bench then gave 820 mV, 383 mV and 437 mV at ss_cold and 888 mV,
   446 mV and 442 mV at ff_hot (single ``signoff sim`` runs, schematic). The search bench, which ramps VDD
   with RST_N low, was not affected.

Reference net drained after every search
   The reference misses were gated by NOR(TEST_REF, SEN), so they turned on again when the SEN pulse ended
   and pulled the reference net to VSS before CLK fell, which the next precharge had to restore. An enable
   set only during precharge (TEST_REF, PRE_B and SEN low in series) and held by a weak latch now keeps the
   misses off from SEN to the next precharge. In the sense run at tt (``signoff sim`` of 2026-12-25 11:00,
   schematic) REF sat at 1.506 V when CLK fell after the search instead of at VSS, with the margins almost
   unchanged (398.5 and 455.9 mV), and the all-miss search energy at tt fell from 10.72 pJ to 8.39 pJ.

Search with every key bit masked gave no delay
   A key that masks every bit is legal and matches every entry, but it raises no search line, and the
   search measurement then counted it as unresolved and printed no ``delay_ns``, which voided both delay rows.
   Such a search is now read for its match vector only; a search line that rises anyway is an error, and an
   unmasked search with no line rising still counts as unresolved. The test pattern now ends with an
   all-ones key, an all-zeros key and an all-masked key.

Extracted slice decided wrongly
   The first drawn slice gave 10 wrong decisions of 20 in the decision bench at tt on its extraction and none
   on its schematic. The track assignment had put OUTB beside SEN (2.35 fF against 0.36 fF on OUT) and ML
   beside the packet enable (1.6 fF). Training then drove the ML body to 0.69 V and the ML side still lost.
   The latch outputs and inputs now run in fixed track groups between quiet nets, DIS runs beside them as a
   shield, and REF's track is as long as ML's; OUT and OUTB then carry 12.33 fF each with 0.57 fF each to SEN,
   both bodies train to about 36 mV, and the decision row holds at all five corners.

Capacitor top plates open in LVS
   The third-via cut to each MIM top plate was drawn 0.28 um wide, under Magic's 0.32 um contact size, so the
   cell passed Magic's DRC but its GDS had no cut and LVS found both top plates open. The cut is now 0.32 um.

Packet switch shorted to its gate net
   The first LVS found share_ref shorted to nand_ref: trunk columns widened tracks after the tracks had been
   shared. Trunk positions now count as pins before tracks are given out.

Decision bench margins off by 20 mV
   With REF fed through 32 kohm in test mode, REF took no kick when the precharge released, so ML sat about
   20 mV high at the strobe and the bench tested +60 and -20 mV instead of 40 mV either way. REF is now
   precharged by a copy of ML's precharge device, and a run whose measured input misses the margin by more
   than 5 mV gives no figure.

Untrained offset of 31 to 37 mV
   The trim range was sized for a 10 mV pair, but the untrained offset sigma was 31 to 37 mV, so a few
   trained bodies passed 0.3 V and at ss_cold the range ran out. A deck of 30 slices with mismatch on one
   device group at a time (schematic, tt) gave 36.5 mV for the latch nfets at 1/0.15, 12.0 mV for the pair
   and 2.3 mV for the latch pfets. Lengthening the latch nfets to 1/0.5 or 2/1 moved the offset onto the
   0.84/0.15 pfets (30.5 mV at 2/1) and stretched the decision to 1.0 to 1.77 ns, past the 1.2 ns SEN pulse
   at ss_cold. The latch is now wide and short (4/0.15 and 2/0.15) and the pair 4/0.5, which gives 6.7 mV
   and a 0.23 ns decision at tt; the highest trained body is 0.157 V over the 90 offset samples.

Stopped bodies rising toward VDD
   With the clock stopped the pair's drain and source junctions leak into the p-well faster than the off
   switches drain it, and the stopped operating point put the bodies at 1.24 V at fs_hot (1.36 V with the
   larger pair). An n+ diode in the grounded substrate on each body now leaks them toward VSS; it follows
   the same junction model, so it wins at every corner, and the bodies sit 2.6 to 6.3 mV above VSS.

Stopped operating point moving with gmin
   At ss_cold the stopped bodies read 521 mV at gmin 1e-15 and 79.7 mV at 1e-18 (``make stopped`` of
   2026-12-25 14:37), and at tt they still moved by 2.6 mV between those two, because the real leaks at
   -40 C are attoamperes, below what gmin carries across the reverse-biased junctions. ``make stopped``
   therefore also solves at gmin 1e-21 and 1e-24, where every corner has settled.

Retention rise right after the clock stops
   In ``make retention`` (ff_hot, schematic) both bodies rise by about 4 mV within 3 us of the stop and
   only then fall. The rise is coupling from the pair's drains, sources and tail settling from about 1.35 V
   to 1.6 V, not leakage, and it moves the two bodies alike (their difference by -0.34 mV in the first 10 us).
   It is not fixed.

Well-junction card pumping with the time step
   The kit's p-well to deep n-well card moved a kicked floating node by +1.05 mV in 1.5 us with a 20 ps step
   ceiling, by -7.02 mV with 5 ps and by +4.9 mV with Gear integration, while a linear capacitor of the same
   value moved under 0.01 mV. The result follows the time step, so it is numerical; the real leakage by the
   card's js and jsw is about 0.5 pA at 85 C. The slice does not use the card (``tests/cases/pw2dn_pump.sp``).

Packet twice as large once drawn
   The first drawn slice moved a body by 36 mV a training step at tt against 17.2 mV on the schematic: the
   packet node's wiring added about 2.2 fF to the drawn diffusion. The charge, park and share switches now
   sit together at the channel edges with a short strap between their drains and the park drain is drawn at
   its minimum, which leaves 1.49 fF of wiring and a 22.1 to 22.9 mV step. The schematic's park drain
   (1.15 um2, 4.73 um) now stands for the packet node as drawn, which gives the same step on the schematic.

Offset bench on the product's strobe path too slow
   A version of the offset bench that drove the slice through the product's replica, key gate, clock buffer,
   test gate, step pulse and logic buffers, with the other 15 slices as current mirrors of this one on each
   column line and a successive-approximation trip search of 0.25 mV, took 173 to 184 s of CPU a run at tt,
   ff_hot and ss_cold, against 62 to 74 s for the bench with the digital stand-ins. About 80% of the run is
   the 10 us of searches between the training and the trip search (about 59 time points a cycle even with a
   loose time-step tolerance and device bypass), and the product blocks bring the slice from about 75 to
   290 transistors. It also voided 3 of 15 samples, in which two strobes at the same tester level decided
   differently by 3.75 to 7.75 mV; the cause was not found. Two smaller findings on the way: capacitors in
   place of the other 15 slices left REF a sixteenth of its kick, which training trimmed into the bodies
   (0.321 V on one tt sample), and a tester behind 1 kohm let REF carry part of each kick into the next
   strobe, so the trip followed the previous decision by up to 17 mV at ss_cold. The CI bench keeps the
   stand-ins, and this item stays open.

Offset bench with the XSPICE time-step tolerance restored
   ngspice cuts the truncation-error tolerance to 1 when a deck has XSPICE devices, which roughly doubles the
   time points. Restoring the analog default of 7 (``set xtrtol=7``) cut an offset run at tt from 74 s to 51 s
   of CPU, but moved the trained offset of sample 1 from -2.08 mV to +2.42 mV and its highest body from
   0.071 V to 0.094 V (``signoff sim`` of the offset bench on samples 1 to 3 at tt, 2026-12-25 13:10,
   extracted slice), a different end point of the training. The offset bench keeps the tolerance of 1.

Hand-run decks slower and drawn differently from signoff's
   Decks run outside signoff (the crossing, training, retention and stopped runs) first ran without
   ``set ngbehavior=hsa``. A whole-macro sense run then took several times as long and held 7 GB instead of
   5.5 GB, and the mismatch draws differed from signoff's on the same seed. These runs now set HSPICE
   compatibility as signoff does.
   Restoring the tolerance only between the training and the first ramp left the trained and untrained
   offsets of samples 1 to 3 within 0.03 mV, but lowered their highest body by 4 to 9 mV (the common-mode
   creep of the floating bodies over the 10 us depends on the tolerance) and saved only 17% (61 s against
   74 s a run, ``signoff sim`` of 2026-12-25 13:21, extracted slice). It was not taken either.

Whole-macro benches at twice the time points
   Every whole-macro bench ran with the time-step tolerance that ngspice cuts to 1 for decks with XSPICE
   devices. With the analog default of 7 (``set xtrtol=7``) the search run at tt took 12 minutes of CPU
   instead of 21 with the same match vectors and a delay of 0.907 ns against 0.884 ns, and the sense run at
   tt moved its margins by under 5 mV (``signoff sim`` of 2026-12-25 13:18, extracted slice). The first
   such search run gave no figure: the check that MATCH holds between two back-to-back searches reads a
   0.3 ns window, which then held no time point. The window's ends are now interpolated. The offset bench
   keeps the tolerance of 1, since there it moved the end point of a training.

First drawn slice failing DRC
   The first cut broke three rules. The capacitor strap islands sat too close to the bottom plates
   (capm.2b, capm.11), so they moved beside the axis and the capacitors 1.25 um outward. The p-well taps were
   painted before the holes were cut and turned into n-taps (nsd.10b), so the taps are now painted last. The
   packet diffusion touched a gate's end cap (poly.4), so it keeps 0.08 um clear. After the resize, a 0.26 um
   riser between contacts 0.56 um apart left notches (m1.2), and a packet extension computed as about
   1e-17 um long drew a diffusion sliver (difftap.1, difftap.3). The riser now fills the gap, and an extension
   under 0.01 um is not drawn.

Leak diodes drawn past the cell edge
   The resized slice folded each leak diode into two 14.9 um lanes, which ran 0.8 um past the REF-side edge
   of the cell. DRC does not flag this, and it was seen in the layout picture and the bounding box. Three
   lanes of 9.82 um now fit inside the cell.

Decision bench voided at tt after the resize
   On the resized extraction, 12 of the 24 strobes at tt got an input of -34.1 mV, under the bench's 35 mV
   floor, so the run gave no figure. The taller rows had lengthened the gate stub of the matchline precharge,
   which ran 5 um beside the ML trunk, and its 0.34 fF to PRE_B lifted ML about 5 mV against REF when the
   precharge let go. The precharge now sits at the channel edge, where the coupling is 0.17 fF, and the inputs
   are +41.5 and -39.0 mV.

Decision bench blocks a cycle late
   The first decision deck chose ML above or below REF with a B-source test on the cycle count inside each
   12-cycle block, and in ngspice 45 that test switched one cycle late. The deck now takes the parity of whole
   blocks.

Training check refused a pattern that starts with a search
   The first check of ``make training`` stopped with "empty window". Its first operation is a search, so the
   window in which MATCH must hold before that search has no length. A window of no length is now skipped, and
   a test covers a pattern that starts with a search.

Well-junction extraction of the flattened cell 178 times too large
   The first extraction for the well-junction netlist flattened the slice read from its .mag files and gave
   36,815 fF of wiring against 207 fF, with the device sizes right. The layout is drawn on Magic's half grid,
   and the flat copy lost that scale for capacitance. The script now reads and flattens the GDS, which gives
   207.03 fF, the same as signoff's own extraction.

Hierarchical extraction losing the pair's bodies
   Extracting without flattening put the input devices and dummies on each device cell's own substrate
   instead of ``body_ref`` and ``body_ml``, since a device cell does not see the p-well drawn around it in the
   parent, and it scattered the junction areas. The script extracts the flattened cell.

Offset bench on the product's strobe path far over the CPU budget
   The offset bench was rebuilt on the product's replica, key gate, clock buffer, test gate, step pulse
   generator and output buffers, with the controller and a tester in one host through d_cosim and the other
   15 slices as current mirrors on each column line (``benches/offset_product.sp``). At tt it took 41 s of CPU
   for the first 100 cycles and 41 s more for the next 100 (about 160 accepted and 55 rejected time points a
   cycle, against about 98 for the bench with stand-ins), so a run of 1,336 cycles takes about 550 s. With the
   analog time-step tolerance (``set xtrtol=7``) 200 cycles took 46 s, and with Gear integration 102 s.
   Removing the current mirrors changed nothing (83 s for 200 cycles), so the cost is the product blocks'
   edges and their 300 transistors (hand runs of 2026-12-25 16:55 to 17:05, extracted slice, tt, sample 1).
   The 90 runs of the offset rows would take 360 to 800 CPU-minutes against 200 for all of CI, so the CI bench
   keeps the stand-ins, and ``make strobe-path`` compares the two benches outside CI.

Reset latches turned into clock-gated latches in the flow
   Read through read_slang, Yosys built the controller's latches with reset as plain latches clocked through a
   NAND of CLK and the synchronised reset, whose data and enable change on the same edge; the gating hold check
   missed by 3.61 ns. The flow reads the RTL with Yosys's own Verilog reader, which maps them to dlrtn cells.
   That reader did not parse ``return`` in the self-test's functions, so they assign their own names.

Port buffers drawn as delay cells
   The flow's port buffering chose clkdlybuf4s15_1, which took the core from 44% to 73% and made detailed
   placement fail during clock-tree synthesis (DPL-0036). The flow now names buf_2 for port buffers.

Input hold misses with port budgets at the CLK pin
   With input and output budgets counted from the CLK pin, the latch inputs missed hold by 1.58 ns (slow) and
   0.51 ns (fast), and repair stopped at its buffer limit (RSZ-0060). The budgets now count from the mean clock
   arrival at the registers, read again once the tree is built. The strobe outputs, which carry CLK through a
   gate, also missed hold against the register clock by 0.14 ns; the hold check on CLK's own edges to those four
   ports is removed, and their enable paths keep theirs.

Slice decks left with undriven controller inputs
   Feeding MATCH back into the controller for the self-test added 16 inputs, and the decks that wire the
   controller to one slice by hand would have left them undriven, which ngspice only warns about ("mismatched
   XSPICE/co-simulator input counts"). Those decks now run a wrapper that ties MATCH low, and the offset host
   ties it low itself.

Whole-macro self-test killed for memory
   The first ``make bist`` was killed by the out-of-memory killer after 5.5 minutes while other whole-macro runs
   held 16.5 GB. It passed when rerun beside one other run.

Logic bench sampling before reset
   The first logic bench reported 3 false failures from sampling READY and MATCH before reset had set them; its
   samples now start from the reset state.

Model bench too slow in one DC deck
   The first DC deck of the model bench took 63 s of CPU, since the slice's latch needed about 48 Newton
   iterations a sweep point and the 16-cell row made each one expensive. The stack currents, the row and the
   keeper are now separate decks, about 4 s in all.

Model's trim step read across the strobe
   The trim step first read -65 mV, because its window spanned the SEN edge, which kicks both bodies. It is now
   read just before and after the step pulse while SEN is high (21.1 mV at tt).

Model 10% off at the slow corners
   With a sharp search-line step at its 50% point and lines starting at VDD, the model missed the transistors by
   10.2% at ss_cold and 10.8% at fs_hot. The transistor lines start 15 to 23 mV above VDD from the precharge
   release, and the search-line edge is slow at those corners. The model now takes the stack current as a
   function of the search-line voltage along the replica's measured edge, and the measured kicks; its error fell
   to 0.2 to 3.7%.

Model noise from a diode-connected latch
   The first noise estimate, 11.6 mV, took the latch at its DC point, where the pair sat in triode with a gain of
   0.028. The estimate now takes the input pair at its strobe bias with its drains at VDD (0.54 to 0.77 mV).

Model fault too weak
   A replica keeper drawn at minimum length moved REF by only about 70 mV at fs_hot, which left the model's match
   margin at 270 mV, so it could not fail a 40 mV row. The model's fault is a long compare device instead.

Tester procedure without mismatch
   The first ``make tester`` loaded the typical models without mismatch, so all 16 rows tripped at the same
   level and the run said nothing about the rows' offsets. It now turns the kit's mismatch on with one seed.

Offset sample voided by undecided strobes
   In the first CI run with the successive-approximation trip search (2026-12-25 18:58, stopped by hand), sample
   26 at ss_cold gave no figure: its untrained search ended on three strobes at 18.9 to 19.5 mV where neither side
   of the latch fell below VDD/4, and the bench voided any search with more than two such strobes, a rule made
   for the ramp, which met the trip once. The search converges onto the trip, where the latch balances, so such
   strobes are now taken as the trip itself (their mean level), and each must lie between the highest match and
   the lowest miss. Rerun by hand, the sample read +0.12 mV trained and +19.26 mV untrained.

Self-test blind to a lost pull-down
   The first self-test searched each entry of its pattern with a full-match, a one-bit-miss and a wildcard key.
   Only a row's own one-bit-miss key left it a single mismatching bit, so a search line stuck low, an open
   compare stack or a cell that could not hold a cared bit went unseen in most columns and cells, and a stored X
   that compared as the inverted bit in four rows; the logic bench's open column killed both search lines and
   was always caught. The review of the self-test found it on a cell-level array in Icarus. Three backgrounds
   now come first (all X, all zeros with a walking one, all ones with a walking zero), and the logic bench
   carries these defects; with the old self-test its six new cases passed.

Test gate back late after the self-test
   TEST_EN was held off while the self-test was active, so it came back one edge after READY, and a test-mode
   search taken at the first edge with READY high saw REF still moving from its precharge toward VREF_EXT
   (about 1 ns time constant in the tester run of 2026-12-25 18:26). The review of the self-test found it in
   Icarus. TEST_EN now rises with READY, and the logic bench checks that it is on in the cycle before every
   test-mode search.

Logic bench crashing in vvp
   The first scoreboard for the longer self-test returned a concatenation of two function calls straight from a
   function, and Icarus 13's vvp crashed with a segmentation fault before the first cycle. The functions now
   assign locals and return their concatenation.

CI over its CPU budget
   The CI run of 2026-12-25 20:04 took 205.8 CPU-minutes against 200. The successive-approximation trip search cut
   each offset run from 1,578 to 1,336 cycles, yet the 90 runs still took 99 minutes (54 to 76 s a run, about
   what they took before), and the model, logic and flow benches with their faults added about 16 minutes.
   ngspice's ``rusage`` on the first ten cycles of the search deck at tt showed about 40 s of each whole-macro run
   spent expanding the kit's transistor subcircuits, which carry every bin's model card, and most of the
   transient in device evaluation (49 of 64 s). The Makefile now asks glibc for transparent huge pages on its
   heap, which shortens the page walks through 5.5 GB of model copies: the search run at tt took 638 s of CPU
   against 704 s with the same figures to the last digit (``signoff sim`` of 2026-12-25 22:21, extracted slice).
   Three other cuts were tried and not kept. Device bypass in the whole-macro decks took the search run at tt
   to 505 s with the same match vectors and moved the sense margins by under 0.4 mV, but in the CI run of
   2026-12-25 23:58 it gave 37 wrong match bits at ss_cold. The first search after the writes and the first
   after the periodic training saw REF as before, but every later one saw it 32 to 197 mV higher than the run
   without bypass, so full matches read as misses. We take it that the reference path's slow nodes at -40 C
   move by less than the relative tolerance (about 1.6 mV) a step, so their devices were not evaluated again
   and their currents went stale. The same runs without bypass later showed REF high in back-to-back searches
   too, by less (see "Reference not armed in back-to-back searches"), so bypass worsened a fault of the
   replica's enable rather than causing it alone; bypass is used nowhere, and it was not tried again on the
   mended replica.
   Huge pages did nothing for the offset runs, whose runs hold 100 MB, and pinning each run's two
   threads (ngspice and Icarus) to one core saved 17% of an offset run on an idle machine but nothing with
   four runs on four cores.
   The CI run of 2026-12-26 00:50 with the huge pages alone took 190.0 CPU-minutes, with the same figures as
   the run of 2026-12-25 20:04 to the ninth digit. The offset bench's 90 runs took 96 to 108 minutes in the
   last three CI runs, so the margin is a few percent.

Reference not armed in back-to-back searches
   At ss_cold the reference did not fall in a search that followed another search. The replica's enable for its
   reference misses is cleared when SEN rises and set again in the precharge through a stack of three pfets,
   against the hold latch's 0.42/1.0 keeper nfet. At -40 C and 1.62 V the stack won only part of the way: the
   case deck ``tests/cases/replica_enable.sp`` (the replica behind its key gate and clock buffers, 16 extracted
   slices on REF and SEN, ``make replica-case CORNER=ss_cold``, run of 2026-12-26 06:22) left the enable at 0.78 V
   at the end of every precharge that followed a search, so REF stood at 1.637 V when SEN rose, against 1.232 V
   in the first search, where the enable started high, and 1.250 V in the search after a write, which never
   clears it. The CI search run at ss_cold had REF at 1.41 to 1.59 V at SEN in its back-to-back searches, and the
   self-test on the transistor macro at ss_cold failed ten wildcard searches. Neither the sense bench, which
   strobed only the first search after reset, nor the function rows, whose single matches cleared the thin
   margin, saw it. The keeper's pull-down now goes through an nfet that PRE_B turns off in the precharge, so the
   stack sets the enable unopposed: in the same case deck after the fix (runs of 2026-12-26 07:21) the enable is
   at VDD before every search at the five corners and the four crossings, and REF at SEN lies within 4.5 mV over
   the back-to-back searches and the search after the write at each of them. The sense bench now strobes a search after a write and a search
   after a search, and the search bench prints REF at SEN for every search.

Strobe slowed by the drawn slice's SEN wiring
   The drawn slice puts about 9 fF of wiring on SEN, 143 fF over the 16 slices, and the single SEN buffer stage
   kept its schematic size. At ss_cold SEN rose in 530 to 546 ps (10 to 90%) in the case deck, and the reference
   misses, stopped from the loaded rail, stopped 204 ps after SEN's mid-point while REF kept falling during the
   decision. The buffer is now three stages of fan-out about 3 (SEN rises in 187 to 191 ps at ss_cold and 115 to
   171 ps at the other corners and crossings), and the misses stop from a small inverter beside the last stage, so
   the enable falls through mid-supply 16 to 34 ps after SEN does at the five corners. A project row now holds
   SEN's rise to 300 ps.

REF at SEN scattered by the time steps
   The search bench's first run on the mended replica (``signoff sim`` at tt, 2026-12-26 06:42) put REF at SEN
   between 1.388 and 1.422 V over the pattern's 24 searches, 34.7 mV, against the 10 mV first drafted for the
   spread row, while REF at a fixed 450 ps after the search clock spread by about 9 mV. The strobe itself had
   moved: SEN's mid-point came 567 to 596 ps after the search clock. The same deck over its first ten searches
   at ngspice's tightest time-step tolerance (1 instead of 7) put the strobe within 3.7 ps and REF at SEN within
   8.6 mV, with 1.8 times the time points, so the scatter is the time-step control's, not the circuit's. The
   bench keeps its tolerance for CPU, and the spread row's limit is a fifth of the smallest margin at any corner
   (50 mV), which the scatter of 14 to 35 mV at the five corners meets. The row sees the unarmed reference only
   where that fault is large: at ss_cold the CI search run of 2026-12-26 00:50 had REF at SEN at 1.22 V after the
   writes and 1.41 to 1.59 V in the back-to-back searches (design review, RV20), about 370 mV apart, while the old
   replica at tt gave a spread of 18.1 mV with today's pattern (``signoff sim`` of 2026-12-26 06:27). The sense
   bench's search after a search and the self-test catch that fault at tt as well. The sense bench's margins
   carry the same scatter, a few millivolts against 260 mV or more.

Matchline input heavier than REF inside the drawn slice
   The first drawing put the matchline precharge and keeper on ML alone, so Magic's extraction gave ML 9.6 fF
   of wiring against REF's 4.5 fF, and the control tracks coupled unequally onto the two halves (OUT to PARK
   2.28 fF against OUTB to PARK 0.27 fF). With the pair's kick at SEN this left a systematic untrained trip:
   in ``tests/cases/slice_trip.sp`` (now ``benches/slice_trip.sp``) +9.4 mV at tt with both inputs floating
   after the dummies of the first step, and +33.2 mV before them. REF now carries dummies of the precharge and
   keeper, the slice is drawn as two mirror halves with one packet charge inverter a side, and OUT and OUTB
   cross at the axis, so each takes the upper track on one half. ``make mirror-caps`` lists the pairs: every
   coupling of the two halves to PARK, DIS, CHG and SEN now agrees within 0.06 fF, and REF totals 10.24 fF
   against ML's 9.73 fF (runs of 2026-12-26 11:23).

An off dummy keeper left REF light by the keeper's channel
   With its gate tied to VDD the dummy keeper was off, while the matchline keeper is on whenever ML is high,
   so its channel couples ML to keep_fb. At 100 MHz REF's input capacitance was 16.3 fF against ML's 20.9 fF,
   and the floating trip stayed at +7 to +12 mV at the five corners. The dummy is now a pfet capacitor with
   source and drain on REF and its gate on its own inverter's output, low while REF is high as keep_fb is, so
   it conducts nothing in test mode. At l = 1.07 um the floating trip is within 0.25 mV of zero at all five
   corners and the trip with both inputs 0.4 V below VDD is +0.2 to +2.9 mV (runs of 2026-12-26 11:23 to 11:26).

Extraction counted a shorted device's junctions twice
   Magic writes the whole net's diffusion on one terminal of a device whose drain and source share a net. On
   the new dummy keeper that moved the floating trip by -1.4 mV at tt. ``sapcam/well_junction.py`` gives such
   a device its own junction on both terminals and says so in the generated netlist.

Reference lines double-counting the slices' new REF load
   Each reference line carries its own precharge and two keepers, and its two slices now carry their dummies
   too, so with the old wire the net held 16.8 matchlines. Trimming the wire alone gave 16.0 at tt but 15.8 at
   ss_cold, because the junction capacitance of the stacks and dummies falls at slow-cold while the wire does not.
   The line now has 73 dummy stacks, 62 of them data off, and 19.05 fF of wire, which keeps the net at 15.90 to
   16.10 matchlines at the five corners (model bench runs of 2026-12-26 11:42 to 11:51).

First-metal jog of OUT across the slice axis
   Where OUT and OUTB swap tracks at the axis, a jog of OUT on first metal took 0.05 fF more of the tail node
   than OUTB did, which gave a held trip of -1.86 mV at tt (about 24 mV per fF). The jog is on local
   interconnect, and the held trip is -0.27 mV. Two DRC errors on the way were a contact strip ending 0.2 um
   from the cell edge on the widened VSS tap (licon.7) and a notch in the third-metal bridge; the strip now
   stops 0.3 um from each edge and the bridge is one solid L.

Training did not step at ss_cold on the product's step pulse
   The step pulse generator drives the AND gates of 16 slices and 10 fF of wire with a pulse whose width was
   two slow stages. At ss_cold STEP peaked at 1.25 V for about 0.45 ns, the share switch's gate reached 0.1 V,
   and no packet reached a body: on the product's strobe path the training left both bodies within 2 mV of VSS
   (``make training-case CORNER=ss_cold``, 20 losing strobes without a step), and the whole-macro search run at
   ss_cold read no step on any slice. At tt STEP peaked at 1.39 V and the share depended on the time step (11.3
   mV at a 1 ns ceiling, 22.3 mV at 50 ps or less). The earlier reading of this fault, that the training strobe
   rose through a weaker branch than a search's, was tested and is not the cause: SEN rose in 177 ps through the
   old branch against 187 to 191 ps in a search. The width chain now has four slow stages. The pulse still ends
   inside a training SEN, which stays high to the end of TSTROBE, and the same case steps the losing body at
   every corner (18.4 mV at ss_cold, 21.9 mV at tt in the runs of 2026-12-26 12:38 on the symmetric slice).
   A project row now holds the smallest step in the search bench's power-up training to half a packet.

Training strobe through the search path slowed the search strobe
   The first version of the training strobe through the search strobe's devices put TSTROBE's gate on the
   timing line's trip inverter and on the delay line, so SEN came 12 to 20 ps later after the search line
   and the strobe was 35 to 57 ps wider. TSTROBE now reaches ``fire`` through a NAND with the timing line whose
   series device is wide, and the hold that keeps SEN high through TSTROBE waits for SEN itself, so it takes no
   part in the edge. On a deck with a fixed timing-line ramp SEN now rises within 2.4 ps of its old time.

Body step read against the DISCHARGE level
   The first search-bench figure for the training's step took the higher body's rise from its level at the end
   of DISCHARGE. Every strobe kicks both bodies down by about 15 mV through the tail node, so a real 18.4 mV step
   read 3.2 mV at fs_hot. The figure is now one side's rise less the other's over each phase.

Offset bench on the product's circuits too slow for CI
   The offset bench rebuilt on the product's strobe, step pulse and test gate, with search traffic in the hold
   (``benches/offset_traffic.sp``), took 455 s of CPU a run at tt at the XSPICE time-step tolerance. A
   100-cycle probe of its hold gave 239 time points and 0.49 s a cycle. The tolerance of 7 over the whole run
   (275 s) moved the trips by 0.5 and 1.5 mV and was dropped; over the hold alone (297 s) and with the CI
   bench's pulse clock (276 s) the trips stayed within 0.05 mV. That is still about 2.2 times the CI bench on
   the same machine, since each time point evaluates 129 devices against the CI bench's 43, so the CI bench
   keeps its stand-ins and the traffic bench runs outside CI (``make offset-traffic``). On the way, the hold's
   miss enable glitched with SCLK when it was set at the rising edge and is now set in the low phase, and
   ``option trtol`` in a running simulation changed nothing where ``set xtrtol`` before ``resume`` did.

Decision-point trip outside the tester's range
   The first decision-point run swept the sampled row's search line over 0.256 V, and seed 4 missed in every
   strobe down to 1.013 V: across the seeds the search-line level at the trip spread from 1.04 to over
   1.26 V while REF - ML at SEN stayed within about 20 mV, because the seeds also draw the mismatch of the
   strobe, the reference share and the step pulse. The range is now 0.512 V at 1 mV a step, and all 30 seeds
   find the trip. The ss_cold run without mismatch still fails its own check: its middle code lands on the
   trip, the first and last strobes stay unresolved above every match, and the run sees no definite miss. It
   has no figure.

Offset samples without a figure at ss_cold
   In the CI run of 2026-12-26 13:12, 4 of the 30 ss_cold samples of the offset bench printed no figure. In
   samples 14 and 26 the trained trip search left the latch unresolved at a level below a strobe that read a
   match, and in samples 24 and 25 the untrained search found no miss inside the tester's range; the bench's
   own checks refused both. Runs of the same four seeds at 16:52 with every node kept reproduced all four. At
   ss_cold the latch leaves strobes within about 2 mV of its trip unresolved, and the tester takes those as
   misses, so its search converges on the trip from below. The inversions were tiny: an unresolved strobe 1 uV
   (sample 26) and 33 uV (sample 14) below a match. The level read as SEN begins is good only to about half a
   tester step, since REF is still settling by about 3 mV a nanosecond from the previous strobe's kick (REF sat
   8 to 12 mV above VREF_EXT at the strobes of sample 14). In samples 24 and 25 the untrained search had two
   unresolved strobes above every match and no definite miss. The trips are now found by ``sapcam.trip_check``
   from strobes that the deck prints, with tests. It leaves levels within half a tester step (0.25 mV)
   unordered, and it takes an unresolved strobe as the bound on the side that has no decided strobe. To keep a
   latch that cannot fall one way from giving a figure, the two searches of a run together need a definite
   match and a definite miss. The limit is unchanged. In the CI run of 2026-12-26 17:20 all 90 samples gave
   figures (ss_cold: trained sigma 1.08 mV, mean -2.15 mV), and ``signoff sim`` of 17:05 on ss_cold samples 1
   to 26 gave sample 14 a trained trip of -0.90 mV and sample 24 an untrained one of -7.44 mV.

Offset hold at the analog time-step tolerance, again
   To bring CI's CPU down, the offset bench's hold was run again at ngspice's analog time-step tolerance (7).
   On a 100-cycle probe of the hold at tt (sample 1, 2026-12-26 16:59) this took 27% fewer Newton iterations.
   But it moved the body difference by -0.2 mV over the 100 cycles, where the default tolerance moved it by
   +0.53 mV and a run at a tenth of the relative tolerance by +0.48 mV. Over whole runs (``signoff sim`` of
   17:01, samples 1 and 2 at the three offset corners) the trained trips moved by up to 1.3 mV against those of
   the CI run of 13:12 (tt sample 1: -3.79 mV against -5.10 mV), and the untrained trips stayed within 0.01 mV.
   The hold keeps the tolerance of 1. On the same probe, control edges of 200 ps in place of 100 ps saved 8% of
   the hold but moved the body difference by 1.4 mV, and were not taken either. On a probe of 17:04, KLU in place of ngspice's
   default solver gave the same bodies within 2 uV, took about 12% less time and is used.

Reference-enable fault lost its node
   When the strobe moved into its own subcircuit (``replica_strobe``), the planted reference-enable fault still
   tied the enable devices to ``sen2``, which now exists only inside that subcircuit. In the CI run of
   2026-12-26 17:20 the patched replica left ``xreplica.sen2`` floating, ngspice stopped on a singular matrix in
   the model bench at every corner, and the fault counted as not caught. The fault is now the same slip at the
   new level: the stop inverter that drives the enable takes the strobe buffer's first stage instead of its
   second. The transistor reference's full match then sat 4.7 mV above REF at tt (``signoff sim`` of 19:09),
   under the 40 mV of ``reference_match_margin``.

Long compare device no longer caught
   The planted slip that draws both compare stacks' search-line devices at L = 0.5 um took the model's one-bit
   miss margin from about 390 mV to 81 / 140 / 53 / 45 / 52 mV at tt / ss_cold / ff_hot / sf_hot / fs_hot in the
   fault runs of the CI runs of 2026-12-26 17:20 and 19:15, all above the 40 mV of ``model_miss_margin``, so the fault was
   not caught. Without the replica's new local wiring the margins at ff_hot / sf_hot / fs_hot were 50.0 / 43.0 /
   49.9 mV (``signoff sim`` of 19:09), so the margin that lets the slip through came with the symmetric slice and
   the refit reference lines, not with the wiring. No row of the configuration fails with it. The fault stays as
   it is and is listed as a miss on the pending list.

Controller left out of the search energy
   The energy bench integrated VDD's current over the macro while the controller and self-test ran through
   d_cosim, which draws no supply current, so its 12.19 pJ a search left out the controller that is clocked from
   the same VDD in every cycle. The bench now adds a second run: the routed controller as the kit's transistor
   cells, each net with its wire capacitance from the flow's SPEF, trained and then searching as the macro's run
   does. With the clock tree that CTS chose by itself (22 clkbuf_16 and two bufinv_16 balancing loads for 126
   sinks) the controller drew 9.11 pJ in the last search cycle (run ending 2026-12-27 08:17, tt), 21.30 pJ in all
   against the specification's 15 pJ. Three attempts, the first kept:

   - The tree is built of clkbuf_2 and clkbuf_4 without balancing loads (21 clkbuf_4). The controller took
     5.02 pJ (run ending 08:17), 17.22 pJ in all (5.13 and 17.33 pJ at the 0.2 ns step below), with setup and hold met (0.00 and 0.014 ns). Clusters of 40
     sinks within 100 um in place of 20 within 60 um gave the same netlist.
   - Clock gates on the self-test's 30 flip-flops (a dlclkp enabled from a start to the last check) and on the
     36 write-field latches (open only under a write request). Without a reset the gated latches stayed unknown
     until the first write, and the logic bench's reset test counted 52524 unknown output bits, so they took a
     reset. With TRAIN_OFF through reset, which skips the 42 training cycles and reads 1.5 to 3% below the
     trained run, the controller took 4.10 pJ against 4.88 pJ for the kept tree (runs ending 08:24 and 08:52).
     The routed timing failed. The gated groups' clocks arrived 0.5 to 0.8 ns after the others' and moved the
     mean arrival that the port budgets count from, so the key latches' output paths missed setup by 0.45 ns
     and WDATA missed hold at the write latches by 0.09 ns. In a run of the same netlist with each group of cells on
     its own supply (08:31), the clock buffers drew 58% of the controller's charge, the flip-flops and latches 27%, the
     combinational cells 15% and the port buffers 1%.
   - The same gates with the sequencer and the other latches behind a gate held open, so that every group sits
     one gate deep. Setup was met, but WDATA still missed hold at the write latches by 0.05 ns, which the repair
     could not fix without breaking the same inputs' setup, also with a 0.2 ns hold margin. The open gate and its
     buffers took back the saving (5.07 pJ with TRAIN_OFF, run ending 08:46). With only the self-test gated
     behind the open gate, hold missed by 0.01 ns at the fast corner and the controller took 5.18 pJ (08:56).

   The controller's deck first let the step grow to 1 ns between clock edges. With TRAIN_OFF that read 4.88 pJ
   against 4.95 pJ with a 0.1 ns largest step and 4.97 pJ with 0.2 ns (runs ending 11:03 and 10:52), so the deck
   now takes 0.2 ns. The figures of the three attempts were all taken at 1 ns, so they compare with each other.

   The macro's own 12.19 pJ splits, in a run with each block on a supply of its own (run ending 08:37, tt,
   outside CI), into 6.58 pJ in the 16 sense slices (the matchline precharge, the CLSA outputs and the pair's
   nodes), 2.11 pJ in the replica and test gate, 2.02 pJ in the key gates and search-line drivers, 0.74 pJ in
   the input and output buffers, 0.39 pJ in the match latches and 0.36 pJ in the precharge buffer. The
   specification's row stays open at 17.33 pJ (pending list).

Input hold at the pins taken from an ideal clock edge
   The documents asked every input to be held for the routed controller's clock insertion delay, about 1.3 ns
   (slow) and 0.4 ns (fast), read with no drive on the controller's clk port. In the macro CLK comes through
   an input buffer, which the controller's SDC models as a buf_1 on every input, and with that drive the clock
   reaches the registers later. A host holding its inputs 1.3 ns at the slow corner would have the next cycle's
   write data, masks or address taken. The documents now take the hold from the timing session with that drive:
   1.89 ns (slow) and 0.55 ns (fast), the early arrival at the register from which the SDC counts the inputs'
   minimum delay (``make flow`` of 2026-12-27 15:55). The session prints the least hold that meets every hold
   check, 1.77 ns and 0.54 ns, and two project rows keep it within the documented figures.
