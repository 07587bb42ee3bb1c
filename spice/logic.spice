.subckt sapcam_logic VDD VSS
+ CLK RST_N SEARCH WRITE TRAIN_OFF TEST_REF BIST_START
+ KEY0 KEY1 KEY2 KEY3 KEY4 KEY5 KEY6 KEY7 KEY8 KEY9 KEY10 KEY11 KEY12 KEY13 KEY14 KEY15
+ KMASK0 KMASK1 KMASK2 KMASK3 KMASK4 KMASK5 KMASK6 KMASK7 KMASK8 KMASK9 KMASK10 KMASK11 KMASK12
+ KMASK13 KMASK14 KMASK15
+ ADDR0 ADDR1 ADDR2 ADDR3
+ WDATA0 WDATA1 WDATA2 WDATA3 WDATA4 WDATA5 WDATA6 WDATA7 WDATA8 WDATA9 WDATA10 WDATA11 WDATA12
+ WDATA13 WDATA14 WDATA15
+ WMASK0 WMASK1 WMASK2 WMASK3 WMASK4 WMASK5 WMASK6 WMASK7 WMASK8 WMASK9 WMASK10 WMASK11 WMASK12
+ WMASK13 WMASK14 WMASK15
+ MATCH0 MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7 MATCH8 MATCH9 MATCH10 MATCH11 MATCH12
+ MATCH13 MATCH14 MATCH15
+ READY SCLK WCLK TSTROBE CHG PARK DIS PHA PHB TEST_EN BIST_DONE BIST_PASS
+ KEYL0 KEYL1 KEYL2 KEYL3 KEYL4 KEYL5 KEYL6 KEYL7 KEYL8 KEYL9 KEYL10 KEYL11 KEYL12 KEYL13 KEYL14
+ KEYL15
+ KMASKL0 KMASKL1 KMASKL2 KMASKL3 KMASKL4 KMASKL5 KMASKL6 KMASKL7 KMASKL8 KMASKL9 KMASKL10 KMASKL11
+ KMASKL12 KMASKL13 KMASKL14 KMASKL15
+ ADDRL0 ADDRL1 ADDRL2 ADDRL3
+ WDATAL0 WDATAL1 WDATAL2 WDATAL3 WDATAL4 WDATAL5 WDATAL6 WDATAL7 WDATAL8 WDATAL9 WDATAL10 WDATAL11
+ WDATAL12 WDATAL13 WDATAL14 WDATAL15
+ WMASKL0 WMASKL1 WMASKL2 WMASKL3 WMASKL4 WMASKL5 WMASKL6 WMASKL7 WMASKL8 WMASKL9 WMASKL10 WMASKL11
+ WMASKL12 WMASKL13 WMASKL14 WMASKL15

