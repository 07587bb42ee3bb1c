# Sapcam

Sapcam is a 16-entry by 16-bit ternary CAM hard macro for a sky130 microcontroller. Each entry holds a
protection region as a value and a don't-care mask, and every bus address is compared with all 16 entries in one
clock cycle. The matchlines are precharged high and sensed at small swing by current-latch sense amplifiers
(CLSA). Each CLSA input pair sits in two isolated p-wells over deep n-well, and a body bias stored on MIM
capacitors cancels its offset. The bias is trained at power-up and every 10 us while searches are held off.

The circuits are hand-written SPICE on sky130A, the controller is SystemVerilog run in ngspice through d_cosim
and Icarus Verilog, and the measurements are Python. The energy bench also runs the routed controller as the kit's
transistor cells with its routed wiring. The sense slice (CLSA, body trim, matchline precharge and
keeper) is drawn in Magic, and every bench runs its extraction on each matchline; the array, the drivers and the
replica are still schematics.

## Block diagram

```
 KEY, KMASK ──► input latches ─► key gates ─► SL drivers (32) ─► SL/SLB[15:0] ───────────┐
 ADDR, WDATA, WMASK ──► input latches ─► WL decoder, BL drivers ─► 16 x 16 array of 16T cells
                                                                      │ ML[15:0]
            replica SL driver ─┬─► reference net (8 lines of 2C, one miss each) ─► REF ─┤
                               └─► timing line (one miss) ─► SEN pulse                   │
 VREF_EXT ─► test gate (test_en) ─────────────────────────────────────────────► REF      │
     sense slice x16: precharge, keeper, CLSA, body trim ─► match latches (search only) ─► MATCH[15:0]
 CLK, RST_N, SEARCH, WRITE, TRAIN_OFF, TEST_REF, BIST_START, MATCH ─► controller and self-test ─► sclk, wclk,
                          TSTROBE, CHG, PARK, DIS, phase A/B ─► step pulse ─► STEP_REF, STEP_ML
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V; deep n-well ties to VDD |
| CLK | in | 125 MHz; precharge while low, search or write while high |
| RST_N | in | asynchronous reset, released synchronously; starts a training |
| SEARCH, KEY[15:0], KMASK[15:0] | in | search request, key, key mask (1 masks the bit) |
| WRITE, ADDR[3:0], WDATA[15:0], WMASK[15:0] | in | write request, entry, value, stored mask (1 stores X) |
| MATCH[15:0] | out | match vector, held until the next search |
| READY | out | low from one cycle before a training until it ends, and during self-test |
| TEST_REF, VREF_EXT | in | tester override of the sensing reference (VREF_EXT is analog) |
| TRAIN_OFF | in | skips TRAIN after DISCHARGE, for offset measurement |
| BIST_START, BIST_DONE, BIST_PASS | in, out, out | self-test start (rising level at a clock edge), done, and its result |

Every input is held by a latch that is transparent while CLK is low, and the latches close when the controller's
clock reaches them. Inputs must be set up before the rising edge and held after it at the pins for 1.89 ns (slow)
and 0.55 ns (fast). These are the timing session of `make flow` of 2026-12-27 15:55 on the routed controller,
with CLK driven as `flow/constraints.sdc` drives every input (a buf_1, standing for the macro's input buffer) and
the 5% derate: the clock reaches the controller's registers 1.89 to 2.15 ns (slow) and 0.55 to 0.63 ns (fast)
after the edge at the CLK pin, the SDC counts the inputs' minimum delay from the register nearest the mean
arrival, whose early arrival gives the hold above, and every hold check there is met with 14 ps or more. Two
project rows hold the least hold that meets every hold check within these figures (`input_hold_slow` and
`input_hold_fast`, from `flow/input_hold.tcl`). The whole-macro benches change their inputs 0.5 ns after the edge, which holds only because they run the controller
0.1 ns behind its inputs. A request is taken at a rising edge only if READY was high in the cycle before that
edge. SEARCH with WRITE performs the write and leaves MATCH unchanged.

## Operation

While CLK is low the matchlines, the replica lines and the CLSA outputs are precharged. In a search cycle the
rising edge releases the precharge and each unmasked key bit raises SL (key 1) or SLB (key 0). A cell that
stores the opposite value pulls its matchline down through a two-transistor stack (data device next to the
matchline). The reference net, eight replica lines of twice a matchline's capacitance with one miss each, falls
at half the rate of a one-bit miss. A timing line with one miss starts SEN, a self-timed pulse of about 1.2 ns
that a three-stage buffer drives onto the 16 slices, and each CLSA compares its matchline with REF. A small
inverter beside the buffer's last stage stops the reference misses as SEN crosses mid-supply at the slices, and
they stay off until the next precharge, so REF then moves with the strobe's kick as the matchlines do. The
precharge sets their enable again before every search, whether the cycle before was a search, a write or idle.
A latch per row, enabled only in search cycles, holds MATCH.

At reset and every 1250 cycles the controller runs a training: two DISCHARGE cycles reset both body nodes of every
CLSA to VSS, then 40 TRAIN cycles strobe the CLSAs with both inputs at VDD. TSTROBE raises SEN through the same
strobe pair and buffer as a search, and SEN is held high to the end of TSTROBE. In each TRAIN cycle a charge packet
of about 2 fF (a body step of about 22 mV at tt) is shared onto the body of the losing side, REF side for the first
20 cycles and ML side for the next 20. Each body also has a reverse-biased n+ diode to VSS, so with the clock
stopped the bodies rest a few millivolts above VSS.

A rising BIST_START starts the self-test, which is part of the controller (`rtl/sapcam_bist.sv`). READY falls
at once, and host requests are dropped until BIST_DONE rises. The self-test first writes three backgrounds into
all 16 entries and searches each: every entry X, searched with the all-zeros and all-ones keys, where every row
must match; every entry 0, searched with the 16 keys that hold a single 1; and every entry 1, searched with the
16 keys that hold a single 0, where every row must miss. Under a solid background each key misses every row
through one column's cells alone, so each search line and each compare stack of every cell is once the only
pull-down of its row. It then writes the pattern below and searches each entry with three keys, 64 writes and 82
searches in all. It makes one request a cycle, only in cycles where READY would otherwise be high, so trainings
keep their schedule. Each match vector comes back on the MATCH outputs and is compared at the next clock edge
with the vector expected for that key. BIST_DONE and BIST_PASS then stay high (or BIST_PASS low) until the next
start or reset, and the array is left holding the pattern. TEST_EN stays off from the first self-test request to
the end, as it does through a training, and comes back on with READY. A rising BIST_START while the self-test
runs is ignored, and a BIST_START still high when RST_N is released starts the self-test again, which overwrites
the host's entries, so the host holds it low through reset.

| Entry i | Value | Stored X | Key | Key mask | Expected match |
|---|---|---|---|---|---|
| write | {~i, i, ~i, i} (4-bit nibbles) | column i ^ 8 | | | |
| full-match search | | | value with bit i ^ 8 inverted | none | entry i alone |
| one-bit-miss search | | | value with bit i inverted | none | none |
| wildcard search | | | value with the masked bits inverted | the columns of index bits 2 and 3 (i even) or 0 and 1 (i odd) | every entry whose other two index bits equal i's |

Any two entries differ in at least four bits, so a key one or two bits from an entry matches no other entry
despite the single X of each. Inverting the masked and the X bits makes a mask or a stored X that compares show up
as a miss. Each column is inverted in exactly one one-bit-miss key, so a column that cannot pull a matchline down
is caught, as is a stuck row.

## Results

"CI" is the `.ci/run` that started at 17:15 on 2026-12-27 in a clean clone of commit 154577f (64 minutes
on four workers); the figures are read from its `build/signoff/` folders. Against the run of 15:56 the same day,
each row's worst, least and greatest figure in signoff's table came out the same to the digits printed except
the offset bench's, which moved in the fourth digit (ss_cold's trained sigma 1.0767 to 1.0781 mV, the trained
bound's ends -8.9242 to -8.9252 mV and 1.0812 to 1.0584 mV) with no change to its decks. Three of its sample
decks (ss_cold 5 and 9, ff_hot 19) run again outside signoff gave the 17:15 logs exactly; the cause was not
found. Both configurations ran whole: the
macro's ended open, with only the items of the pending list failing, and the slice's passed. Every whole-macro bench ran the extracted
sense slice, with its well junctions, on each of the 16 matchlines, with the array, the drivers, the replica and
the step pulse generator as schematics with estimated wire loads; signoff therefore labels these rows "met on the
schematic". The offset, decision and trip benches run the extracted slice alone, and the model bench runs its
block decks and its own transistor reference on the same netlists. The offset bench prints each strobe of its two trip
searches, and its post (`sapcam.trip_check`, with tests) prints the trained and untrained trips, `vos_on_mv` and
`vos_off_mv`; the offset means and the untrained sigmas were computed here from those of the 30 sample runs of
each corner. Each sense
figure is the worse of the sense bench's two searches, one right after a write and one right after a search.

| Figure | Limit | Value | Corner | Run |
|---|---|---|---|---|
| Wrong match bits over the test pattern | 0 | 0 at every corner | tt, ss_cold, ff_hot, sf_hot, fs_hot | CI, `search` |
| Search delay, search line 50% to CLSA output 90% | 3.0 ns max (2.0 ns at tt) | 0.775 / 1.076 / 0.637 / 0.708 / 1.022 ns | tt / ss_cold / ff_hot / sf_hot / fs_hot | CI, `search` |
| Smallest step of a losing body over the 16 slices, power-up training | 8.8 mV min (project row) | 23.2 / 18.5 / 20.6 / 20.2 / 14.8 mV | tt / ss_cold / ff_hot / sf_hot / fs_hot | CI, `search` |
| Spread of REF at SEN over the pattern's 24 searches | 50 mV max (project row) | 21.5 / 33.0 / 16.4 / 36.7 / 21.2 mV | tt / ss_cold / ff_hot / sf_hot / fs_hot | CI, `search` |
| Energy per all-miss search, the macro with its routed controller | 15 pJ max | 17.33 pJ (macro 12.19, controller 5.13), not met (pending list) | tt | CI, `energy` |
| Full match minus one-bit miss at the strobe | 120 mV min | 812 / 798 / 877 / 896 / 568 mV | tt / ss_cold / ff_hot / sf_hot / fs_hot | CI, `sense` |
| Full match above REF at the strobe | 40 mV min | 374 / 354 / 427 / 451 / 264 mV | tt / ss_cold / ff_hot / sf_hot / fs_hot | CI, `sense` |
| REF above a one-bit miss at the strobe | 40 mV min | 438 / 443 / 447 / 440 / 304 mV | tt / ss_cold / ff_hot / sf_hot / fs_hot | CI, `sense` |
| REF against the matching lines from SEN to the slowest decision, share of the smaller margin | 25% max (project row) | 9.2 / 9.8 / 10.9 / 13.1 / 10.7 % | tt / ss_cold / ff_hot / sf_hot / fs_hot | CI, `sense` |
| REF kick minus matchline kick over 200 ps after SEN, share of the smaller margin | 25% max (project row) | 9.4 / 9.7 / 12.9 / 14.7 / 10.2 % (+36 / +35 / +56 / +65 / +27 mV) | tt / ss_cold / ff_hot / sf_hot / fs_hot | CI, `sense` |
| SEN rise, 10 to 90% | 300 ps max (project row) | 140 / 201 / 124 / 135 / 148 ps | tt / ss_cold / ff_hot / sf_hot / fs_hot | CI, `sense` |
| Offset sigma, training on | 5 mV max (3 mV stretch) | 1.20 / 1.08 / 1.16 mV | tt / ss_cold / ff_hot (30 samples each) | CI, `offset` |
| Offset mean, training on | mean plus and minus 3 sigma within 5 mV (project row, pending) | -4.83 / -2.18 / -5.44 mV on the CI offset bench, whose SEN and REF precharge are XSPICE stand-ins and whose REF is a one-slice share | tt / ss_cold / ff_hot | CI, `offset` |
| Offset sigma, training off | no limit | 8.28 / 9.38 / 8.38 mV | tt / ss_cold / ff_hot | CI, `offset` |
| Offset mean, training off | no limit | -6.34 / -3.59 / -7.54 mV | tt / ss_cold / ff_hot | CI, `offset` |
| Untrained over trained sigma | 2 min | 6.88 | tt | CI, `offset` |
| Highest stored body bias | 0.3 V max | 0.160 / 0.166 / 0.154 V | tt / ss_cold / ff_hot | CI, `offset` |
| Lowest stored body bias | -0.5 V min | -0.064 / -0.050 / -0.081 V | tt / ss_cold / ff_hot | CI, `offset` |
| Trainings between the first one and the end of the trained search | 0 | 0 in every sample | tt, ss_cold, ff_hot | CI, `offset` |
| Wrong decisions of the drawn slice at 40 mV either side of REF | 0 | 0 at every corner | tt, ss_cold, ff_hot, sf_hot, fs_hot | CI, `decision` |
| Untrained trip of one slice without mismatch: inputs held, floating at VDD, floating at VDD - 0.4 V | 2, 2 and 5 mV max magnitude (project rows) | -0.27, -0.02, +1.70 / -0.30, -0.25, +0.16 / -0.08, +0.23, +2.02 / -0.14, -0.05, +1.12 / -0.39, +0.17, +2.88 mV | tt / ss_cold / ff_hot / sf_hot / fs_hot | CI, `trip` |
| Model's match minus one-bit miss against its transistor reference | 15% max | 1.74 / 1.95 / 0.30 / 0.19 / 3.56 % | tt / ss_cold / ff_hot / sf_hot / fs_hot | CI, `model` |
| Full match above REF at the strobe, model | 40 mV min (project row) | 403 / 381 / 454 / 489 / 280 mV | tt / ss_cold / ff_hot / sf_hot / fs_hot | CI, `model` |
| REF above a one-bit miss at the strobe, model | 40 mV min (project row) | 399 / 386 / 392 / 391 / 274 mV | tt / ss_cold / ff_hot / sf_hot / fs_hot | CI, `model` |
| Full match above REF at the strobe, the model bench's transistor reference | 40 mV min (project row) | 380 / 358 / 422 / 450 / 262 mV | tt / ss_cold / ff_hot / sf_hot / fs_hot | CI, `model` |
| REF above a one-bit miss at the strobe, the model bench's transistor reference | 40 mV min (project row) | 409 / 395 / 426 / 428 / 274 mV | tt / ss_cold / ff_hot / sf_hot / fs_hot | CI, `model` |
| A reference line's capacitance against a matchline's | 1.975 to 2.025 (project row) | 2.004 / 1.988 / 2.005 / 1.997 / 2.012 | tt / ss_cold / ff_hot / sf_hot / fs_hot | CI, `model` |
| Logic bench failures, outputs unknown after reset | 0, 0 | 0, 0 | Icarus | CI, `logic` |
| Routed controller: worst setup and hold slack, routing violations | 0 ns min, 0 ns min, 0 | 0.00 ns, 0.01 ns, 0 | slow and fast libraries, 5% derate | CI, `flow` |
| Routed controller: largest borrowed share of a latch's lending window | 50% max (project row) | 37.4 % | slow and fast libraries | CI, `flow` |
| Routed controller: least input hold after the CLK edge at the pins that meets every hold check | 1.89 ns max (slow) and 0.55 ns max (fast), the datasheet's hold (project rows) | 1.77 / 0.54 ns | slow / fast libraries, 5% derate, CLK driven by a buf_1 | CI, `flow` |

Every match bit is right at every corner, and the sense margins hold with more than 200 mV to spare at the worst
corner (fs_hot), in a search right after a write and in one right after a search alike. With REF's side of the
slice now carrying the same load as ML's, the reference lines were refit to sixteen matchlines, and REF sits
about 30 mV above the midpoint of a full match and a one-bit miss at tt (match margin 374 mV, miss margin
438 mV). The four-stage step pulse lets every slice's losing body step in the power-up training at every
corner. The slice alone now trips within 0.3 mV of zero with its inputs held or floating at VDD, so the training
has little left to remove. The trained mean of -5.44 to -2.18 mV comes from the CI offset bench, whose SEN and
REF precharge are XSPICE stand-ins and whose REF is a one-slice share of the reference net, and keeps the trained
mean's row open (pending list); the whole-macro tester run read a mean trip of -0.44 mV. The spread of REF at SEN
over the pattern comes mostly from the strobe's scatter of about 15 ps between searches at the bench's time-step
tolerance (failure notes). The routed controller's setup slack of 0.00 ns is a key latch input that borrows into
the latch's window, at most 38% of it. The parts not built yet and the open items are listed with their reasons
in `signoff/pending`, which CI prints.

An all-miss search takes 17.33 pJ at tt, against the specification's 15 pJ (CI, `energy`: 17.3253 pJ). The
energy bench runs two decks and adds them, each integrating its own supply over the last of three back-to-back
searches after the power-up training (`sapcam.energy_bench`). The macro's deck (`benches/energy.sp`) runs the
controller through d_cosim, which draws no supply current. The controller's deck (`benches/controller_energy.sp`)
runs the routed controller from `make flow` as the kit's transistor cells, each net loaded by its routed wire from
the flow's SPEF (`sapcam.controller_netlist`). The kit's cell netlists carry no junction areas and no internal
wiring, so each transistor is given 0.29 um of diffusion on either side, as the project's own netlists draw it, and
the cells' internal wiring is left out. The controller sits behind the macro's input buffers and drives the first
stages of its output buffers, which sit on a supply of their own since the macro's deck counts them. It trains with
the product's 20-step phases and takes the same key. Its clock tree and its 126 flip-flops and latches switch in
every cycle, and in a run of a variant with each group of its cells on its own supply they drew 85% of its charge.
The macro's own 12.19 pJ is 6.58 pJ in the sense slices, 2.11 pJ in the replica and test gate, 2.02 pJ in the key
gates and search-line drivers and 1.49 pJ in the buffers, match latches and precharge buffer (a run with each block
on its own supply outside CI). The attempts at closing the gap are in the failure notes.

Five faults are planted as patches in `tests/faults/` and run by signoff on a copy of the design: two in the
replica and one in the cell, which the model bench judges, one in the layout and one in the logic. In the CI run
four were caught and the cell's was not. The replica's faults are aimed at the model bench, whose transistor
reference holds the replica, the product's strobe and 16 extracted slices in one search from rest at about a
third of the sense bench's CPU. With two reference misses on each reference line (one per CLSA instead of one
per two) the model's REF-above-miss margin fell to -2.8 / -13.1 / -23.7 / -62.1 / 3.2 mV at tt / ss_cold / ff_hot / sf_hot / fs_hot, and
`model_miss_margin` failed at every corner. With the stop inverter that drives the reference misses' enable taken
from the strobe buffer's first stage instead of its second, the misses are enabled by the inverted strobe: the
transistor reference's full match sat only 4.7 / 4.7 / 4.8 / 5.2 / 4.0 mV above REF, and `reference_match_margin` failed at every
corner. With both compare stacks' search-line devices at L = 0.5 um the model's miss margin fell from about
390 mV to 81 / 140 / 53 / 45 / 52 mV, above the row's 40 mV at every corner, so that fault is no longer caught; it was caught in
the CI run of 2026-12-26 08:15, before the symmetric slice and the refit reference lines (pending list, failure
notes). With the two p-wells of the drawn slice merged, LVS found the two bodies joined.

The controller and self-test have their own bench in Icarus (`benches/logic/`, run by `make logic-bench` and by
signoff as the `logic` bench), around a behavioural array and sense path that can carry a row, column,
search-line or cell defect. It checks every cycle of the training schedule, every host request against READY (held and one-edge
requests at each edge from three cycles before a training start to one after its end, so none is both taken and
dropped and none is lost), test-mode searches through a training with the test gate on in the cycle before each,
and the self-test on a good array and with a row stuck at match, a row stuck at miss, an open column, a column
stuck at zero, a search line stuck low for a key 1 and for a key 0, a compare stack open on the side of a stored
0 and of a stored 1, a cell that holds X whatever is written, and a stored X that compares as a 1. The self-test
must fail on each defect; before its backgrounds were added it passed the last six. A reset test samples every
output bit at each clock edge from reset through a training and a self-test. Both run at a 40-cycle period with
three steps a phase and at the whole-macro benches' 35-cycle period with one step, which put four or five
trainings inside each self-test, and at the product's 1250 cycles and 20 steps. In the CI run the `logic` bench
printed failures = 0 and unknown_outputs = 0. The logic
fault (`tests/faults/bist_ignores_ready.patch`) lets the self-test step on without READY. In a patched copy
`make logic-bench` printed 2662 failures, and signoff's fault run in CI failed `logic_bench` with it.

## CPU time

One thread a run. A whole-macro run holds about 5.7 GB, so CI runs signoff on as many CPUs as memory allows
(four on a 24 GB machine). The CI run above took 235.0 CPU-minutes (user and system time, printed at the end of
`.ci/run`) against the budget of 200, those of 15:56 and 09:22 the same day 247.4 and 280.7, and the one of
2026-12-26 19:15, without the controller's energy run and with a sense run for the plots sharing the machine,
350.7. The budget is not met (pending list). The offset bench's 90 runs take about 56% of it: each run simulates 1336 cycles of 8 ns, at about
114 time points a cycle and 3.6 Newton iterations a point, over the 84 transistors of the slice, the step pulse
and REF's precharge, two thirds of it in device evaluation. The cuts tried on it without fewer samples, corners
or rows moved the trained trips or the bodies, and only KLU was kept (failure notes). The CI run of 2026-12-26
08:15 took 181.4 CPU-minutes, on a machine about twice as fast by the same design's flow and offset runs, before
the slice took REF's dummies and the step pulse its four-stage width. The table gives each run's wall time in this
run, which is close to its CPU time except in the fault runs, where signoff ran a fault's five corners at once.
The controller's energy run holds about 7 GB, about 700 kB a transistor as in the macro's runs.

| Bench | Content | Runs in CI | Time a run | Total |
|---|---|---|---|---|
| `search` | whole macro from a VDD ramp: power-up training, 16 writes, 24 searches, a periodic training (62 cycles) | 5 | 638 to 697 s | 56.4 min |
| `sense` | preloaded macro, reset with TRAIN_OFF, a write and two mixed searches back to back (13 cycles) | 5 | 104 to 108 s | 8.8 min |
| `energy` | preloaded macro, training, three all-miss searches; the routed controller as transistors, the product's training and the same three searches (55 cycles) | 1 | 241 s + 857 s | 18.3 min |
| `offset` | one extracted slice with the controller and the step pulse: training, 10 us of searches, a nine-strobe trip search, then again with TRAIN_OFF | 90 | 80 to 99 s | 131.6 min |
| `decision` | the extracted slice trained, then 24 strobes at 40 mV either side of REF | 5 | 8 to 11 s | 0.7 min |
| `trip` | the extracted slice untrained, a trip search with inputs held, floating, and floating 0.4 V low | 5 | 20 to 21 s | 1.7 min |
| `model` | seven small block runs and a transistor reference of two rows, replica and 16 extracted slices | 5, and 15 for its three circuit faults | 29 to 37 s (clean runs) | 2.8 min (clean runs) |
| `logic` | the controller and self-test in Icarus, bench and reset test at three training periods | 1, and 1 for its fault | a few seconds | under 0.1 min |
| `flow` | the controller through the stock OpenROAD flow, which `make test` runs before signoff, then its timing at slow and fast in signoff | 1 | 290 s + 2 s | 4.9 min |

The whole-macro benches use a controller build with one step a phase and a 35-cycle period, so each training
takes 4 cycles; the offset and decision benches run the product's 20 steps a phase. In every bench the
controller's outputs follow its inputs by 100 ps. The search and sense benches run at ngspice's analog time-step
tolerance (7) instead of the 1 it sets for decks with XSPICE devices, which halved the search run; the energy
and offset benches keep 1, since at 7 the offset bench's trained trips moved by up to 1.3 mV. The offset bench
solves with KLU.

## Error-and-noise model

`sapcam/model.py` predicts the levels of a full match, a one-bit miss and REF at the sense strobe, the margins of
the two lines to REF, and from these margins the chance that a matching row is read as a miss and that a missing
row is read as a match. The `model` bench (`sapcam/model_bench.py`) takes every parameter from block runs at the
same corner, on the netlists that signoff gives it (the extracted slice; the cell, drivers, replica and step
pulse generator as schematics).

| Parameter | Block run |
|---|---|
| One-miss current, and a reference line's net current, against line and search-line voltage | nested DC sweep of one cell with a cared 0 under SL, and of one reference line |
| Leakage of a full-match row with every stack off, keeper current | DC sweeps of 16 matching cells, and of the slice with its precharge off |
| Matchline and reference-line capacitance against voltage, precharge kicks | each line drained by a constant current after its precharge lets go |
| Search-line edge, strobe time (SL 50% to SEN 50%) | the replica behind its key gate and the precharge buffer, with 16 slices on SEN and REF |
| REF-minus-ML kick at SEN | the transistor reference below, REF against its full-match line over the 200 ps after SEN |
| Trim step | one slice strobed with its inputs 60 mV apart, both step pulses fired, times the body-to-gate ratio from a DC balance of the input pair |
| Body capacitance, body droop over 10 us | a known charge on one body; a trained slice (one body at 0.15 V) with the clock stopped |
| CLSA noise (an estimate) | `.noise` of the input pair at its strobe bias, integrated from 100 kHz to 5 GHz |

Each line follows C(V) dV/dt = -I(V) - I_stack(V, V_SL(t)) from VDD plus its precharge kick, up to the strobe.
After training, the offset of a row is uniform within one trim step about a systematic mean. The ML side steps
last and stops as soon as it overtakes REF, so the mean leans half a step toward ML, and the REF-minus-ML kick over
the 200 ps after SEN, measured on the transistor reference, is counted whole against the margin on the side that it
favours. A row whose untrained offset (from the
kit's matching constant for the 4/0.5 input pair, 3.96 mV) lies beyond the 20-step range keeps the excess. The
droop counts against the margin, and kT/C on both body capacitors and the CLSA noise add as a Gaussian. The
rates are printed as base-10 logarithms, because they lie far below the smallest number a double can hold. A
row's rate is for one search, and the macro's is for a search in which all 16 rows could err alike.

The bench checks the model against a transistor reference of its own: two rows of 16 cells (a full match with
every bit cared and a one-bit miss) on the clock buffer, key gates and search-line drivers of the macro, the
replica and 16 extracted slices, read at the SEN 50% crossing. Each search line carries the two rows and one
lumped gate for the 14 rows left out, and the 14 other slices have their matchlines at VDD.

The figures below are from the CI run's `model` bench (block runs on the schematic cells and the extracted slice;
the last two rows are the model's own).

| Figure | tt | ss_cold | ff_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|
| SL to SEN, ns | 0.394 | 0.596 | 0.305 | 0.342 | 0.506 |
| Matchline capacitance at VDD - 0.4 V, fF | 47.4 | 46.8 | 47.0 | 46.3 | 48.7 |
| Reference line against matchline capacitance | 2.004 | 1.988 | 2.005 | 1.997 | 2.012 |
| One-miss current at VDD - 0.4 V, uA | 104.5 | 67.1 | 147.2 | 138.9 | 57.7 |
| Trim step, gate-referred, mV | 3.76 | 3.10 | 4.54 | 4.50 | 3.31 |
| Training's lean toward ML, mV | 1.88 | 1.55 | 2.27 | 2.25 | 1.66 |
| REF-minus-ML kick at SEN, transistor reference, mV | 57.9 | 66.9 | 59.5 | 62.2 | 48.0 |
| Body droop over 10 us, gate-referred, mV | 0.006 | 0.005 | 0.281 | 0.305 | 0.213 |
| CLSA noise (estimate), mV rms | 0.61 | 0.53 | 0.68 | 0.69 | 0.76 |
| Match minus one-bit miss, model / transistors, mV | 802 / 788 | 767 / 753 | 846 / 848 | 880 / 878 | 555 / 535 |
| log10 of the macro's miss and false-match rates | -54701, -100076 | -58760, -130864 | -59852, -78494 | -68118, -76317 | -14259, -29762 |

With margins of 240 mV or more against less than 1 mV of random error, the sense path itself does not err at
any corner; an error would need a circuit fault or an offset far outside what the kit's mismatch gives. The
model's REF sits 25 to 37 mV below the transistors' at every corner, and its lines within 22 mV of theirs. Some
effects are left out or simplified, and we list them so that the rates are read with care:

- The droop is simulated with the clock stopped. Searches kick the bodies through the input pair in every
  cycle, which this run leaves out, so the droop of a running macro may differ.
- The untrained sigma is the input pair's share only. The offset bench measured 8.3 to 10.3 mV untrained, since
  the latch adds its own mismatch. It enters only through the rows beyond the trim range, which stay negligible
  at either value.
- The CLSA noise comes from the pair alone at its strobe bias, with its drains at VDD, and the latch's own noise
  is left out.

Two project rows hold the model's margins to the specification's 40 mV. The planted fault
`tests/faults/long_compare_device.patch` draws the search-line device of both compare stacks at L = 0.5 um. The
one-miss current at fs_hot fell from 57.7 to 34.5 uA. In the CI run's fault run the model put its REF-above-miss
margin at 39.3 / 98.9 / 5.9 / -5.2 / 23.6 mV (its transistor reference 37.5 / 97.0 / 4.9 / -3.3 / 16.5 mV) at
tt / ss_cold / ff_hot / sf_hot / fs_hot, so `model_miss_margin` failed at four corners.

## Sense slice layout

`make layout` draws `sense_slice` with Magic from the kit's device generators (`layout/sense_slice.tcl`): the
input pair mirrored about the slice's axis with two dummies each, each input device in its own p-well in one
deep n-well, the two MIM capacitors alike over the pair, the leak diodes in the substrate beside it, and the
matchline precharge and keeper. The slice is drawn as two mirror halves, so REF carries the same devices and
wiring as ML: a dummy precharge with its gate tied off, the keeper's inverter, and in place of the keeper's long
pfet a pfet capacitor with source and drain on REF and its gate on that inverter's output, which gives REF the on
keeper's channel without a path to VDD in test mode. Each half has its own packet charge inverter, and OUT and
OUTB cross at the axis so that each couples alike to the control tracks. The cell is 54.40 x 24.00 um (six 4.0 um
rows of the array's estimated cell). signoff checks it in `signoff/slice.toml`: Magic's and the kit's KLayout DRC,
LVS with Magic and netgen, a capacitance-only extraction (260 fF of wiring, about 25 fF of it on each body), the
decision bench, and the untrained trip of one slice without mismatch with both inputs held, both floating at VDD
and both floating 0.4 V below VDD (`benches/slice_trip.sp`), each held by a project row.

The p-well of each input device forms a junction with the deep n-well, which sits at VDD. The kit's diode card
for it pumps charge into a kicked floating node (`tests/cases/pw2dn_pump.sp`), and an ideal capacitor in the
schematic fails LVS, so the junction is carried in the simulated netlist only. `make extracted` extracts the
flat slice with Magic (`layout/extract.tcl`), measures each isolated p-well on the GDS (25.39 um2 and 20.16 um),
and adds a linear capacitor from each body to VDD of the card's value at 1.8 V of reverse bias with the body at
0 V, 11.38 fF at typical (`sapcam/well_junction.py`). Both configurations name this netlist as the slice's
extraction; signoff checks that it is the schematic's circuit and holds at least the capacitance that Magic
finds, and LVS still compares the drawing with the schematic. The capacitor keeps its typical value at every
corner. The junction's leakage is bounded by hand from the card's js and jsw at about 0.5 pA at 85 C, about
0.03 mV in 10 us on a body.

![Sense slice layout](doc/sense_slice.png)

The decision bench (`benches/decision.sp`) trains the extracted slice with the controller through d_cosim and
then strobes it 24 times with its matchline 40 mV above and 40 mV below REF. The layout fault
(`tests/faults/merged_body_wells.patch`) merges the two p-wells, so the two bodies become one node; LVS catches
it.

## Getting started

The project needs ngspice 45 with d_cosim, Icarus Verilog, Magic, netgen and KLayout, the sky130A kit under
`$PDK_ROOT`, Python 3, and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from
`signoff` is a sign-off; SIGNOFF OPEN means every failing item is on the pending list in `signoff/pending`.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make search` | installs the Python packages (numpy, scipy, pytest), builds the controller, the stimuli and the slice's layout, then runs the whole macro searching its test pattern at typical and prints the match vectors |
| `make test` | the test command: builds the slice's layout and extraction and the routed controller with its transistor netlist, then runs pytest and `signoff run` on each configuration in `signoff/` |

