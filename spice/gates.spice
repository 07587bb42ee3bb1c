* INVERTERS
.subckt inverter_x1 A Y VDD VSS
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x n puts the trip point at 0.49 VDD at tt
.ends inverter_x1

.subckt inverter_x2 A Y VDD VSS
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x unit
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 2x unit
.ends inverter_x2

.subckt inverter_x4 A Y VDD VSS
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 4x unit
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  $ 4x unit
.ends inverter_x4

.subckt inverter_x8 A Y VDD VSS
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  $ 8x unit
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02  $ 8x unit
.ends inverter_x8

.subckt inverter_x16 A Y VDD VSS
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02  $ 16x unit
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46  $ 16x unit
.ends inverter_x16

* NAND AND NOR
.subckt nand2_x1 A B Y VDD VSS
xna Y A mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.97  $ stack of two at 2x pulls down like the unit inverter
xnb mid B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.97 ps=2.26  $ stack of two at 2x
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ unit pull-up
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ unit pull-up
.ends nand2_x1

.subckt nand3_x1 A B C Y VDD VSS
xna Y A mid1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1827 pd=3.1 ps=2.81  $ stack of three at 3x
xnb mid1 B mid2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.1827 pd=2.81 ps=2.81  $ stack of three at 3x
xnc mid2 C VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.3654 pd=2.81 ps=3.1  $ stack of three at 3x
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ unit pull-up
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ unit pull-up
xpc Y C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ unit pull-up
.ends nand3_x1

.subckt nor2_x1 A B Y VDD VSS
xna Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit pull-down
xnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit pull-down
xpa Y A mid VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.2436 pd=3.94 ps=3.65  $ stack of two at 2x
xpb mid B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.2436 as=0.4872 pd=3.65 ps=3.94  $ stack of two at 2x
.ends nor2_x1

* TRANSMISSION GATE
.subckt transmission_gate A B EN EN_B VDD VSS
xn A EN B VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ carries the low half of the range
xp A EN_B B VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ about 1 kohm near VDD, settles 0.6 pF in a few ns
.ends transmission_gate
