.subckt replica SLR_IN TEST_REF PRE_B REF SEN TSTROBE VDD VSS

* REPLICA SEARCH LINE
* One driver with a real search line's load: nine miss gates, seven dummy gates and 64 um of wire.
xdrv SLR_IN slr VDD VSS sl_driver
cslr slr VSS 9.6f $ 64 um of met1 column
xgd0 VSS slr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ compare gate dummy
xgd1 VSS slr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ compare gate dummy
xgd2 VSS slr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ compare gate dummy
xgd3 VSS slr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ compare gate dummy
xgd4 VSS slr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ compare gate dummy
xgd5 VSS slr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ compare gate dummy
xgd6 VSS slr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ compare gate dummy

* REFERENCE DISCHARGE ENABLE
* The reference misses stop when SEN reaches the slices and stay off until the next precharge. A REF that
* kept falling during the strobe starved the losing side of a missing row, whose pull-down runs through the
* REF input device.
xgon_test refgo TEST_REF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ test mode is static
xgon_sen refgo sen_stop VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 8 miss gates and 64 um, timed with xstop
xgop_test refgo_top TEST_REF VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.2436 pd=3.94 ps=1.13 $ stack of three, sets the enable early in the precharge
xgop_pre refgo_mid PRE_B refgo_top VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.2436 as=0.2436 pd=1.13 ps=1.13 $ stack of three
xgop_sen refgo sen_stop refgo_mid VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.2436 as=0.4872 pd=1.13 ps=3.94 $ the strobe in the stack avoids a fight in TRAIN, where PRE_B stays low
cw_refgo refgo VSS 9.6f $ 64 um of met1 along the eight lines

* ENABLE HOLD
* A weak latch holds the enable through the evaluate phase, high until SEN and low after it. Its pull-down
* is cut while PRE_B is low: against the stack at ss_cold it held the enable at 0.78 V through the
* precharge, and the next search's misses barely conducted.
xhold_n refgo_b refgo VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xhold_p refgo_b refgo VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xkeep_n refgo refgo_b keep_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ long channel
xkeep_clk keep_n PRE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ off in the precharge
xkeep_p refgo refgo_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, loses to xgon_sen

* REFERENCE LINES
xref0 REF slr PRE_B TEST_REF refgo VDD VSS replica_line
xref1 REF slr PRE_B TEST_REF refgo VDD VSS replica_line
xref2 REF slr PRE_B TEST_REF refgo VDD VSS replica_line
xref3 REF slr PRE_B TEST_REF refgo VDD VSS replica_line
xref4 REF slr PRE_B TEST_REF refgo VDD VSS replica_line
xref5 REF slr PRE_B TEST_REF refgo VDD VSS replica_line
xref6 REF slr PRE_B TEST_REF refgo VDD VSS replica_line
xref7 REF slr PRE_B TEST_REF refgo VDD VSS replica_line

* TIMING LINE
* The line is about a fifth of a matchline and trips early, because the strobe path behind it takes
* about as long again as the trip itself.
xtpre tl PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtmd  tl VDD tmid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ same stack as a cell miss
xtms  tmid slr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ same stack as a cell miss
* Two cared-on and two cared-off stacks are lumped into one wide pair each, with their summed width, areas and perimeters.
xton  tl VDD ton VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.84 ps=1.42 $ two stacks, data on
xtons ton VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 $ two stacks, data on
xtof  tl VSS tof VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.84 ps=1.42 $ two stacks, data off
xtofs tof VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 $ two stacks, data off
ctl tl VSS 3f $ 20 um of met1

* STROBE
xstrobe tl TSTROBE SEN sen_stop VDD VSS replica_strobe

.ends replica

.subckt replica_strobe TL TSTROBE SEN SEN_STOP VDD VSS

* STROBE PULSE
* TSTROBE raises fire as the timing line does, so a training strobe rises through the same pair and buffer
* as a search, and the bodies are trimmed against the edge that a search gives.
xtsi tstrobe_b TSTROBE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtsn tstrobe_b TSTROBE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtrp fire TL VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trip point above VDD/2
xtsp fire tstrobe_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small, keeps its drain off the search's fire
xtrn fire TL ntl VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ trip point above VDD/2, no more load on TL
xtsm ntl tstrobe_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.0609 as=0.4872 pd=0.71 ps=3.94 $ four times xtrn, so the stack trips about as xtrn alone
xdlp dly1 fire VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps the delay line off the strobe path
xdln dly1 fire VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps the delay line off the strobe path
xdl1 dly1 dly2 VDD VSS replica_delay
xdl2 dly2 dly3 VDD VSS replica_delay
xdl3 dly3 dly4 VDD VSS replica_delay
xdl4 dly4 ended VDD VSS replica_delay

