.subckt sl_driver IN OUT VDD VSS

* INPUT STAGE
xpi mid IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ about 1.5 fF on the key gate
xni mid IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 1.5 fF on the key gate

* OUTPUT STAGE
xpo OUT mid VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fan-out 3.5 from the input stage, 4 into 16 gates and 64 um
xno OUT mid VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fan-out 3.5 from the input stage, 4 into 16 gates and 64 um

.ends sl_driver
