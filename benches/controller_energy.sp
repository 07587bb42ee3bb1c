Sapcam controller energy bench: the routed controller through the power-up training and three all-miss searches

* CONTROLLER
.include $ROOT/spice/gates.spice
.include $ROOT/spice/logic.spice
.include $ROOT/build/flow/sapcam_ctrl_routed.spice

* HOST
.include $ROOT/build/bench/controller_energy_stimulus.spice
.save v(vdd) i(v_supply)

* STATIC PINS
* Every search misses, so MATCH stays low.
rtest_ref test_ref 0 1k
rbist_start bist_start 0 1k
rmatch0 match0 0 1k
rmatch1 match1 0 1k
rmatch2 match2 0 1k
rmatch3 match3 0 1k
rmatch4 match4 0 1k
rmatch5 match5 0 1k
rmatch6 match6 0 1k
rmatch7 match7 0 1k
rmatch8 match8 0 1k
rmatch9 match9 0 1k
rmatch10 match10 0 1k
rmatch11 match11 0 1k
rmatch12 match12 0 1k
rmatch13 match13 0 1k
rmatch14 match14 0 1k
rmatch15 match15 0 1k

* MACRO BUFFERS
* The input buffers and the output buffers that the controller drives are the macro's, and the macro's run
* counts their energy, so here they take a supply of their own.
v_buffers vdd_buffers 0 {vdd}
xin_clk clk clk_buf vdd_buffers 0 input_buffer
xin_rst_n rst_n rst_n_buf vdd_buffers 0 input_buffer
xin_search search search_buf vdd_buffers 0 input_buffer
xin_write write write_buf vdd_buffers 0 input_buffer
xin_train_off train_off train_off_buf vdd_buffers 0 input_buffer
xin_test_ref test_ref test_ref_buf vdd_buffers 0 input_buffer
xin_bist_start bist_start bist_start_buf vdd_buffers 0 input_buffer
xin_key0 key0 key0_buf vdd_buffers 0 input_buffer
xin_key1 key1 key1_buf vdd_buffers 0 input_buffer
xin_key2 key2 key2_buf vdd_buffers 0 input_buffer
xin_key3 key3 key3_buf vdd_buffers 0 input_buffer
xin_key4 key4 key4_buf vdd_buffers 0 input_buffer
xin_key5 key5 key5_buf vdd_buffers 0 input_buffer
xin_key6 key6 key6_buf vdd_buffers 0 input_buffer
xin_key7 key7 key7_buf vdd_buffers 0 input_buffer
xin_key8 key8 key8_buf vdd_buffers 0 input_buffer
xin_key9 key9 key9_buf vdd_buffers 0 input_buffer
xin_key10 key10 key10_buf vdd_buffers 0 input_buffer
xin_key11 key11 key11_buf vdd_buffers 0 input_buffer
xin_key12 key12 key12_buf vdd_buffers 0 input_buffer
xin_key13 key13 key13_buf vdd_buffers 0 input_buffer
xin_key14 key14 key14_buf vdd_buffers 0 input_buffer
xin_key15 key15 key15_buf vdd_buffers 0 input_buffer
xin_kmask0 kmask0 kmask0_buf vdd_buffers 0 input_buffer
xin_kmask1 kmask1 kmask1_buf vdd_buffers 0 input_buffer
xin_kmask2 kmask2 kmask2_buf vdd_buffers 0 input_buffer
xin_kmask3 kmask3 kmask3_buf vdd_buffers 0 input_buffer
xin_kmask4 kmask4 kmask4_buf vdd_buffers 0 input_buffer
xin_kmask5 kmask5 kmask5_buf vdd_buffers 0 input_buffer
xin_kmask6 kmask6 kmask6_buf vdd_buffers 0 input_buffer
xin_kmask7 kmask7 kmask7_buf vdd_buffers 0 input_buffer
xin_kmask8 kmask8 kmask8_buf vdd_buffers 0 input_buffer
xin_kmask9 kmask9 kmask9_buf vdd_buffers 0 input_buffer
xin_kmask10 kmask10 kmask10_buf vdd_buffers 0 input_buffer
xin_kmask11 kmask11 kmask11_buf vdd_buffers 0 input_buffer
xin_kmask12 kmask12 kmask12_buf vdd_buffers 0 input_buffer
xin_kmask13 kmask13 kmask13_buf vdd_buffers 0 input_buffer
xin_kmask14 kmask14 kmask14_buf vdd_buffers 0 input_buffer
xin_kmask15 kmask15 kmask15_buf vdd_buffers 0 input_buffer
xin_addr0 addr0 addr0_buf vdd_buffers 0 input_buffer
xin_addr1 addr1 addr1_buf vdd_buffers 0 input_buffer
xin_addr2 addr2 addr2_buf vdd_buffers 0 input_buffer
xin_addr3 addr3 addr3_buf vdd_buffers 0 input_buffer
xin_wdata0 wdata0 wdata0_buf vdd_buffers 0 input_buffer
xin_wdata1 wdata1 wdata1_buf vdd_buffers 0 input_buffer
xin_wdata2 wdata2 wdata2_buf vdd_buffers 0 input_buffer
xin_wdata3 wdata3 wdata3_buf vdd_buffers 0 input_buffer
xin_wdata4 wdata4 wdata4_buf vdd_buffers 0 input_buffer
xin_wdata5 wdata5 wdata5_buf vdd_buffers 0 input_buffer
xin_wdata6 wdata6 wdata6_buf vdd_buffers 0 input_buffer
xin_wdata7 wdata7 wdata7_buf vdd_buffers 0 input_buffer
xin_wdata8 wdata8 wdata8_buf vdd_buffers 0 input_buffer
xin_wdata9 wdata9 wdata9_buf vdd_buffers 0 input_buffer
xin_wdata10 wdata10 wdata10_buf vdd_buffers 0 input_buffer
xin_wdata11 wdata11 wdata11_buf vdd_buffers 0 input_buffer
xin_wdata12 wdata12 wdata12_buf vdd_buffers 0 input_buffer
xin_wdata13 wdata13 wdata13_buf vdd_buffers 0 input_buffer
xin_wdata14 wdata14 wdata14_buf vdd_buffers 0 input_buffer
xin_wdata15 wdata15 wdata15_buf vdd_buffers 0 input_buffer
xin_wmask0 wmask0 wmask0_buf vdd_buffers 0 input_buffer
xin_wmask1 wmask1 wmask1_buf vdd_buffers 0 input_buffer
xin_wmask2 wmask2 wmask2_buf vdd_buffers 0 input_buffer
xin_wmask3 wmask3 wmask3_buf vdd_buffers 0 input_buffer
xin_wmask4 wmask4 wmask4_buf vdd_buffers 0 input_buffer
xin_wmask5 wmask5 wmask5_buf vdd_buffers 0 input_buffer
xin_wmask6 wmask6 wmask6_buf vdd_buffers 0 input_buffer
xin_wmask7 wmask7 wmask7_buf vdd_buffers 0 input_buffer
xin_wmask8 wmask8 wmask8_buf vdd_buffers 0 input_buffer
xin_wmask9 wmask9 wmask9_buf vdd_buffers 0 input_buffer
xin_wmask10 wmask10 wmask10_buf vdd_buffers 0 input_buffer
xin_wmask11 wmask11 wmask11_buf vdd_buffers 0 input_buffer
xin_wmask12 wmask12 wmask12_buf vdd_buffers 0 input_buffer
xin_wmask13 wmask13 wmask13_buf vdd_buffers 0 input_buffer
xin_wmask14 wmask14 wmask14_buf vdd_buffers 0 input_buffer
xin_wmask15 wmask15 wmask15_buf vdd_buffers 0 input_buffer
xin_match0 match0 match0_buf vdd_buffers 0 input_buffer
xin_match1 match1 match1_buf vdd_buffers 0 input_buffer
xin_match2 match2 match2_buf vdd_buffers 0 input_buffer
xin_match3 match3 match3_buf vdd_buffers 0 input_buffer
xin_match4 match4 match4_buf vdd_buffers 0 input_buffer
xin_match5 match5 match5_buf vdd_buffers 0 input_buffer
xin_match6 match6 match6_buf vdd_buffers 0 input_buffer
xin_match7 match7 match7_buf vdd_buffers 0 input_buffer
xin_match8 match8 match8_buf vdd_buffers 0 input_buffer
xin_match9 match9 match9_buf vdd_buffers 0 input_buffer
xin_match10 match10 match10_buf vdd_buffers 0 input_buffer
xin_match11 match11 match11_buf vdd_buffers 0 input_buffer
xin_match12 match12 match12_buf vdd_buffers 0 input_buffer
xin_match13 match13 match13_buf vdd_buffers 0 input_buffer
xin_match14 match14 match14_buf vdd_buffers 0 input_buffer
xin_match15 match15 match15_buf vdd_buffers 0 input_buffer

