* Written by spice/gen_array.py; edit the generator, not this file

.subckt tcam_array VDD VSS WL0 WL1 WL2 WL3 WL4 WL5
+ WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13
+ WL14 WL15 BL0_0 BLB0_0 BL1_0 BLB1_0 BL0_1 BLB0_1
+ BL1_1 BLB1_1 BL0_2 BLB0_2 BL1_2 BLB1_2 BL0_3 BLB0_3
+ BL1_3 BLB1_3 BL0_4 BLB0_4 BL1_4 BLB1_4 BL0_5 BLB0_5
+ BL1_5 BLB1_5 BL0_6 BLB0_6 BL1_6 BLB1_6 BL0_7 BLB0_7
+ BL1_7 BLB1_7 BL0_8 BLB0_8 BL1_8 BLB1_8 BL0_9 BLB0_9
+ BL1_9 BLB1_9 BL0_10 BLB0_10 BL1_10 BLB1_10 BL0_11 BLB0_11
+ BL1_11 BLB1_11 BL0_12 BLB0_12 BL1_12 BLB1_12 BL0_13 BLB0_13
+ BL1_13 BLB1_13 BL0_14 BLB0_14 BL1_14 BLB1_14 BL0_15 BLB0_15
+ BL1_15 BLB1_15 SL0 SL1 SL2 SL3 SL4 SL5
+ SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13
+ SL14 SL15 SLB0 SLB1 SLB2 SLB3 SLB4 SLB5
+ SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13
+ SLB14 SLB15 ML0 ML1 ML2 ML3 ML4 ML5
+ ML6 ML7 ML8 ML9 ML10 ML11 ML12 ML13
+ ML14 ML15

