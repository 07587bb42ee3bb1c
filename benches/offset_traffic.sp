Sapcam offset bench: one sense slice on the product's strobe, step pulse and test gate, trained by the controller, searched in normal mode, then trip-point searches with training on and off

.include $ROOT/spice/gates.spice
.include $ROOT/spice/periphery.spice
* The strobe is a subcircuit of the replica cell's file, which signoff supplies only to decks that use the replica.
.include $ROOT/spice/replica.spice

.param tcycle=8n
.param trip_on_start=1300
.param trip_off_start=1326
.param rst_pulse_start=1312
.param train_off_start=1311

* PRODUCT TIMING
* Delays after SCLK's mid-point and 10-90% edges, rising and falling, of PRE_B, the search lines and the timing
* line TL, from the model bench's strobe run with a falling clock edge added (2026-12-26 10:20, schematic replica,
* extracted slices). The supply picks the corner: ss_cold at 1.62 V, tt at 1.8 V, ff_hot at 1.98 V.
.param corner_ss={vdd < 1.7 ? 1 : 0}
.param corner_ff={vdd > 1.9 ? 1 : 0}
.param corner_tt={1 - corner_ss - corner_ff}
.param pre_b_rise_at={corner_tt*105p + corner_ss*143p + corner_ff*87p}
.param pre_b_rise_edge={corner_tt*71p + corner_ss*91p + corner_ff*68p}
.param pre_b_fall_at={corner_tt*106p + corner_ss*152p + corner_ff*88p}
.param pre_b_fall_edge={corner_tt*60p + corner_ss*68p + corner_ff*60p}
.param sl_rise_at={corner_tt*168p + corner_ss*243p + corner_ff*134p}
.param sl_rise_edge={corner_tt*98p + corner_ss*133p + corner_ff*87p}
.param sl_fall_at={corner_tt*195p + corner_ss*296p + corner_ff*152p}
.param sl_fall_edge={corner_tt*69p + corner_ss*78p + corner_ff*62p}
.param tl_fall_at={corner_tt*266p + corner_ss*389p + corner_ff*209p}
.param tl_fall_edge={corner_tt*171p + corner_ss*212p + corner_ff*145p}
.param tl_rise_at={corner_tt*295p + corner_ss*476p + corner_ff*218p}
.param tl_rise_edge={corner_tt*280p + corner_ss*424p + corner_ff*209p}

* HOST AND CONTROLLER
* The host requests a search every cycle. Until the trip search it holds TEST_REF low and the sampled row
* matches and misses in turn; then it holds TEST_REF high and searches VREF_EXT for the trip point as a tester
* would, one bit a strobe. The controller's outputs follow its inputs by 100 ps, a short clock-to-output delay
* for synthesised logic; d_cosim cuts an analog step that runs past a controller output by more than this delay.
.model offset_host_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/offset_traffic_host.vvp"] delay=100p
.model host_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
* A side of the latch counts as fallen below VDD/4, since near the trip the losing side dips to about VDD/2.
.model decision_in adc_bridge(in_low={vdd/4} in_high={vdd/4} rise_delay=10p fall_delay=10p)
.model host_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

