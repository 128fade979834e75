* low-gain shunt, pmos switch in series with poly across the tank

.subckt lna_gainctl DP DN HG VDD

* switch, 40 um keeps the shunt under 250 ohm at ss_hot (lowgain testbench), off with its gate at vdd
XM6 DP GS NS VDD sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* series poly, 150 ohm, so the shunt stays under 250 ohm at ss_hot
XR6 NS DN VDD sky130_fd_pr__res_high_po_5p73 L=1.4

* gate feed, 10 kohm keeps the hg driver off the tank
XR7 HG GS VDD sky130_fd_pr__res_high_po_0p35 L=10

.ends lna_gainctl
