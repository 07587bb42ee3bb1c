* Written by spice/gen_top.py; edit the generator, not this file

.subckt sapcam VDD VSS CLK RST_N SEARCH WRITE TRAIN_OFF TEST_REF BIST_START VREF_EXT
+ KEY0 KEY1 KEY2 KEY3 KEY4 KEY5 KEY6 KEY7 KEY8 KEY9
+ KEY10 KEY11 KEY12 KEY13 KEY14 KEY15 KMASK0 KMASK1 KMASK2 KMASK3
+ KMASK4 KMASK5 KMASK6 KMASK7 KMASK8 KMASK9 KMASK10 KMASK11 KMASK12 KMASK13
+ KMASK14 KMASK15 ADDR0 ADDR1 ADDR2 ADDR3 WDATA0 WDATA1 WDATA2 WDATA3
+ WDATA4 WDATA5 WDATA6 WDATA7 WDATA8 WDATA9 WDATA10 WDATA11 WDATA12 WDATA13
+ WDATA14 WDATA15 WMASK0 WMASK1 WMASK2 WMASK3 WMASK4 WMASK5 WMASK6 WMASK7
+ WMASK8 WMASK9 WMASK10 WMASK11 WMASK12 WMASK13 WMASK14 WMASK15 MATCH0 MATCH1
+ MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7 MATCH8 MATCH9 MATCH10 MATCH11
+ MATCH12 MATCH13 MATCH14 MATCH15 READY BIST_DONE BIST_PASS

* CONTROLLER
xlogic VDD VSS CLK RST_N SEARCH WRITE TRAIN_OFF TEST_REF BIST_START KEY0
+ KEY1 KEY2 KEY3 KEY4 KEY5 KEY6 KEY7 KEY8 KEY9 KEY10
+ KEY11 KEY12 KEY13 KEY14 KEY15 KMASK0 KMASK1 KMASK2 KMASK3 KMASK4
+ KMASK5 KMASK6 KMASK7 KMASK8 KMASK9 KMASK10 KMASK11 KMASK12 KMASK13 KMASK14
+ KMASK15 ADDR0 ADDR1 ADDR2 ADDR3 WDATA0 WDATA1 WDATA2 WDATA3 WDATA4
+ WDATA5 WDATA6 WDATA7 WDATA8 WDATA9 WDATA10 WDATA11 WDATA12 WDATA13 WDATA14
+ WDATA15 WMASK0 WMASK1 WMASK2 WMASK3 WMASK4 WMASK5 WMASK6 WMASK7 WMASK8
+ WMASK9 WMASK10 WMASK11 WMASK12 WMASK13 WMASK14 WMASK15 MATCH0 MATCH1 MATCH2
+ MATCH3 MATCH4 MATCH5 MATCH6 MATCH7 MATCH8 MATCH9 MATCH10 MATCH11 MATCH12
+ MATCH13 MATCH14 MATCH15 READY sclk wclk tstrobe chg park dis
+ pha phb test_en BIST_DONE BIST_PASS keyl0 keyl1 keyl2 keyl3 keyl4
+ keyl5 keyl6 keyl7 keyl8 keyl9 keyl10 keyl11 keyl12 keyl13 keyl14
+ keyl15 kmaskl0 kmaskl1 kmaskl2 kmaskl3 kmaskl4 kmaskl5 kmaskl6 kmaskl7 kmaskl8
+ kmaskl9 kmaskl10 kmaskl11 kmaskl12 kmaskl13 kmaskl14 kmaskl15 addrl0 addrl1 addrl2
+ addrl3 wdatal0 wdatal1 wdatal2 wdatal3 wdatal4 wdatal5 wdatal6 wdatal7 wdatal8
+ wdatal9 wdatal10 wdatal11 wdatal12 wdatal13 wdatal14 wdatal15 wmaskl0 wmaskl1 wmaskl2
+ wmaskl3 wmaskl4 wmaskl5 wmaskl6 wmaskl7 wmaskl8 wmaskl9 wmaskl10 wmaskl11 wmaskl12
+ wmaskl13 wmaskl14 wmaskl15 sapcam_logic