* CELLS
x0_0 WL0 BL0_0 BLB0_0 BL1_0 BLB1_0 SL0 SLB0 ML0 VDD VSS tcam_cell
x0_1 WL0 BL0_1 BLB0_1 BL1_1 BLB1_1 SL1 SLB1 ML0 VDD VSS tcam_cell
x0_2 WL0 BL0_2 BLB0_2 BL1_2 BLB1_2 SL2 SLB2 ML0 VDD VSS tcam_cell
x0_3 WL0 BL0_3 BLB0_3 BL1_3 BLB1_3 SL3 SLB3 ML0 VDD VSS tcam_cell
x0_4 WL0 BL0_4 BLB0_4 BL1_4 BLB1_4 SL4 SLB4 ML0 VDD VSS tcam_cell
x0_5 WL0 BL0_5 BLB0_5 BL1_5 BLB1_5 SL5 SLB5 ML0 VDD VSS tcam_cell
x0_6 WL0 BL0_6 BLB0_6 BL1_6 BLB1_6 SL6 SLB6 ML0 VDD VSS tcam_cell
x0_7 WL0 BL0_7 BLB0_7 BL1_7 BLB1_7 SL7 SLB7 ML0 VDD VSS tcam_cell
x0_8 WL0 BL0_8 BLB0_8 BL1_8 BLB1_8 SL8 SLB8 ML0 VDD VSS tcam_cell
x0_9 WL0 BL0_9 BLB0_9 BL1_9 BLB1_9 SL9 SLB9 ML0 VDD VSS tcam_cell
x0_10 WL0 BL0_10 BLB0_10 BL1_10 BLB1_10 SL10 SLB10 ML0 VDD VSS tcam_cell
x0_11 WL0 BL0_11 BLB0_11 BL1_11 BLB1_11 SL11 SLB11 ML0 VDD VSS tcam_cell
x0_12 WL0 BL0_12 BLB0_12 BL1_12 BLB1_12 SL12 SLB12 ML0 VDD VSS tcam_cell
x0_13 WL0 BL0_13 BLB0_13 BL1_13 BLB1_13 SL13 SLB13 ML0 VDD VSS tcam_cell
x0_14 WL0 BL0_14 BLB0_14 BL1_14 BLB1_14 SL14 SLB14 ML0 VDD VSS tcam_cell
x0_15 WL0 BL0_15 BLB0_15 BL1_15 BLB1_15 SL15 SLB15 ML0 VDD VSS tcam_cell
x1_0 WL1 BL0_0 BLB0_0 BL1_0 BLB1_0 SL0 SLB0 ML1 VDD VSS tcam_cell
x1_1 WL1 BL0_1 BLB0_1 BL1_1 BLB1_1 SL1 SLB1 ML1 VDD VSS tcam_cell
x1_2 WL1 BL0_2 BLB0_2 BL1_2 BLB1_2 SL2 SLB2 ML1 VDD VSS tcam_cell
x1_3 WL1 BL0_3 BLB0_3 BL1_3 BLB1_3 SL3 SLB3 ML1 VDD VSS tcam_cell
x1_4 WL1 BL0_4 BLB0_4 BL1_4 BLB1_4 SL4 SLB4 ML1 VDD VSS tcam_cell
x1_5 WL1 BL0_5 BLB0_5 BL1_5 BLB1_5 SL5 SLB5 ML1 VDD VSS tcam_cell
x1_6 WL1 BL0_6 BLB0_6 BL1_6 BLB1_6 SL6 SLB6 ML1 VDD VSS tcam_cell
x1_7 WL1 BL0_7 BLB0_7 BL1_7 BLB1_7 SL7 SLB7 ML1 VDD VSS tcam_cell
x1_8 WL1 BL0_8 BLB0_8 BL1_8 BLB1_8 SL8 SLB8 ML1 VDD VSS tcam_cell
x1_9 WL1 BL0_9 BLB0_9 BL1_9 BLB1_9 SL9 SLB9 ML1 VDD VSS tcam_cell
x1_10 WL1 BL0_10 BLB0_10 BL1_10 BLB1_10 SL10 SLB10 ML1 VDD VSS tcam_cell
x1_11 WL1 BL0_11 BLB0_11 BL1_11 BLB1_11 SL11 SLB11 ML1 VDD VSS tcam_cell
x1_12 WL1 BL0_12 BLB0_12 BL1_12 BLB1_12 SL12 SLB12 ML1 VDD VSS tcam_cell
x1_13 WL1 BL0_13 BLB0_13 BL1_13 BLB1_13 SL13 SLB13 ML1 VDD VSS tcam_cell
x1_14 WL1 BL0_14 BLB0_14 BL1_14 BLB1_14 SL14 SLB14 ML1 VDD VSS tcam_cell
x1_15 WL1 BL0_15 BLB0_15 BL1_15 BLB1_15 SL15 SLB15 ML1 VDD VSS tcam_cell
x2_0 WL2 BL0_0 BLB0_0 BL1_0 BLB1_0 SL0 SLB0 ML2 VDD VSS tcam_cell
x2_1 WL2 BL0_1 BLB0_1 BL1_1 BLB1_1 SL1 SLB1 ML2 VDD VSS tcam_cell
x2_2 WL2 BL0_2 BLB0_2 BL1_2 BLB1_2 SL2 SLB2 ML2 VDD VSS tcam_cell
x2_3 WL2 BL0_3 BLB0_3 BL1_3 BLB1_3 SL3 SLB3 ML2 VDD VSS tcam_cell
x2_4 WL2 BL0_4 BLB0_4 BL1_4 BLB1_4 SL4 SLB4 ML2 VDD VSS tcam_cell
x2_5 WL2 BL0_5 BLB0_5 BL1_5 BLB1_5 SL5 SLB5 ML2 VDD VSS tcam_cell
x2_6 WL2 BL0_6 BLB0_6 BL1_6 BLB1_6 SL6 SLB6 ML2 VDD VSS tcam_cell
x2_7 WL2 BL0_7 BLB0_7 BL1_7 BLB1_7 SL7 SLB7 ML2 VDD VSS tcam_cell
x2_8 WL2 BL0_8 BLB0_8 BL1_8 BLB1_8 SL8 SLB8 ML2 VDD VSS tcam_cell
x2_9 WL2 BL0_9 BLB0_9 BL1_9 BLB1_9 SL9 SLB9 ML2 VDD VSS tcam_cell
x2_10 WL2 BL0_10 BLB0_10 BL1_10 BLB1_10 SL10 SLB10 ML2 VDD VSS tcam_cell
x2_11 WL2 BL0_11 BLB0_11 BL1_11 BLB1_11 SL11 SLB11 ML2 VDD VSS tcam_cell
x2_12 WL2 BL0_12 BLB0_12 BL1_12 BLB1_12 SL12 SLB12 ML2 VDD VSS tcam_cell
x2_13 WL2 BL0_13 BLB0_13 BL1_13 BLB1_13 SL13 SLB13 ML2 VDD VSS tcam_cell
x2_14 WL2 BL0_14 BLB0_14 BL1_14 BLB1_14 SL14 SLB14 ML2 VDD VSS tcam_cell
x2_15 WL2 BL0_15 BLB0_15 BL1_15 BLB1_15 SL15 SLB15 ML2 VDD VSS tcam_cell
x3_0 WL3 BL0_0 BLB0_0 BL1_0 BLB1_0 SL0 SLB0 ML3 VDD VSS tcam_cell
x3_1 WL3 BL0_1 BLB0_1 BL1_1 BLB1_1 SL1 SLB1 ML3 VDD VSS tcam_cell
x3_2 WL3 BL0_2 BLB0_2 BL1_2 BLB1_2 SL2 SLB2 ML3 VDD VSS tcam_cell
x3_3 WL3 BL0_3 BLB0_3 BL1_3 BLB1_3 SL3 SLB3 ML3 VDD VSS tcam_cell
x3_4 WL3 BL0_4 BLB0_4 BL1_4 BLB1_4 SL4 SLB4 ML3 VDD VSS tcam_cell
x3_5 WL3 BL0_5 BLB0_5 BL1_5 BLB1_5 SL5 SLB5 ML3 VDD VSS tcam_cell
x3_6 WL3 BL0_6 BLB0_6 BL1_6 BLB1_6 SL6 SLB6 ML3 VDD VSS tcam_cell
x3_7 WL3 BL0_7 BLB0_7 BL1_7 BLB1_7 SL7 SLB7 ML3 VDD VSS tcam_cell
x3_8 WL3 BL0_8 BLB0_8 BL1_8 BLB1_8 SL8 SLB8 ML3 VDD VSS tcam_cell
x3_9 WL3 BL0_9 BLB0_9 BL1_9 BLB1_9 SL9 SLB9 ML3 VDD VSS tcam_cell
x3_10 WL3 BL0_10 BLB0_10 BL1_10 BLB1_10 SL10 SLB10 ML3 VDD VSS tcam_cell
x3_11 WL3 BL0_11 BLB0_11 BL1_11 BLB1_11 SL11 SLB11 ML3 VDD VSS tcam_cell
x3_12 WL3 BL0_12 BLB0_12 BL1_12 BLB1_12 SL12 SLB12 ML3 VDD VSS tcam_cell
x3_13 WL3 BL0_13 BLB0_13 BL1_13 BLB1_13 SL13 SLB13 ML3 VDD VSS tcam_cell
x3_14 WL3 BL0_14 BLB0_14 BL1_14 BLB1_14 SL14 SLB14 ML3 VDD VSS tcam_cell
x3_15 WL3 BL0_15 BLB0_15 BL1_15 BLB1_15 SL15 SLB15 ML3 VDD VSS tcam_cell
x4_0 WL4 BL0_0 BLB0_0 BL1_0 BLB1_0 SL0 SLB0 ML4 VDD VSS tcam_cell
x4_1 WL4 BL0_1 BLB0_1 BL1_1 BLB1_1 SL1 SLB1 ML4 VDD VSS tcam_cell
x4_2 WL4 BL0_2 BLB0_2 BL1_2 BLB1_2 SL2 SLB2 ML4 VDD VSS tcam_cell
x4_3 WL4 BL0_3 BLB0_3 BL1_3 BLB1_3 SL3 SLB3 ML4 VDD VSS tcam_cell
x4_4 WL4 BL0_4 BLB0_4 BL1_4 BLB1_4 SL4 SLB4 ML4 VDD VSS tcam_cell
x4_5 WL4 BL0_5 BLB0_5 BL1_5 BLB1_5 SL5 SLB5 ML4 VDD VSS tcam_cell
x4_6 WL4 BL0_6 BLB0_6 BL1_6 BLB1_6 SL6 SLB6 ML4 VDD VSS tcam_cell
x4_7 WL4 BL0_7 BLB0_7 BL1_7 BLB1_7 SL7 SLB7 ML4 VDD VSS tcam_cell
x4_8 WL4 BL0_8 BLB0_8 BL1_8 BLB1_8 SL8 SLB8 ML4 VDD VSS tcam_cell
x4_9 WL4 BL0_9 BLB0_9 BL1_9 BLB1_9 SL9 SLB9 ML4 VDD VSS tcam_cell
x4_10 WL4 BL0_10 BLB0_10 BL1_10 BLB1_10 SL10 SLB10 ML4 VDD VSS tcam_cell
x4_11 WL4 BL0_11 BLB0_11 BL1_11 BLB1_11 SL11 SLB11 ML4 VDD VSS tcam_cell
x4_12 WL4 BL0_12 BLB0_12 BL1_12 BLB1_12 SL12 SLB12 ML4 VDD VSS tcam_cell
x4_13 WL4 BL0_13 BLB0_13 BL1_13 BLB1_13 SL13 SLB13 ML4 VDD VSS tcam_cell
x4_14 WL4 BL0_14 BLB0_14 BL1_14 BLB1_14 SL14 SLB14 ML4 VDD VSS tcam_cell
x4_15 WL4 BL0_15 BLB0_15 BL1_15 BLB1_15 SL15 SLB15 ML4 VDD VSS tcam_cell
x5_0 WL5 BL0_0 BLB0_0 BL1_0 BLB1_0 SL0 SLB0 ML5 VDD VSS tcam_cell
x5_1 WL5 BL0_1 BLB0_1 BL1_1 BLB1_1 SL1 SLB1 ML5 VDD VSS tcam_cell
x5_2 WL5 BL0_2 BLB0_2 BL1_2 BLB1_2 SL2 SLB2 ML5 VDD VSS tcam_cell
x5_3 WL5 BL0_3 BLB0_3 BL1_3 BLB1_3 SL3 SLB3 ML5 VDD VSS tcam_cell
x5_4 WL5 BL0_4 BLB0_4 BL1_4 BLB1_4 SL4 SLB4 ML5 VDD VSS tcam_cell
x5_5 WL5 BL0_5 BLB0_5 BL1_5 BLB1_5 SL5 SLB5 ML5 VDD VSS tcam_cell
x5_6 WL5 BL0_6 BLB0_6 BL1_6 BLB1_6 SL6 SLB6 ML5 VDD VSS tcam_cell
x5_7 WL5 BL0_7 BLB0_7 BL1_7 BLB1_7 SL7 SLB7 ML5 VDD VSS tcam_cell
x5_8 WL5 BL0_8 BLB0_8 BL1_8 BLB1_8 SL8 SLB8 ML5 VDD VSS tcam_cell
x5_9 WL5 BL0_9 BLB0_9 BL1_9 BLB1_9 SL9 SLB9 ML5 VDD VSS tcam_cell
x5_10 WL5 BL0_10 BLB0_10 BL1_10 BLB1_10 SL10 SLB10 ML5 VDD VSS tcam_cell
x5_11 WL5 BL0_11 BLB0_11 BL1_11 BLB1_11 SL11 SLB11 ML5 VDD VSS tcam_cell
x5_12 WL5 BL0_12 BLB0_12 BL1_12 BLB1_12 SL12 SLB12 ML5 VDD VSS tcam_cell
x5_13 WL5 BL0_13 BLB0_13 BL1_13 BLB1_13 SL13 SLB13 ML5 VDD VSS tcam_cell
x5_14 WL5 BL0_14 BLB0_14 BL1_14 BLB1_14 SL14 SLB14 ML5 VDD VSS tcam_cell
x5_15 WL5 BL0_15 BLB0_15 BL1_15 BLB1_15 SL15 SLB15 ML5 VDD VSS tcam_cell
x6_0 WL6 BL0_0 BLB0_0 BL1_0 BLB1_0 SL0 SLB0 ML6 VDD VSS tcam_cell
x6_1 WL6 BL0_1 BLB0_1 BL1_1 BLB1_1 SL1 SLB1 ML6 VDD VSS tcam_cell
x6_2 WL6 BL0_2 BLB0_2 BL1_2 BLB1_2 SL2 SLB2 ML6 VDD VSS tcam_cell
x6_3 WL6 BL0_3 BLB0_3 BL1_3 BLB1_3 SL3 SLB3 ML6 VDD VSS tcam_cell
x6_4 WL6 BL0_4 BLB0_4 BL1_4 BLB1_4 SL4 SLB4 ML6 VDD VSS tcam_cell
x6_5 WL6 BL0_5 BLB0_5 BL1_5 BLB1_5 SL5 SLB5 ML6 VDD VSS tcam_cell
x6_6 WL6 BL0_6 BLB0_6 BL1_6 BLB1_6 SL6 SLB6 ML6 VDD VSS tcam_cell
x6_7 WL6 BL0_7 BLB0_7 BL1_7 BLB1_7 SL7 SLB7 ML6 VDD VSS tcam_cell
x6_8 WL6 BL0_8 BLB0_8 BL1_8 BLB1_8 SL8 SLB8 ML6 VDD VSS tcam_cell
x6_9 WL6 BL0_9 BLB0_9 BL1_9 BLB1_9 SL9 SLB9 ML6 VDD VSS tcam_cell
x6_10 WL6 BL0_10 BLB0_10 BL1_10 BLB1_10 SL10 SLB10 ML6 VDD VSS tcam_cell
x6_11 WL6 BL0_11 BLB0_11 BL1_11 BLB1_11 SL11 SLB11 ML6 VDD VSS tcam_cell
x6_12 WL6 BL0_12 BLB0_12 BL1_12 BLB1_12 SL12 SLB12 ML6 VDD VSS tcam_cell
x6_13 WL6 BL0_13 BLB0_13 BL1_13 BLB1_13 SL13 SLB13 ML6 VDD VSS tcam_cell
x6_14 WL6 BL0_14 BLB0_14 BL1_14 BLB1_14 SL14 SLB14 ML6 VDD VSS tcam_cell
x6_15 WL6 BL0_15 BLB0_15 BL1_15 BLB1_15 SL15 SLB15 ML6 VDD VSS tcam_cell
x7_0 WL7 BL0_0 BLB0_0 BL1_0 BLB1_0 SL0 SLB0 ML7 VDD VSS tcam_cell
x7_1 WL7 BL0_1 BLB0_1 BL1_1 BLB1_1 SL1 SLB1 ML7 VDD VSS tcam_cell
x7_2 WL7 BL0_2 BLB0_2 BL1_2 BLB1_2 SL2 SLB2 ML7 VDD VSS tcam_cell
x7_3 WL7 BL0_3 BLB0_3 BL1_3 BLB1_3 SL3 SLB3 ML7 VDD VSS tcam_cell
x7_4 WL7 BL0_4 BLB0_4 BL1_4 BLB1_4 SL4 SLB4 ML7 VDD VSS tcam_cell
x7_5 WL7 BL0_5 BLB0_5 BL1_5 BLB1_5 SL5 SLB5 ML7 VDD VSS tcam_cell
x7_6 WL7 BL0_6 BLB0_6 BL1_6 BLB1_6 SL6 SLB6 ML7 VDD VSS tcam_cell
x7_7 WL7 BL0_7 BLB0_7 BL1_7 BLB1_7 SL7 SLB7 ML7 VDD VSS tcam_cell
x7_8 WL7 BL0_8 BLB0_8 BL1_8 BLB1_8 SL8 SLB8 ML7 VDD VSS tcam_cell
x7_9 WL7 BL0_9 BLB0_9 BL1_9 BLB1_9 SL9 SLB9 ML7 VDD VSS tcam_cell
x7_10 WL7 BL0_10 BLB0_10 BL1_10 BLB1_10 SL10 SLB10 ML7 VDD VSS tcam_cell
x7_11 WL7 BL0_11 BLB0_11 BL1_11 BLB1_11 SL11 SLB11 ML7 VDD VSS tcam_cell
x7_12 WL7 BL0_12 BLB0_12 BL1_12 BLB1_12 SL12 SLB12 ML7 VDD VSS tcam_cell
x7_13 WL7 BL0_13 BLB0_13 BL1_13 BLB1_13 SL13 SLB13 ML7 VDD VSS tcam_cell
x7_14 WL7 BL0_14 BLB0_14 BL1_14 BLB1_14 SL14 SLB14 ML7 VDD VSS tcam_cell
x7_15 WL7 BL0_15 BLB0_15 BL1_15 BLB1_15 SL15 SLB15 ML7 VDD VSS tcam_cell
x8_0 WL8 BL0_0 BLB0_0 BL1_0 BLB1_0 SL0 SLB0 ML8 VDD VSS tcam_cell
x8_1 WL8 BL0_1 BLB0_1 BL1_1 BLB1_1 SL1 SLB1 ML8 VDD VSS tcam_cell
x8_2 WL8 BL0_2 BLB0_2 BL1_2 BLB1_2 SL2 SLB2 ML8 VDD VSS tcam_cell
x8_3 WL8 BL0_3 BLB0_3 BL1_3 BLB1_3 SL3 SLB3 ML8 VDD VSS tcam_cell
x8_4 WL8 BL0_4 BLB0_4 BL1_4 BLB1_4 SL4 SLB4 ML8 VDD VSS tcam_cell
x8_5 WL8 BL0_5 BLB0_5 BL1_5 BLB1_5 SL5 SLB5 ML8 VDD VSS tcam_cell
x8_6 WL8 BL0_6 BLB0_6 BL1_6 BLB1_6 SL6 SLB6 ML8 VDD VSS tcam_cell
x8_7 WL8 BL0_7 BLB0_7 BL1_7 BLB1_7 SL7 SLB7 ML8 VDD VSS tcam_cell
x8_8 WL8 BL0_8 BLB0_8 BL1_8 BLB1_8 SL8 SLB8 ML8 VDD VSS tcam_cell
x8_9 WL8 BL0_9 BLB0_9 BL1_9 BLB1_9 SL9 SLB9 ML8 VDD VSS tcam_cell
x8_10 WL8 BL0_10 BLB0_10 BL1_10 BLB1_10 SL10 SLB10 ML8 VDD VSS tcam_cell
x8_11 WL8 BL0_11 BLB0_11 BL1_11 BLB1_11 SL11 SLB11 ML8 VDD VSS tcam_cell
x8_12 WL8 BL0_12 BLB0_12 BL1_12 BLB1_12 SL12 SLB12 ML8 VDD VSS tcam_cell
x8_13 WL8 BL0_13 BLB0_13 BL1_13 BLB1_13 SL13 SLB13 ML8 VDD VSS tcam_cell
x8_14 WL8 BL0_14 BLB0_14 BL1_14 BLB1_14 SL14 SLB14 ML8 VDD VSS tcam_cell
x8_15 WL8 BL0_15 BLB0_15 BL1_15 BLB1_15 SL15 SLB15 ML8 VDD VSS tcam_cell
x9_0 WL9 BL0_0 BLB0_0 BL1_0 BLB1_0 SL0 SLB0 ML9 VDD VSS tcam_cell
x9_1 WL9 BL0_1 BLB0_1 BL1_1 BLB1_1 SL1 SLB1 ML9 VDD VSS tcam_cell
x9_2 WL9 BL0_2 BLB0_2 BL1_2 BLB1_2 SL2 SLB2 ML9 VDD VSS tcam_cell
x9_3 WL9 BL0_3 BLB0_3 BL1_3 BLB1_3 SL3 SLB3 ML9 VDD VSS tcam_cell
x9_4 WL9 BL0_4 BLB0_4 BL1_4 BLB1_4 SL4 SLB4 ML9 VDD VSS tcam_cell
x9_5 WL9 BL0_5 BLB0_5 BL1_5 BLB1_5 SL5 SLB5 ML9 VDD VSS tcam_cell
x9_6 WL9 BL0_6 BLB0_6 BL1_6 BLB1_6 SL6 SLB6 ML9 VDD VSS tcam_cell
x9_7 WL9 BL0_7 BLB0_7 BL1_7 BLB1_7 SL7 SLB7 ML9 VDD VSS tcam_cell
x9_8 WL9 BL0_8 BLB0_8 BL1_8 BLB1_8 SL8 SLB8 ML9 VDD VSS tcam_cell
x9_9 WL9 BL0_9 BLB0_9 BL1_9 BLB1_9 SL9 SLB9 ML9 VDD VSS tcam_cell
x9_10 WL9 BL0_10 BLB0_10 BL1_10 BLB1_10 SL10 SLB10 ML9 VDD VSS tcam_cell
x9_11 WL9 BL0_11 BLB0_11 BL1_11 BLB1_11 SL11 SLB11 ML9 VDD VSS tcam_cell
x9_12 WL9 BL0_12 BLB0_12 BL1_12 BLB1_12 SL12 SLB12 ML9 VDD VSS tcam_cell
x9_13 WL9 BL0_13 BLB0_13 BL1_13 BLB1_13 SL13 SLB13 ML9 VDD VSS tcam_cell
x9_14 WL9 BL0_14 BLB0_14 BL1_14 BLB1_14 SL14 SLB14 ML9 VDD VSS tcam_cell
x9_15 WL9 BL0_15 BLB0_15 BL1_15 BLB1_15 SL15 SLB15 ML9 VDD VSS tcam_cell
x10_0 WL10 BL0_0 BLB0_0 BL1_0 BLB1_0 SL0 SLB0 ML10 VDD VSS tcam_cell
x10_1 WL10 BL0_1 BLB0_1 BL1_1 BLB1_1 SL1 SLB1 ML10 VDD VSS tcam_cell
x10_2 WL10 BL0_2 BLB0_2 BL1_2 BLB1_2 SL2 SLB2 ML10 VDD VSS tcam_cell
x10_3 WL10 BL0_3 BLB0_3 BL1_3 BLB1_3 SL3 SLB3 ML10 VDD VSS tcam_cell
x10_4 WL10 BL0_4 BLB0_4 BL1_4 BLB1_4 SL4 SLB4 ML10 VDD VSS tcam_cell
x10_5 WL10 BL0_5 BLB0_5 BL1_5 BLB1_5 SL5 SLB5 ML10 VDD VSS tcam_cell
x10_6 WL10 BL0_6 BLB0_6 BL1_6 BLB1_6 SL6 SLB6 ML10 VDD VSS tcam_cell
x10_7 WL10 BL0_7 BLB0_7 BL1_7 BLB1_7 SL7 SLB7 ML10 VDD VSS tcam_cell
x10_8 WL10 BL0_8 BLB0_8 BL1_8 BLB1_8 SL8 SLB8 ML10 VDD VSS tcam_cell
x10_9 WL10 BL0_9 BLB0_9 BL1_9 BLB1_9 SL9 SLB9 ML10 VDD VSS tcam_cell
x10_10 WL10 BL0_10 BLB0_10 BL1_10 BLB1_10 SL10 SLB10 ML10 VDD VSS tcam_cell
x10_11 WL10 BL0_11 BLB0_11 BL1_11 BLB1_11 SL11 SLB11 ML10 VDD VSS tcam_cell
x10_12 WL10 BL0_12 BLB0_12 BL1_12 BLB1_12 SL12 SLB12 ML10 VDD VSS tcam_cell
x10_13 WL10 BL0_13 BLB0_13 BL1_13 BLB1_13 SL13 SLB13 ML10 VDD VSS tcam_cell
x10_14 WL10 BL0_14 BLB0_14 BL1_14 BLB1_14 SL14 SLB14 ML10 VDD VSS tcam_cell
x10_15 WL10 BL0_15 BLB0_15 BL1_15 BLB1_15 SL15 SLB15 ML10 VDD VSS tcam_cell
x11_0 WL11 BL0_0 BLB0_0 BL1_0 BLB1_0 SL0 SLB0 ML11 VDD VSS tcam_cell
x11_1 WL11 BL0_1 BLB0_1 BL1_1 BLB1_1 SL1 SLB1 ML11 VDD VSS tcam_cell
x11_2 WL11 BL0_2 BLB0_2 BL1_2 BLB1_2 SL2 SLB2 ML11 VDD VSS tcam_cell
x11_3 WL11 BL0_3 BLB0_3 BL1_3 BLB1_3 SL3 SLB3 ML11 VDD VSS tcam_cell
x11_4 WL11 BL0_4 BLB0_4 BL1_4 BLB1_4 SL4 SLB4 ML11 VDD VSS tcam_cell
x11_5 WL11 BL0_5 BLB0_5 BL1_5 BLB1_5 SL5 SLB5 ML11 VDD VSS tcam_cell
x11_6 WL11 BL0_6 BLB0_6 BL1_6 BLB1_6 SL6 SLB6 ML11 VDD VSS tcam_cell
x11_7 WL11 BL0_7 BLB0_7 BL1_7 BLB1_7 SL7 SLB7 ML11 VDD VSS tcam_cell
x11_8 WL11 BL0_8 BLB0_8 BL1_8 BLB1_8 SL8 SLB8 ML11 VDD VSS tcam_cell
x11_9 WL11 BL0_9 BLB0_9 BL1_9 BLB1_9 SL9 SLB9 ML11 VDD VSS tcam_cell
x11_10 WL11 BL0_10 BLB0_10 BL1_10 BLB1_10 SL10 SLB10 ML11 VDD VSS tcam_cell
x11_11 WL11 BL0_11 BLB0_11 BL1_11 BLB1_11 SL11 SLB11 ML11 VDD VSS tcam_cell
x11_12 WL11 BL0_12 BLB0_12 BL1_12 BLB1_12 SL12 SLB12 ML11 VDD VSS tcam_cell
x11_13 WL11 BL0_13 BLB0_13 BL1_13 BLB1_13 SL13 SLB13 ML11 VDD VSS tcam_cell
x11_14 WL11 BL0_14 BLB0_14 BL1_14 BLB1_14 SL14 SLB14 ML11 VDD VSS tcam_cell
x11_15 WL11 BL0_15 BLB0_15 BL1_15 BLB1_15 SL15 SLB15 ML11 VDD VSS tcam_cell
x12_0 WL12 BL0_0 BLB0_0 BL1_0 BLB1_0 SL0 SLB0 ML12 VDD VSS tcam_cell
x12_1 WL12 BL0_1 BLB0_1 BL1_1 BLB1_1 SL1 SLB1 ML12 VDD VSS tcam_cell
x12_2 WL12 BL0_2 BLB0_2 BL1_2 BLB1_2 SL2 SLB2 ML12 VDD VSS tcam_cell
x12_3 WL12 BL0_3 BLB0_3 BL1_3 BLB1_3 SL3 SLB3 ML12 VDD VSS tcam_cell
x12_4 WL12 BL0_4 BLB0_4 BL1_4 BLB1_4 SL4 SLB4 ML12 VDD VSS tcam_cell
x12_5 WL12 BL0_5 BLB0_5 BL1_5 BLB1_5 SL5 SLB5 ML12 VDD VSS tcam_cell
x12_6 WL12 BL0_6 BLB0_6 BL1_6 BLB1_6 SL6 SLB6 ML12 VDD VSS tcam_cell
x12_7 WL12 BL0_7 BLB0_7 BL1_7 BLB1_7 SL7 SLB7 ML12 VDD VSS tcam_cell
x12_8 WL12 BL0_8 BLB0_8 BL1_8 BLB1_8 SL8 SLB8 ML12 VDD VSS tcam_cell
x12_9 WL12 BL0_9 BLB0_9 BL1_9 BLB1_9 SL9 SLB9 ML12 VDD VSS tcam_cell
x12_10 WL12 BL0_10 BLB0_10 BL1_10 BLB1_10 SL10 SLB10 ML12 VDD VSS tcam_cell
x12_11 WL12 BL0_11 BLB0_11 BL1_11 BLB1_11 SL11 SLB11 ML12 VDD VSS tcam_cell
x12_12 WL12 BL0_12 BLB0_12 BL1_12 BLB1_12 SL12 SLB12 ML12 VDD VSS tcam_cell
x12_13 WL12 BL0_13 BLB0_13 BL1_13 BLB1_13 SL13 SLB13 ML12 VDD VSS tcam_cell
x12_14 WL12 BL0_14 BLB0_14 BL1_14 BLB1_14 SL14 SLB14 ML12 VDD VSS tcam_cell
x12_15 WL12 BL0_15 BLB0_15 BL1_15 BLB1_15 SL15 SLB15 ML12 VDD VSS tcam_cell
x13_0 WL13 BL0_0 BLB0_0 BL1_0 BLB1_0 SL0 SLB0 ML13 VDD VSS tcam_cell
x13_1 WL13 BL0_1 BLB0_1 BL1_1 BLB1_1 SL1 SLB1 ML13 VDD VSS tcam_cell
x13_2 WL13 BL0_2 BLB0_2 BL1_2 BLB1_2 SL2 SLB2 ML13 VDD VSS tcam_cell
x13_3 WL13 BL0_3 BLB0_3 BL1_3 BLB1_3 SL3 SLB3 ML13 VDD VSS tcam_cell
x13_4 WL13 BL0_4 BLB0_4 BL1_4 BLB1_4 SL4 SLB4 ML13 VDD VSS tcam_cell
x13_5 WL13 BL0_5 BLB0_5 BL1_5 BLB1_5 SL5 SLB5 ML13 VDD VSS tcam_cell
x13_6 WL13 BL0_6 BLB0_6 BL1_6 BLB1_6 SL6 SLB6 ML13 VDD VSS tcam_cell
x13_7 WL13 BL0_7 BLB0_7 BL1_7 BLB1_7 SL7 SLB7 ML13 VDD VSS tcam_cell
x13_8 WL13 BL0_8 BLB0_8 BL1_8 BLB1_8 SL8 SLB8 ML13 VDD VSS tcam_cell
x13_9 WL13 BL0_9 BLB0_9 BL1_9 BLB1_9 SL9 SLB9 ML13 VDD VSS tcam_cell
x13_10 WL13 BL0_10 BLB0_10 BL1_10 BLB1_10 SL10 SLB10 ML13 VDD VSS tcam_cell
x13_11 WL13 BL0_11 BLB0_11 BL1_11 BLB1_11 SL11 SLB11 ML13 VDD VSS tcam_cell
x13_12 WL13 BL0_12 BLB0_12 BL1_12 BLB1_12 SL12 SLB12 ML13 VDD VSS tcam_cell
x13_13 WL13 BL0_13 BLB0_13 BL1_13 BLB1_13 SL13 SLB13 ML13 VDD VSS tcam_cell
x13_14 WL13 BL0_14 BLB0_14 BL1_14 BLB1_14 SL14 SLB14 ML13 VDD VSS tcam_cell
x13_15 WL13 BL0_15 BLB0_15 BL1_15 BLB1_15 SL15 SLB15 ML13 VDD VSS tcam_cell
x14_0 WL14 BL0_0 BLB0_0 BL1_0 BLB1_0 SL0 SLB0 ML14 VDD VSS tcam_cell
x14_1 WL14 BL0_1 BLB0_1 BL1_1 BLB1_1 SL1 SLB1 ML14 VDD VSS tcam_cell
x14_2 WL14 BL0_2 BLB0_2 BL1_2 BLB1_2 SL2 SLB2 ML14 VDD VSS tcam_cell
x14_3 WL14 BL0_3 BLB0_3 BL1_3 BLB1_3 SL3 SLB3 ML14 VDD VSS tcam_cell
x14_4 WL14 BL0_4 BLB0_4 BL1_4 BLB1_4 SL4 SLB4 ML14 VDD VSS tcam_cell
x14_5 WL14 BL0_5 BLB0_5 BL1_5 BLB1_5 SL5 SLB5 ML14 VDD VSS tcam_cell
x14_6 WL14 BL0_6 BLB0_6 BL1_6 BLB1_6 SL6 SLB6 ML14 VDD VSS tcam_cell
x14_7 WL14 BL0_7 BLB0_7 BL1_7 BLB1_7 SL7 SLB7 ML14 VDD VSS tcam_cell
x14_8 WL14 BL0_8 BLB0_8 BL1_8 BLB1_8 SL8 SLB8 ML14 VDD VSS tcam_cell
x14_9 WL14 BL0_9 BLB0_9 BL1_9 BLB1_9 SL9 SLB9 ML14 VDD VSS tcam_cell
x14_10 WL14 BL0_10 BLB0_10 BL1_10 BLB1_10 SL10 SLB10 ML14 VDD VSS tcam_cell
x14_11 WL14 BL0_11 BLB0_11 BL1_11 BLB1_11 SL11 SLB11 ML14 VDD VSS tcam_cell
x14_12 WL14 BL0_12 BLB0_12 BL1_12 BLB1_12 SL12 SLB12 ML14 VDD VSS tcam_cell
x14_13 WL14 BL0_13 BLB0_13 BL1_13 BLB1_13 SL13 SLB13 ML14 VDD VSS tcam_cell
x14_14 WL14 BL0_14 BLB0_14 BL1_14 BLB1_14 SL14 SLB14 ML14 VDD VSS tcam_cell
x14_15 WL14 BL0_15 BLB0_15 BL1_15 BLB1_15 SL15 SLB15 ML14 VDD VSS tcam_cell
x15_0 WL15 BL0_0 BLB0_0 BL1_0 BLB1_0 SL0 SLB0 ML15 VDD VSS tcam_cell
x15_1 WL15 BL0_1 BLB0_1 BL1_1 BLB1_1 SL1 SLB1 ML15 VDD VSS tcam_cell
x15_2 WL15 BL0_2 BLB0_2 BL1_2 BLB1_2 SL2 SLB2 ML15 VDD VSS tcam_cell
x15_3 WL15 BL0_3 BLB0_3 BL1_3 BLB1_3 SL3 SLB3 ML15 VDD VSS tcam_cell
x15_4 WL15 BL0_4 BLB0_4 BL1_4 BLB1_4 SL4 SLB4 ML15 VDD VSS tcam_cell
x15_5 WL15 BL0_5 BLB0_5 BL1_5 BLB1_5 SL5 SLB5 ML15 VDD VSS tcam_cell
x15_6 WL15 BL0_6 BLB0_6 BL1_6 BLB1_6 SL6 SLB6 ML15 VDD VSS tcam_cell
x15_7 WL15 BL0_7 BLB0_7 BL1_7 BLB1_7 SL7 SLB7 ML15 VDD VSS tcam_cell
x15_8 WL15 BL0_8 BLB0_8 BL1_8 BLB1_8 SL8 SLB8 ML15 VDD VSS tcam_cell
x15_9 WL15 BL0_9 BLB0_9 BL1_9 BLB1_9 SL9 SLB9 ML15 VDD VSS tcam_cell
x15_10 WL15 BL0_10 BLB0_10 BL1_10 BLB1_10 SL10 SLB10 ML15 VDD VSS tcam_cell
x15_11 WL15 BL0_11 BLB0_11 BL1_11 BLB1_11 SL11 SLB11 ML15 VDD VSS tcam_cell
x15_12 WL15 BL0_12 BLB0_12 BL1_12 BLB1_12 SL12 SLB12 ML15 VDD VSS tcam_cell
x15_13 WL15 BL0_13 BLB0_13 BL1_13 BLB1_13 SL13 SLB13 ML15 VDD VSS tcam_cell
x15_14 WL15 BL0_14 BLB0_14 BL1_14 BLB1_14 SL14 SLB14 ML15 VDD VSS tcam_cell
x15_15 WL15 BL0_15 BLB0_15 BL1_15 BLB1_15 SL15 SLB15 ML15 VDD VSS tcam_cell