ahost_in [clk rst_n train_off] [clk_d rst_n_d train_off_d] host_in
adecision_in [out outb] [out_d outb_d] decision_in
ahost [clk_d rst_n_d train_off_d out_d outb_d]
+ [sclk_d tstrobe_d chg_d park_d dis_d pha_d phb_d test_en_d measuring_d miss_d
+ code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d] offset_host_cosim
ahost_code [measuring_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [measuring code8 code7 code6 code5 code4 code3 code2 code1 code0] host_out

* CONTROL LINES
* Each line has the source resistance of a periphery buffer.
actrl_out [tstrobe_d chg_d park_d dis_d pha_d phb_d test_en_d]
+ [tstrobe_raw chg_raw park_raw dis_raw pha_raw phb_raw test_en_raw] host_out
rline_tstrobe tstrobe_raw tstrobe 500
rline_chg chg_raw chg 500
rline_park park_raw park 500
rline_dis dis_raw dis 500
rline_pha pha_raw pha 500
rline_phb phb_raw phb 500
rline_test_en test_en_raw test_en 500

* SEARCH TIMING
* PRE_B, the replica search line SLR, the sampled row's search line SL and the timing line TL follow the
* controller's SCLK with the product's delays and edges. A ramp reaches its mid-point half its length after it
* starts, and SCLK's own mid-point lies 50 ps after its event.
.param sclk_mid=50p
.model pre_b_delay d_buffer(rise_delay={sclk_mid + pre_b_rise_at - pre_b_rise_edge/1.6}
+ fall_delay={sclk_mid + pre_b_fall_at - pre_b_fall_edge/1.6})
.model sl_delay d_buffer(rise_delay={sclk_mid + sl_rise_at - sl_rise_edge/1.6}
+ fall_delay={sclk_mid + sl_fall_at - sl_fall_edge/1.6})
.model tl_delay d_inverter(fall_delay={sclk_mid + tl_fall_at - tl_fall_edge/1.6}
+ rise_delay={sclk_mid + tl_rise_at - tl_rise_edge/1.6})
.model pre_b_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise={pre_b_rise_edge/0.8}
+ t_fall={pre_b_fall_edge/0.8})
.model sl_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise={sl_rise_edge/0.8} t_fall={sl_fall_edge/0.8})
.model tl_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise={tl_rise_edge/0.8} t_fall={tl_fall_edge/0.8})
apre_b_delay sclk_d pre_b_d pre_b_delay
aslr_delay sclk_d slr_d sl_delay
asl_delay miss_d sl_d sl_delay
atl_delay sclk_d tl_d tl_delay
apre_b_out [pre_b_d] [pre_b_raw] pre_b_out
asl_out [slr_d sl_d] [slr_raw sl_raw] sl_out
atl_out [tl_d] [tl_raw] tl_out
rpre_b pre_b_raw pre_b 200
rslr slr_raw slr 200
rsl sl_raw sl 200
rtl tl_raw tl 200

* STROBE
xstrobe tl tstrobe sen sen_stop vdd 0 replica_strobe
xstep sen pha phb step_ref step_ml vdd 0 step_pulse

* OTHER SLICES
* The 15 slices left out load SEN with their tails and output precharge devices and the step lines with their
* AND gates, each lumped into one device, and with their drawn wiring (8.97 fF on SEN and 2.37 fF on each step
* line a slice) and the column's trunk.
xsen_tails 0 sen 0 0 sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=68.7 ps=68.7 $ 15 tails of 2 um
xsen_pre vdd sen vdd vdd sky130_fd_pr__pfet_01v8 w=25.2 l=0.15 ad=7.308 as=7.308 pd=67.8 ps=67.8 $ 30 output precharges of 0.84 um
csen_wire sen 0 145.6f $ 15 slices and the 74 um trunk
xstep_ref_n 0 step_ref 0 0 sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=21.3 ps=21.3 $ 15 AND gates of 0.42 um
xstep_ref_p vdd step_ref vdd vdd sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=21.3 ps=21.3 $ 15 AND gates of 0.42 um
xstep_ml_n 0 step_ml 0 0 sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=21.3 ps=21.3 $ 15 AND gates of 0.42 um
xstep_ml_p vdd step_ml vdd vdd sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=21.3 ps=21.3 $ 15 AND gates of 0.42 um
cstep_ref_wire step_ref 0 35.6f $ 15 slices
cstep_ml_wire step_ml 0 35.6f $ 15 slices

* SENSE SLICE AND MATCHLINE
* The sampled row's miss is one cell's stack, data device next to the matchline.
xslice ml ref sen dis chg park step_ref step_ml pre_b out outb vdd 0 sense_slice
cml ml 0 25.2f $ 16 cells and 120 um of met1; with the slice 47.3 fF at VDD - 0.4 V, the model bench's matchline at tt
xml_data ml vdd ml_mid 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ as a cell's data device
xml_compare ml_mid sl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ as a cell's compare device
cload_out out 0 2f $ gate of the row latch's input inverter
cload_outb outb 0 2f