`.ci/run` installs the Debian packages it is missing and the Python packages, checks for ngspice 45 or newer and
the kit, runs `make test`, and prints the CPU time of the whole run.

## Outside CI

These runs load the kit's corner models themselves, with the same simulator settings as signoff, and are
recorded here from their last run.

**Stopped clock.** `make stopped` solves the operating point of one slice with the clock stopped (SEN, DIS, CHG
and STEP low, PARK high, ML and REF at VDD) at the five corners, at gmin 1e-15, 1e-18, 1e-21 and 1e-24. The
bodies rest where the leak diodes to VSS balance the pair's drain and source junctions in the p-wells. In the
run of 2026-12-25 14:37 (schematic slice) both bodies agree within 0.01 mV:

| Corner | gmin 1e-15 | 1e-18 | 1e-21 | 1e-24 |
|---|---|---|---|---|
| tt | 8.87 mV | 6.28 mV | 6.28 mV | 6.28 mV |
| ss_cold | 521 mV | 79.7 mV | 2.60 mV | 2.56 mV |
| ff_hot | 5.04 mV | 5.04 mV | 5.04 mV | 5.04 mV |
| sf_hot | 4.59 mV | 4.59 mV | 4.59 mV | 4.59 mV |
| fs_hot | 5.40 mV | 5.39 mV | 5.39 mV | 5.39 mV |

