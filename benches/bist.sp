Sapcam self-test run: power-up training, then the self-test through four periodic trainings

* MACRO
.include $ROOT/spice/gates.spice
.include $ROOT/spice/periphery.spice
.include $ROOT/spice/logic.spice
.include $ROOT/spice/tcam_array.spice
.include $ROOT/spice/sapcam.spice
* The controller's outputs follow its inputs by 100 ps, a short clock-to-output delay for synthesised
* logic; d_cosim cuts an analog step that runs past a controller output by more than this delay.
.model sapcam_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sapcam_ctrl_bench.vvp"] delay=100p

* HOST
* Edge k of CLK is at 16 + 8k ns. RST_N rises before edge 3, so the power-up training takes edges 5 to 8,
* and BIST_START rises before edge 11. The self-test takes about 172 cycles with the bench build's
* 35-cycle training period.
.param tstop=1540n
v_supply vdd_drive 0 pwl(0 0 10n {vdd})
r_supply vdd_drive vdd 0.1
v_clk clk_drive 0 pulse(0 {vdd} 16n 100p 100p 3.9n 8n)
r_clk clk_drive clk 500
v_rst_n rst_n_drive 0 pwl(0 0 38n 0 38.1n {vdd})
r_rst_n rst_n_drive rst_n 500
v_bist_start bist_start_drive 0 pwl(0 0 101n 0 101.1n {vdd})
r_bist_start bist_start_drive bist_start 500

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
rsearch search 0 1k
rwrite write 0 1k
rtrain_off train_off 0 1k
rtest_ref test_ref 0 1k
rvref_ext vref_ext vdd 1k
rkey0 key0 0 1k
rkey1 key1 0 1k
rkey2 key2 0 1k
rkey3 key3 0 1k
rkey4 key4 0 1k
rkey5 key5 0 1k
rkey6 key6 0 1k
rkey7 key7 0 1k
rkey8 key8 0 1k
rkey9 key9 0 1k
rkey10 key10 0 1k
rkey11 key11 0 1k
rkey12 key12 0 1k
rkey13 key13 0 1k
rkey14 key14 0 1k
rkey15 key15 0 1k
rkmask0 kmask0 0 1k
rkmask1 kmask1 0 1k
rkmask2 kmask2 0 1k
rkmask3 kmask3 0 1k
rkmask4 kmask4 0 1k
rkmask5 kmask5 0 1k
rkmask6 kmask6 0 1k
rkmask7 kmask7 0 1k
rkmask8 kmask8 0 1k
rkmask9 kmask9 0 1k
rkmask10 kmask10 0 1k
rkmask11 kmask11 0 1k
rkmask12 kmask12 0 1k
rkmask13 kmask13 0 1k
rkmask14 kmask14 0 1k
rkmask15 kmask15 0 1k
raddr0 addr0 0 1k
raddr1 addr1 0 1k
raddr2 addr2 0 1k
raddr3 addr3 0 1k
rwdata0 wdata0 0 1k
rwdata1 wdata1 0 1k
rwdata2 wdata2 0 1k
rwdata3 wdata3 0 1k
rwdata4 wdata4 0 1k
rwdata5 wdata5 0 1k
rwdata6 wdata6 0 1k
rwdata7 wdata7 0 1k
rwdata8 wdata8 0 1k
rwdata9 wdata9 0 1k
rwdata10 wdata10 0 1k
rwdata11 wdata11 0 1k
rwdata12 wdata12 0 1k
rwdata13 wdata13 0 1k
rwdata14 wdata14 0 1k
rwdata15 wdata15 0 1k
rwmask0 wmask0 0 1k
rwmask1 wmask1 0 1k
rwmask2 wmask2 0 1k
rwmask3 wmask3 0 1k
rwmask4 wmask4 0 1k
rwmask5 wmask5 0 1k
rwmask6 wmask6 0 1k
rwmask7 wmask7 0 1k
rwmask8 wmask8 0 1k
rwmask9 wmask9 0 1k
rwmask10 wmask10 0 1k
rwmask11 wmask11 0 1k
rwmask12 wmask12 0 1k
rwmask13 wmask13 0 1k
rwmask14 wmask14 0 1k
rwmask15 wmask15 0 1k

* PIN LOADS
.include $ROOT/benches/pin_loads.spice

.save v(vdd) v(clk) v(ready) v(bist_start) v(bist_done) v(bist_pass) v(xmacro.sclk) v(xmacro.wclk) v(xmacro.dis)
.save v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7)
.save v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15)

.options klu
* Without its own maximum, ngspice would cap the internal step at the 0.2 ns output step.
.tran 0.2n {tstop} 0 1n

.control
set filetype=binary
* XSPICE devices cut trtol to 1, which doubles the time points; the analog default of 7 is kept.
set xtrtol=7
run
write bist.raw
let last = length(time) - 1
let done_end = v(bist_done)[last] / v(vdd)[last]
let pass_end = v(bist_pass)[last] / v(vdd)[last]
let ready_end = v(ready)[last] / v(vdd)[last]
echo "bist_done_end = $&done_end"
echo "bist_pass_end = $&pass_end"
echo "ready_end = $&ready_end"
meas tran bist_done_at when v(bist_done)=0.9 rise=1
.endc
.end