* SEARCH PATH
xprecharge sclk pre_b VDD VSS clock_buffer
cpre_b pre_b VSS 11.1f ; precharge gates down the sense column, 74 um
csclk sclk VSS 27.6f ; search clock to key gates and latches, 184 um
xkey0 sclk keyl0 kmaskl0 sl_in0 slb_in0 VDD VSS key_gate
xkey1 sclk keyl1 kmaskl1 sl_in1 slb_in1 VDD VSS key_gate
xkey2 sclk keyl2 kmaskl2 sl_in2 slb_in2 VDD VSS key_gate
xkey3 sclk keyl3 kmaskl3 sl_in3 slb_in3 VDD VSS key_gate
xkey4 sclk keyl4 kmaskl4 sl_in4 slb_in4 VDD VSS key_gate
xkey5 sclk keyl5 kmaskl5 sl_in5 slb_in5 VDD VSS key_gate
xkey6 sclk keyl6 kmaskl6 sl_in6 slb_in6 VDD VSS key_gate
xkey7 sclk keyl7 kmaskl7 sl_in7 slb_in7 VDD VSS key_gate
xkey8 sclk keyl8 kmaskl8 sl_in8 slb_in8 VDD VSS key_gate
xkey9 sclk keyl9 kmaskl9 sl_in9 slb_in9 VDD VSS key_gate
xkey10 sclk keyl10 kmaskl10 sl_in10 slb_in10 VDD VSS key_gate
xkey11 sclk keyl11 kmaskl11 sl_in11 slb_in11 VDD VSS key_gate
xkey12 sclk keyl12 kmaskl12 sl_in12 slb_in12 VDD VSS key_gate
xkey13 sclk keyl13 kmaskl13 sl_in13 slb_in13 VDD VSS key_gate
xkey14 sclk keyl14 kmaskl14 sl_in14 slb_in14 VDD VSS key_gate
xkey15 sclk keyl15 kmaskl15 sl_in15 slb_in15 VDD VSS key_gate
xsl0 sl_in0 sl0 VDD VSS sl_driver
xslb0 slb_in0 slb0 VDD VSS sl_driver
xsl1 sl_in1 sl1 VDD VSS sl_driver
xslb1 slb_in1 slb1 VDD VSS sl_driver
xsl2 sl_in2 sl2 VDD VSS sl_driver
xslb2 slb_in2 slb2 VDD VSS sl_driver
xsl3 sl_in3 sl3 VDD VSS sl_driver
xslb3 slb_in3 slb3 VDD VSS sl_driver
xsl4 sl_in4 sl4 VDD VSS sl_driver
xslb4 slb_in4 slb4 VDD VSS sl_driver
xsl5 sl_in5 sl5 VDD VSS sl_driver
xslb5 slb_in5 slb5 VDD VSS sl_driver
xsl6 sl_in6 sl6 VDD VSS sl_driver
xslb6 slb_in6 slb6 VDD VSS sl_driver
xsl7 sl_in7 sl7 VDD VSS sl_driver
xslb7 slb_in7 slb7 VDD VSS sl_driver
xsl8 sl_in8 sl8 VDD VSS sl_driver
xslb8 slb_in8 slb8 VDD VSS sl_driver
xsl9 sl_in9 sl9 VDD VSS sl_driver
xslb9 slb_in9 slb9 VDD VSS sl_driver
xsl10 sl_in10 sl10 VDD VSS sl_driver
xslb10 slb_in10 slb10 VDD VSS sl_driver
xsl11 sl_in11 sl11 VDD VSS sl_driver
xslb11 slb_in11 slb11 VDD VSS sl_driver
xsl12 sl_in12 sl12 VDD VSS sl_driver
xslb12 slb_in12 slb12 VDD VSS sl_driver
xsl13 sl_in13 sl13 VDD VSS sl_driver
xslb13 slb_in13 slb13 VDD VSS sl_driver
xsl14 sl_in14 sl14 VDD VSS sl_driver
xslb14 slb_in14 slb14 VDD VSS sl_driver
xsl15 sl_in15 sl15 VDD VSS sl_driver
xslb15 slb_in15 slb15 VDD VSS sl_driver
xkey_replica sclk VDD VSS slr_in slr_unused VDD VSS key_gate
xreplica slr_in test_en pre_b ref sen tstrobe VDD VSS replica

