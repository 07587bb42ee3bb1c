# Sapcam

Sapcam is a 16-entry by 16-bit ternary CAM hard macro for a sky130 microcontroller. Each entry holds a
protection region as a value and a don't-care mask, and every bus address is compared with all 16 entries in
one clock cycle. The matchlines are precharged high and sensed at small swing by current-latch sense amplifiers
(CLSA). Each CLSA input pair sits in two isolated p-wells over deep n-well, and a body bias stored on MIM
capacitors cancels its offset. The bias is trained at power-up and every 10 us while searches are held off.

The circuits are hand-written SPICE on sky130A, the controller is SystemVerilog run in ngspice through d_cosim
and Icarus Verilog, and the measurements are Python.

## Block diagram

```
 KEY, KMASK ──► input latches ─► key gates ─► SL drivers (32) ─► SL/SLB[15:0] ───────────┐
 ADDR, WDATA, WMASK ──► input latches ─► WL decoder, BL drivers ─► 16 x 16 array of 16T cells
                                                                      │ ML[15:0]
            replica SL driver ─┬─► reference net (8 lines of 2C, one miss each) ─► REF ─┤
                               └─► timing line (one miss) ─► SEN pulse                   │
 VREF_EXT ─► test gate (test_en) ─────────────────────────────────────────────► REF      │
     sense slice x16: precharge, keeper, CLSA, body trim ─► match latches (search only) ─► MATCH[15:0]
 CLK, RST_N, SEARCH, WRITE, TRAIN_OFF, TEST_REF ─► controller ─► sclk, wclk, TSTROBE, CHG, PARK, DIS,
                                                                 phase A/B ─► step pulse ─► STEP_REF, STEP_ML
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
| READY | out | low from one cycle before a training until it ends |
| TEST_REF, VREF_EXT | in | tester override of the sensing reference (VREF_EXT is analog) |
| TRAIN_OFF | in | skips TRAIN after DISCHARGE, for offset measurement |
| BIST_START, BIST_DONE, BIST_PASS | in, out, out | self-test; not built yet, outputs tied low |

Every input is held by a latch that is transparent while CLK is low, so inputs must be set up before the
rising edge and may change right after it. A request is taken at a rising edge only if READY was high in the
cycle before that edge. SEARCH with WRITE performs the write and leaves MATCH unchanged.

## Operation

While CLK is low the matchlines, the replica lines and the CLSA outputs are precharged. In a search cycle the
rising edge releases the precharge and each unmasked key bit raises SL (key 1) or SLB (key 0). A cell that
stores the opposite value pulls its matchline down through a two-transistor stack (data device next to the
matchline). The reference net, eight replica lines of twice a matchline's capacitance with one miss each, falls
at half the rate of a one-bit miss. A timing line with one miss starts SEN, a self-timed pulse of about 1.2 ns,
and each CLSA compares its matchline with REF. A latch per row, enabled only in search cycles, holds MATCH.

At reset and every 1250 cycles the controller runs a training: two DISCHARGE cycles reset both body nodes of
every CLSA to VSS, then 40 TRAIN cycles strobe the CLSAs with both inputs at VDD. In each TRAIN cycle a charge
packet of about 1 fF is shared onto the body of the losing side, REF side for the first 20 cycles and ML side
for the next 20.

## Results

All figures are from schematic simulations on sky130A; no layout is drawn yet. "CI" means the `.ci/run` that
started at 04:51 on 2026-12-25 in a clean clone of this design (the figures are read from its
`build/signoff/sapcam/` folder). signoff prints the offset sigma of the worst corner and the two typical ones;
the training-on sigma at ff_hot and the training-off sigmas at ss_cold and ff_hot were computed here from the
`vos_on_mv` and `vos_off_mv` that each of the 30 sample runs printed (sample standard deviation).

| Figure | Limit | Value | Corner | Run |
|---|---|---|---|---|
| Wrong match bits over the test pattern | 0 | 0 at every corner | tt, ff_hot, fs_hot, sf_hot, ss_cold | CI, `search` |
| Search delay, search line 50% to CLSA output 90% | 3.0 ns max (2.0 ns at tt) | 0.597 / 0.485 / 0.560 / 0.795 / 0.849 ns | tt / ff_hot / fs_hot / sf_hot / ss_cold | CI, `search` |
| Energy per all-miss search | 15 pJ max | 10.72 pJ | tt | CI, `energy` |
| Full match minus one-bit miss at the strobe | 120 mV min | 857 / 888 / 726 / 832 / 820 mV | tt / ff_hot / fs_hot / sf_hot / ss_cold | CI, `sense` |
| Full match above REF at the strobe | 40 mV min | 405 / 446 / 346 / 429 / 383 mV | tt / ff_hot / fs_hot / sf_hot / ss_cold | CI, `sense` |
| REF above a one-bit miss at the strobe | 40 mV min | 452 / 442 / 379 / 402 / 437 mV | tt / ff_hot / fs_hot / sf_hot / ss_cold | CI, `sense` |
| REF kick minus matchline kick, 200 ps after SEN | printed beside the margins | -37 / -41 / -35 / -53 / -39 mV | tt / ff_hot / fs_hot / sf_hot / ss_cold | CI, `sense` |
| Offset sigma, training on | 5 mV max | 1.29 / 3.47 / 1.75 mV | tt / ss_cold / ff_hot (30 samples each) | CI, `offset` |
| Offset sigma, training off | printed | 30.2 / 33.3 / 29.7 mV | tt / ss_cold / ff_hot (30 samples each) | CI, `offset` |
| Highest stored body bias | 0.3 V max | 0.322 V, 9 of 90 samples above 0.3 V | tt sample 6 | CI, `offset` (missed) |
| Lowest stored body bias | -0.5 V min | -0.019 V | ff_hot sample 12 | CI, `offset` |
| Trainings between the first one and the end of the ramp | 0 | 0 in every sample | tt, ss_cold, ff_hot | CI, `offset` |

Every match bit is right at every corner, and the sense margins hold with about 300 mV to spare at the worst
corner (fs_hot). The highest trained body bias is over its limit on a few samples, and the parts not built yet
(model, logic bench and flow, slice layout, self-test, tester procedure, datasheet) are listed with their
reasons in `signoff/pending`, which CI prints.

Two circuit faults are planted as patches in `tests/faults/` and run by signoff on a copy of the design. With
two reference misses on each reference line (one per CLSA instead of one per two), the CI run found the miss
margin down from 379-452 mV to 62-103 mV over the five corners, still above its 40 mV limit, so the sense rows
do not catch that fault; it is listed as not caught. With the reference misses enabled by the inverted strobe,
a `signoff run --only faults` started at 06:06 on 2026-12-25 in a clean clone found the full match level at or
just below REF at the strobe (-0.1 to -2.1 mV against the 40 mV limit) at all five corners; that partial run
was stopped while it re-ran the clean design for comparison, so its verdict was not reached.

## CPU time

One thread a run. The whole-macro benches hold about 5.5 GB each, so CI runs signoff on as many CPUs as
memory allows (four on a 24 GB machine).

| Bench | Content | CPU a run |
|---|---|---|
| `search` | whole macro from a VDD ramp: power-up training, 16 writes, 21 searches, a periodic training (59 cycles) | 22 to 24 min a corner |
| `sense` | preloaded macro, reset with TRAIN_OFF, one mixed search (11 cycles) | 3 min at tt |
| `energy` | preloaded macro, training, three all-miss searches | 6 min at tt |
| `offset` | one sense slice with the controller: training, 10 us of searches, 128-strobe ramp, then again with TRAIN_OFF | 100 to 125 s a sample |

The times are wall-clock minutes of single `signoff sim` runs made on 2026-12-25, three at a time on this
machine (search at ss_cold, sf_hot and tt; sense and energy at tt), and of the offset samples in the CI attempt
of 2026-12-24; each run is one thread, so its CPU time is about the same. In the CI run of 2026-12-25 the
search runs took 20 to 22 minutes each, four at a time. Before the pattern was written, one
cycle of the whole macro was timed at about 12 s of CPU (15 cycles of reset and training at tt in 182 s). The
first whole search bench, with the product's 42-cycle trainings, took 54 minutes, so the benches' controller
build takes one step a phase (4-cycle trainings) and a 35-cycle period. The offset bench runs the product's
full 20-step phases. In every bench the controller's outputs follow its inputs by 100 ps.

## Getting started

The project needs ngspice 45 with d_cosim and Icarus Verilog, the sky130A kit under `$PDK_ROOT`, Python 3 with
numpy, scipy and pytest, and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from
`signoff` is a sign-off; SIGNOFF OPEN means every failing item is on the pending list in `signoff/pending`.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make search` | builds the controller and the stimuli, then runs the whole macro searching its test pattern at typical and prints the match vectors |
| `make test` | the test command: pytest, then `signoff run` on each configuration in `signoff/` |