At -40 C the real leaks are attoamperes, below what gmin 1e-15 carries across the reverse-biased junctions, so
the cold point settles only at 1e-21 and below (0.03 mV between 1e-21 and 1e-24). Without the diodes the fs_hot
bodies rest at 1.36 V.

**Retention.** `make retention` trains one slice at ff_hot (kit ff models, nominal passives, schematic slice)
and stops the clock for 100 us. In the run of 2026-12-25 13:47 body_ref went from 58.9 mV to 62.7 mV after 10 us
and 54.5 mV after 100 us, and body_ml from 15.6 mV to 19.7 mV and 17.6 mV. Both rise by about 4 mV within 3 us
of the stop, which is coupling from the pair's drains and tail settling, not leakage, and moves their difference
by only 0.36 mV over the 10 us of a training period.

**Crossings.** `make crossings` runs the shortest bench of each block, `sense` for the macro and `decision` for
the slice, on the extracted slice at the combinations the corners leave out, and compares each figure with its
row. The sense bench takes the worse of its search after a write and its search after a search. In the runs of
2026-12-26 08:08 to 08:15 (mended replica) every figure met its row, and the drift of REF against the matching
lines during the decision stayed within 6 to 14% of the smaller margin, against the project row's 25%:

| Crossing | Match minus miss | Match above REF | REF above miss | Kick | Drift, share of margin | SEN rise | Slice decision errors |
|---|---|---|---|---|---|---|---|
| ss, -40 C, 1.98 V, high res and cap | 857 mV | 427 mV | 430 mV | +41 mV | 6.9% | 144 ps | 0 |
| ff, 85 C, 1.62 V, low res and cap | 738 mV | 385 mV | 350 mV | +37 mV | 13.2% | 156 ps | 0 |
| sf, 85 C, 1.62 V, low res and cap | 810 mV | 429 mV | 375 mV | +32 mV | 12.9% | 190 ps | 0 |
| fs, 85 C, 1.98 V, high res and cap | 661 mV | 338 mV | 322 mV | +22 mV | 6.2% | 125 ps | 0 |
| ff, 85 C, 1.98 V, high res and cap | 849 mV | 448 mV | 399 mV | +54 mV | 11.4% | 128 ps | 0 |
| ss, -40 C, 1.62 V, low res and cap | 770 mV | 377 mV | 392 mV | +30 mV | 9.6% | 209 ps | 0 |