* BRIDGE MODELS
* The DAC bridges drive against ground, so VSS must be the deck's node 0.
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* INPUT BUFFERS
xin_clk CLK clk_buf VDD VSS input_buffer
xin_rst_n RST_N rst_n_buf VDD VSS input_buffer
xin_search SEARCH search_buf VDD VSS input_buffer
xin_write WRITE write_buf VDD VSS input_buffer
xin_train_off TRAIN_OFF train_off_buf VDD VSS input_buffer
xin_test_ref TEST_REF test_ref_buf VDD VSS input_buffer
xin_bist_start BIST_START bist_start_buf VDD VSS input_buffer
xin_key0 KEY0 key0_buf VDD VSS input_buffer
xin_key1 KEY1 key1_buf VDD VSS input_buffer
xin_key2 KEY2 key2_buf VDD VSS input_buffer
xin_key3 KEY3 key3_buf VDD VSS input_buffer
xin_key4 KEY4 key4_buf VDD VSS input_buffer
xin_key5 KEY5 key5_buf VDD VSS input_buffer
xin_key6 KEY6 key6_buf VDD VSS input_buffer
xin_key7 KEY7 key7_buf VDD VSS input_buffer
xin_key8 KEY8 key8_buf VDD VSS input_buffer
xin_key9 KEY9 key9_buf VDD VSS input_buffer
xin_key10 KEY10 key10_buf VDD VSS input_buffer
xin_key11 KEY11 key11_buf VDD VSS input_buffer
xin_key12 KEY12 key12_buf VDD VSS input_buffer
xin_key13 KEY13 key13_buf VDD VSS input_buffer
xin_key14 KEY14 key14_buf VDD VSS input_buffer
xin_key15 KEY15 key15_buf VDD VSS input_buffer
xin_kmask0 KMASK0 kmask0_buf VDD VSS input_buffer
xin_kmask1 KMASK1 kmask1_buf VDD VSS input_buffer
xin_kmask2 KMASK2 kmask2_buf VDD VSS input_buffer
xin_kmask3 KMASK3 kmask3_buf VDD VSS input_buffer
xin_kmask4 KMASK4 kmask4_buf VDD VSS input_buffer
xin_kmask5 KMASK5 kmask5_buf VDD VSS input_buffer
xin_kmask6 KMASK6 kmask6_buf VDD VSS input_buffer
xin_kmask7 KMASK7 kmask7_buf VDD VSS input_buffer
xin_kmask8 KMASK8 kmask8_buf VDD VSS input_buffer
xin_kmask9 KMASK9 kmask9_buf VDD VSS input_buffer
xin_kmask10 KMASK10 kmask10_buf VDD VSS input_buffer
xin_kmask11 KMASK11 kmask11_buf VDD VSS input_buffer
xin_kmask12 KMASK12 kmask12_buf VDD VSS input_buffer
xin_kmask13 KMASK13 kmask13_buf VDD VSS input_buffer
xin_kmask14 KMASK14 kmask14_buf VDD VSS input_buffer
xin_kmask15 KMASK15 kmask15_buf VDD VSS input_buffer
xin_addr0 ADDR0 addr0_buf VDD VSS input_buffer
xin_addr1 ADDR1 addr1_buf VDD VSS input_buffer
xin_addr2 ADDR2 addr2_buf VDD VSS input_buffer
xin_addr3 ADDR3 addr3_buf VDD VSS input_buffer
xin_wdata0 WDATA0 wdata0_buf VDD VSS input_buffer
xin_wdata1 WDATA1 wdata1_buf VDD VSS input_buffer
xin_wdata2 WDATA2 wdata2_buf VDD VSS input_buffer
xin_wdata3 WDATA3 wdata3_buf VDD VSS input_buffer
xin_wdata4 WDATA4 wdata4_buf VDD VSS input_buffer
xin_wdata5 WDATA5 wdata5_buf VDD VSS input_buffer
xin_wdata6 WDATA6 wdata6_buf VDD VSS input_buffer
xin_wdata7 WDATA7 wdata7_buf VDD VSS input_buffer
xin_wdata8 WDATA8 wdata8_buf VDD VSS input_buffer
xin_wdata9 WDATA9 wdata9_buf VDD VSS input_buffer
xin_wdata10 WDATA10 wdata10_buf VDD VSS input_buffer
xin_wdata11 WDATA11 wdata11_buf VDD VSS input_buffer
xin_wdata12 WDATA12 wdata12_buf VDD VSS input_buffer
xin_wdata13 WDATA13 wdata13_buf VDD VSS input_buffer
xin_wdata14 WDATA14 wdata14_buf VDD VSS input_buffer
xin_wdata15 WDATA15 wdata15_buf VDD VSS input_buffer
xin_wmask0 WMASK0 wmask0_buf VDD VSS input_buffer
xin_wmask1 WMASK1 wmask1_buf VDD VSS input_buffer
xin_wmask2 WMASK2 wmask2_buf VDD VSS input_buffer
xin_wmask3 WMASK3 wmask3_buf VDD VSS input_buffer
xin_wmask4 WMASK4 wmask4_buf VDD VSS input_buffer
xin_wmask5 WMASK5 wmask5_buf VDD VSS input_buffer
xin_wmask6 WMASK6 wmask6_buf VDD VSS input_buffer
xin_wmask7 WMASK7 wmask7_buf VDD VSS input_buffer
xin_wmask8 WMASK8 wmask8_buf VDD VSS input_buffer
xin_wmask9 WMASK9 wmask9_buf VDD VSS input_buffer
xin_wmask10 WMASK10 wmask10_buf VDD VSS input_buffer
xin_wmask11 WMASK11 wmask11_buf VDD VSS input_buffer
xin_wmask12 WMASK12 wmask12_buf VDD VSS input_buffer
xin_wmask13 WMASK13 wmask13_buf VDD VSS input_buffer
xin_wmask14 WMASK14 wmask14_buf VDD VSS input_buffer
xin_wmask15 WMASK15 wmask15_buf VDD VSS input_buffer
xin_match0 MATCH0 match0_buf VDD VSS input_buffer
xin_match1 MATCH1 match1_buf VDD VSS input_buffer
xin_match2 MATCH2 match2_buf VDD VSS input_buffer
xin_match3 MATCH3 match3_buf VDD VSS input_buffer
xin_match4 MATCH4 match4_buf VDD VSS input_buffer
xin_match5 MATCH5 match5_buf VDD VSS input_buffer
xin_match6 MATCH6 match6_buf VDD VSS input_buffer
xin_match7 MATCH7 match7_buf VDD VSS input_buffer
xin_match8 MATCH8 match8_buf VDD VSS input_buffer
xin_match9 MATCH9 match9_buf VDD VSS input_buffer
xin_match10 MATCH10 match10_buf VDD VSS input_buffer
xin_match11 MATCH11 match11_buf VDD VSS input_buffer
xin_match12 MATCH12 match12_buf VDD VSS input_buffer
xin_match13 MATCH13 match13_buf VDD VSS input_buffer
xin_match14 MATCH14 match14_buf VDD VSS input_buffer
xin_match15 MATCH15 match15_buf VDD VSS input_buffer