* STROBE OR TRAIN STROBE
xaon1 senb fire    nx  VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.2175 pd=3.58 ps=1.79 $ series pair
xaon2 nx   ended   VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.435 pd=1.79 ps=3.58 $ series pair
* The hold pair keeps SEN high for the rest of TSTROBE once the delay line ends the pulse. It waits for SEN
* itself, so it takes no part in the edge and loads no stage of the delay line.
xaon3 senb TSTROBE nh  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ hold only, senb is already low
xaon4 nh   SEN     VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ hold only, senb is already low
xaop1 py   TSTROBE VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.435 pd=6.58 ps=3.29 $ series with the pair below
xaop2 senb fire    py  VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.435 as=0.435 pd=3.29 ps=3.29 $ ends the strobe
xaop3 senb ended   py  VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.435 as=0.435 pd=3.29 ps=3.29 $ ends the strobe

* SENSE ENABLE BUFFER
* Three stages of fan-out about 3 into 16 slices and their wiring, about 270 fF in all.
xsb1p sen1 senb VDD VDD sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ fan-out 3
xsb1n sen1 senb VSS VSS sky130_fd_pr__nfet_01v8 w=1.35 l=0.15 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 $ fan-out 3
xsb2p sen2 sen1 VDD VDD sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fan-out 3
xsb2n sen2 sen1 VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fan-out 3
xsb3p SEN sen2 VDD VDD sky130_fd_pr__pfet_01v8 w=24.0 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 16 slices and their 143 fF of wiring, 190 ps rise at ss_cold
xsb3n SEN sen2 VSS VSS sky130_fd_pr__nfet_01v8 w=12.0 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 16 slices and their 143 fF of wiring

* REFERENCE STOP
* A small inverter beside the last stage drives the enable, so the enable falls as SEN crosses mid-supply at
* the slices. Taken from the loaded rail it fell 200 ps late at ss_cold, and REF fell on while the latches
* decided.
xstopp SEN_STOP sen2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ leads SEN by about the enable's own fall
xstopn SEN_STOP sen2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* LOCAL WIRING
* Estimates at 0.15 fF per um of met1 for a strobe block about 10 um across; the series nodes (ntl, nx, nh,
* py) are shared diffusion and carry none.
cw_tstrobe_b tstrobe_b VSS 0.6f $ 4 um, TSTROBE's inverter to its two gates
cw_fire fire VSS 0.9f $ 6 um, to the delay line and the strobe pair
cw_dly dly1 VSS 0.5f $ 3 um between delay stages, and as much on each below
cw_dly2 dly2 VSS 0.5f
cw_dly3 dly3 VSS 0.5f
cw_dly4 dly4 VSS 0.5f
cw_ended ended VSS 0.9f $ 6 um, back to the strobe pair
cw_senb senb VSS 0.9f $ 6 um, the strobe pair to the buffer
cw_sen1 sen1 VSS 0.9f $ 6 um
cw_sen2 sen2 VSS 1.5f $ 10 um, to the last stage and the stop inverter

.ends replica_strobe

.subckt replica_line REF SLR PRE_B TEST_REF GO VDD VSS

* PRECHARGE AND KEEPERS
* All hang from a header that TEST_REF opens, so the tester's source alone sets REF in test mode.
xhdr  hdr TEST_REF VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the precharge, little drop
xpre  REF PRE_B hdr VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two matchline precharges, same kick per fF
xsna  fba REF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in the sense slice's keeper
xspa  fba REF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in the sense slice's keeper
xkpa  REF fba hdr VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in the sense slice's keeper
* The second keeper matters for its gate capacitance, about 5 fF through its long gate.
xsnb  fbb REF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in the sense slice's keeper
xspb  fbb REF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in the sense slice's keeper
xkpb  REF fbb hdr VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in the sense slice's keeper

* REFERENCE MISS
xmd REF GO mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ same stack as a cell miss
xms mid SLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ same stack as a cell miss

* DUMMY STACKS
* Stacks lumped into one wide pair per data state, with their summed width, areas and perimeters. Two matchlines
* less the miss hold 63. The line has 73, mostly data off, and less wire, because the slices' REF capacitors lose
* capacitance at low supply and cold while these junctions gain it. The line then stays at sixteen matchlines at every corner.
xon  REF VDD son VSS sky130_fd_pr__nfet_01v8 w=4.62 l=0.15 ad=1.3398 as=0.6699 pd=15.62 ps=7.81 $ 11 stacks, data on
xons son VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4.62 l=0.15 ad=0.6699 as=1.3398 pd=7.81 ps=15.62 $ 11 stacks, data on
xof  REF VSS sof VSS sky130_fd_pr__nfet_01v8 w=26.04 l=0.15 ad=7.5516 as=3.7758 pd=88.04 ps=44.02 $ 62 stacks, data off
xofs sof VSS VSS VSS sky130_fd_pr__nfet_01v8 w=26.04 l=0.15 ad=3.7758 as=7.5516 pd=44.02 ps=88.04 $ 62 stacks, data off
cwire REF VSS 19.05f $ two 120 um matchline runs of met1 (36 fF), trimmed with the stacks so that the line and its two slices' REF inputs carry two matchlines

.ends replica_line

.subckt replica_delay IN OUT VDD VSS
xp OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, four stages set the strobe width
xn OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, four stages set the strobe width
.ends replica_delay
