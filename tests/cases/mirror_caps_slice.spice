* A made-up extraction in the form that Magic writes, the known answer of test_mirror_caps

.subckt sense_slice ML REF SEN DIS CHG PARK STEP_REF STEP_ML PRE_B OUT OUTB VDD VSS
X0 a_10_20# REF a_30_40# body_ref sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X1 a_50_60# ML a_10_20# body_ml sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X2 OUT OUTB a_30_40# VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X3 a_50_60# OUT OUTB VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X4 a_10_20# SEN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X5 VDD CHG a_70_80# VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X6 a_70_80# CHG VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X7 chg_b_ml CHG VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X8 body_ref VSS sky130_fd_pr__cap_mim_m3_1 l=9 w=9
X9 VSS body_ml sky130_fd_pr__diode_pw2nd_05v5 perim=6.058e+07 area=8.7e+12
C0 REF VSS 1.0f
C1 ML VSS 2.5f
C2 REF PARK 0.3f
C3 ML PARK 0.7f
C4 a_30_40# REF 0.2f
C5 a_50_60# VSS 1.3f
C6 a_30_40# VSS 0.9f
C7 OUT PARK 2.3f
C8 OUTB PARK 0.3f
C9 OUT DIS 0.27f
C10 OUTB DIS 2.29f
C11 body_ref a_70_80# 0.6f
C12 body_ml a_70_80# 0.06f
C13 body_ref VSS 13.0f
C14 body_ml VSS 12.0f
C15 OUT STEP_REF 0.62f
C16 OUTB STEP_ML 0.5f
C17 OUT STEP_ML 0.01f
C18 OUTB OUT 3.0f
C19 ML SEN 0.05f
C20 REF CHG 0.065f
C21 PARK REF 0.1f
C22 body_ml chg_b_ml 0.02f
C23 OUT SEN 0
C24 a_90_10# VSS 0.3f $ **FLOATING
.ends
