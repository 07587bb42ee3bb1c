# Sapcam datasheet

Sapcam is a 16-entry by 16-bit ternary CAM hard macro for sky130 microcontrollers. Each entry holds a value and
a don't-care mask, and a search compares a key with all 16 entries in one clock cycle and returns a 16-bit match
vector. The matchlines are precharged high and sensed at small swing by current-latch sense amplifiers (CLSA).
Each CLSA's input pair sits in two isolated p-wells over deep n-well, and a body bias stored on MIM capacitors
cancels the pair's offset. The bias is trained at reset and every 1250 cycles. A test mode lets a tester
override the sensing reference through an analog pin, and a self-test checks the array.

Every figure below names the run that made it and says whether it comes from the model, the schematic or the
extracted sense slice. "CI" is the `.ci/run` named in the README's results.

## Block diagram

```
 KEY, KMASK ──► input latches ─► key gates ─► SL drivers (32) ─► SL/SLB[15:0] ───────────┐
 ADDR, WDATA, WMASK ──► input latches ─► WL decoder, BL drivers ─► 16 x 16 array of 16T cells
                                                                      │ ML[15:0]
            replica SL driver ─┬─► reference net (8 lines of 2C, one miss each) ─► REF ─┤
                               └─► timing line (one miss) ─► SEN pulse                   │
 VREF_EXT ─► test gate (TEST_EN) ──────────────────────────────────────────────► REF      │
     sense slice x16: precharge, keeper, CLSA, body trim ─► match latches (search only) ─► MATCH[15:0]
 CLK, RST_N, SEARCH, WRITE, TRAIN_OFF, TEST_REF, BIST_START, MATCH ─► controller and self-test
                     ─► SCLK, WCLK, TSTROBE, CHG, PARK, DIS, phase A/B ─► step pulse ─► STEP_REF, STEP_ML
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V; the deep n-well ties to VDD |
| CLK | in | precharge while low, search or write while high |
| RST_N | in | asynchronous reset, released synchronously; starts a training |
| SEARCH, KEY[15:0], KMASK[15:0] | in | search request, key, key mask (1 masks the bit) |
| WRITE, ADDR[3:0], WDATA[15:0], WMASK[15:0] | in | write request, entry, value, stored mask (1 stores X) |
| MATCH[15:0] | out | match vector, held until the next search |
| READY | out | low from one cycle before a training until it ends, and during self-test |
| TEST_REF | in | test mode: REF comes from VREF_EXT outside trainings and self-test |
| VREF_EXT | analog in | the tester's reference, VDD - 100 mV to VDD + 100 mV |
| TRAIN_OFF | in | skips TRAIN after DISCHARGE, for offset measurement |
| BIST_START, BIST_DONE, BIST_PASS | in, out, out | self-test start (rising level at a clock edge), done, result |

## Operating conditions

| Parameter | Min | Typ | Max | Note |
|---|---|---|---|---|
| VDD | 1.62 V | 1.80 V | 1.98 V | |
| Junction temperature | -40 C | 27 C | 85 C | |
| Clock period | 8 ns | | | every bench runs at 8 ns with a 50% duty cycle |
| Trainings | | every 1250 cycles | | 10 us at 8 ns; the controller's PERIOD parameter |
| VREF_EXT in test mode | VDD - 100 mV | | VDD + 100 mV | through the test gate, about 1 kohm |

The corners judged are tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C, high res and cap), ff_hot (1.98 V, 85 C,
low res and cap), sf_hot (fast nfet, slow pfet, 1.98 V, 85 C, low res and cap) and fs_hot (slow nfet, fast pfet,
1.62 V, 85 C, high res and cap).

## Timing

All inputs are captured by latches that are transparent while CLK is low and close at the rising edge. A request
is taken at a rising edge only if READY was high in the cycle before that edge, so a request is never both taken
and dropped. SEARCH with WRITE performs the write and leaves MATCH unchanged.

| Parameter | Value | Source |
|---|---|---|
| Inputs, set-up before the rising CLK edge | 7.5 ns as run (inputs change 0.5 ns after the previous edge) | every whole-macro bench; not characterised further |
| Inputs, hold after the rising CLK edge at the pins | 1.89 ns (slow) and 0.55 ns (fast), with CLK driven by a buf_1 as in the controller's SDC and a 5% derate | timing session of `make flow` of 2026-12-27 15:55 on the routed controller, OpenSTA at the slow and fast libraries; the whole-macro benches ran 0.5 ns only with the controller 0.1 ns behind its inputs |
| Controller inputs and outputs, worst slack | setup and hold 0.00 ns and 0.01 ns, at 8 ns with a 5% derate; a key latch input borrows at most 37.4% of its window | routed controller, CI `flow` of 2026-12-27 17:15 |
| Search delay, search line 50% to CLSA output 90% | 0.775 / 1.076 / 0.637 / 0.708 / 1.022 ns at tt / ss_cold / ff_hot / sf_hot / fs_hot | CI `search` of 2026-12-27 17:15, schematic with the extracted slice |
| MATCH valid | before the next rising edge; every bench samples it 0.3 ns before that edge | CI `search` |
| READY low before a training | one cycle | controller |
| Training length | 42 cycles (2 DISCHARGE, 40 TRAIN) | controller |

With CLK driven as the controller's SDC drives every input (a buf_1, standing for the macro's input buffer), the
routed controller's clock reaches its registers 1.89 to 2.15 ns (slow) and 0.55 to 0.63 ns (fast) after the edge
at the CLK pin, early and late ends with the 5% derate (timing session of `make flow` of 2026-12-27 15:55). The
chip's own timing must treat this as clock latency of the macro's inputs and outputs. The SDC counts the inputs'
minimum delay from the register nearest the mean arrival, whose early arrival gives the hold in the table, and
every hold check there is met with 14 ps or more. The least hold that meets every hold check is 1.77 ns (slow)
and 0.54 ns (fast) in the `signoff sim` of `flow` of 2026-12-27 17:13, and two project rows keep it within the
table's figures.

## Electrical characteristics

Whole-macro figures come from the CI run of 2026-12-27 17:15, with the extracted sense slice on every matchline
and the array, drivers, replica and step pulse generator as schematics with estimated wire loads. The sense
figures are the worse of a search right after a write and one right after a search. Offset figures come from one
extracted slice with the controller, 30 mismatch samples at each offset corner.

| Parameter | Limit | tt | ss_cold | ff_hot | sf_hot | fs_hot | Source |
|---|---|---|---|---|---|---|---|
| Wrong match bits over the test pattern | 0 | 0 | 0 | 0 | 0 | 0 | CI `search`, extracted slice |
| Search delay | 3.0 ns max (2.0 ns at tt) | 0.775 ns | 1.076 ns | 0.637 ns | 0.708 ns | 1.022 ns | CI `search`, extracted slice |
| Full match minus one-bit miss at the strobe | 120 mV min | 812 mV | 798 mV | 877 mV | 896 mV | 568 mV | CI `sense`, extracted slice |
| Full match above REF at the strobe | 40 mV min | 374 mV | 354 mV | 427 mV | 451 mV | 264 mV | CI `sense`, extracted slice |
| REF above a one-bit miss at the strobe | 40 mV min | 438 mV | 443 mV | 447 mV | 440 mV | 304 mV | CI `sense`, extracted slice |
| SEN rise, 10 to 90% | 300 ps max (project row) | 140 ps | 201 ps | 124 ps | 135 ps | 148 ps | CI `sense`, extracted slice |
| Spread of REF at SEN over the test pattern | 50 mV max (project row) | 21.5 mV | 33.0 mV | 16.4 mV | 36.7 mV | 21.2 mV | CI `search`, extracted slice |
| Energy per all-miss search, macro with its routed controller | 15 pJ max | 17.33 pJ, not met | | | | | CI `energy` of 2026-12-27 17:15: macro 12.19 pJ (schematic with the extracted slice), controller 5.13 pJ (routed, flow's wiring) |
| Offset sigma, training on, 10 us after training | 5 mV max | 1.20 mV | 1.08 mV | 1.16 mV | | | CI `offset`, extracted slice, 30 samples |
| Offset mean, training on, test mode | | -4.83 mV | -2.18 mV | -5.44 mV | | | CI `offset`, extracted slice, 30 samples, SEN and REF precharge from XSPICE stand-ins and REF a one-slice share |
| Offset sigma, training off | | 8.28 mV | 9.38 mV | 8.38 mV | | | CI `offset`, extracted slice, 30 samples |
| Highest stored body bias | 0.3 V max | 0.160 V | 0.166 V | 0.154 V | | | CI `offset`, extracted slice |
| Lowest stored body bias | -0.5 V min | -0.064 V | -0.050 V | -0.081 V | | | CI `offset`, extracted slice |
| Model's match minus miss against transistors | 15% max | 1.74% | 1.95% | 0.30% | 0.19% | 3.56% | CI `model`, model |
| Full match above REF, model | 40 mV min | 403 mV | 381 mV | 454 mV | 489 mV | 280 mV | CI `model`, model |
| REF above a one-bit miss, model | 40 mV min | 399 mV | 386 mV | 392 mV | 391 mV | 274 mV | CI `model`, model |

The energy per search counts the macro and its routed controller at 1.8 V and 27 C, in back-to-back all-miss
searches after the power-up training, with training excluded. The controller is clocked from VDD in every cycle,
and its clock tree and the clocks of its flip-flops and latches take most of its 5.13 pJ. The 15 pJ of the
specification is not met.

The sense margins at fs_hot (slow nfet, 1.62 V, 85 C) are the smallest, with more than 200 mV to spare. The
spread of REF at SEN comes mostly from the strobe's scatter between searches at the benches' time-step tolerance;
in the first ten searches of the search bench at the tightest tolerance (a run of 2026-12-26 06:57 outside CI,
schematic with the extracted slice) REF at SEN stayed within 8.6 mV at tt. On the same 30 seeds at tt, training
cuts the offset sigma by 6.88 times against training disabled (the specification asks for 2). The offset means
come from the CI offset bench, whose SEN and REF precharge are XSPICE stand-ins and whose REF is a one-slice share
of the reference net, so they are that bench's and not the product's; the whole-macro tester run read a mean trip
of -0.44 mV at tt.

## Training

Two DISCHARGE cycles reset both body nodes of every CLSA to VSS. Forty TRAIN cycles then strobe the CLSAs with
the search lines low and both inputs precharged to VDD. In each TRAIN cycle a charge packet of about 2 fF is
shared onto the body of the losing side, the REF side in the first 20 cycles and the ML side in the next 20, so a
side that overtakes stops stepping and the residual offset is below one step. The bodies stay between
-0.5 V and +0.3 V (CI: -0.081 V to +0.166 V over the 90 offset samples). Each body has a reverse-biased diode to VSS, so with the clock stopped the
bodies rest a few millivolts above VSS at every corner (`make stopped`, README).

## Test mode and the tester procedure

With TEST_REF high, REF comes from VREF_EXT through the test gate and the reference lines' misses and precharge
are off. From the start of DISCHARGE to the end of TRAIN, and during self-test, the gate is off and REF is
precharged as usual, so a training never trims against the tester.

The tester searches with an all-masked key, so every matchline stays at VDD, and steps VREF_EXT from below to
above VDD. A row reads a match while VREF_EXT lies below its trip point and a miss above it. The trip point of
each row, less the mean trip point of all rows, is its offset, so what every row shares drops out. The procedure is
run once with training on, once with a training inside the sweep (which must leave every trip point where it was),
and once after a reset with TRAIN_OFF.

`make tester` runs the procedure on the transistor macro at tt (extracted slice on every matchline, the kit's
mismatch with seed 1, the product's 20-step training and a 108-cycle training period so that a training falls
inside the second sweep). The trained sweeps step VREF_EXT by 1 mV from VDD - 6 mV to VDD + 26 mV, and the
untrained sweep by 2 mV from VDD - 36 mV to VDD + 56 mV. In the run of 2026-12-25 18:22 to 19:11 (49 min of
CPU) every row tripped once from match to miss in each sweep:

| Sweep | Mean trip, VREF_EXT - VDD | Sigma of the 16 rows' offsets |
|---|---|---|
| training on | -0.44 mV | 1.65 mV |
| training on, a training inside the sweep | -0.44 mV | 1.65 mV |
| TRAIN_OFF | +5.88 mV | 7.48 mV |

The training inside the sweep moved no row's trip point (0.00 mV at the 1 mV step). The sigmas include the
step's own quantisation, about 0.3 mV with training on.

## Self-test

A rising BIST_START starts the self-test. READY falls at once and host requests are dropped until BIST_DONE
rises. The self-test writes three backgrounds into every entry and searches each: all X with the all-zeros and
all-ones keys (every row matches), all zeros with the 16 keys of a single 1 and all ones with the 16 keys of a
single 0 (every row misses, each time through one column's cells alone). It then writes the pattern below,
searches each entry with a full-match key, a one-bit-miss key and a wildcard key, 64 writes and 82 searches in
all, and compares each match vector with the one expected. It makes one request a cycle, only where READY would
otherwise be high, so trainings keep their schedule, and TEST_EN stays off until READY rises again. BIST_DONE and
BIST_PASS then hold until the next start or reset, and the array is left holding the pattern. A rising BIST_START
during the self-test is ignored; BIST_START must be low when RST_N is released, or the self-test runs again and
overwrites the host's entries.

| Entry i | Value | Stored X | Key | Key mask | Expected match |
|---|---|---|---|---|---|
| write | {~i, i, ~i, i} (4-bit nibbles) | column i ^ 8 | | | |
| full-match search | | | value with bit i ^ 8 inverted | none | entry i alone |
| one-bit-miss search | | | value with bit i inverted | none | none |

The logic bench (CI `logic`, Icarus) runs the self-test on a behavioural array, where it passes, and with a row
stuck at match or at miss, an open column, a column stuck at zero, a search line stuck low for either key bit, a
compare stack open on either side, a cell that holds X and a stored X that compares as a 1, where it fails. On the
transistor macro at each of the five corners (`make bist CORNER=...`, runs of 2026-12-26 06:33 to 08:07,
extracted slice on every matchline, whole-macro controller build with a 35-cycle training period) BIST_DONE rose
167 cycles after BIST_START was taken, with BIST_PASS high, after four trainings inside the self-test.

## Error-and-noise model

`sapcam/model.py` predicts the matchline levels at the strobe from block runs that the `model` bench makes at
each corner (stack current against matchline and search-line voltage, line capacitances, keeper and leakage
currents, the strobe time from the replica, the trim step and the body droop), and from there the margins and
the miss and false-match rates of a row and of the macro. The offset it uses is the training's residual within
one step, the droop, and, for rows beyond the trim range, the untrained offset from the kit's matching
constants. Noise is an estimate from `.noise` of the input pair at its strobe bias, since ngspice's devices are
silent in transient. The figures below are from the CI run of 2026-12-27 09:22 (block runs on the schematic
cells and the extracted slice; the rates are the model's own).

| Figure | tt | ss_cold | ff_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|
| Strobe time, search line 50% to SEN 50% | 0.394 ns | 0.596 ns | 0.305 ns | 0.342 ns | 0.506 ns |
| One-miss current at VDD - 0.4 V | 104.5 uA | 67.1 uA | 147.2 uA | 138.9 uA | 57.7 uA |
| Trim step, gate-referred | 3.76 mV | 3.10 mV | 4.54 mV | 4.50 mV | 3.31 mV |
| Training's lean toward ML | 1.88 mV | 1.55 mV | 2.27 mV | 2.25 mV | 1.66 mV |
| REF-minus-ML kick at SEN | 57.9 mV | 66.9 mV | 59.5 mV | 62.2 mV | 48.0 mV |
| CLSA noise (estimate) | 0.61 mV | 0.53 mV | 0.68 mV | 0.69 mV | 0.76 mV |
| log10 of the macro's miss rate per search | -54701 | -58760 | -59852 | -68118 | -14259 |
| log10 of the macro's false-match rate per search | -100076 | -130864 | -78494 | -76317 | -29762 |

With margins of 240 mV or more against less than 1 mV of random error, the sense path does not err at any
corner; an error needs a circuit fault or an offset far outside what the kit's mismatch gives. The rates are
printed as logarithms because they lie far below the smallest number a double holds.

## Plots

The plots are made by `doc/plots.py` (`make plots`) from the signoff folder of the CI run of 2026-12-26 19:15
and from `signoff sim signoff/sapcam.toml sense --corner tt` of 19:43 on the same netlists, which keeps its waves
(extracted slice on every matchline). The strobe plot shows the search that follows a search.

![Matchlines and REF around the strobe](plot_strobe.png)

![Offset with training on and off](plot_offset.png)

![Delay and margins against corner](plot_corners.png)

![The model's rates against corner](plot_rates.png)

![Sense slice layout](sense_slice.png)