**Training with the product's phases.** The whole-macro benches use a controller build with one step a phase.
`make training` runs the whole macro at tt with the product's 20-step phases and a period shortened to 50
cycles, so that a periodic training falls inside a run of 102 cycles: reset training, two searches, the periodic
training, and the same two searches. In the run of 2026-12-25 13:08 to 13:43 (extracted slice, 32 min of CPU)
all four match vectors were right, MATCH held through the training, and every slice's bodies ended the second
training within 0.67 mV of where the first left them (body_ref about -12 mV and body_ml about -42 mV, read when
CLK falls in the last TRAIN cycle, alike on all 16 slices since this run has no mismatch). Bodies ending below
VSS mean that no packet reached them: this run had the step pulse that was later found too short for its load
(failure notes), and it has not been repeated since.

**Training on the product's strobe.** `make training-case CORNER=...` runs `tests/cases/train_strobe.sp`: the
reset training with the product's 20-step phases through the replica, the step pulse generator and one extracted
slice, with the other 15 slices' load on SEN and the step lines. It prints the steps of each side, the losing
strobes that passed no packet and the largest step. In the runs of 2026-12-26 12:38 (symmetric slice, four-stage
step width) the losing body stepped in every losing strobe, 18.4 mV a step at ss_cold and 21.9 mV at tt; with the
two-stage width, 20 losing strobes at ss_cold passed no packet (runs of 11:31 to 11:39).

