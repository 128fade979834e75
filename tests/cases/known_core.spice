* stand-in for lna_core with known differential parameters, for the model testbench's own tests
* per side: Cs 1.6 pF, input 2*g11 with a cubic, transconductance 2*g21 with a cubic, tank
* 2*g and 2*c to vdd with a cubic, and a low-gain shunt of gsh between the drains when hg is low
* the transconductors sense the differential input, since one referred to vss would feed the paddle a
* negative conductance and the common mode would oscillate

.subckt lna_core RFP RFN SP SN OUTP OUTN IREF F0 F1 F2 F3 B0 B1 B2 HG EN VDD VSS
CS1 RFP SP 1.6p
CS2 RFN SN 1.6p
RIN1 SP VSS 100
RIN2 SN VSS 100
BIN1 SP VSS I = 0.8*V(SP,VSS)^3
BIN2 SN VSS I = 0.8*V(SN,VSS)^3
BGM1 OUTP VSS I = -0.02*(0.5*V(SP,SN) + 4*(0.5*V(SP,SN))^3)
BGM2 OUTN VSS I = 0.02*(0.5*V(SP,SN) + 4*(0.5*V(SP,SN))^3)
RO1 OUTP VDD 1k
RO2 OUTN VDD 1k
CO1 OUTP VDD 0.5p
CO2 OUTN VDD 0.5p
BO1 OUTP VDD I = 0.004*V(OUTP,VDD)^3
BO2 OUTN VDD I = 0.004*V(OUTN,VDD)^3
BSH OUTP OUTN I = (1 - V(HG,VSS)/1.8)*(0.004*V(OUTP,OUTN) + 0.002*V(OUTP,OUTN)^3)
RIREF IREF VSS 10k
RF0 F0 VSS 1meg
RF1 F1 VSS 1meg
RF2 F2 VSS 1meg
RF3 F3 VSS 1meg
RB0 B0 VSS 1meg
RB1 B1 VSS 1meg
RB2 B2 VSS 1meg
RHG HG VSS 1meg
.ends lna_core
