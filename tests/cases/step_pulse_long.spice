* The step pulse generator with a width chain twice as long. spice/step_pulse.spice drives the 16 slices'
* AND gates with a pulse that at ss_cold peaks at about 1.25 V and never opens a share switch.

.subckt step_pulse_long SEN PHA PHB STEP_REF STEP_ML VDD VSS

* START DELAY
xstart1 SEN PHA PHB start1 VDD VSS step_pulse_gate
xstart2 start1 start2 VDD VSS step_pulse_slow
xstart3 start2 start3 VDD VSS step_pulse_slow
xstart4 start3 start VDD VSS step_pulse_fast

* WIDTH DELAY
* Four slow stages in place of two, so STEP reaches VDD on the loaded line and holds while the packet shares.
xwidth1 start width1 VDD VSS step_pulse_slow
xwidth2 width1 width2 VDD VSS step_pulse_slow
xwidth3 width2 width3 VDD VSS step_pulse_slow
xwidth4 width3 width4 VDD VSS step_pulse_slow
xwidth5 width4 stop_b VDD VSS step_pulse_fast

* PHASE GATING
xgate_ref start stop_b PHA ref_b VDD VSS step_pulse_nand3
xgate_ml start stop_b PHB ml_b VDD VSS step_pulse_nand3
xdrive_ref ref_b STEP_REF VDD VSS step_pulse_driver
xdrive_ml ml_b STEP_ML VDD VSS step_pulse_driver

* WIRE LOAD
cw_step_ref STEP_REF VSS 10f $ 64 um of met2 down the 16 sense slices
cw_step_ml STEP_ML VSS 10f $ 64 um of met2

.ends step_pulse_long
