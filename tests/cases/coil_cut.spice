* cut copy of the coil at 5 turns, 9 um wide, 2 um apart, 290 um across, values rounded to 0.1 fF
.subckt lna_coil_cut P0 P1 P2 P3 P4 N0 N1 N2 N3 N4 CT VSS
C0 P0 N0 18.6f
C1 P0 N1 12.3f
C2 P1 N0 12.3f
C3 P1 N1 17.2f
C4 P1 N2 10.2f
C5 P2 N1 10.2f
C6 P2 N2 17.3f
C7 P2 N3 9.1f
C8 P3 N2 9.1f
C9 P3 N3 17.2f
C10 P3 N4 8.0f
C11 P4 N3 8.0f
C12 P0 P1 0.7f
C13 N0 N1 0.7f
C14 CT P0 8.3f
C15 CT P2 8.4f
C16 CT P4 3.4f
C17 CT N4 3.4f
C18 CT N2 1.0f
C19 CT N0 0.9f
C20 P0 VSS 50.9f
C21 P1 VSS 33.3f
C22 P2 VSS 34.1f
C23 P3 VSS 27.7f
C24 P4 VSS 27.4f
C25 N4 VSS 26.1f
C26 N3 VSS 32.2f
C27 N2 VSS 30.2f
C28 N1 VSS 37.9f
C29 N0 VSS 47.2f
C30 CT VSS 13.9f
C31 P0 untied_substrate 32.4f
C32 N0 untied_substrate 30.0f
C33 P4 untied_substrate 19.3f
C34 N4 untied_substrate 20.2f
C35 VSS untied_substrate 2.34p
Rsubstrate untied_substrate 0 1m
.ends lna_coil_cut
