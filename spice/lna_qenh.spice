* q-enhancement pair across the tank, with an rc whose loss rises with frequency
* sizes from build/gmid (nfet_01v8, tt, 27 C, vds 0.9 V)

.subckt lna_qenh DP DN VBT VSS

* cross-coupled pair, 25 uA each: -gm/2 about 0.2 mS differential
* W 6 um in 12 fingers of 0.5 um, because W 2 um at L 0.15 um cannot bring the drawn gate network
* under 10 ohm (the poly necks alone are about 10 ohm); L 0.3 um would, at 0.09 dB more noise figure
* no gate resistors, because 13 kohm at gm 0.33 mS made the pair the largest noise source
XM3 DP DN TAIL VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=12 ad=0.87 as=1.015 pd=9.48 ps=11.06
XM4 DN DP TAIL VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=12 ad=0.87 as=1.015 pd=9.48 ps=11.06

* tail, 20 units against the 8 of the reference diode: 50 uA, gm_ro 171 at L 1 um
XM5 TAIL VBT VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=4 ad=1.45 as=2.9 pd=11.16 ps=22.32

* snubber, 1 kohm and 20 fF: 0.09 mS in band, 0.6 mS at 10 GHz
XRS DP NS VSS sky130_fd_pr__res_high_po_1p41 L=3.1
XCS NS DN sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2

.ends lna_qenh
