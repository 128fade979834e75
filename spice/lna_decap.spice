* supply decoupling between the core's vdd and vss pads, damped so the pin resonance stays lossy

.subckt lna_decap VDD VSS

* damping, 9.3 squares of metal 1 for 1.2 ohm at 27 C (0.8 ohm at ff_cold): with the 1.3 nH of the supply pins and 23 pF it gives Q near 8 at 0.9 GHz
* metal rather than poly, so no contact resistance adds to the body that the extraction reads
R1 VDD DAMP sky130_fd_pr__res_generic_m1 w=3 l=28

* mos capacitors, 8 x 360 um2 of thin gate in inversion: 23 pF at every corner (20 pF needed)
* L 2 um keeps the channel near 0.4 ohm in all, 10 um fingers keep the gate poly under 1 ohm in all
XC1 VSS DAMP VSS VSS sky130_fd_pr__nfet_01v8 W=180 L=2 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8
XC2 VSS DAMP VSS VSS sky130_fd_pr__nfet_01v8 W=180 L=2 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8
XC3 VSS DAMP VSS VSS sky130_fd_pr__nfet_01v8 W=180 L=2 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8
XC4 VSS DAMP VSS VSS sky130_fd_pr__nfet_01v8 W=180 L=2 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8
XC5 VSS DAMP VSS VSS sky130_fd_pr__nfet_01v8 W=180 L=2 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8
XC6 VSS DAMP VSS VSS sky130_fd_pr__nfet_01v8 W=180 L=2 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8
XC7 VSS DAMP VSS VSS sky130_fd_pr__nfet_01v8 W=180 L=2 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8
XC8 VSS DAMP VSS VSS sky130_fd_pr__nfet_01v8 W=180 L=2 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8

.ends lna_decap