* WRITE PATH
xdecoder wclk addrl0 addrl1 addrl2 addrl3 wl0 wl1 wl2 wl3 wl4
+ wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14
+ wl15 VDD VSS wl_decoder
xbl0 wdatal0 wmaskl0 bl0_0 blb0_0 bl1_0 blb1_0 VDD VSS bl_driver
xbl1 wdatal1 wmaskl1 bl0_1 blb0_1 bl1_1 blb1_1 VDD VSS bl_driver
xbl2 wdatal2 wmaskl2 bl0_2 blb0_2 bl1_2 blb1_2 VDD VSS bl_driver
xbl3 wdatal3 wmaskl3 bl0_3 blb0_3 bl1_3 blb1_3 VDD VSS bl_driver
xbl4 wdatal4 wmaskl4 bl0_4 blb0_4 bl1_4 blb1_4 VDD VSS bl_driver
xbl5 wdatal5 wmaskl5 bl0_5 blb0_5 bl1_5 blb1_5 VDD VSS bl_driver
xbl6 wdatal6 wmaskl6 bl0_6 blb0_6 bl1_6 blb1_6 VDD VSS bl_driver
xbl7 wdatal7 wmaskl7 bl0_7 blb0_7 bl1_7 blb1_7 VDD VSS bl_driver
xbl8 wdatal8 wmaskl8 bl0_8 blb0_8 bl1_8 blb1_8 VDD VSS bl_driver
xbl9 wdatal9 wmaskl9 bl0_9 blb0_9 bl1_9 blb1_9 VDD VSS bl_driver
xbl10 wdatal10 wmaskl10 bl0_10 blb0_10 bl1_10 blb1_10 VDD VSS bl_driver
xbl11 wdatal11 wmaskl11 bl0_11 blb0_11 bl1_11 blb1_11 VDD VSS bl_driver
xbl12 wdatal12 wmaskl12 bl0_12 blb0_12 bl1_12 blb1_12 VDD VSS bl_driver
xbl13 wdatal13 wmaskl13 bl0_13 blb0_13 bl1_13 blb1_13 VDD VSS bl_driver
xbl14 wdatal14 wmaskl14 bl0_14 blb0_14 bl1_14 blb1_14 VDD VSS bl_driver
xbl15 wdatal15 wmaskl15 bl0_15 blb0_15 bl1_15 blb1_15 VDD VSS bl_driver

* ARRAY
xarray VDD VSS wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7
+ wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl0_0 blb0_0
+ bl1_0 blb1_0 bl0_1 blb0_1 bl1_1 blb1_1 bl0_2 blb0_2 bl1_2 blb1_2
+ bl0_3 blb0_3 bl1_3 blb1_3 bl0_4 blb0_4 bl1_4 blb1_4 bl0_5 blb0_5
+ bl1_5 blb1_5 bl0_6 blb0_6 bl1_6 blb1_6 bl0_7 blb0_7 bl1_7 blb1_7
+ bl0_8 blb0_8 bl1_8 blb1_8 bl0_9 blb0_9 bl1_9 blb1_9 bl0_10 blb0_10
+ bl1_10 blb1_10 bl0_11 blb0_11 bl1_11 blb1_11 bl0_12 blb0_12 bl1_12 blb1_12
+ bl0_13 blb0_13 bl1_13 blb1_13 bl0_14 blb0_14 bl1_14 blb1_14 bl0_15 blb0_15
+ bl1_15 blb1_15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7
+ sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1
+ slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11
+ slb12 slb13 slb14 slb15 ml0 ml1 ml2 ml3 ml4 ml5
+ ml6 ml7 ml8 ml9 ml10 ml11 ml12 ml13 ml14 ml15
+ tcam_array