**Tester procedure.** `make tester` runs the tester's procedure on the whole macro at tt (extracted slice on every
matchline, the kit's mismatch with seed 1, the product's 20-step training, a 108-cycle training period): TEST_REF
high, an all-masked search every cycle, VREF_EXT stepped up by 1 mV from VDD - 6 mV to VDD + 26 mV after the
reset training, the same sweep again with the periodic training inside it, and after a reset with TRAIN_OFF a
sweep by 2 mV from VDD - 36 mV to VDD + 56 mV (`sapcam/tester.py`, `benches/tester.sp`). Each row's trip point,
less the mean of all 16, is its offset. In the run of 2026-12-25 18:22 to 19:11 (49 min of CPU, on the commit
before the self-test was merged) every row tripped once in each sweep. With training on the mean trip was
-0.44 mV and the rows' offsets had a sigma of 1.65 mV (-2.06 to +3.94 mV); the training inside the sweep moved no
trip point; with TRAIN_OFF the mean trip was +5.88 mV and the sigma 7.48 mV (-14.88 to +11.12 mV). A first run
without mismatch gave every row the same trip (+4.50 mV trained, +5.00 mV untrained), so it said nothing about
rows and was repeated with mismatch.

**Offset with search traffic.** `make offset-traffic CORNER=... SAMPLES=...` judges the offset rows on
`benches/offset_traffic.sp`. There the slice takes SEN from the product's strobe pulse generator and buffer,
STEP from the product's step pulse generator and REF through the product's test gate. PRE_B, the search lines
and the timing line come from timed sources with the product's delays at the corner, REF's node carries a
sixteenth of the reference net with its share of the reference miss, and the hold before the trip search is
searches in normal mode in which the sampled row matches and misses in turn. A run costs about 2.2 times the CI
bench's, which CI's budget does not hold (pending list). Its trips are now found by `sapcam.trip_check`, as
the CI bench's are; the runs below found them with the deck's own check, which ordered every strobe without
slack, and the bench has not been run since. Without mismatch, on the symmetric slice (runs of
2026-12-26 12:53 to 13:03):