* MATCHLINE WIRES, 120 um each
cml0 ML0 VSS 18f
cml1 ML1 VSS 18f
cml2 ML2 VSS 18f
cml3 ML3 VSS 18f
cml4 ML4 VSS 18f
cml5 ML5 VSS 18f
cml6 ML6 VSS 18f
cml7 ML7 VSS 18f
cml8 ML8 VSS 18f
cml9 ML9 VSS 18f
cml10 ML10 VSS 18f
cml11 ML11 VSS 18f
cml12 ML12 VSS 18f
cml13 ML13 VSS 18f
cml14 ML14 VSS 18f
cml15 ML15 VSS 18f

* SEARCH LINE WIRES, 64 um each
csl0 SL0 VSS 9.6f
cslb0 SLB0 VSS 9.6f
csl1 SL1 VSS 9.6f
cslb1 SLB1 VSS 9.6f
csl2 SL2 VSS 9.6f
cslb2 SLB2 VSS 9.6f
csl3 SL3 VSS 9.6f
cslb3 SLB3 VSS 9.6f
csl4 SL4 VSS 9.6f
cslb4 SLB4 VSS 9.6f
csl5 SL5 VSS 9.6f
cslb5 SLB5 VSS 9.6f
csl6 SL6 VSS 9.6f
cslb6 SLB6 VSS 9.6f
csl7 SL7 VSS 9.6f
cslb7 SLB7 VSS 9.6f
csl8 SL8 VSS 9.6f
cslb8 SLB8 VSS 9.6f
csl9 SL9 VSS 9.6f
cslb9 SLB9 VSS 9.6f
csl10 SL10 VSS 9.6f
cslb10 SLB10 VSS 9.6f
csl11 SL11 VSS 9.6f
cslb11 SLB11 VSS 9.6f
csl12 SL12 VSS 9.6f
cslb12 SLB12 VSS 9.6f
csl13 SL13 VSS 9.6f
cslb13 SLB13 VSS 9.6f
csl14 SL14 VSS 9.6f
cslb14 SLB14 VSS 9.6f
csl15 SL15 VSS 9.6f
cslb15 SLB15 VSS 9.6f
.ends tcam_array