* SENSE COLUMN
xsense0 ml0 ref sen dis chg park step_ref step_ml pre_b out0 outb0 VDD VSS sense_slice
xsense1 ml1 ref sen dis chg park step_ref step_ml pre_b out1 outb1 VDD VSS sense_slice
xsense2 ml2 ref sen dis chg park step_ref step_ml pre_b out2 outb2 VDD VSS sense_slice
xsense3 ml3 ref sen dis chg park step_ref step_ml pre_b out3 outb3 VDD VSS sense_slice
xsense4 ml4 ref sen dis chg park step_ref step_ml pre_b out4 outb4 VDD VSS sense_slice
xsense5 ml5 ref sen dis chg park step_ref step_ml pre_b out5 outb5 VDD VSS sense_slice
xsense6 ml6 ref sen dis chg park step_ref step_ml pre_b out6 outb6 VDD VSS sense_slice
xsense7 ml7 ref sen dis chg park step_ref step_ml pre_b out7 outb7 VDD VSS sense_slice
xsense8 ml8 ref sen dis chg park step_ref step_ml pre_b out8 outb8 VDD VSS sense_slice
xsense9 ml9 ref sen dis chg park step_ref step_ml pre_b out9 outb9 VDD VSS sense_slice
xsense10 ml10 ref sen dis chg park step_ref step_ml pre_b out10 outb10 VDD VSS sense_slice
xsense11 ml11 ref sen dis chg park step_ref step_ml pre_b out11 outb11 VDD VSS sense_slice
xsense12 ml12 ref sen dis chg park step_ref step_ml pre_b out12 outb12 VDD VSS sense_slice
xsense13 ml13 ref sen dis chg park step_ref step_ml pre_b out13 outb13 VDD VSS sense_slice
xsense14 ml14 ref sen dis chg park step_ref step_ml pre_b out14 outb14 VDD VSS sense_slice
xsense15 ml15 ref sen dis chg park step_ref step_ml pre_b out15 outb15 VDD VSS sense_slice
xstep sen pha phb step_ref step_ml VDD VSS step_pulse
cref ref VSS 11.1f ; reference trunk down the sense column, 74 um
csen sen VSS 11.1f ; sense strobe down the sense column, 74 um
cdis dis VSS 11.1f ; body discharge down the sense column, 74 um
cchg chg VSS 11.1f ; packet charge down the sense column, 74 um
cpark park VSS 11.1f ; packet park down the sense column, 74 um
xtest VREF_EXT ref test_en VDD VSS test_gate

* MATCH LATCHES
xmatch0 out0 outb0 sclk RST_N MATCH0 VDD VSS match_latch
xmatch1 out1 outb1 sclk RST_N MATCH1 VDD VSS match_latch
xmatch2 out2 outb2 sclk RST_N MATCH2 VDD VSS match_latch
xmatch3 out3 outb3 sclk RST_N MATCH3 VDD VSS match_latch
xmatch4 out4 outb4 sclk RST_N MATCH4 VDD VSS match_latch
xmatch5 out5 outb5 sclk RST_N MATCH5 VDD VSS match_latch
xmatch6 out6 outb6 sclk RST_N MATCH6 VDD VSS match_latch
xmatch7 out7 outb7 sclk RST_N MATCH7 VDD VSS match_latch
xmatch8 out8 outb8 sclk RST_N MATCH8 VDD VSS match_latch
xmatch9 out9 outb9 sclk RST_N MATCH9 VDD VSS match_latch
xmatch10 out10 outb10 sclk RST_N MATCH10 VDD VSS match_latch
xmatch11 out11 outb11 sclk RST_N MATCH11 VDD VSS match_latch
xmatch12 out12 outb12 sclk RST_N MATCH12 VDD VSS match_latch
xmatch13 out13 outb13 sclk RST_N MATCH13 VDD VSS match_latch
xmatch14 out14 outb14 sclk RST_N MATCH14 VDD VSS match_latch
xmatch15 out15 outb15 sclk RST_N MATCH15 VDD VSS match_latch
.ends sapcam