* CONTROLLER
ainputs
+ [ clk_buf rst_n_buf search_buf write_buf train_off_buf test_ref_buf bist_start_buf
+ key15_buf key14_buf key13_buf key12_buf key11_buf key10_buf key9_buf key8_buf key7_buf key6_buf key5_buf
+ key4_buf key3_buf key2_buf key1_buf key0_buf
+ kmask15_buf kmask14_buf kmask13_buf kmask12_buf kmask11_buf kmask10_buf kmask9_buf kmask8_buf kmask7_buf
+ kmask6_buf kmask5_buf kmask4_buf kmask3_buf kmask2_buf kmask1_buf kmask0_buf
+ addr3_buf addr2_buf addr1_buf addr0_buf
+ wdata15_buf wdata14_buf wdata13_buf wdata12_buf wdata11_buf wdata10_buf wdata9_buf wdata8_buf wdata7_buf
+ wdata6_buf wdata5_buf wdata4_buf wdata3_buf wdata2_buf wdata1_buf wdata0_buf
+ wmask15_buf wmask14_buf wmask13_buf wmask12_buf wmask11_buf wmask10_buf wmask9_buf wmask8_buf wmask7_buf
+ wmask6_buf wmask5_buf wmask4_buf wmask3_buf wmask2_buf wmask1_buf wmask0_buf
+ match15_buf match14_buf match13_buf match12_buf match11_buf match10_buf match9_buf match8_buf
+ match7_buf match6_buf match5_buf match4_buf match3_buf match2_buf match1_buf match0_buf ]
+ [ clk_d rst_n_d search_d write_d train_off_d test_ref_d bist_start_d
+ key15_d key14_d key13_d key12_d key11_d key10_d key9_d key8_d key7_d key6_d key5_d key4_d key3_d key2_d
+ key1_d key0_d
+ kmask15_d kmask14_d kmask13_d kmask12_d kmask11_d kmask10_d kmask9_d kmask8_d kmask7_d kmask6_d kmask5_d
+ kmask4_d kmask3_d kmask2_d kmask1_d kmask0_d
+ addr3_d addr2_d addr1_d addr0_d
+ wdata15_d wdata14_d wdata13_d wdata12_d wdata11_d wdata10_d wdata9_d wdata8_d wdata7_d wdata6_d wdata5_d
+ wdata4_d wdata3_d wdata2_d wdata1_d wdata0_d
+ wmask15_d wmask14_d wmask13_d wmask12_d wmask11_d wmask10_d wmask9_d wmask8_d wmask7_d wmask6_d wmask5_d
+ wmask4_d wmask3_d wmask2_d wmask1_d wmask0_d
+ match15_d match14_d match13_d match12_d match11_d match10_d match9_d match8_d match7_d match6_d match5_d
+ match4_d match3_d match2_d match1_d match0_d ]
+ input_bridge

