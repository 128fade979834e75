* bias: IREF mirror with a 3-bit binary trim into a replica of the cg device
* sizes from build/gmid (tt, 27 C); a unit is nfet_01v8 W 1 um L 1 um at 2.5 uA

.subckt lna_bias IREF B0 B1 B2 EN VBCG VBT VDD VSS

* reference diode, 8 units: gm/ID 12.7, id_w 2.5 uA/um at L 1 um
XMB0 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* fixed leg, 15 units, sets the bottom of the range (0.68 of nominal)
XMB1 SUM IREF VSS VSS sky130_fd_pr__nfet_01v8 W=15 L=1 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16

* trim legs, 2, 4 and 8 units, each behind a switch of a quarter of its width
XMB2 L0 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2 SUM B0 L0 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB3 L1 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS3 SUM B1 L1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB4 L2 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMS4 SUM B2 L2 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos mirror, 1:1: gm/ID 10, id_w 2.25 uA/um at L 0.5 um, wide for headroom at 1.62 V
XMP1 SUM SUM VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XMP2 VBCG SUM VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* replica, four 2 um fingers of the cg device (1:10), gm/ID 15.7 like M1
XMR VBCG VBCG VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* tail bias is the reference diode, filtered by 50 kohm and the tail gate
XRT IREF VBT VSS sky130_fd_pr__res_high_po_0p35 L=53

* power-down, EN high = on
XMEN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* off: the reference pin, both gate biases and the mirror gate held, so no gate floats; minimum devices,
* their leakage on is a few pA against 20 uA
XMDI IREF ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDC VBCG ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDT VBT ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDS SUM EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends lna_bias
