* q-enhancement pair across the tank, with an rc whose loss rises with frequency
* sizes from build/gmid (nfet_01v8, tt, 27 C, vds 0.9 V)

.subckt lna_qenh DP DN VBT VSS

* cross-coupled pair, 20 uA each
* W 3.36 um and L 0.7 um in 8 fingers of 0.42 um, a sixth of the W/L of W 6 um at L 0.15 um: at the
* same tail the pair leaves weak inversion and takes about 0.3 V at the drains to switch instead of
* 0.1 V, so the high-gain IIP3 rises 7 to 9 dB for 0.6 dB of gain; eight fingers keep the drawn gate
* network under 10 ohm
* no gate resistors, because 13 kohm at gm 0.33 mS made the pair the largest noise source
XM3 DP DN TAIL VSS sky130_fd_pr__nfet_01v8 W=3.36 L=0.7 nf=8 ad=0.4872 as=0.609 pd=5.68 ps=7.1
XM4 DN DP TAIL VSS sky130_fd_pr__nfet_01v8 W=3.36 L=0.7 nf=8 ad=0.4872 as=0.609 pd=5.68 ps=7.1

* tail, 16 units against the 8 of the reference diode: 40 uA, enough for the gain at ss_hot,
* and 0.03 dB less noise figure than 50 uA
XM5 TAIL VBT VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=4 ad=1.16 as=2.32 pd=9.16 ps=18.32

* snubber, 500 ohm and 20 fF: 0.05 mS in band but still 0.6 mS at 10 GHz, where mu needs it
XRS DP NS VSS sky130_fd_pr__res_high_po_1p41 L=1.55
XCS NS DN sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2

.ends lna_qenh
