Training through the product's strobe path: replica, step pulse generator and one sense slice, from reset

* BLOCKS
.include $ROOT/spice/gates.spice
.include $ROOT/spice/periphery.spice
.include $ROOT/spice/logic.spice

.param tcycle=8n
.param phase_cycles=20
.param first_edge=4n
.param train_start={first_edge + 2*tcycle}
.param train_end={first_edge + (2 + 2*phase_cycles)*tcycle}

* CONTROLLER OUTPUTS
* The sequence of the controller's training after reset: DISCHARGE in the first two cycles, then phase A and
* phase B of phase_cycles each. Registered lines change 100 ps after a rising edge of CLK. TSTROBE is CLK in a
* TRAIN cycle and CHG is CLK's low phase before it, each made as CLK times a window that opens and closes in
* the other phase, so the product carries CLK's own edges.
vsupply vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} {first_edge} 100p 100p {tcycle/2 - 100p} {tcycle})
vtrain_window train_window 0 pwl(0 0 {train_start - 2n} 0 {train_start - 1.9n} 1 {train_end - 2n} 1
+ {train_end - 1.9n} 0)
vchg_window chg_window 0 pwl(0 0 {first_edge + tcycle + 2n} 0 {first_edge + tcycle + 2.1n} 1
+ {train_end - tcycle + 2n} 1 {train_end - tcycle + 2.1n} 0)
btstrobe tstrobe_dac 0 v = v(clk) * v(train_window)
bchg chg_dac 0 v = ({vdd} - v(clk)) * v(chg_window)
vdis dis_dac 0 pwl(0 {vdd} {train_start + 0.1n} {vdd} {train_start + 0.2n} 0)
vpark park_dac 0 pwl(0 {vdd} {first_edge + tcycle + 0.1n} {vdd} {first_edge + tcycle + 0.2n} 0
+ {train_end + 0.1n} 0 {train_end + 0.2n} {vdd})
vpha pha_dac 0 pwl(0 0 {train_start + 0.1n} 0 {train_start + 0.2n} {vdd}
+ {train_start + phase_cycles*tcycle + 0.1n} {vdd} {train_start + phase_cycles*tcycle + 0.2n} 0)
vphb phb_dac 0 pwl(0 0 {train_start + phase_cycles*tcycle + 0.1n} 0 {train_start + phase_cycles*tcycle + 0.2n} {vdd}
+ {train_end + 0.1n} {vdd} {train_end + 0.2n} 0)
rsclk sclk_dac 0 1k $ no search in a training
rtest_en test_en_dac 0 1k $ TEST_EN is off through a training

* CONTROLLER OUTPUT BUFFERS
xout_sclk sclk_dac sclk vdd 0 output_buffer_x16
xout_tstrobe tstrobe_dac tstrobe vdd 0 output_buffer_x4
xout_chg chg_dac chg vdd 0 output_buffer_x8
xout_park park_dac park vdd 0 output_buffer_x8
xout_dis dis_dac dis vdd 0 output_buffer_x8
xout_pha pha_dac pha vdd 0 output_buffer_x4
xout_phb phb_dac phb vdd 0 output_buffer_x4
xout_test_en test_en_dac test_en vdd 0 output_buffer_x4

* SEARCH CLOCK, REPLICA AND STROBE
xprecharge sclk pre_b vdd 0 clock_buffer
xkey_replica sclk vdd 0 slr_in slr_unused vdd 0 key_gate
xreplica slr_in test_en pre_b ref sen tstrobe vdd 0 replica
xstep sen pha phb step_ref step_ml vdd 0 step_pulse
xtest vref_ext ref test_en vdd 0 test_gate
rvref_ext vref_ext vdd 1k

* WIRES AND LOADS OF THE MACRO
cpre_b pre_b 0 11.1f $ precharge gates down the sense column, 74 um
csclk sclk 0 27.6f $ search clock to key gates and latches, 184 um
csclk_gates sclk 0 176f $ 32 x 3.0 fF and 32 x 2.5 fF of gates
cref ref 0 11.1f $ reference trunk down the sense column, 74 um
csen sen 0 11.1f $ sense strobe down the sense column, 74 um
cdis dis 0 11.1f $ body discharge down the sense column, 74 um
cchg chg 0 11.1f $ packet charge down the sense column, 74 um
cpark park 0 11.1f $ packet park down the sense column, 74 um

