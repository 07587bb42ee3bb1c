.subckt tcam_cell WL BL0 BLB0 BL1 BLB1 SL SLB ML VDD VSS

* STORAGE D0
xpu0  d0  d0b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, no read so no ratio
xpd0  d0  d0b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpu0b d0b d0  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpd0b d0b d0  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xax0  BL0  WL d0  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ beats a fast minimum pull-up at fs_hot, where this kit has the slow nfet and the fast pfet
xax0b BLB0 WL d0b VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ beats a fast minimum pull-up at fs_hot, where this kit has the slow nfet and the fast pfet

* STORAGE D1
xpu1  d1  d1b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, no read so no ratio
xpd1  d1  d1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpu1b d1b d1  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpd1b d1b d1  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xax1  BL1  WL d1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ beats a fast minimum pull-up at fs_hot, where this kit has the slow nfet and the fast pfet
xax1b BLB1 WL d1b VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ beats a fast minimum pull-up at fs_hot, where this kit has the slow nfet and the fast pfet

* COMPARE STACKS
* The data device sits next to the matchline. A rising search line then meets a closed data device on a
* matching bit, so no stale stack node shares charge with the matchline and the match level is history-free.
xsl0 mid0 SL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ one-miss current sets the matchline swing
xdt0 ML d0 mid0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ one-miss current sets the matchline swing
xsl1 mid1 SLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ one-miss current sets the matchline swing
xdt1 ML d1 mid1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ one-miss current sets the matchline swing

.ends tcam_cell