| Corner | Trained | Untrained | Kick at SEN | Bodies |
|---|---|---|---|---|
| tt | -7.45 mV | -10.02 mV | 56.3 mV | -0.066 to +0.022 V |
| ss_cold | -4.86 mV | -7.84 mV | 55.7 mV | -0.051 to +0.019 V |
| ff_hot | -7.61 mV | -11.70 mV | 63.0 mV | -0.086 to +0.027 V |

On 30 samples at tt, before the symmetric slice and the four-stage step width (run of 2026-12-26 11:19 to 12:44,
165 CPU-minutes), the trained sigma was 1.41 mV (mean -1.14 mV), the untrained sigma 6.40 mV (mean +11.39 mV) and
every offset row was met. The means of this bench and of the CI bench follow their stand-ins for the rest of the
column, so neither is the product's trained mean; the whole-macro tester run below read a mean trip of -0.44 mV.

**Offset on the whole product path.** `make strobe-path` runs `benches/offset_product.sp`, the slice behind the
product's replica, key gate, clock buffer, test gate, step pulse generator and output buffers, against the CI
bench, without mismatch at the three offset corners. A run now takes about 2400 s of CPU. With the four-stage
step width, before the symmetric slice, it read +4.38 mV trained and +15.84 mV untrained at tt (run of
2026-12-26 11:38) and +5.09 and +12.22 mV at ss_cold (10:51). It has not been run on mismatch seeds.

