* KEY GATE
.subckt key_gate SCLK KEY KMASK SL_IN SLB_IN VDD VSS
xkey_b KEY key_b VDD VSS inverter_x1
xcare KMASK care VDD VSS inverter_x1

* SCLK arrives last, so it takes the input at the top of each stack
xsl_n SCLK KEY care sl_n VDD VSS nand3_x1
xslb_n SCLK key_b care slb_n VDD VSS nand3_x1
xsl sl_n SL_IN VDD VSS inverter_x2
xslb slb_n SLB_IN VDD VSS inverter_x2
.ends key_gate

* WORD LINE DECODER
.subckt wl_decoder WCLK ADDR0 ADDR1 ADDR2 ADDR3
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS
xaddr0_b ADDR0 addr0_b VDD VSS inverter_x1
xaddr1_b ADDR1 addr1_b VDD VSS inverter_x1
xaddr2_b ADDR2 addr2_b VDD VSS inverter_x1
xaddr3_b ADDR3 addr3_b VDD VSS inverter_x1

* predecode
xlow0 ADDR1 ADDR0 low0 VDD VSS nor2_x1
xlow1 ADDR1 addr0_b low1 VDD VSS nor2_x1
xlow2 addr1_b ADDR0 low2 VDD VSS nor2_x1
xlow3 addr1_b addr0_b low3 VDD VSS nor2_x1
xhigh0 ADDR3 ADDR2 high0 VDD VSS nor2_x1
xhigh1 ADDR3 addr2_b high1 VDD VSS nor2_x1
xhigh2 addr3_b ADDR2 high2 VDD VSS nor2_x1
xhigh3 addr3_b addr2_b high3 VDD VSS nor2_x1
clow0 low0 VSS 10f  $ 64 um along the decoder column
clow1 low1 VSS 10f  $ 64 um along the decoder column
clow2 low2 VSS 10f  $ 64 um along the decoder column
clow3 low3 VSS 10f  $ 64 um along the decoder column
chigh0 high0 VSS 10f  $ 64 um along the decoder column
chigh1 high1 VSS 10f  $ 64 um along the decoder column
chigh2 high2 VSS 10f  $ 64 um along the decoder column
chigh3 high3 VSS 10f  $ 64 um along the decoder column
cwclk WCLK VSS 10f  $ 64 um along the decoder column

* row gates
xrow0 WCLK low0 high0 wl0_b VDD VSS nand3_x1
xrow1 WCLK low1 high0 wl1_b VDD VSS nand3_x1
xrow2 WCLK low2 high0 wl2_b VDD VSS nand3_x1
xrow3 WCLK low3 high0 wl3_b VDD VSS nand3_x1
xrow4 WCLK low0 high1 wl4_b VDD VSS nand3_x1
xrow5 WCLK low1 high1 wl5_b VDD VSS nand3_x1
xrow6 WCLK low2 high1 wl6_b VDD VSS nand3_x1
xrow7 WCLK low3 high1 wl7_b VDD VSS nand3_x1
xrow8 WCLK low0 high2 wl8_b VDD VSS nand3_x1
xrow9 WCLK low1 high2 wl9_b VDD VSS nand3_x1
xrow10 WCLK low2 high2 wl10_b VDD VSS nand3_x1
xrow11 WCLK low3 high2 wl11_b VDD VSS nand3_x1
xrow12 WCLK low0 high3 wl12_b VDD VSS nand3_x1
xrow13 WCLK low1 high3 wl13_b VDD VSS nand3_x1
xrow14 WCLK low2 high3 wl14_b VDD VSS nand3_x1
xrow15 WCLK low3 high3 wl15_b VDD VSS nand3_x1

