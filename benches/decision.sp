Sapcam decision bench: one drawn sense slice trained by the controller, then strobed with its matchline 40 mV above and below REF

.param tcycle=8n
.param margin=40m
.param block_start=60
.param block_cycles=6
.param blocks=4

.include $ROOT/spice/step_pulse.spice

* CONTROLLER
* The controller's outputs follow its inputs by 100 ps, as in the offset bench.
.model sapcam_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sapcam_ctrl_p1600.vvp"] delay=100p
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
.model tie_high d_pullup
.model tie_low d_pulldown

aclk_in [clk rst_n] [clk_d rst_n_d] to_digital
atie_search search_d tie_high
atie_zero zero_d tie_low
actrl [ clk_d rst_n_d search_d zero_d zero_d zero_d zero_d zero_d zero_d zero_d zero_d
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

* SEN STAND-IN
* The offset bench's stand-in for the replica: SEN is TSTROBE, or a 1.2 ns pulse 0.5 ns after each
* search strobe.
.model sen_delay d_buffer(rise_delay=0.5n fall_delay=0.5n)
.model sen_width d_inverter(rise_delay=1.2n fall_delay=1.2n)
.model sen_and d_and(rise_delay=10p fall_delay=10p)
.model sen_or d_or(rise_delay=10p fall_delay=10p)
asen_delay sclk_d sclk_late_d sen_delay
asen_width sclk_late_d sclk_end_d sen_width
asen_pulse [sclk_late_d sclk_end_d] sen_search_d sen_and
asen_merge [sen_search_d tstrobe_d] sen_d sen_or

* CONTROL LINES
* Each line has the source resistance of a periphery buffer.
actrl_out [sclk_d tstrobe_d chg_d park_d dis_d pha_d phb_d sen_d]
+ [sclk_raw tstrobe_raw chg_raw park_raw dis_raw pha_raw phb_raw sen_raw] to_analog
rline_sclk sclk_raw sclk 500 $ periphery buffer
rline_tstrobe tstrobe_raw tstrobe 500 $ periphery buffer
rline_chg chg_raw chg 500 $ periphery buffer
rline_park park_raw park 500 $ periphery buffer
rline_dis dis_raw dis 500 $ periphery buffer
rline_pha pha_raw pha 500 $ periphery buffer
rline_phb phb_raw phb 500 $ periphery buffer
rline_sen sen_raw sen 200 $ SEN buffer, stronger than the others
cw_sen sen 0 15f $ 100 um of met2 across 16 slices

* SENSE SLICE
xslice ml ref sen dis chg park step_ref step_ml sclk out outb vdd 0 sense_slice
xstep sen pha phb step_ref step_ml vdd 0 step_pulse
cml ml 0 33f $ 16 cells and 120 um of met1, without the sense gate
cload_out out 0 2f $ gate of the row latch's input inverter
cload_outb outb 0 2f $ as OUT

* REFERENCE
* One slice's share of the reference net, precharged while CLK is low by a copy of the matchline's
* precharge device, so both inputs take the same kick when the precharge lets go. Its source is VDD
* through training; afterwards it sits a margin below VDD, so the matchline is above REF at the strobe,
* then a margin above VDD, in alternating blocks.
cref ref 0 33f $ one sixteenth of the reference net
xref_pre ref sclk vref vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the matchline's
bvref vref 0 v = {vdd} + (time > block_start*tcycle && time < (block_start + blocks*block_cycles)*tcycle ?
+ (floor((time/tcycle - block_start)/block_cycles) - 2*floor((time/tcycle - block_start)/(2*block_cycles))
+ < 0.5 ? -margin : margin) : 0)

* HOST PINS
vsupply vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} {tcycle/2} 100p 100p {tcycle/2 - 100p} {tcycle})
rclk clk_src clk 100 $ host driver
vrst rst_n_src 0 pwl(0 0 18n 0 18.1n {vdd})
rrst rst_n_src rst_n 100 $ host driver

.save v(ml) v(ref) v(out) v(outb) v(tstrobe) v(vdd)
.options method=trap
.tran 0.25n {(block_start + blocks*block_cycles)*tcycle} 0 1n

.control
run
linearize v(vdd) v(ml) v(ref) v(out) v(outb) v(tstrobe)

* RUN TIMING
* Keep these in step with the .param lines at the top. Cycle k has CLK high from k*8 + 4 ns to
* k*8 + 8 ns, on the 0.25 ns grid of .tran.
let cycle = 8e-9
let grid = 0.25e-9
let per_cycle = cycle / grid
let block_start = 60
let block_cycles = 6
let blocks = 4
let margin = 40e-3
let vh = v(vdd)[0]
let points = length(time)
let valid = 1

* TRAINING
let strobe_high = v(tstrobe) gt vh / 2
let strobe_rise = strobe_high[1,points - 1] - strobe_high[0,points - 2] gt 0.5
let window = floor(block_start * per_cycle)
let trainings = mean(strobe_rise[0,window - 1]) * window
if trainings ne 40
  echo "decision bench: the training gave $&trainings strobes, expected 40"
  let valid = 0
end

* DECISIONS
* Blocks alternate, ML above REF first. The input is ML minus REF 0.5 ns after the CLK rise, just before
* SEN; a strobe whose input falls short of the margin by more than 5 mV voids the run. A strobe is read
* over its whole high phase: OUTB falls on a match and OUT on a miss, each below VDD/4; both or neither
* is a wrong decision.
let errors = 0
let scored = 0
let short_inputs = 0
let block = 0
while block lt blocks
  let expect_match = 1 - (block - 2 * floor(block / 2))
  let strobe = 0
  while strobe lt block_cycles
    let rise = (block_start + block * block_cycles + strobe) * per_cycle + per_cycle / 2
    let input = (2 * expect_match - 1) * (v(ml)[rise + 2] - v(ref)[rise + 2])
    if input lt margin - 5e-3
      let short_inputs = short_inputs + 1
    end
    let out_low = vecmin(v(out)[rise,rise + per_cycle / 2 - 1]) lt vh / 4
    let outb_low = vecmin(v(outb)[rise,rise + per_cycle / 2 - 1]) lt vh / 4
    let right = expect_match * outb_low * (1 - out_low) + (1 - expect_match) * out_low * (1 - outb_low)
    let errors = errors + 1 - right
    let scored = scored + 1
    let strobe = strobe + 1
  end
  let block = block + 1
end
echo "decision bench: $&scored strobes scored"
if short_inputs gt 0
  echo "decision bench: $&short_inputs strobes with less than the margin at their input"
  let valid = 0
end

* FIGURES
if valid
  print errors
end
.endc
.end
