Reference enable over back-to-back searches and after a write, replica and 16 sense slices

* BLOCKS
.include $ROOT/spice/gates.spice
.include $ROOT/spice/periphery.spice

* SUPPLY
vsupply vdd_drive 0 {vdd}
rsupply vdd_drive vdd 0.1

* SEARCH CLOCK
* Searches at 4, 12 and 20 ns, a write cycle at 28 ns (the search clock stays low), searches at 36 and 44 ns.
vsclk sclk_dac 0 pwl(0 0 4n 0 4.1n {vdd} 8n {vdd} 8.1n 0 12n 0 12.1n {vdd} 16n {vdd} 16.1n 0
+ 20n 0 20.1n {vdd} 24n {vdd} 24.1n 0 36n 0 36.1n {vdd} 40n {vdd} 40.1n 0 44n 0 44.1n {vdd} 48n {vdd} 48.1n 0)
xsclk_first sclk_dac sclk_mid vdd 0 inverter_x4
xsclk_second sclk_mid sclk vdd 0 inverter_x16
csclk sclk 0 27.6f $ search clock wire
cgates sclk 0 150f $ 32 key gates and 16 match latches

* REPLICA AND SENSE COLUMN
xprecharge sclk pre_b vdd 0 clock_buffer
cpre_b pre_b 0 11.1f
xkey_replica sclk vdd 0 slr_in slr_unused vdd 0 key_gate
xreplica slr_in test_en pre_b ref sen tstrobe vdd 0 replica
cref ref 0 11.1f
csen sen 0 11.1f
xstep sen pha phb step_ref step_ml vdd 0 step_pulse
xtest vref_ext ref test_en vdd 0 test_gate
xsense0 ml0 ref sen dis chg park step_ref step_ml pre_b out0 outb0 vdd 0 sense_slice
xsense1 ml1 ref sen dis chg park step_ref step_ml pre_b out1 outb1 vdd 0 sense_slice
xsense2 ml2 ref sen dis chg park step_ref step_ml pre_b out2 outb2 vdd 0 sense_slice
xsense3 ml3 ref sen dis chg park step_ref step_ml pre_b out3 outb3 vdd 0 sense_slice
xsense4 ml4 ref sen dis chg park step_ref step_ml pre_b out4 outb4 vdd 0 sense_slice
xsense5 ml5 ref sen dis chg park step_ref step_ml pre_b out5 outb5 vdd 0 sense_slice
xsense6 ml6 ref sen dis chg park step_ref step_ml pre_b out6 outb6 vdd 0 sense_slice
xsense7 ml7 ref sen dis chg park step_ref step_ml pre_b out7 outb7 vdd 0 sense_slice
xsense8 ml8 ref sen dis chg park step_ref step_ml pre_b out8 outb8 vdd 0 sense_slice
xsense9 ml9 ref sen dis chg park step_ref step_ml pre_b out9 outb9 vdd 0 sense_slice
xsense10 ml10 ref sen dis chg park step_ref step_ml pre_b out10 outb10 vdd 0 sense_slice
xsense11 ml11 ref sen dis chg park step_ref step_ml pre_b out11 outb11 vdd 0 sense_slice
xsense12 ml12 ref sen dis chg park step_ref step_ml pre_b out12 outb12 vdd 0 sense_slice
xsense13 ml13 ref sen dis chg park step_ref step_ml pre_b out13 outb13 vdd 0 sense_slice
xsense14 ml14 ref sen dis chg park step_ref step_ml pre_b out14 outb14 vdd 0 sense_slice
xsense15 ml15 ref sen dis chg park step_ref step_ml pre_b out15 outb15 vdd 0 sense_slice

* MATCHLINES
* Every row matches, so each line keeps its precharge and carries the array's share of its capacitance.
cml0 ml0 0 40f
cml1 ml1 0 40f
cml2 ml2 0 40f
cml3 ml3 0 40f
cml4 ml4 0 40f
cml5 ml5 0 40f
cml6 ml6 0 40f
cml7 ml7 0 40f
cml8 ml8 0 40f
cml9 ml9 0 40f
cml10 ml10 0 40f
cml11 ml11 0 40f
cml12 ml12 0 40f
cml13 ml13 0 40f
cml14 ml14 0 40f
cml15 ml15 0 40f

* CONTROLLER LEVELS
rtest_en test_en 0 1k
rtstrobe tstrobe 0 1k
rpha pha 0 1k
rphb phb 0 1k
rdis dis 0 1k
rchg chg 0 1k
rpark park vdd 1k
rvref_ext vref_ext vdd 1k

* MEASUREMENT NODES
* Levels as shares of VDD, read by the measurements only.
bsen sen_share 0 v=v(sen)/v(vdd)
bgo go_share 0 v=v(xreplica.refgo)/v(vdd)

.options klu
.tran 5p 50n 0 20p
.save v(vdd) v(sen) v(ref) v(pre_b) v(sclk) v(xreplica.refgo) v(xreplica.slr) v(ml0) v(out0) v(outb0) v(sen_share) v(go_share)

.control
run
let search = 1
let before = 0
foreach edge 3.9n 11.9n 19.9n 35.9n 43.9n
  meas tran go_before find v(xreplica.refgo) at=$edge
  meas tran sen_half when v(sen_share)=0.5 rise=$&search
  meas tran sen_low when v(sen_share)=0.1 rise=$&search
  meas tran sen_high when v(sen_share)=0.9 rise=$&search
  meas tran go_stop when v(go_share)=0.5 fall=$&search
  meas tran ref_strobe find v(ref) at=$&sen_half
  let late = sen_half + 0.5n
  meas tran ref_late find v(ref) at=$&late
  meas tran ml_strobe find v(ml0) at=$&sen_half
  meas tran ml_late find v(ml0) at=$&late
  let rise_ps = (sen_high - sen_low) * 1e12
  let stop_ps = (go_stop - sen_half) * 1e12
  let drop_mv = ((ref_strobe - ml_strobe) - (ref_late - ml_late)) * 1e3
  echo "refgo_before_search$&search = $&go_before"
  echo "ref_at_sen_search$&search = $&ref_strobe"
  echo "sen_rise_ps_search$&search = $&rise_ps"
  echo "enable_stop_after_sen_ps_search$&search = $&stop_ps"
  echo "ref_drop_after_sen_mv_search$&search = $&drop_mv"
  let search = search + 1
end
.endc
.end
