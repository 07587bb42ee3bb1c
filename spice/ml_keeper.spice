.subckt ml_keeper ML PRE_B VDD VSS

* PRECHARGE
xpre ML PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ full restore of 40 fF within the low phase at ss_cold

* KEEPER
xsn  fb ML VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum sense inverter
xsp  fb ML VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum sense inverter
xkp  ML fb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, under 1 uA near VDD and 2% of a miss

.ends ml_keeper