acontroller
+ [ clk_d rst_n_d search_d write_d train_off_d test_ref_d bist_start_d
+ key15_d key14_d key13_d key12_d key11_d key10_d key9_d key8_d key7_d key6_d key5_d key4_d key3_d key2_d
+ key1_d key0_d
+ kmask15_d kmask14_d kmask13_d kmask12_d kmask11_d kmask10_d kmask9_d kmask8_d kmask7_d kmask6_d kmask5_d
+ kmask4_d kmask3_d kmask2_d kmask1_d kmask0_d
+ addr3_d addr2_d addr1_d addr0_d
+ wdata15_d wdata14_d wdata13_d wdata12_d wdata11_d wdata10_d wdata9_d wdata8_d wdata7_d wdata6_d wdata5_d
+ wdata4_d wdata3_d wdata2_d wdata1_d wdata0_d
+ wmask15_d wmask14_d wmask13_d wmask12_d wmask11_d wmask10_d wmask9_d wmask8_d wmask7_d wmask6_d wmask5_d
+ wmask4_d wmask3_d wmask2_d wmask1_d wmask0_d
+ match15_d match14_d match13_d match12_d match11_d match10_d match9_d match8_d match7_d match6_d match5_d
+ match4_d match3_d match2_d match1_d match0_d ]
+ [ ready_q sclk_q wclk_q tstrobe_q chg_q park_q dis_q pha_q phb_q test_en_q bist_done_q bist_pass_q
+ keyl15_q keyl14_q keyl13_q keyl12_q keyl11_q keyl10_q keyl9_q keyl8_q keyl7_q keyl6_q keyl5_q keyl4_q
+ keyl3_q keyl2_q keyl1_q keyl0_q
+ kmaskl15_q kmaskl14_q kmaskl13_q kmaskl12_q kmaskl11_q kmaskl10_q kmaskl9_q kmaskl8_q kmaskl7_q kmaskl6_q
+ kmaskl5_q kmaskl4_q kmaskl3_q kmaskl2_q kmaskl1_q kmaskl0_q
+ addrl3_q addrl2_q addrl1_q addrl0_q
+ wdatal15_q wdatal14_q wdatal13_q wdatal12_q wdatal11_q wdatal10_q wdatal9_q wdatal8_q wdatal7_q wdatal6_q
+ wdatal5_q wdatal4_q wdatal3_q wdatal2_q wdatal1_q wdatal0_q
+ wmaskl15_q wmaskl14_q wmaskl13_q wmaskl12_q wmaskl11_q wmaskl10_q wmaskl9_q wmaskl8_q wmaskl7_q wmaskl6_q
+ wmaskl5_q wmaskl4_q wmaskl3_q wmaskl2_q wmaskl1_q wmaskl0_q ]
+ sapcam_ctrl_cosim

