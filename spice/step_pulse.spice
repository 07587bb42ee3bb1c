* TRIM STEP PULSE GENERATOR

.subckt step_pulse SEN PHA PHB STEP_REF STEP_ML VDD VSS

* START DELAY
* The first stage passes SEN only in a training phase, so the chain idles through search cycles.
xstart1 SEN PHA PHB start1 VDD VSS step_pulse_gate
xstart2 start1 start2 VDD VSS step_pulse_slow
xstart3 start2 start3 VDD VSS step_pulse_slow
xstart4 start3 start VDD VSS step_pulse_fast

* WIDTH DELAY
* Four slow stages, so that STEP reaches VDD on its 16 slices' load and holds while the packet shares. With two,
* STEP peaked at 1.25 V at ss_cold and no share switch opened. A training SEN stays high to the end of TSTROBE,
* so the longer pulse still ends well inside it.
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

.ends step_pulse

.subckt step_pulse_slow IN OUT VDD VSS
xn OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the delay
xp OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.7 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel sets the delay
.ends step_pulse_slow

.subckt step_pulse_gate SEN PHA PHB OUT VDD VSS
xnsen OUT SEN mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ long channel sets the delay
xnpha mid PHA VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ wide, so the slow device sets the edge
xnphb mid PHB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ wide, so the slow device sets the edge
xpsen OUT SEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.7 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel sets the delay
xppha OUT PHA hold VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ minimum, holds the chain idle
xpphb hold PHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ minimum, holds the chain idle
.ends step_pulse_gate

.subckt step_pulse_fast IN OUT VDD VSS
xn OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores the slow edge
xp OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n for a mid-rail trip point
.ends step_pulse_fast

.subckt step_pulse_nand3 A B C Y VDD VSS
xna Y A n1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ stack of three at twice the width
xnb n1 B n2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 $ 2x for the three-high stack
xnc n2 C VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ 2x for the three-high stack
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum parallel pull-up
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum parallel pull-up
xpc Y C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum parallel pull-up
.ends step_pulse_nand3

.subckt step_pulse_driver IN OUT VDD VSS
xn OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 16 step gates and 64 um of wire
xp OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for equal edges
.ends step_pulse_driver