**Offset at the decision point.** `make decision-point` runs `benches/decision_point.sp` on the CI offset
bench's 30 seeds at tt and without mismatch at the three offset corners: the slice on the product's strobe as in
the traffic bench, with the trip searched in normal mode, REF falling as in a search and the sampled row's miss
set by the tester's search-line level. The trip is REF - ML at SEN's mid-point. In the run of 2026-12-26 12:36 to
13:11 (169 s of CPU a run) it was -121.6 mV trained with a sigma of 6.0 mV and -115.4 mV untrained with a sigma
of 9.0 mV, and -119.2 and -116.8 mV without mismatch. Read at SEN, the trip carries a large systematic term
because ML still falls about 1 mV/ps while the latch decides, so the means are compared with the run without
mismatch (-2.4 mV trained, +1.8 mV untrained). The seeds also draw the mismatch of the strobe, the reference share
and the step pulse, which the product's rows share, and REF at SEN alone correlates 0.85 with the trained trip.
The ss_cold run without mismatch gave no figure (failure notes).

**Mirror pairs.** `make mirror-caps` lists the extracted capacitance of each REF-side node of the slice against
its ML-side mirror (REF and ML, the pair's drains, OUT and OUTB, the bodies) and their couplings to PARK, DIS,
CHG, SEN and the step lines. In the extraction of 2026-12-26 11:23 REF carries 10.24 fF against ML's 9.73 fF and
every coupling agrees within 0.06 fF.

**Reference enable.** `make replica-case CORNER=...` runs `tests/cases/replica_enable.sp`: the replica behind its
key gate and clock buffers with 16 extracted slices on REF and SEN and every row matching, searching at 4, 12 and
20 ns, idle through a write cycle at 28 ns and searching again at 36 and 44 ns. It prints the enable of the
reference misses just before each search, REF at SEN's mid-point, SEN's 10 to 90% rise and the time from SEN's
mid-point to the enable's. In the runs of 2026-12-26 07:21 (schematic replica, extracted slices) the enable was
at VDD before every search at the five corners and at the four crossings of supply against process and
temperature:

| Corner | SEN rise | Enable falls after SEN | REF at SEN, second to fifth search |
|---|---|---|---|
| tt | 133 to 135 ps | 21 to 22 ps | 1.438 to 1.441 V |
| ss_cold | 187 to 191 ps | 29 ps | 1.281 to 1.286 V |
| ff_hot | 119 to 121 ps | 16 ps | 1.559 to 1.561 V |
| sf_hot | 137 to 139 ps | 18 ps | 1.528 to 1.530 V |
| fs_hot | 138 to 141 ps | 33 to 34 ps | 1.375 to 1.378 V |
| ss, -40 C, 1.98 V, high res and cap | 131 to 134 ps | 21 ps | 1.590 to 1.593 V |
| ff, 85 C, 1.62 V, low res and cap | 142 to 143 ps | 22 to 23 ps | 1.270 to 1.273 V |
| sf, 85 C, 1.62 V, low res and cap | 169 to 171 ps | 24 ps | 1.224 to 1.227 V |
| fs, 85 C, 1.98 V, high res and cap | 115 to 116 ps | 24 ps | 1.668 to 1.670 V |

The search after the write reads 1.6 to 4.5 mV below the back-to-back searches. The first search starts from the
deck's operating point and reads 8 to 21 mV lower still. Before the hold latch's pull-down was cut in the
precharge, the same deck at ss_cold (run of 2026-12-26 06:22) left the enable at 0.78 V before every search that
followed a search, REF stood at 1.637 V at SEN against 1.232 V in the first search, and SEN rose in 530 to 546 ps.

**Self-test on the whole macro.** `make bist CORNER=...` runs the whole macro at one corner (extracted slice on
every matchline) from a VDD ramp through the power-up training and then the self-test, with the whole-macro
benches' controller build, so four periodic trainings fall inside the self-test and its match vectors come back
through the MATCH input buffers. The corner sets the kit's process, supply, temperature and res and cap cards as
signoff's corners do. In the runs of 2026-12-26 06:33 to 08:07 BIST_PASS was high at the end at all five
corners, with BIST_DONE at 1440.3 to 1440.5 ns, 167 cycles after the edge that took BIST_START, and READY high
again:

| Corner | BIST_DONE | BIST_PASS | CPU |
|---|---|---|---|
| tt | 1440.4 ns | high | 34.2 min |
| ss_cold | 1440.5 ns | high | 34.5 min |
| ff_hot | 1440.3 ns | high | 35.1 min |
| sf_hot | 1440.4 ns | high | 34.5 min |
| fs_hot | 1440.4 ns | high | 31.5 min |

Before the replica's enable was mended, the self-test at ss_cold (kit ss models at -40 C and 1.62 V, typical res
and cap) ended with BIST_PASS low, with ten wildcard searches returning too few matches (design review, RV20).