xcontroller vdd 0 clk_buf rst_n_buf search_buf write_buf train_off_buf test_ref_buf bist_start_buf key0_buf
+ key1_buf key2_buf key3_buf key4_buf key5_buf key6_buf key7_buf key8_buf key9_buf key10_buf
+ key11_buf key12_buf key13_buf key14_buf key15_buf kmask0_buf kmask1_buf kmask2_buf kmask3_buf kmask4_buf
+ kmask5_buf kmask6_buf kmask7_buf kmask8_buf kmask9_buf kmask10_buf kmask11_buf kmask12_buf kmask13_buf kmask14_buf
+ kmask15_buf addr0_buf addr1_buf addr2_buf addr3_buf wdata0_buf wdata1_buf wdata2_buf wdata3_buf wdata4_buf
+ wdata5_buf wdata6_buf wdata7_buf wdata8_buf wdata9_buf wdata10_buf wdata11_buf wdata12_buf wdata13_buf wdata14_buf
+ wdata15_buf wmask0_buf wmask1_buf wmask2_buf wmask3_buf wmask4_buf wmask5_buf wmask6_buf wmask7_buf wmask8_buf
+ wmask9_buf wmask10_buf wmask11_buf wmask12_buf wmask13_buf wmask14_buf wmask15_buf match0_buf match1_buf match2_buf
+ match3_buf match4_buf match5_buf match6_buf match7_buf match8_buf match9_buf match10_buf match11_buf match12_buf
+ match13_buf match14_buf match15_buf ready_q sclk_q wclk_q tstrobe_q chg_q park_q dis_q
+ pha_q phb_q test_en_q bist_done_q bist_pass_q keyl0_q keyl1_q keyl2_q keyl3_q keyl4_q
+ keyl5_q keyl6_q keyl7_q keyl8_q keyl9_q keyl10_q keyl11_q keyl12_q keyl13_q keyl14_q
+ keyl15_q kmaskl0_q kmaskl1_q kmaskl2_q kmaskl3_q kmaskl4_q kmaskl5_q kmaskl6_q kmaskl7_q kmaskl8_q
+ kmaskl9_q kmaskl10_q kmaskl11_q kmaskl12_q kmaskl13_q kmaskl14_q kmaskl15_q addrl0_q addrl1_q addrl2_q
+ addrl3_q wdatal0_q wdatal1_q wdatal2_q wdatal3_q wdatal4_q wdatal5_q wdatal6_q wdatal7_q wdatal8_q
+ wdatal9_q wdatal10_q wdatal11_q wdatal12_q wdatal13_q wdatal14_q wdatal15_q wmaskl0_q wmaskl1_q wmaskl2_q
+ wmaskl3_q wmaskl4_q wmaskl5_q wmaskl6_q wmaskl7_q wmaskl8_q wmaskl9_q wmaskl10_q wmaskl11_q wmaskl12_q
+ wmaskl13_q wmaskl14_q wmaskl15_q sapcam_ctrl_routed

