Sapcam offset bench: one sense slice trained by the controller, then trip-point searches with training on and off

.param tcycle=8n
.param trip_off_start=1326
.param rst_pulse_start=1312
.param train_off_start=1311

* HOST AND CONTROLLER
* The controller sits in a host that holds TEST_REF high and requests an all-masked search every cycle, and
* that searches VREF_EXT for the trip point as a tester would, one bit a strobe. The controller's outputs
* follow its inputs by 100 ps, a short clock-to-output delay for synthesised logic; d_cosim cuts an analog
* step that runs past a controller output by more than this delay.
.model offset_host_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/offset_host.vvp"] delay=100p
.model host_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
* A side of the latch counts as fallen below VDD/4, since near the trip the losing side dips to about VDD/2.
.model decision_in adc_bridge(in_low={vdd/4} in_high={vdd/4} rise_delay=10p fall_delay=10p)
.model host_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

ahost_in [clk rst_n train_off] [clk_d rst_n_d train_off_d] host_in
adecision_in [out outb] [out_d outb_d] decision_in
ahost [clk_d rst_n_d train_off_d out_d outb_d]
+ [sclk_d tstrobe_d chg_d park_d dis_d pha_d phb_d test_en_d measuring_d
+ code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d] offset_host_cosim
ahost_code [measuring_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [measuring code8 code7 code6 code5 code4 code3 code2 code1 code0] host_out

* SEN AND REF PRECHARGE STAND-INS
* Bench stand-ins for the replica: SEN is TSTROBE, or a 1.2 ns pulse 0.5 ns after each search strobe,
* and the reference precharge is on while CLK is low outside test mode.
.model sen_delay d_buffer(rise_delay=0.5n fall_delay=0.5n)
.model sen_width d_inverter(rise_delay=1.2n fall_delay=1.2n)
.model sen_and d_and(rise_delay=10p fall_delay=10p)
.model sen_or d_or(rise_delay=10p fall_delay=10p)
asen_delay sclk_d sclk_late_d sen_delay
asen_width sclk_late_d sclk_end_d sen_width
asen_pulse [sclk_late_d sclk_end_d] sen_search_d sen_and
asen_merge [sen_search_d tstrobe_d] sen_d sen_or
apre_ref [sclk_d test_en_d] pre_b_ref_d sen_or

* CONTROL LINES
* Each line has the source resistance of a periphery buffer.
actrl_out [sclk_d tstrobe_d chg_d park_d dis_d pha_d phb_d sen_d pre_b_ref_d]
+ [sclk_raw tstrobe_raw chg_raw park_raw dis_raw pha_raw phb_raw sen_raw pre_b_ref_raw] host_out
rline_sclk sclk_raw sclk 500
rline_tstrobe tstrobe_raw tstrobe 500
rline_chg chg_raw chg 500
rline_park park_raw park 500
rline_dis dis_raw dis 500
rline_pha pha_raw pha 500
rline_phb phb_raw phb 500
rline_sen sen_raw sen 200
rline_pre_b_ref pre_b_ref_raw pre_b_ref 500
cw_sen sen 0 15f $ 100 um of met2 across 16 slices

* SENSE SLICE
xslice ml ref sen dis chg park step_ref step_ml sclk out outb vdd 0 sense_slice
xstep sen pha phb step_ref step_ml vdd 0 step_pulse
cml ml 0 33f $ 16 cells and 120 um of met1, without the sense gate
cload_out out 0 2f $ gate of the row latch's input inverter
cload_outb outb 0 2f

* REFERENCE
* One slice's share of the reference net: a matchline's capacitance, and the precharge and the
* tester's source (VREF_EXT through the test switch) scaled by 16, so REF kicks as ML does.
cref ref 0 33f $ one sixteenth of the reference net
xref_pre ref pre_b_ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
rref_ext vref_ext ref 32k $ 16 slices on a 2 kohm test switch

* TESTER
* The tester's code steps VREF_EXT by 0.5 mV about VDD.
bvref_ext vref_ext 0 v = {vdd} + 0.5m * (256 * v(code8) + 128 * v(code7) + 64 * v(code6) + 32 * v(code5)
+ + 16 * v(code4) + 8 * v(code3) + 4 * v(code2) + 2 * v(code1) + v(code0)) / {vdd} - 0.128

* HOST PINS
vsupply vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} {tcycle/2} 100p 100p {tcycle/2 - 100p} {tcycle})
rclk clk_src clk 100
vrst rst_n_src 0 pwl(0 0 18n 0 18.1n {vdd} {rst_pulse_start*tcycle + 1n} {vdd}
+ {rst_pulse_start*tcycle + 1.1n} 0 {(rst_pulse_start + 2)*tcycle + 2n} 0 {(rst_pulse_start + 2)*tcycle + 2.1n} {vdd})
rrst rst_n_src rst_n 100
vtrain_off train_off_src 0 pwl(0 0 {train_off_start*tcycle} 0 {train_off_start*tcycle + 0.1n} {vdd})
rtrain_off train_off_src train_off 100

.save v(ml) v(ref) v(out) v(outb) v(dis) v(tstrobe) v(measuring) v(xslice.body_ref) v(xslice.body_ml) v(vdd)
* KLU solves the same matrix in about 12% less time than the default solver, with the bodies within 2 uV
* (100-cycle probe of the hold at tt, 2026-12-26 17:04).
.options method=trap klu
.tran 0.25n {(trip_off_start + 10)*tcycle} 0 1n

.control
run
linearize v(vdd) v(ml) v(ref) v(out) v(outb) v(dis) v(tstrobe) v(measuring) v(xslice.body_ref) v(xslice.body_ml)

* RUN TIMING
* Waves are resampled on the 0.25 ns grid of .tran; cycle k has CLK high from k*8 + 4 ns to k*8 + 8 ns.
let cycle = 8e-9
let grid = 0.25e-9
let per_cycle = cycle / grid
let vh = v(vdd)[0]
let points = length(time)
let valid = 1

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
  let rise = index * per_cycle + per_cycle / 2 + 2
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
* The input of a strobe is REF minus ML 0.5 ns after the CLK rise, as SEN begins. A side counts as fallen below
* VDD/4 over the strobe's high phase. Each strobe is printed as search, strobe, level in mV and the two sides'
* falls (1 fallen), and sapcam.trip_check finds each search's trip from them.
let difference = v(ref) - v(ml)
let side = 0
while side lt 2
  let strobe = 0
  while strobe lt 9
    let rise = (search_starts[side] + strobe) * per_cycle + per_cycle / 2
    let level_mv = 1000 * difference[rise + 2]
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
  echo "offset bench: run checks passed"
  print stray_trainings
  print vbs_min_v
  print vbs_max_v
end
.endc
.end