## Before a release

These items stand between the macro and a release; the first two are on the pending list that CI prints.

- The CI offset bench makes SEN and the reference precharge from digital stand-ins. The bench on the product's
  strobe, step pulse and test gate with search traffic costs about 2.2 times as much a run and runs outside CI,
  and the whole product path has not been run on mismatch seeds.
- The trained mean's row is judged on the CI offset bench, whose SEN and REF precharge are XSPICE stand-ins and
  whose REF is a one-slice share. There it reads -4.83 / -2.18 / -5.44 mV at tt / ss_cold / ff_hot and the row
  is missed. A half-size last packet would take out the training's lean of half a step toward ML, and is not
  built.
- The decision-point run has no figure at ss_cold, and its seeds mix the row's mismatch with that of the blocks
  that the rows share.
- Only the sense slice is drawn. The array, the drivers, the replica, the periphery and the step pulse generator
  are schematics with estimated wire loads, and the macro has no layout, abstract or timing view.
- The test-mode search right after a self-test, where TEST_EN now rises with READY, has been checked in the logic
  bench only.
- The routed controller is timed at the kit's 1.60 V and 1.95 V libraries, not at 1.62 V and 1.98 V, with one
  nominal RC set, and its hold slack is about 14 ps. With CLK driven as the SDC drives it, its clock reaches the
  registers 1.89 to 2.15 ns behind the CLK pin at the slow corner (5% derate), which the chip must budget as
  clock latency of the macro's inputs and outputs, and the inputs must be held 1.89 ns after the edge at the
  pins (Pins).
- The well junction's capacitance keeps its typical value at every corner.
- The model's droop is taken with the clock stopped rather than over 10 us of searches, its noise is the input
  pair's alone, and its REF sits 25 to 37 mV below the transistors'.
- The tester procedure has run once, at tt on one mismatch seed.
- An all-miss search takes 17.33 pJ with the routed controller, against 15 pJ (pending list).
- CI took 235.0 CPU-minutes in its last run against a budget of 200 (pending list), about 56% of it in the
  offset bench's 90 runs.
- The offset bench's figures moved in the fourth digit between the CI runs of 2026-12-27 15:56 and 17:15 with
  unchanged decks, while three of its sample decks run again reproduced the later run exactly; the cause is not
  known.
- The planted fault of a long compare device is no longer caught by any row: the design's miss margin of about
  390 mV leaves 45 mV or more with it (pending list).

## Files

| Folder | Contents |
|---|---|
| `spice/` | one block a file; `tcam_array.spice` and `sapcam.spice` are written by `gen_array.py` and `gen_top.py` |
| `layout/` | the Magic script that draws the sense slice |
| `rtl/` | the controller and its self-test (top module `sapcam_ctrl`), run in ngspice through d_cosim |
| `benches/` | plain ngspice decks, one per bench, the offset benches' hosts with their shared controller and trip search, and the logic bench in `benches/logic/` |
| `sapcam/` | behavioural TCAM, test pattern and stimulus writer, raw-file reader, the routed controller's transistor netlist writer, the bench measurements (the offset bench's trip check among them), the energy bench, the crossing, strobe-path and tester runs, and the error-and-noise model with its bench |
| `flow/` | the controller through the stock OpenROAD flow on sky130hd, and its timing at slow and fast |
| `tests/` | pytest tests, own cases in `tests/cases/`, the planted faults in `tests/faults/` |
| `signoff/` | the two configurations, the locked limits and the pending list |
| `doc/` | design review, design failures, and the layout picture with the script that draws it |