xout_ready ready_q ready_out vdd_buffers 0 output_buffer_x4
xout_sclk sclk_q sclk_out vdd_buffers 0 output_buffer_x16
xout_wclk wclk_q wclk_out vdd_buffers 0 output_buffer_x8
xout_tstrobe tstrobe_q tstrobe_out vdd_buffers 0 output_buffer_x4
xout_chg chg_q chg_out vdd_buffers 0 output_buffer_x8
xout_park park_q park_out vdd_buffers 0 output_buffer_x8
xout_dis dis_q dis_out vdd_buffers 0 output_buffer_x8
xout_pha pha_q pha_out vdd_buffers 0 output_buffer_x4
xout_phb phb_q phb_out vdd_buffers 0 output_buffer_x4
xout_test_en test_en_q test_en_out vdd_buffers 0 output_buffer_x4
xout_bist_done bist_done_q bist_done_out vdd_buffers 0 output_buffer_x4
xout_bist_pass bist_pass_q bist_pass_out vdd_buffers 0 output_buffer_x4
xout_keyl0 keyl0_q keyl0_out vdd_buffers 0 output_buffer_x4
xout_keyl1 keyl1_q keyl1_out vdd_buffers 0 output_buffer_x4
xout_keyl2 keyl2_q keyl2_out vdd_buffers 0 output_buffer_x4
xout_keyl3 keyl3_q keyl3_out vdd_buffers 0 output_buffer_x4
xout_keyl4 keyl4_q keyl4_out vdd_buffers 0 output_buffer_x4
xout_keyl5 keyl5_q keyl5_out vdd_buffers 0 output_buffer_x4
xout_keyl6 keyl6_q keyl6_out vdd_buffers 0 output_buffer_x4
xout_keyl7 keyl7_q keyl7_out vdd_buffers 0 output_buffer_x4
xout_keyl8 keyl8_q keyl8_out vdd_buffers 0 output_buffer_x4
xout_keyl9 keyl9_q keyl9_out vdd_buffers 0 output_buffer_x4
xout_keyl10 keyl10_q keyl10_out vdd_buffers 0 output_buffer_x4
xout_keyl11 keyl11_q keyl11_out vdd_buffers 0 output_buffer_x4
xout_keyl12 keyl12_q keyl12_out vdd_buffers 0 output_buffer_x4
xout_keyl13 keyl13_q keyl13_out vdd_buffers 0 output_buffer_x4
xout_keyl14 keyl14_q keyl14_out vdd_buffers 0 output_buffer_x4
xout_keyl15 keyl15_q keyl15_out vdd_buffers 0 output_buffer_x4
xout_kmaskl0 kmaskl0_q kmaskl0_out vdd_buffers 0 output_buffer_x4
xout_kmaskl1 kmaskl1_q kmaskl1_out vdd_buffers 0 output_buffer_x4
xout_kmaskl2 kmaskl2_q kmaskl2_out vdd_buffers 0 output_buffer_x4
xout_kmaskl3 kmaskl3_q kmaskl3_out vdd_buffers 0 output_buffer_x4
xout_kmaskl4 kmaskl4_q kmaskl4_out vdd_buffers 0 output_buffer_x4
xout_kmaskl5 kmaskl5_q kmaskl5_out vdd_buffers 0 output_buffer_x4
xout_kmaskl6 kmaskl6_q kmaskl6_out vdd_buffers 0 output_buffer_x4
xout_kmaskl7 kmaskl7_q kmaskl7_out vdd_buffers 0 output_buffer_x4
xout_kmaskl8 kmaskl8_q kmaskl8_out vdd_buffers 0 output_buffer_x4
xout_kmaskl9 kmaskl9_q kmaskl9_out vdd_buffers 0 output_buffer_x4
xout_kmaskl10 kmaskl10_q kmaskl10_out vdd_buffers 0 output_buffer_x4
xout_kmaskl11 kmaskl11_q kmaskl11_out vdd_buffers 0 output_buffer_x4
xout_kmaskl12 kmaskl12_q kmaskl12_out vdd_buffers 0 output_buffer_x4
xout_kmaskl13 kmaskl13_q kmaskl13_out vdd_buffers 0 output_buffer_x4
xout_kmaskl14 kmaskl14_q kmaskl14_out vdd_buffers 0 output_buffer_x4
xout_kmaskl15 kmaskl15_q kmaskl15_out vdd_buffers 0 output_buffer_x4
xout_addrl0 addrl0_q addrl0_out vdd_buffers 0 output_buffer_x4
xout_addrl1 addrl1_q addrl1_out vdd_buffers 0 output_buffer_x4
xout_addrl2 addrl2_q addrl2_out vdd_buffers 0 output_buffer_x4
xout_addrl3 addrl3_q addrl3_out vdd_buffers 0 output_buffer_x4
xout_wdatal0 wdatal0_q wdatal0_out vdd_buffers 0 output_buffer_x4
xout_wdatal1 wdatal1_q wdatal1_out vdd_buffers 0 output_buffer_x4
xout_wdatal2 wdatal2_q wdatal2_out vdd_buffers 0 output_buffer_x4
xout_wdatal3 wdatal3_q wdatal3_out vdd_buffers 0 output_buffer_x4
xout_wdatal4 wdatal4_q wdatal4_out vdd_buffers 0 output_buffer_x4
xout_wdatal5 wdatal5_q wdatal5_out vdd_buffers 0 output_buffer_x4
xout_wdatal6 wdatal6_q wdatal6_out vdd_buffers 0 output_buffer_x4
xout_wdatal7 wdatal7_q wdatal7_out vdd_buffers 0 output_buffer_x4
xout_wdatal8 wdatal8_q wdatal8_out vdd_buffers 0 output_buffer_x4
xout_wdatal9 wdatal9_q wdatal9_out vdd_buffers 0 output_buffer_x4
xout_wdatal10 wdatal10_q wdatal10_out vdd_buffers 0 output_buffer_x4
xout_wdatal11 wdatal11_q wdatal11_out vdd_buffers 0 output_buffer_x4
xout_wdatal12 wdatal12_q wdatal12_out vdd_buffers 0 output_buffer_x4
xout_wdatal13 wdatal13_q wdatal13_out vdd_buffers 0 output_buffer_x4
xout_wdatal14 wdatal14_q wdatal14_out vdd_buffers 0 output_buffer_x4
xout_wdatal15 wdatal15_q wdatal15_out vdd_buffers 0 output_buffer_x4
xout_wmaskl0 wmaskl0_q wmaskl0_out vdd_buffers 0 output_buffer_x4
xout_wmaskl1 wmaskl1_q wmaskl1_out vdd_buffers 0 output_buffer_x4
xout_wmaskl2 wmaskl2_q wmaskl2_out vdd_buffers 0 output_buffer_x4
xout_wmaskl3 wmaskl3_q wmaskl3_out vdd_buffers 0 output_buffer_x4
xout_wmaskl4 wmaskl4_q wmaskl4_out vdd_buffers 0 output_buffer_x4
xout_wmaskl5 wmaskl5_q wmaskl5_out vdd_buffers 0 output_buffer_x4
xout_wmaskl6 wmaskl6_q wmaskl6_out vdd_buffers 0 output_buffer_x4
xout_wmaskl7 wmaskl7_q wmaskl7_out vdd_buffers 0 output_buffer_x4
xout_wmaskl8 wmaskl8_q wmaskl8_out vdd_buffers 0 output_buffer_x4
xout_wmaskl9 wmaskl9_q wmaskl9_out vdd_buffers 0 output_buffer_x4
xout_wmaskl10 wmaskl10_q wmaskl10_out vdd_buffers 0 output_buffer_x4
xout_wmaskl11 wmaskl11_q wmaskl11_out vdd_buffers 0 output_buffer_x4
xout_wmaskl12 wmaskl12_q wmaskl12_out vdd_buffers 0 output_buffer_x4
xout_wmaskl13 wmaskl13_q wmaskl13_out vdd_buffers 0 output_buffer_x4
xout_wmaskl14 wmaskl14_q wmaskl14_out vdd_buffers 0 output_buffer_x4
xout_wmaskl15 wmaskl15_q wmaskl15_out vdd_buffers 0 output_buffer_x4

* ENERGY OF THE LAST SEARCH CYCLE
.meas tran supply_charge integ i(v_supply) from={last_cycle_start} to={last_cycle_stop}
.meas tran search_pj param='-supply_charge*vdd*1e12'

.options klu
* The logic moves only around the clock edges. With TRAIN_OFF, a 1 ns largest step read the search 1.4% below a
* 0.1 ns one, and 0.2 ns read it within 0.5%.
.tran 0.05n {tstop} 0 0.2n
.end
