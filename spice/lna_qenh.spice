* q-enhancement pair across the tank, with a lossy rc that takes over above the band

.subckt lna_qenh DP DN VBT VSS

* cross-coupled pair, gm about 0.6 mS at 75 uA so -gm/2 is 0.3 mS differential
XM3 DP DN TAIL VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 DN DP TAIL VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate resistors, 13 kohm against about 3 fF roll -gm off above 4 GHz
*XRG3 DN G3 VSS sky130_fd_pr__res_high_po_0p35 L=12.9
*XRG4 DP G4 VSS sky130_fd_pr__res_high_po_0p35 L=12.9

* tail, 7.5 x IREF from the bias diode (60 units against 8)
XM5 TAIL VBT VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=4 ad=1.45 as=2.9 pd=11.16 ps=22.32

* snubber, 1 kohm and 20 fF, loss rises with frequency
XRS DP NS VSS sky130_fd_pr__res_high_po_1p41 L=3.1
XCS NS DN sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2

.ends lna_qenh
