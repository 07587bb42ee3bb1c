.subckt sense_slice ML REF SEN DIS CHG PARK STEP_REF STEP_ML PRE_B OUT OUTB VDD VSS

* MATCHLINE PRECHARGE
xml_pre ML PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ full restore of 40 fF within the low phase at ss_cold

* MATCHLINE KEEPER
xkeep_sn keep_fb ML VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum sense inverter
xkeep_sp keep_fb ML VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum sense inverter
xkeep_p ML keep_fb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, under 1 uA near VDD and 2% of a miss

* REF DUMMIES
* REF carries the same drains and gates as ML. Nothing pulls REF up, since in test mode the tester sets
* REF through a 2 kohm switch, which a pull-up in each of the 16 slices would fight.
xdummy_pre REF VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xml_pre; gate off, so only its capacitance acts
xdummy_keep_sn dummy_fb REF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of xkeep_sn; drives only the capacitor below
xdummy_keep_sp dummy_fb REF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of xkeep_sp; drives only the capacitor below
xdummy_keep_p REF dummy_fb REF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.07 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ MOS capacitor for the on keeper's channel load on ML, with no path to VDD; 1.07 um nulls the floating trip at all five corners

* INPUT PAIR
* Each device sits alone in an isolated p-well over the shared deep n-well, so its p-well is its body node.
xin_ref xref REF tail body_ref sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 mV pair sigma, and gain over the latch's own mismatch
xin_ml xml ML tail body_ml sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror of xin_ref

* TAIL
xtail tail SEN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ narrower than the pair, so SEN drives the same load

* LATCH
xlatch_nref OUT OUTB xref VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide for mismatch; at 1/0.15 this pair of devices set most of the untrained offset
xlatch_nml OUTB OUT xml VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror of xlatch_nref
xlatch_pref OUT OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide for mismatch, which rose to 30 mV when only the nfets were lengthened
xlatch_pml OUTB OUT VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of xlatch_pref

* OUTPUT PRECHARGE
xpre_ref OUT SEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores OUT within the 4 ns low phase
xpre_ml OUTB SEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirror of xpre_ref

* REF SIDE TRIM
* Each side has its own packet charge enable, so that its wiring is the mirror image of the other side's.
xchg_ref_p chg_b_ref CHG VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; drives one packet pfet gate
xchg_ref_n chg_b_ref CHG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpkt_ref_chg pkt_ref chg_b_ref VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; charges the packet within the 4 ns low phase
xpkt_ref_park pkt_ref PARK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=1.15 as=0.1218 pd=4.73 ps=1.42 $ minimum; its drain stands for the packet node, diffusion and wiring as drawn
xshare_ref pkt_ref share_ref body_ref VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; leaks the body toward the parked packet
* A single switch gated by STEP AND the side's output. Two switches in series left a node between them
* that the packet charged on the winning side and the next precharge dumped onto its body.
xand_ref_pa nand_ref STEP_REF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ minimum
xand_ref_pb nand_ref OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ minimum
xand_ref_na nand_ref STEP_REF and_ref VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ minimum
xand_ref_nb and_ref OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ small load on the latch output
xand_ref_ip share_ref nand_ref VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xand_ref_in share_ref nand_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xdis_ref body_ref DIS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
* With the clock stopped the pair's drain and source junctions leak into its p-well faster than the off
* switches drain it, and the body rose toward VDD. This n+ diode to VSS, reverse-biased by the body, has
* the same current densities as those junctions and 3.6 times their leakage, so it wins at every corner.
xleak_ref VSS body_ref sky130_fd_pr__diode_pw2nd_05v5 area=8.7 perim=60.6 $ three 10 um fingers 0.29 um wide; sidewall leaks most per fF
xcap_ref body_ref VSS sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ drawn over the pair; a packet moves the body about 22 mV at tt
* The p-well's junction to the deep n-well is not in this netlist, since an ideal capacitor fails LVS and the
* kit's card pumps charge into a kicked floating node. The extraction that the benches simulate carries it
* as cwell_ref and cwell_ml, linear at 1.8 V of reverse bias (11.4 fF each).

* ML SIDE TRIM
xchg_ml_p chg_b_ml CHG VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror of xchg_ref_p
xchg_ml_n chg_b_ml CHG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror of xchg_ref_n
xpkt_ml_chg pkt_ml chg_b_ml VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; charges the packet within the 4 ns low phase
xpkt_ml_park pkt_ml PARK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=1.15 as=0.1218 pd=4.73 ps=1.42 $ minimum; its drain stands for the packet node, diffusion and wiring as drawn
xshare_ml pkt_ml share_ml body_ml VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; leaks the body toward the parked packet
* A single switch gated by STEP AND the side's output. Two switches in series left a node between them
* that the packet charged on the winning side and the next precharge dumped onto its body.
xand_ml_pa nand_ml STEP_ML VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ minimum
xand_ml_pb nand_ml OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ minimum
xand_ml_na nand_ml STEP_ML and_ml VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ minimum
xand_ml_nb and_ml OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ small load on the latch output
xand_ml_ip share_ml nand_ml VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xand_ml_in share_ml nand_ml VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xdis_ml body_ml DIS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror of xdis_ref
xleak_ml VSS body_ml sky130_fd_pr__diode_pw2nd_05v5 area=8.7 perim=60.6 $ mirror of xleak_ref
xcap_ml body_ml VSS sky130_fd_pr__cap_mim_m3_1 w=9 l=9

.ends sense_slice
