* reference ladder for the bank plates and the low-gain switch: 0.8, 0.5 and 0.2 of the supply

.subckt lna_ladder VHI VMID VLO VDD VSS

* ten 45 kohm units, 4 uA at 1.8 V; the taps feed only gates and 45 to 50 kohm bias resistors
XR1 VDD H1 VSS sky130_fd_pr__res_high_po_0p35 L=53
XR2 H1 VHI VSS sky130_fd_pr__res_high_po_0p35 L=53
XR3 VHI M1 VSS sky130_fd_pr__res_high_po_0p35 L=53
XR4 M1 M2 VSS sky130_fd_pr__res_high_po_0p35 L=53
XR5 M2 VMID VSS sky130_fd_pr__res_high_po_0p35 L=53
XR6 VMID L1 VSS sky130_fd_pr__res_high_po_0p35 L=53
XR7 L1 L2 VSS sky130_fd_pr__res_high_po_0p35 L=53
XR8 L2 VLO VSS sky130_fd_pr__res_high_po_0p35 L=53
XR9 VLO L3 VSS sky130_fd_pr__res_high_po_0p35 L=53
XR10 L3 VSS VSS sky130_fd_pr__res_high_po_0p35 L=53

.ends lna_ladder
