* bias: IREF mirror with a 3-bit binary trim into a replica of the cg device

.subckt lna_bias IREF B0 B1 B2 VBCG VBT VDD VSS

* reference diode, 8 units of 1 um at L 1 um, 2.5 uA a unit
XMB0 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* fixed leg, 15 units
XMB1 SUM IREF VSS VSS sky130_fd_pr__nfet_01v8 W=15 L=1 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16

* trim legs, 2, 4 and 8 units, each behind its own switch
XMB2 L0 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2 SUM B0 L0 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB3 L1 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS3 SUM B1 L1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB4 L2 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMS4 SUM B2 L2 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos mirror, 1:1, long for output resistance
XMP1 SUM SUM VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMP2 VBCG SUM VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* replica, one 4 um finger of the cg device (1:10)
XMR VBCG VBCG VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* tail bias is the reference diode itself
XRT IREF VBT VSS sky130_fd_pr__res_high_po_0p35 L=53

.ends lna_bias