`.ci/run` installs the Debian packages it is missing and the Python packages, checks for ngspice 45 or newer, and
runs `make test`.

## Outside CI

`make retention` runs the retention deck at ff_hot with the kit's ff models and nominal passives: one slice is
trained, then the clock stops for 100 us. In the run of 2026-12-25 at 04:52 (schematic, the 100 ps controller
output delay of every bench) body_ref went from 34.1 mV to 36.8 mV and body_ml from 15.4 mV to 18.5 mV. Both
bodies rose by about 3 mV instead of falling toward VSS, so retention is listed as open. An earlier run, made
while the slice was designed and with a 10 ps controller output delay, trained body_ml to 0.2595 V and saw it
rise to 0.2610 V. The crossing runs (slow and cold, fast and hot at low supply, passives against transistors)
have not been made.

## Files

| Folder | Contents |
|---|---|
| `spice/` | one block a file; `tcam_array.spice` and `sapcam.spice` are written by `gen_array.py` and `gen_top.py` |
| `rtl/` | the controller, run in ngspice through d_cosim |
| `benches/` | plain ngspice decks, one per bench |
| `sapcam/` | behavioural TCAM, test pattern and stimulus writer, raw-file reader and the bench measurements |
| `tests/` | pytest tests, own cases in `tests/cases/`, the planted fault in `tests/faults/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review and design failures |
