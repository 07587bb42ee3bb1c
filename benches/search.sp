Sapcam search bench: power-up training, writes, test pattern, periodic training

* MACRO
.include $ROOT/spice/gates.spice
.include $ROOT/spice/periphery.spice
.include $ROOT/spice/logic.spice
.include $ROOT/spice/tcam_array.spice
.include $ROOT/spice/sapcam.spice
* The controller's outputs follow its inputs by 100 ps, a short clock-to-output delay for synthesised
* logic; d_cosim cuts an analog step that runs past a controller output by more than this delay, and
* with 10 ps such a cut step, retried shorter, left Icarus ahead of ngspice.
.model sapcam_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sapcam_ctrl_bench.vvp"] delay=100p

* HOST
.include $ROOT/build/bench/search_stimulus.spice
.include $ROOT/build/bench/saves.spice

* TRIMMED BODIES
* Read by the check for the step of the power-up training.
.save v(xmacro.xsense0.body_ref) v(xmacro.xsense0.body_ml) v(xmacro.xsense1.body_ref) v(xmacro.xsense1.body_ml)
.save v(xmacro.xsense2.body_ref) v(xmacro.xsense2.body_ml) v(xmacro.xsense3.body_ref) v(xmacro.xsense3.body_ml)
.save v(xmacro.xsense4.body_ref) v(xmacro.xsense4.body_ml) v(xmacro.xsense5.body_ref) v(xmacro.xsense5.body_ml)
.save v(xmacro.xsense6.body_ref) v(xmacro.xsense6.body_ml) v(xmacro.xsense7.body_ref) v(xmacro.xsense7.body_ml)
.save v(xmacro.xsense8.body_ref) v(xmacro.xsense8.body_ml) v(xmacro.xsense9.body_ref) v(xmacro.xsense9.body_ml)
.save v(xmacro.xsense10.body_ref) v(xmacro.xsense10.body_ml) v(xmacro.xsense11.body_ref) v(xmacro.xsense11.body_ml)
.save v(xmacro.xsense12.body_ref) v(xmacro.xsense12.body_ml) v(xmacro.xsense13.body_ref) v(xmacro.xsense13.body_ml)
.save v(xmacro.xsense14.body_ref) v(xmacro.xsense14.body_ml) v(xmacro.xsense15.body_ref) v(xmacro.xsense15.body_ml)

xmacro vdd 0 clk rst_n search write train_off test_ref bist_start vref_ext
+ key0 key1 key2 key3 key4 key5 key6 key7 key8 key9
+ key10 key11 key12 key13 key14 key15 kmask0 kmask1 kmask2 kmask3
+ kmask4 kmask5 kmask6 kmask7 kmask8 kmask9 kmask10 kmask11 kmask12 kmask13
+ kmask14 kmask15 addr0 addr1 addr2 addr3 wdata0 wdata1 wdata2 wdata3
+ wdata4 wdata5 wdata6 wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13
+ wdata14 wdata15 wmask0 wmask1 wmask2 wmask3 wmask4 wmask5 wmask6 wmask7
+ wmask8 wmask9 wmask10 wmask11 wmask12 wmask13 wmask14 wmask15 match0 match1
+ match2 match3 match4 match5 match6 match7 match8 match9 match10 match11
+ match12 match13 match14 match15 ready bist_done bist_pass sapcam

* STATIC PINS
rtest_ref test_ref 0 1k
rbist_start bist_start 0 1k
rvref_ext vref_ext vdd 1k

* PIN LOADS
.include $ROOT/benches/pin_loads.spice

.options klu
* Without its own maximum, ngspice would cap the internal step at the 0.2 ns output step.
.tran 0.2n {tstop} 0 1n

.control
set filetype=binary
* XSPICE devices cut trtol to 1, which doubles the time points; the analog default of 7 is kept.
set xtrtol=7
run
write search.raw
.endc
.end
