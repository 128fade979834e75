* reference ladder for the bank plates and the low-gain switch: 0.8, 0.5 and 0.2 of the supply

.subckt lna_ladder VHI VMID VLO EN VDD VSS

* ten 15 kohm units, 12 uA at 1.8 V; the taps feed only gates and 45 to 50 kohm bias resistors
* at 45 kohm a unit a code change of every bank bit pulled VMID down by 0.12 V, which took 0.97 us to
* recover at ss_cold and 1.62 V; at 15 kohm it settles in 0.43 us
XR1 VDD H1 VSS sky130_fd_pr__res_high_po_0p35 L=17.7
XR2 H1 VHI VSS sky130_fd_pr__res_high_po_0p35 L=17.7
XR3 VHI M1 VSS sky130_fd_pr__res_high_po_0p35 L=17.7
XR4 M1 M2 VSS sky130_fd_pr__res_high_po_0p35 L=17.7
XR5 M2 VMID VSS sky130_fd_pr__res_high_po_0p35 L=17.7
XR6 VMID L1 VSS sky130_fd_pr__res_high_po_0p35 L=17.7
XR7 L1 L2 VSS sky130_fd_pr__res_high_po_0p35 L=17.7
XR8 L2 VLO VSS sky130_fd_pr__res_high_po_0p35 L=17.7
XR9 VLO L3 VSS sky130_fd_pr__res_high_po_0p35 L=17.7
XR10 L3 CUT VSS sky130_fd_pr__res_high_po_0p35 L=17.7

* cut while off, so every tap rises to VDD; about 1 kohm on at ss_cold against 150 kohm
XMC CUT EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends lna_ladder