* word line drivers, 32 access gates and 120 um of wire each
xwl0 wl0_b WL0 VDD VSS inverter_x4
xwl1 wl1_b WL1 VDD VSS inverter_x4
xwl2 wl2_b WL2 VDD VSS inverter_x4
xwl3 wl3_b WL3 VDD VSS inverter_x4
xwl4 wl4_b WL4 VDD VSS inverter_x4
xwl5 wl5_b WL5 VDD VSS inverter_x4
xwl6 wl6_b WL6 VDD VSS inverter_x4
xwl7 wl7_b WL7 VDD VSS inverter_x4
xwl8 wl8_b WL8 VDD VSS inverter_x4
xwl9 wl9_b WL9 VDD VSS inverter_x4
xwl10 wl10_b WL10 VDD VSS inverter_x4
xwl11 wl11_b WL11 VDD VSS inverter_x4
xwl12 wl12_b WL12 VDD VSS inverter_x4
xwl13 wl13_b WL13 VDD VSS inverter_x4
xwl14 wl14_b WL14 VDD VSS inverter_x4
xwl15 wl15_b WL15 VDD VSS inverter_x4
cwl0 WL0 VSS 18f  $ 120 um along the row
cwl1 WL1 VSS 18f  $ 120 um along the row
cwl2 WL2 VSS 18f  $ 120 um along the row
cwl3 WL3 VSS 18f  $ 120 um along the row
cwl4 WL4 VSS 18f  $ 120 um along the row
cwl5 WL5 VSS 18f  $ 120 um along the row
cwl6 WL6 VSS 18f  $ 120 um along the row
cwl7 WL7 VSS 18f  $ 120 um along the row
cwl8 WL8 VSS 18f  $ 120 um along the row
cwl9 WL9 VSS 18f  $ 120 um along the row
cwl10 WL10 VSS 18f  $ 120 um along the row
cwl11 WL11 VSS 18f  $ 120 um along the row
cwl12 WL12 VSS 18f  $ 120 um along the row
cwl13 WL13 VSS 18f  $ 120 um along the row
cwl14 WL14 VSS 18f  $ 120 um along the row
cwl15 WL15 VSS 18f  $ 120 um along the row
.ends wl_decoder

* BIT LINE DRIVER
.subckt bl_driver WDATA WMASK BL0 BLB0 BL1 BLB1 VDD VSS
xdata_b WDATA data_b VDD VSS inverter_x1
xcare0 WMASK WDATA care0 VDD VSS nor2_x1
xcare1 WMASK data_b care1 VDD VSS nor2_x1
xcare0_b care0 care0_b VDD VSS inverter_x1
xcare1_b care1 care1_b VDD VSS inverter_x1

* drivers, 16 access junctions and 64 um of wire each
xbl0 care0_b BL0 VDD VSS inverter_x4
xblb0 care0 BLB0 VDD VSS inverter_x4
xbl1 care1_b BL1 VDD VSS inverter_x4
xblb1 care1 BLB1 VDD VSS inverter_x4
cbl0 BL0 VSS 10f  $ 64 um down the column
cblb0 BLB0 VSS 10f  $ 64 um down the column
cbl1 BL1 VSS 10f  $ 64 um down the column
cblb1 BLB1 VSS 10f  $ 64 um down the column
.ends bl_driver

* MATCH LATCH
.subckt match_latch OUT OUTB EN RST_N MATCH VDD VSS
xmiss OUT miss VDD VSS inverter_x1
xhit OUTB hit VDD VSS inverter_x1
xset hit EN set_b VDD VSS nand2_x1
xreset miss EN reset_b VDD VSS nand2_x1

* cross-coupled pair, RST_N clears it
xq set_b q_b q VDD VSS nand2_x1
xq_b reset_b q RST_N q_b VDD VSS nand3_x1

xmatch_b q match_b VDD VSS inverter_x1
xmatch match_b MATCH VDD VSS inverter_x4
cmatch MATCH VSS 15f  $ about 100 um to the pin
.ends match_latch

* TEST GATE
.subckt test_gate VREF_EXT REF TEST_EN VDD VSS
xen_b TEST_EN en_b VDD VSS inverter_x1
xpass VREF_EXT REF TEST_EN en_b VDD VSS transmission_gate
.ends test_gate

* CLOCK BUFFER
.subckt clock_buffer IN OUT VDD VSS
xfirst IN mid VDD VSS inverter_x4
xsecond mid OUT VDD VSS inverter_x16
.ends clock_buffer
