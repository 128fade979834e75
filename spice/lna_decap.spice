* supply decoupling between the core's vdd and vss pads, damped so the pin resonance stays lossy

.subckt lna_decap VDD VSS

* damping, 48 squares of poly for about 1 ohm: with the 1.3 nH of the supply pins and 23 pF it gives Q near 8 at 0.9 GHz
* contacts run along both 48 um edges so their resistance stays small against the body
XR VDD DAMP sky130_fd_pr__res_generic_po w=48 l=1

* mos capacitors, 8 x 360 um2 of thin gate in inversion: 23 pF at every corner (20 pF needed)
* L 2 um keeps the channel near 0.4 ohm in all, 5 um fingers keep the gate poly near 0.15 ohm
XC1 VSS DAMP VSS VSS sky130_fd_pr__nfet_01v8 W=180 L=2 nf=36 ad=26.1 as=27.55 pd=190.44 ps=201.02
XC2 VSS DAMP VSS VSS sky130_fd_pr__nfet_01v8 W=180 L=2 nf=36 ad=26.1 as=27.55 pd=190.44 ps=201.02
XC3 VSS DAMP VSS VSS sky130_fd_pr__nfet_01v8 W=180 L=2 nf=36 ad=26.1 as=27.55 pd=190.44 ps=201.02
XC4 VSS DAMP VSS VSS sky130_fd_pr__nfet_01v8 W=180 L=2 nf=36 ad=26.1 as=27.55 pd=190.44 ps=201.02
XC5 VSS DAMP VSS VSS sky130_fd_pr__nfet_01v8 W=180 L=2 nf=36 ad=26.1 as=27.55 pd=190.44 ps=201.02
XC6 VSS DAMP VSS VSS sky130_fd_pr__nfet_01v8 W=180 L=2 nf=36 ad=26.1 as=27.55 pd=190.44 ps=201.02
XC7 VSS DAMP VSS VSS sky130_fd_pr__nfet_01v8 W=180 L=2 nf=36 ad=26.1 as=27.55 pd=190.44 ps=201.02
XC8 VSS DAMP VSS VSS sky130_fd_pr__nfet_01v8 W=180 L=2 nf=36 ad=26.1 as=27.55 pd=190.44 ps=201.02

.ends lna_decap
