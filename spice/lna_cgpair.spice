* capacitively cross-coupled common-gate input pair with cascodes

.subckt lna_cgpair RFP RFN SP SN DP DN VBCG VDD VSS

* series caps, 1.56 pF cancel +j41.8 ohm of bondwire and pad at 2.44 GHz
XCS1 RFP SP sky130_fd_pr__cap_mim_m3_1 W=27.9 L=27.9
XCS2 RFN SN sky130_fd_pr__cap_mim_m3_1 W=27.9 L=27.9

* cross-coupling, 2 x 1.5 pF a side so A = Cc/(Cc + Cgg) is about 0.97
XCC1 G1 SN sky130_fd_pr__cap_mim_m3_1 W=27.4 L=27.4
XCC2 G1 SN sky130_fd_pr__cap_mim_m3_1 W=27.4 L=27.4
XCC3 G2 SP sky130_fd_pr__cap_mim_m3_1 W=27.4 L=27.4
XCC4 G2 SP sky130_fd_pr__cap_mim_m3_1 W=27.4 L=27.4

* gate feeds, 5 kohm with 3 pF settle in 15 ns
XRG1 VBCG G1 VSS sky130_fd_pr__res_high_po_0p35 L=4.4
XRG2 VBCG G2 VSS sky130_fd_pr__res_high_po_0p35 L=4.4

* cg devices, gm/ID 13 at 0.57 mA so gm(1+A) = 15 mS matches 66 ohm
XM1 D1 G1 SP VSS sky130_fd_pr__nfet_01v8 W=80 L=0.15 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XM2 D2 G2 SN VSS sky130_fd_pr__nfet_01v8 W=80 L=0.15 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38

* cascodes, gates at vdd keep the drain swing off Cgd of M1/M2
XM1C DP VDD D1 VSS sky130_fd_pr__nfet_01v8 W=80 L=0.15 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XM2C DN VDD D2 VSS sky130_fd_pr__nfet_01v8 W=80 L=0.15 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38

.ends lna_cgpair