* REFERENCE
* One slice's share of the reference net, a sixteenth: half a replica line's header, precharge and keeper,
* half a reference miss, a sixteenth of the trunk and the rest of half a replica line as a capacitor. With the
* slice's own REF gate the node holds 43.0 fF at VDD - 0.4 V, a sixteenth of the model bench's reference net at
* tt, so REF is kicked by one slice as ML is.
cref ref 0 21.8f $ half a replica line's dummy stacks and wire
cref_trunk ref 0 0.69f $ a sixteenth of the 74 um trunk
xref_hdr ref_hdr test_en vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half a replica line's header
xref_pre ref pre_b ref_hdr vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one matchline precharge
xref_keep_n ref_fb ref 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the slice's keeper
xref_keep_sp ref_fb ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the slice's keeper
xref_keep_p ref ref_fb ref_hdr vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the slice's keeper
* Two cell stacks in series carry 0.53 of one stack's current at tt, for the half of a reference miss.
xref_go1 ref refgo ref_m1 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ as a reference miss
xref_go2 ref_m1 refgo ref_m2 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 $ as a reference miss
xref_sl1 ref_m2 slr ref_m3 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 $ as a reference miss
xref_sl2 ref_m3 slr 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ as a reference miss

* REFERENCE MISS ENABLE
* As in the replica, without its hold latch: set in the precharge, cleared by SEN_STOP and held off in test mode.
xgo_test refgo test_en 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in the replica
xgo_sen refgo sen_stop 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as in the replica
xgo_ptest go_top test_en vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.2436 pd=3.94 ps=1.13 $ as in the replica
xgo_ppre go_mid pre_b go_top vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.2436 as=0.2436 pd=1.13 ps=1.13 $ as in the replica
xgo_psen refgo sen_stop go_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.2436 as=0.4872 pd=1.13 ps=3.94 $ as in the replica
cw_refgo refgo 0 9.6f $ 64 um of met1 along the eight lines

* TESTER
* The tester's code steps VREF_EXT by 0.5 mV about VDD. The resistor after the test gate gives the share 16
* times the test gate's 1 kohm near VDD.
bvref_ext vref_ext 0 v = {vdd} + 0.5m * (256 * v(code8) + 128 * v(code7) + 64 * v(code6) + 32 * v(code5)
+ + 16 * v(code4) + 8 * v(code3) + 4 * v(code2) + 2 * v(code1) + v(code0)) / {vdd} - 0.128
xtest vref_ext ref_test test_en vdd 0 test_gate
rref_test ref_test ref 15k

* HOST PINS
* The host sees a clock edge at the first time point past mid-supply, so its outputs move by up to 40 ps from cycle
* to cycle, and every timing source above moves with them.
vclk clk_src 0 pulse(0 {vdd} {tcycle/2} 100p 100p {tcycle/2 - 100p} {tcycle})
rclk clk_src clk 100
vsupply vdd 0 {vdd}
vrst rst_n_src 0 pwl(0 0 18n 0 18.1n {vdd} {rst_pulse_start*tcycle + 1n} {vdd}
+ {rst_pulse_start*tcycle + 1.1n} 0 {(rst_pulse_start + 2)*tcycle + 2n} 0 {(rst_pulse_start + 2)*tcycle + 2.1n} {vdd})
rrst rst_n_src rst_n 100
vtrain_off train_off_src 0 pwl(0 0 {train_off_start*tcycle} 0 {train_off_start*tcycle + 0.1n} {vdd})
rtrain_off train_off_src train_off 100

.csparam trip_on_start={trip_on_start}
.csparam trip_off_start={trip_off_start}

