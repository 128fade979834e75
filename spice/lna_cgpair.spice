* capacitively cross-coupled common-gate input pair with cascodes
* sizes from build/gmid (nfet_01v8, tt, 27 C, vds 0.9 V)

.subckt lna_cgpair RFP RFN SP SN DP DN VBCG VDD VSS

* series caps, 1.56 pF cancel the +j41.8 ohm left by bondwire and pad at 2.44 GHz
XCS1 RFP SP sky130_fd_pr__cap_mim_m3_1 W=27.9 L=27.9
XCS2 RFN SN sky130_fd_pr__cap_mim_m3_1 W=27.9 L=27.9

* cross-coupling, 3 pF a side against about 0.13 pF of gate gives A = 0.94
* bottom plates (second pin) on the low-impedance sources
XCC1 G1 SN sky130_fd_pr__cap_mim_m3_1 W=27.4 L=27.4
XCC2 G1 SN sky130_fd_pr__cap_mim_m3_1 W=27.4 L=27.4
XCC3 G2 SP sky130_fd_pr__cap_mim_m3_1 W=27.4 L=27.4
XCC4 G2 SP sky130_fd_pr__cap_mim_m3_1 W=27.4 L=27.4

* gate feeds, 5 kohm, well above the 22 ohm of Cc so their noise is shunted
XRG1 VBCG G1 VSS sky130_fd_pr__res_high_po_0p35 L=4.4
XRG2 VBCG G2 VSS sky130_fd_pr__res_high_po_0p35 L=4.4

* cg devices: gm/ID 15.4, id_w 7.2 uA/um, so 0.57 mA gives gm(1+A) = 15 mS (66 ohm), fT 14.8 GHz
* 40 fingers of 2 um, each gate contacted at both ends, keep the drawn gate network near 5 ohm
XM1 D1 G1 SP VSS sky130_fd_pr__nfet_01v8 W=80 L=0.15 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18
XM2 D2 G2 SN VSS sky130_fd_pr__nfet_01v8 W=80 L=0.15 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18

* cascodes, gates at vdd: gm/ID 16 at the same current, wide so their noise stays off the drain node
* drawn like the cg devices, 40 fingers of 2 um
XM1C DP VDD D1 VSS sky130_fd_pr__nfet_01v8 W=80 L=0.15 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18
XM2C DN VDD D2 VSS sky130_fd_pr__nfet_01v8 W=80 L=0.15 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18

.ends lna_cgpair
