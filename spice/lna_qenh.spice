* q-enhancement pair across the tank, with an rc whose loss rises with frequency
* sizes from build/gmid (nfet_01v8, tt, 27 C, vds 0.9 V)

.subckt lna_qenh DP DN VBT VSS

* cross-coupled pair, 25 uA each: -gm/2 about 0.2 mS differential
* W 6 um in 12 fingers of 0.5 um, because W 2 um at L 0.15 um cannot bring the drawn gate network
* under 10 ohm (the poly necks alone are about 10 ohm); L 0.3 um would, at 0.09 dB more noise figure
* no gate resistors, because 13 kohm at gm 0.33 mS made the pair the largest noise source
XM3 DP DN TAIL VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=12 ad=0.87 as=1.015 pd=9.48 ps=11.06
XM4 DN DP TAIL VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=12 ad=0.87 as=1.015 pd=9.48 ps=11.06

* tail, 16 units against the 8 of the reference diode: 40 uA, enough for the gain at ss_hot
* with the wider pair, and 0.03 dB less noise figure than 50 uA
XM5 TAIL VBT VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=4 ad=1.16 as=2.32 pd=9.16 ps=18.32

* snubber, 500 ohm and 20 fF: 0.05 mS in band but still 0.6 mS at 10 GHz, where mu needs it
XRS DP NS VSS sky130_fd_pr__res_high_po_1p41 L=1.55
XCS NS DN sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2

.ends lna_qenh