* SENSE SLICE
* One slice, and a mirror on each column line that draws 15 times its current, as in the product's offset bench.
xslice ml ref_s sen_s dis_s chg_s park_s step_ref_s step_ml_s pre_b_s out outb vdd 0 sense_slice
cml ml 0 33f $ 16 cells and 120 um of met1, without the sense gate
cload_out out 0 2f $ gate of the row latch's input inverter
cload_outb outb 0 2f
vprobe_ref ref ref_s 0
vprobe_sen sen sen_s 0
vprobe_dis dis dis_s 0
vprobe_chg chg chg_s 0
vprobe_park park park_s 0
vprobe_step_ref step_ref step_ref_s 0
vprobe_step_ml step_ml step_ml_s 0
vprobe_pre_b pre_b pre_b_s 0
bmirror_ref ref 0 i = 15 * i(vprobe_ref)
bmirror_sen sen 0 i = 15 * i(vprobe_sen)
bmirror_dis dis 0 i = 15 * i(vprobe_dis)
bmirror_chg chg 0 i = 15 * i(vprobe_chg)
bmirror_park park 0 i = 15 * i(vprobe_park)
bmirror_step_ref step_ref 0 i = 15 * i(vprobe_step_ref)
bmirror_step_ml step_ml 0 i = 15 * i(vprobe_step_ml)
bmirror_pre_b pre_b 0 i = 15 * i(vprobe_pre_b)

.csparam tcycle={tcycle}
.csparam phase_cycles={phase_cycles}
.csparam train_start={train_start}

.options method=trap
.save v(vdd) v(sen) v(dis) v(pha) v(out) v(outb) v(xslice.body_ref) v(xslice.body_ml)
.tran 10p {train_end + tcycle} 0 50p

.control
run
let vh = v(vdd)[0]
let valid = 1
let strobes = 2 * phase_cycles

* DISCHARGE
* The bodies' start is read 0.3 ns before the first TRAIN edge, where DIS is still high.
let at = train_start - 0.3n
let dis_level = -99
meas tran dis_level find v(dis) at=$&at
if dis_level lt vh / 2
  echo "training case: DIS is low at the end of DISCHARGE"
  let valid = 0
end
let last_ref = -99
let last_ml = -99
meas tran last_ref find v(xslice.body_ref) at=$&at
meas tran last_ml find v(xslice.body_ml) at=$&at
if last_ref eq -99 or last_ml eq -99
  echo "training case: no body level at the end of DISCHARGE"
  let valid = 0
end

* STEPS
* Each TRAIN cycle is read 0.1 ns before the next edge. A side loses when its output is still high 1.7 ns after
* the edge. Its step is its body's rise less the other body's, since the strobe kicks both by about -15 mV,
* and a step under a quarter of a packet's counts as none.
let steps_ref = 0
let steps_ml = 0
let lost_without_step = 0
let step_max_mv = 0
let body_max_v = 0
let strobe = 0
while strobe lt strobes
  let edge = train_start + strobe * tcycle
  let decided = edge + 1.7n
  let end = edge + tcycle - 0.1n
  let phase_a = -99
  let out_level = -99
  let outb_level = -99
  let end_ref = -99
  let end_ml = -99
  let cycle_max_ref = -99
  let cycle_max_ml = -99
  meas tran phase_a find v(pha) at=$&decided
  meas tran out_level find v(out) at=$&decided
  meas tran outb_level find v(outb) at=$&decided
  meas tran end_ref find v(xslice.body_ref) at=$&end
  meas tran end_ml find v(xslice.body_ml) at=$&end
  meas tran cycle_max_ref max v(xslice.body_ref) from=$&edge to=$&end
  meas tran cycle_max_ml max v(xslice.body_ml) from=$&edge to=$&end
  if phase_a eq -99 or out_level eq -99 or outb_level eq -99 or end_ref eq -99 or end_ml eq -99
    echo "training case: a level of TRAIN cycle $&strobe was not measured"
    let valid = 0
  end
  if cycle_max_ref eq -99 or cycle_max_ml eq -99
    echo "training case: no body maximum in TRAIN cycle $&strobe"
    let valid = 0
  end
  if phase_a gt vh / 2
    let change = 1000 * ((end_ref - last_ref) - (end_ml - last_ml))
    let lost = out_level gt vh / 2
  else
    let change = 1000 * ((end_ml - last_ml) - (end_ref - last_ref))
    let lost = outb_level gt vh / 2
  end
  if change gt 5
    if phase_a gt vh / 2
      let steps_ref = steps_ref + 1
    else
      let steps_ml = steps_ml + 1
    end
  else
    if lost
      let lost_without_step = lost_without_step + 1
    end
  end
  if change gt step_max_mv
    let step_max_mv = change
  end
  if cycle_max_ref gt body_max_v
    let body_max_v = cycle_max_ref
  end
  if cycle_max_ml gt body_max_v
    let body_max_v = cycle_max_ml
  end
  let last_ref = end_ref
  let last_ml = end_ml
  let strobe = strobe + 1
end
let body_ref_end_v = last_ref
let body_ml_end_v = last_ml

* SEN
* The 10 to 90% rise of SEN in the first TRAIN cycle.
let low = 0.1 * vh
let high = 0.9 * vh
let sen_rise = -99
meas tran sen_rise trig v(sen) val=$&low rise=1 targ v(sen) val=$&high rise=1
if sen_rise eq -99
  echo "training case: SEN did not rise"
  let valid = 0
end
let sen_rise_ps = sen_rise * 1e12

if valid
  print steps_ref
  print steps_ml
  print lost_without_step
  print step_max_mv
  print body_ref_end_v
  print body_ml_end_v
  print body_max_v
  print sen_rise_ps
end
.endc
.end