aoutputs
+ [ ready_q sclk_q wclk_q tstrobe_q chg_q park_q dis_q pha_q phb_q test_en_q bist_done_q bist_pass_q
+ keyl15_q keyl14_q keyl13_q keyl12_q keyl11_q keyl10_q keyl9_q keyl8_q keyl7_q keyl6_q keyl5_q keyl4_q
+ keyl3_q keyl2_q keyl1_q keyl0_q
+ kmaskl15_q kmaskl14_q kmaskl13_q kmaskl12_q kmaskl11_q kmaskl10_q kmaskl9_q kmaskl8_q kmaskl7_q kmaskl6_q
+ kmaskl5_q kmaskl4_q kmaskl3_q kmaskl2_q kmaskl1_q kmaskl0_q
+ addrl3_q addrl2_q addrl1_q addrl0_q
+ wdatal15_q wdatal14_q wdatal13_q wdatal12_q wdatal11_q wdatal10_q wdatal9_q wdatal8_q wdatal7_q wdatal6_q
+ wdatal5_q wdatal4_q wdatal3_q wdatal2_q wdatal1_q wdatal0_q
+ wmaskl15_q wmaskl14_q wmaskl13_q wmaskl12_q wmaskl11_q wmaskl10_q wmaskl9_q wmaskl8_q wmaskl7_q wmaskl6_q
+ wmaskl5_q wmaskl4_q wmaskl3_q wmaskl2_q wmaskl1_q wmaskl0_q ]
+ [ ready_dac sclk_dac wclk_dac tstrobe_dac chg_dac park_dac dis_dac pha_dac phb_dac test_en_dac
+ bist_done_dac bist_pass_dac
+ keyl15_dac keyl14_dac keyl13_dac keyl12_dac keyl11_dac keyl10_dac keyl9_dac keyl8_dac keyl7_dac keyl6_dac
+ keyl5_dac keyl4_dac keyl3_dac keyl2_dac keyl1_dac keyl0_dac
+ kmaskl15_dac kmaskl14_dac kmaskl13_dac kmaskl12_dac kmaskl11_dac kmaskl10_dac kmaskl9_dac kmaskl8_dac
+ kmaskl7_dac kmaskl6_dac kmaskl5_dac kmaskl4_dac kmaskl3_dac kmaskl2_dac kmaskl1_dac kmaskl0_dac
+ addrl3_dac addrl2_dac addrl1_dac addrl0_dac
+ wdatal15_dac wdatal14_dac wdatal13_dac wdatal12_dac wdatal11_dac wdatal10_dac wdatal9_dac wdatal8_dac
+ wdatal7_dac wdatal6_dac wdatal5_dac wdatal4_dac wdatal3_dac wdatal2_dac wdatal1_dac wdatal0_dac
+ wmaskl15_dac wmaskl14_dac wmaskl13_dac wmaskl12_dac wmaskl11_dac wmaskl10_dac wmaskl9_dac wmaskl8_dac
+ wmaskl7_dac wmaskl6_dac wmaskl5_dac wmaskl4_dac wmaskl3_dac wmaskl2_dac wmaskl1_dac wmaskl0_dac ]
+ output_bridge

