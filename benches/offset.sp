Sapcam offset bench: one sense slice trained by the controller, then trip-point ramps with training on and off

.param tcycle=8n
.param ramp_on_start=1300
.param ramp_off_start=1450
.param ramp_step=1.5m
.param rst_pulse_start=1430
.param train_off_start=1420

* CONTROLLER
* The controller's outputs follow its inputs by 100 ps, a short clock-to-output delay for synthesised
* logic; d_cosim cuts an analog step that runs past a controller output by more than this delay, and
* with 10 ps such a cut step, retried shorter, left Icarus ahead of ngspice.
.model sapcam_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sapcam_ctrl_p1600.vvp"] delay=100p
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
.model tie_high d_pullup
.model tie_low d_pulldown

aclk_in [clk rst_n train_off] [clk_d rst_n_d train_off_d] to_digital
atie_search search_d tie_high
atie_test_ref test_ref_d tie_high
atie_zero zero_d tie_low
actrl [ clk_d rst_n_d search_d zero_d train_off_d test_ref_d zero_d zero_d zero_d zero_d zero_d
+ zero_d zero_d zero_d zero_d zero_d zero_d zero_d zero_d zero_d zero_d zero_d zero_d zero_d zero_d
+ zero_d zero_d zero_d zero_d zero_d zero_d zero_d zero_d zero_d zero_d zero_d zero_d zero_d zero_d
+ zero_d zero_d zero_d zero_d zero_d zero_d zero_d zero_d zero_d zero_d zero_d zero_d zero_d zero_d
+ zero_d zero_d zero_d zero_d zero_d zero_d zero_d zero_d zero_d zero_d zero_d zero_d zero_d zero_d
+ zero_d zero_d zero_d zero_d zero_d zero_d zero_d zero_d ]
+ [ ready_d sclk_d wclk_d tstrobe_d chg_d park_d dis_d pha_d phb_d test_en_d bist_done_d bist_pass_d
+ key_l15_d key_l14_d key_l13_d key_l12_d key_l11_d key_l10_d key_l9_d key_l8_d key_l7_d key_l6_d
+ key_l5_d key_l4_d key_l3_d key_l2_d key_l1_d key_l0_d kmask_l15_d kmask_l14_d kmask_l13_d
+ kmask_l12_d kmask_l11_d kmask_l10_d kmask_l9_d kmask_l8_d kmask_l7_d kmask_l6_d kmask_l5_d
+ kmask_l4_d kmask_l3_d kmask_l2_d kmask_l1_d kmask_l0_d addr_l3_d addr_l2_d addr_l1_d addr_l0_d
+ wdata_l15_d wdata_l14_d wdata_l13_d wdata_l12_d wdata_l11_d wdata_l10_d wdata_l9_d wdata_l8_d
+ wdata_l7_d wdata_l6_d wdata_l5_d wdata_l4_d wdata_l3_d wdata_l2_d wdata_l1_d wdata_l0_d
+ wmask_l15_d wmask_l14_d wmask_l13_d wmask_l12_d wmask_l11_d wmask_l10_d wmask_l9_d wmask_l8_d
+ wmask_l7_d wmask_l6_d wmask_l5_d wmask_l4_d wmask_l3_d wmask_l2_d wmask_l1_d wmask_l0_d ]
+ sapcam_ctrl_cosim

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
+ [sclk_raw tstrobe_raw chg_raw park_raw dis_raw pha_raw phb_raw sen_raw pre_b_ref_raw] to_analog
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
bvref_ext vref_ext 0 v = {vdd} + (time > ramp_on_start*tcycle && time < (ramp_on_start + 128)*tcycle ?
+ ramp_step*(floor(time/tcycle - ramp_on_start) - 63.5) :
+ time > ramp_off_start*tcycle && time < (ramp_off_start + 128)*tcycle ?
+ ramp_step*(floor(time/tcycle - ramp_off_start) - 63.5) : 0)