.save v(ml) v(ref) v(sen) v(out) v(outb) v(dis) v(tstrobe) v(measuring) v(xslice.body_ref) v(xslice.body_ml) v(vdd)
.options method=trap
* The 25 ps step sets only the grid that the waves are resampled on.
.tran 25p {(trip_off_start + 10)*tcycle} 0 1n

.control

* TOLERANCE
* The hold from cycle 60 to ten cycles before the trained trip search runs at ngspice's analog time-step tolerance
* (7), the rest at the 1 that it sets for decks with XSPICE devices. With 7 throughout, the untrained trip at tt
* moved by 1.5 mV.
let hold_start = 60 * 8e-9
let hold_end = (trip_on_start - 10) * 8e-9
stop when time > $&hold_start
run
delete all
set xtrtol=7
stop when time > $&hold_end
resume
delete all
set xtrtol=1
resume

linearize v(vdd) v(ml) v(ref) v(sen) v(out) v(outb) v(dis) v(tstrobe) v(measuring) v(xslice.body_ref) v(xslice.body_ml)

* RUN TIMING
* Waves are resampled on the 25 ps grid of .tran; cycle k has CLK high from k*8 + 4 ns to k*8 + 8 ns.
let cycle = 8e-9
let grid = 25e-12
let per_cycle = cycle / grid
let vh = v(vdd)[0]
let points = length(time)
let valid = 1

* SEN EDGES
* SEN rises once in the first 1.3 ns after each CLK rise of a search and stays high past it at every corner,
* so the count of points below a level is the index of its crossing.
let sen_window = floor(1.3e-9 / grid)
let sen_high = v(sen) gt vh / 2
let sen_begun = v(sen) gt vh / 10

* KICK
* REF's step less ML's over the 200 ps after SEN's mid-point, as in the sense bench, in the last three
* matching searches of normal mode.
let kick_points = 200e-12 / grid
let kicks = vector(3)
let index = 0
while index lt 3
  let rise = (trip_on_start - 4 - 2 * index) * per_cycle + per_cycle / 2
  let below = mean(sen_high[rise,rise + sen_window - 1] lt 0.5) * sen_window
  let after = rise + below
  if below lt 1 or below gt sen_window - 1
    echo "offset bench: SEN did not rise in the kick search $&index"
    let valid = 0
    let after = rise + 1
  end
  let share = (vh / 2 - v(sen)[after - 1]) / (v(sen)[after] - v(sen)[after - 1])
  let ref_step = (1 - share) * (v(ref)[after + kick_points - 1] - v(ref)[after - 1])
  let ref_step = ref_step + share * (v(ref)[after + kick_points] - v(ref)[after])
  let ml_step = (1 - share) * (v(ml)[after + kick_points - 1] - v(ml)[after - 1])
  let ml_step = ml_step + share * (v(ml)[after + kick_points] - v(ml)[after])
  let kicks[index] = 1000 * (ref_step - ml_step)
  let index = index + 1
end

* TRIP LEVELS
* The input of a strobe is REF minus ML as SEN begins (10% of VDD), before its kick.
let difference = v(ref) - v(ml)
let trip_levels = vector(18)
let index = 0
while index lt 18
  let rise = (trip_on_start + index) * per_cycle + per_cycle / 2
  if index ge 9
    let rise = (trip_off_start + index - 9) * per_cycle + per_cycle / 2
  end
  let below = mean(sen_begun[rise,rise + sen_window - 1] lt 0.5) * sen_window
  if below lt 1 or below gt sen_window - 1
    echo "offset bench: SEN did not begin in trip strobe $&index"
    let valid = 0
    let below = 1
  end
  let trip_levels[index] = difference[rise + below - 1]
  let index = index + 1
end

* EDGE COUNTS
let strobe_high = v(tstrobe) gt vh / 2
let strobe_rise = strobe_high[1,points - 1] - strobe_high[0,points - 2] gt 0.5
let dis_high = v(dis) gt vh / 2
let dis_change = dis_high[1,points - 1] - dis_high[0,points - 2]
let dis_rise = dis_change gt 0.5
let dis_fall = dis_change lt -0.5