* OUTPUT BUFFERS
xout_ready ready_dac READY VDD VSS output_buffer_x4  $ x4 for a pin or one gate and 120 um of wire
xout_sclk sclk_dac SCLK VDD VSS output_buffer_x16  $ 32 key gate and 32 latch inputs, about 200 fF
xout_wclk wclk_dac WCLK VDD VSS output_buffer_x8  $ 16 decoder rows, about 60 fF
xout_tstrobe tstrobe_dac TSTROBE VDD VSS output_buffer_x4
xout_chg chg_dac CHG VDD VSS output_buffer_x8  $ 16 sense slices, about 45 fF
xout_park park_dac PARK VDD VSS output_buffer_x8  $ 16 sense slices, about 45 fF
xout_dis dis_dac DIS VDD VSS output_buffer_x8  $ 16 sense slices, about 45 fF
xout_pha pha_dac PHA VDD VSS output_buffer_x4
xout_phb phb_dac PHB VDD VSS output_buffer_x4
xout_test_en test_en_dac TEST_EN VDD VSS output_buffer_x4
xout_bist_done bist_done_dac BIST_DONE VDD VSS output_buffer_x4
xout_bist_pass bist_pass_dac BIST_PASS VDD VSS output_buffer_x4
xout_keyl0 keyl0_dac KEYL0 VDD VSS output_buffer_x4
xout_keyl1 keyl1_dac KEYL1 VDD VSS output_buffer_x4
xout_keyl2 keyl2_dac KEYL2 VDD VSS output_buffer_x4
xout_keyl3 keyl3_dac KEYL3 VDD VSS output_buffer_x4
xout_keyl4 keyl4_dac KEYL4 VDD VSS output_buffer_x4
xout_keyl5 keyl5_dac KEYL5 VDD VSS output_buffer_x4
xout_keyl6 keyl6_dac KEYL6 VDD VSS output_buffer_x4
xout_keyl7 keyl7_dac KEYL7 VDD VSS output_buffer_x4
xout_keyl8 keyl8_dac KEYL8 VDD VSS output_buffer_x4
xout_keyl9 keyl9_dac KEYL9 VDD VSS output_buffer_x4
xout_keyl10 keyl10_dac KEYL10 VDD VSS output_buffer_x4
xout_keyl11 keyl11_dac KEYL11 VDD VSS output_buffer_x4
xout_keyl12 keyl12_dac KEYL12 VDD VSS output_buffer_x4
xout_keyl13 keyl13_dac KEYL13 VDD VSS output_buffer_x4
xout_keyl14 keyl14_dac KEYL14 VDD VSS output_buffer_x4
xout_keyl15 keyl15_dac KEYL15 VDD VSS output_buffer_x4
xout_kmaskl0 kmaskl0_dac KMASKL0 VDD VSS output_buffer_x4
xout_kmaskl1 kmaskl1_dac KMASKL1 VDD VSS output_buffer_x4
xout_kmaskl2 kmaskl2_dac KMASKL2 VDD VSS output_buffer_x4
xout_kmaskl3 kmaskl3_dac KMASKL3 VDD VSS output_buffer_x4
xout_kmaskl4 kmaskl4_dac KMASKL4 VDD VSS output_buffer_x4
xout_kmaskl5 kmaskl5_dac KMASKL5 VDD VSS output_buffer_x4
xout_kmaskl6 kmaskl6_dac KMASKL6 VDD VSS output_buffer_x4
xout_kmaskl7 kmaskl7_dac KMASKL7 VDD VSS output_buffer_x4
xout_kmaskl8 kmaskl8_dac KMASKL8 VDD VSS output_buffer_x4
xout_kmaskl9 kmaskl9_dac KMASKL9 VDD VSS output_buffer_x4
xout_kmaskl10 kmaskl10_dac KMASKL10 VDD VSS output_buffer_x4
xout_kmaskl11 kmaskl11_dac KMASKL11 VDD VSS output_buffer_x4
xout_kmaskl12 kmaskl12_dac KMASKL12 VDD VSS output_buffer_x4
xout_kmaskl13 kmaskl13_dac KMASKL13 VDD VSS output_buffer_x4
xout_kmaskl14 kmaskl14_dac KMASKL14 VDD VSS output_buffer_x4
xout_kmaskl15 kmaskl15_dac KMASKL15 VDD VSS output_buffer_x4
xout_addrl0 addrl0_dac ADDRL0 VDD VSS output_buffer_x4
xout_addrl1 addrl1_dac ADDRL1 VDD VSS output_buffer_x4
xout_addrl2 addrl2_dac ADDRL2 VDD VSS output_buffer_x4
xout_addrl3 addrl3_dac ADDRL3 VDD VSS output_buffer_x4
xout_wdatal0 wdatal0_dac WDATAL0 VDD VSS output_buffer_x4
xout_wdatal1 wdatal1_dac WDATAL1 VDD VSS output_buffer_x4
xout_wdatal2 wdatal2_dac WDATAL2 VDD VSS output_buffer_x4
xout_wdatal3 wdatal3_dac WDATAL3 VDD VSS output_buffer_x4
xout_wdatal4 wdatal4_dac WDATAL4 VDD VSS output_buffer_x4
xout_wdatal5 wdatal5_dac WDATAL5 VDD VSS output_buffer_x4
xout_wdatal6 wdatal6_dac WDATAL6 VDD VSS output_buffer_x4
xout_wdatal7 wdatal7_dac WDATAL7 VDD VSS output_buffer_x4
xout_wdatal8 wdatal8_dac WDATAL8 VDD VSS output_buffer_x4
xout_wdatal9 wdatal9_dac WDATAL9 VDD VSS output_buffer_x4
xout_wdatal10 wdatal10_dac WDATAL10 VDD VSS output_buffer_x4
xout_wdatal11 wdatal11_dac WDATAL11 VDD VSS output_buffer_x4
xout_wdatal12 wdatal12_dac WDATAL12 VDD VSS output_buffer_x4
xout_wdatal13 wdatal13_dac WDATAL13 VDD VSS output_buffer_x4
xout_wdatal14 wdatal14_dac WDATAL14 VDD VSS output_buffer_x4
xout_wdatal15 wdatal15_dac WDATAL15 VDD VSS output_buffer_x4
xout_wmaskl0 wmaskl0_dac WMASKL0 VDD VSS output_buffer_x4
xout_wmaskl1 wmaskl1_dac WMASKL1 VDD VSS output_buffer_x4
xout_wmaskl2 wmaskl2_dac WMASKL2 VDD VSS output_buffer_x4
xout_wmaskl3 wmaskl3_dac WMASKL3 VDD VSS output_buffer_x4
xout_wmaskl4 wmaskl4_dac WMASKL4 VDD VSS output_buffer_x4
xout_wmaskl5 wmaskl5_dac WMASKL5 VDD VSS output_buffer_x4
xout_wmaskl6 wmaskl6_dac WMASKL6 VDD VSS output_buffer_x4
xout_wmaskl7 wmaskl7_dac WMASKL7 VDD VSS output_buffer_x4
xout_wmaskl8 wmaskl8_dac WMASKL8 VDD VSS output_buffer_x4
xout_wmaskl9 wmaskl9_dac WMASKL9 VDD VSS output_buffer_x4
xout_wmaskl10 wmaskl10_dac WMASKL10 VDD VSS output_buffer_x4
xout_wmaskl11 wmaskl11_dac WMASKL11 VDD VSS output_buffer_x4
xout_wmaskl12 wmaskl12_dac WMASKL12 VDD VSS output_buffer_x4
xout_wmaskl13 wmaskl13_dac WMASKL13 VDD VSS output_buffer_x4
xout_wmaskl14 wmaskl14_dac WMASKL14 VDD VSS output_buffer_x4
xout_wmaskl15 wmaskl15_dac WMASKL15 VDD VSS output_buffer_x4
.ends sapcam_logic

* BUFFERS
.subckt input_buffer A Y VDD VSS
xfirst A mid VDD VSS inverter_x1
xsecond mid Y VDD VSS inverter_x1
.ends input_buffer

.subckt output_buffer_x4 A Y VDD VSS
xfirst A mid VDD VSS inverter_x1
xsecond mid Y VDD VSS inverter_x4
.ends output_buffer_x4

.subckt output_buffer_x8 A Y VDD VSS
xfirst A mid VDD VSS inverter_x2
xsecond mid Y VDD VSS inverter_x8
.ends output_buffer_x8

.subckt output_buffer_x16 A Y VDD VSS
xfirst A mid VDD VSS inverter_x4
xsecond mid Y VDD VSS inverter_x16
.ends output_buffer_x16
