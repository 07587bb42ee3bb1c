Sapcam retention bench: one sense slice trained by the controller, then the clock stopped for 100 us

.param tcycle=8n
.param clock_stop=60
.param hold=100u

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
cref ref 0 33f $ one sixteenth of the reference net
xref_pre ref pre_b_ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
rref_ext vref_ext ref 32k $ 16 slices on a 2 kohm test switch
vvref_ext vref_ext 0 {vdd}

* HOST PINS
* CLK stops low after cycle 60, so the controller holds the packets parked and CHG off.
vsupply vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} {tcycle/2} 100p 100p {tcycle/2 - 100p} {tcycle} {clock_stop})
rclk clk_src clk 100
vrst rst_n_src 0 pwl(0 0 18n 0 18.1n {vdd})
rrst rst_n_src rst_n 100
rtrain_off train_off 0 1k

.save v(xslice.body_ref) v(xslice.body_ml) v(tstrobe) v(vdd)
.options method=trap
.tran 1n {clock_stop*tcycle + hold} 0 20n

.control
run

* Keep in step with the .param lines at the top.
let stop_time = 60 * 8e-9
let period_time = stop_time + 10u
let end_time = stop_time + 100u
let vh = v(vdd)[0]
meas tran trainings integ v(tstrobe) from=0 to=$&stop_time
let strobes = trainings / (vh * 4n)
if abs(strobes - 40) lt 0.5
  meas tran body_ref_start_v find v(xslice.body_ref) at=$&stop_time
  meas tran body_ref_10us_v find v(xslice.body_ref) at=$&period_time
  meas tran body_ref_end_v find v(xslice.body_ref) at=$&end_time
  meas tran body_ml_start_v find v(xslice.body_ml) at=$&stop_time
  meas tran body_ml_10us_v find v(xslice.body_ml) at=$&period_time
  meas tran body_ml_end_v find v(xslice.body_ml) at=$&end_time
else
  echo "retention bench: training gave $&strobes strobes, expected 40"
end
.endc
.end