* TRIP SEARCHES
* The host raises MEASURING over the cycles of each search; the first search is the trained one.
let search_cycles = vector(20)
let searched = 0
let index = 0
while index lt points / per_cycle - 1
  let rise = index * per_cycle + per_cycle / 2 + per_cycle / 16
  if v(measuring)[rise] gt vh / 2
    if searched lt 20
      let search_cycles[searched] = index
    end
    let searched = searched + 1
  end
  let index = index + 1
end
if searched ne 18
  echo "offset bench: $&searched search strobes, expected 2 x 9"
  let valid = 0
  let searched = 18
end
let search_starts = vector(2)
let search_starts[0] = search_cycles[0]
let search_starts[1] = search_cycles[9]
if search_starts[0] ne trip_on_start or search_starts[1] ne trip_off_start
  echo "offset bench: the trip searches start at cycles $&search_starts, expected $&trip_on_start and $&trip_off_start"
  let valid = 0
end

* TRAINING
let first_window = floor(60 * per_cycle)
let trainings = mean(strobe_rise[0,first_window - 1]) * first_window
if trainings ne 40
  echo "offset bench: the first training gave $&trainings strobes, expected 40"
  let valid = 0
end

* DISCHARGE ends where DIS first falls, two cycles after it began.
let index = 0
while dis_fall[index] lt 0.5
  let index = index + 1
  if index ge first_window
    break
  end
end
if index ge first_window
  echo "offset bench: no DISCHARGE in the first training"
  let valid = 0
end
let discharge_start = index + 1 - 2 * per_cycle

* STRAY TRAININGS
* Any DIS rise from the end of the first training to the end of the trained search starts a training.
let stray_end = floor((search_starts[0] + 9) * per_cycle)
let stray_trainings = mean(dis_rise[first_window,stray_end - 1]) * (stray_end - first_window)

* TRAIN_OFF RUN
let off_start = floor((search_starts[0] + 9) * per_cycle)
let off_strobes = mean(strobe_rise[off_start,points - 2]) * (points - 1 - off_start)
if off_strobes ne 0
  echo "offset bench: $&off_strobes train strobes after TRAIN_OFF"
  let valid = 0
end

* TRIP STROBES
* A side counts as fallen below VDD/4 over the strobe's high phase. Each strobe is printed as search, strobe,
* level in mV and the two sides' falls (1 fallen), and sapcam.trip_check finds each search's trip from them, as
* for the CI offset bench.
let side = 0
while side lt 2
  let strobe = 0
  while strobe lt 9
    let rise = (search_starts[side] + strobe) * per_cycle + per_cycle / 2
    let level_mv = 1000 * trip_levels[9 * side + strobe]
    let out_low = vecmin(v(out)[rise,rise + per_cycle / 2 - 1]) lt vh / 4
    let outb_low = vecmin(v(outb)[rise,rise + per_cycle / 2 - 1]) lt vh / 4
    echo "trip strobe: $&side $&strobe $&level_mv $&out_low $&outb_low"
    let strobe = strobe + 1
  end
  let side = side + 1
end

* BODY RANGE
* Both bodies, over the whole run from the start of the first DISCHARGE.
let body_ref = v(xslice.body_ref)[discharge_start,points - 1]
let body_ml = v(xslice.body_ml)[discharge_start,points - 1]
let vbs_max_v = vecmax(body_ref)
if vecmax(body_ml) gt vbs_max_v
  let vbs_max_v = vecmax(body_ml)
end
let vbs_min_v = vecmin(body_ref)
if vecmin(body_ml) lt vbs_min_v
  let vbs_min_v = vecmin(body_ml)
end

* FIGURES
if valid
  let kick_mv = mean(kicks)
  echo "offset bench: run checks passed"
  print stray_trainings
  print vbs_min_v
  print vbs_max_v
  print kick_mv
end
.endc
.end
