* 4-bit binary mim tuning bank with fixed plates

.subckt lna_bank DP DN F0 F1 F2 F3 VDD VSS

* fixed plates, two anti-parallel so each side sees one bottom plate
XCF1 DP DN sky130_fd_pr__cap_mim_m3_1 W=5.3 L=5.3
XCF2 DN DP sky130_fd_pr__cap_mim_m3_1 W=5.3 L=5.3

* bit 0, 1 unit of 14 fF a side
XCP0_0 DP P0 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN0_0 DN N0 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XMS0 P0 F0 N0 VSS sky130_fd_pr__nfet_01v8 W=2.25 L=0.15 nf=1 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
XRP0 FB0 P0 VSS sky130_fd_pr__res_high_po_0p35 L=53
XRN0 FB0 N0 VSS sky130_fd_pr__res_high_po_0p35 L=53
XMI0N FB0 F0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI0P FB0 F0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bit 1, 2 units of 14 fF a side
XCP1_0 DP P1 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP1_1 DP P1 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN1_0 DN N1 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN1_1 DN N1 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XMS1 P1 F1 N1 VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XRP1 FB1 P1 VSS sky130_fd_pr__res_high_po_0p35 L=53
XRN1 FB1 N1 VSS sky130_fd_pr__res_high_po_0p35 L=53
XMI1N FB1 F1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1P FB1 F1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bit 2, 4 units of 14 fF a side
XCP2_0 DP P2 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP2_1 DP P2 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP2_2 DP P2 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP2_3 DP P2 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN2_0 DN N2 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN2_1 DN N2 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN2_2 DN N2 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN2_3 DN N2 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XMS2 P2 F2 N2 VSS sky130_fd_pr__nfet_01v8 W=9 L=0.15 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16
XRP2 FB2 P2 VSS sky130_fd_pr__res_high_po_0p35 L=53
XRN2 FB2 N2 VSS sky130_fd_pr__res_high_po_0p35 L=53
XMI2N FB2 F2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2P FB2 F2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bit 3, 8 units of 14 fF a side
XCP3_0 DP P3 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP3_1 DP P3 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP3_2 DP P3 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP3_3 DP P3 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP3_4 DP P3 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP3_5 DP P3 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP3_6 DP P3 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP3_7 DP P3 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN3_0 DN N3 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN3_1 DN N3 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN3_2 DN N3 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN3_3 DN N3 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN3_4 DN N3 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN3_5 DN N3 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN3_6 DN N3 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN3_7 DN N3 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XMS3 P3 F3 N3 VSS sky130_fd_pr__nfet_01v8 W=18 L=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74
XRP3 FB3 P3 VSS sky130_fd_pr__res_high_po_0p35 L=53
XRN3 FB3 N3 VSS sky130_fd_pr__res_high_po_0p35 L=53
XMI3N FB3 F3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI3P FB3 F3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends lna_bank