* HOST PINS
vsupply vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} {tcycle/2} 100p 100p {tcycle/2 - 100p} {tcycle})
rclk clk_src clk 100
vrst rst_n_src 0 pwl(0 0 18n 0 18.1n {vdd} {rst_pulse_start*tcycle + 1n} {vdd}
+ {rst_pulse_start*tcycle + 1.1n} 0 {(rst_pulse_start + 2)*tcycle + 2n} 0 {(rst_pulse_start + 2)*tcycle + 2.1n} {vdd})
rrst rst_n_src rst_n 100
vtrain_off train_off_src 0 pwl(0 0 {train_off_start*tcycle} 0 {train_off_start*tcycle + 0.1n} {vdd})
rtrain_off train_off_src train_off 100

.save v(ml) v(ref) v(out) v(outb) v(dis) v(tstrobe) v(xslice.body_ref) v(xslice.body_ml) v(vdd)
.options method=trap
.tran 0.25n {(ramp_off_start + 128)*tcycle} 0 1n

.control
run
linearize v(vdd) v(ml) v(ref) v(out) v(outb) v(dis) v(tstrobe) v(xslice.body_ref) v(xslice.body_ml)

* RUN TIMING
* Keep these in step with the .param lines at the top. Waves are resampled on the 0.25 ns grid of
* .tran; cycle k has CLK high from k*8 + 4 ns to k*8 + 8 ns.
let cycle = 8e-9
let grid = 0.25e-9
let per_cycle = cycle / grid
let ramp_starts = vector(2)
let ramp_starts[0] = 1300
let ramp_starts[1] = 1450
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
* Any DIS rise from the end of the first training to the end of the first ramp starts a training.
let stray_end = floor((ramp_starts[0] + 128) * per_cycle)
let stray_trainings = mean(dis_rise[first_window,stray_end - 1]) * (stray_end - first_window)

* TRAIN_OFF RUN
let off_start = floor((ramp_starts[0] + 128) * per_cycle)
let off_strobes = mean(strobe_rise[off_start,points - 2]) * (points - 1 - off_start)
if off_strobes ne 0
  echo "offset bench: $&off_strobes train strobes after TRAIN_OFF"
  let valid = 0
end

* TRIP POINTS
* A strobe is read over its whole high phase: OUTB falls on a match, OUT on a miss. Near the trip the
* losing output dips to about VDD/2 before the latch resolves, so a side counts as fallen below VDD/4.
* At ss_cold the strobe nearest the trip can stay unresolved through the SEN pulse. It is skipped, so
* the trip lies between its neighbours, and more than two such strobes void the ramp.
* The input is REF minus ML, taken 0.5 ns after the CLK rise, just before SEN.
let offsets = vector(2)
let difference = v(ref) - v(ml)
let side = 0
while side lt 2
  let flips = 0
  let previous = 1
  let level_below = 0
  let level_above = 0
  let first_miss = -1
  let unresolved = 0
  let strobe = 0
  while strobe lt 128
    let rise = (ramp_starts[side] + strobe) * per_cycle + per_cycle / 2
    let level = difference[rise + 2]
    let out_low = vecmin(v(out)[rise,rise + per_cycle / 2 - 1]) lt vh / 4
    let outb_low = vecmin(v(outb)[rise,rise + per_cycle / 2 - 1]) lt vh / 4
    if out_low eq outb_low
      let unresolved = unresolved + 1
    else
      let is_match = outb_low
      if is_match ne previous
        let flips = flips + 1
      end
      if is_match
        let level_below = level
      end
      if is_match eq 0
        if first_miss lt 0
          let first_miss = strobe
          let level_above = level
        end
      end
      let previous = is_match
    end
    let strobe = strobe + 1
  end
  if flips ne 1
    echo "offset bench: ramp $&side has $&flips decision changes, expected one"
    let valid = 0
  end
  if unresolved gt 2
    echo "offset bench: ramp $&side has $&unresolved unresolved strobes"
    let valid = 0
  end
  let offsets[side] = 1000 * (level_below + level_above) / 2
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
  let vos_on_mv = offsets[0]
  let vos_off_mv = offsets[1]
  print vos_on_mv
  print vos_off_mv
  print stray_trainings
  print vbs_min_v
  print vbs_max_v
end
.endc
.end
