Sapcam stopped slice: operating point of both bodies with the clock stopped

* STOPPED SLICE
* SEN, DIS, CHG and both step lines low, PARK high, the ML precharge on, ML and REF at VDD.
vsupply vdd 0 {vdd}
vml ml 0 {vdd}
vref ref 0 {vdd}
vpark park 0 {vdd}
xslice ml ref 0 0 0 park 0 0 0 out outb vdd 0 sense_slice

* The bodies float on junctions and off switches, so their operating point is set by leakage alone. gmin
* sits across every junction and is taken down to 1e-24: at -40 C the leaks are attoamperes, below what
* gmin 1e-15 and even 1e-18 carry across the pair's reverse-biased junctions. The well junction to the
* deep n-well is not in the slice, so its leakage (about 0.5 pA at 85 C) is not in this point.
.control
option gmin=1e-15
op
option gmin=1e-18
op
option gmin=1e-21
op
option gmin=1e-24
op
let body_ref_v_gmin_15 = op1.v(xslice.body_ref)
let body_ml_v_gmin_15 = op1.v(xslice.body_ml)
let body_ref_v_gmin_18 = op2.v(xslice.body_ref)
let body_ml_v_gmin_18 = op2.v(xslice.body_ml)
let body_ref_v_gmin_21 = op3.v(xslice.body_ref)
let body_ml_v_gmin_21 = op3.v(xslice.body_ml)
let body_ref_v_gmin_24 = op4.v(xslice.body_ref)
let body_ml_v_gmin_24 = op4.v(xslice.body_ml)
let body_ref_shift_mv = 1000 * (body_ref_v_gmin_24 - body_ref_v_gmin_21)
let body_ml_shift_mv = 1000 * (body_ml_v_gmin_24 - body_ml_v_gmin_21)
print body_ref_v_gmin_15 body_ml_v_gmin_15 body_ref_v_gmin_18 body_ml_v_gmin_18
print body_ref_v_gmin_21 body_ml_v_gmin_21 body_ref_v_gmin_24 body_ml_v_gmin_24
print body_ref_shift_mv body_ml_shift_mv
.endc
.end
