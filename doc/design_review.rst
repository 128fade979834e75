Design review
=============

The plan was reviewed before any circuit existed (findings R1 to R11), and read again against the
specification (findings S1 and S2). Each finding is kept below with its failing case, its severity,
the fix and the test or run that covers it here. The last rows are faults that the first simulations
of the circuit found. Figures are from the schematic with estimated wire loads unless a row says
otherwise, and each names the run that made it. Runs marked as later parts have not been made yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R1
     - Trim power taken into 100 ohm differential loads the 1.4 kohm tank to Q 0.38, so the
       response is flat within 0.03 dB over 2.2 to 2.7 GHz and the frequency pick fits rounding.
     - blocks peak, peak_mismatch
     - Trim power is the unloaded mixer-gate voltage in dBm into 100 ohm (benches/tester.ctl).
       A sweep whose fitted -3 dB width exceeds 1 GHz is rejected.
     - tests/test_trim.py (Q 0.4 sweep rejected); the gain testbench prints freq_code,
       fitted_peak_mhz and peak_mhz at every corner and mismatch sample (signoff run).
   * - R2
     - mu of 1.05 needs abs(S22) of 0.95 or less, not only a positive output conductance; with
       the series-loss coil the net conductance turns negative above 4.7 GHz.
     - blocks mu
     - Coil values pinned (tests/test_passives.py); RC snubber across DP-DN; Q-enhancement
       tail cut to 50 uA; port 2 is 100 ohm differential at the mixer gates. The plan's gate
       resistors on M3/M4 were dropped for noise (row D1).
     - stability testbench, all 256 states at every corner; ``make review`` prints mu and
       abs(S22) against frequency for F 0 and 15, B 0 and 7, both modes, at ff_cold;
       ``make series-coil`` repeats stability with the series-loss coil.
   * - R3
     - Cgd of M1 carries the drain swing into its gate, so A falls and the source admittance
       moves 12% between modes.
     - costs margin
     - Cascodes M1c/M2c with gates at VDD inside lna_cgpair.
     - ``make review`` (lna.review modes): vG/vS of M1 and the port admittance in both modes;
       s11 in both modes at every corner.
   * - R4
     - At L 0.3 um the source node reaches 3.3 pF and the 3 nH choke path cannot resonate it.
     - blocks s11_hg, s11_lg
     - M1 at L 0.15 um, source node about 0.6 pF, board choke 4 nH (stated in the README).
     - s11 testbench prints B 0 and B 7 in both modes at every corner; the extracted repeat
       comes with the layout.
   * - R5
     - At ss_hot a bare PMOS shunt rises to 390 ohm and the drop falls to 11.4 dB.
     - blocks lg_drop
     - Wide PMOS (40 um) in series with 150 ohm of poly; cascodes keep the input off the load.
     - lowgain at every corner and at ff_hot (``make crossings``).
   * - R6
     - In low gain the ring falls about 77 dB a nanosecond, so fixed windows read solver residue.
     - blocks ringdown
     - Differential kick from a settled point; envelope at the tank frequency with the mean
       removed; log-linear fit over the first nanosecond when the late window is under the
       floor; the method is printed.
     - tests/test_measure.py (3, 30, 300 dB per 10 ns, steady, growing, slow exponential,
       flat trace); kick testbench at every corner.
   * - R7
     - A model whose common-gate stage is only an input conductance misses the pair's two-port
       behaviour by up to 2.5 dB.
     - blocks model_gain
     - The model takes the pair's Y-parameters from an AC run of lna_cgpair at the same corner.
     - later part: the model testbench (signoff/pending).
   * - R8
     - Fixed capacitance built from small units moves with MIM density, and code 15 at
       ff_cold misses the window.
     - blocks peak at ff_cold
     - Fixed capacitance as two large plates; LSB 14 fF a side; tt trims to code 7.
     - gain testbench prints freq_code at every corner; project row freq_code_margin holds
       1 to 14; ``make crossings`` runs ss_cold with res and cap low.
   * - R9
     - The pad before Cs leaves the pair looking into 65.7 + j41.8 ohm, not 50 ohm.
     - costs margin (nf)
     - Match to 66 ohm (gm(1+A) = 15 mS, Cs 1.56 pF).
     - ``make review`` (lna.review input) prints Re Z at the M1 source; nf at ss_hot after
       extraction comes with the layout.
   * - R10
     - Trim repeated in every testbench with the kit reloaded per case would take 11 minutes a
       corner for stability alone.
     - costs the CI aim
     - One ngspice process a testbench: alter on the code sources, trim called from the
       control script; 41 log points plus 41 in-band points for the S-parameters.
     - CPU time per testbench at ss_cold and the CI wall time in design_notes.rst.
   * - R11
     - Supply current at B 7 is 2.28 mA with the first sizes, not 2.2 mA.
     - minor
     - Budget restated.
     - idd prints idd_b7_ma at every corner.
   * - S1
     - Only core_idd would run on the extracted core, so an extraction that adds 35 fF a side
       could pull the peak out of the window unseen.
     - blocks every binding row after layout
     - Every transistor row's testbench will run on the extracted lna_core at every corner;
       wire loads stay in every schematic run; the bank keeps three codes in hand at ss
       (42 fF a side) for extraction.
     - later part: listed as extracted_rows in signoff/pending until the core is drawn.
   * - S2
     - A three-point parabola fails on tester data: 0.01 dB rounding gives many equal top
       readings, and noise can put the vertex hundreds of MHz away.
     - blocks peak on silicon
     - Least-squares fit over every point within 1 dB of the maximum (1/P as a cubic in
       frequency, exact for a Lorentzian and unbiased on the RLC skew).
     - tests/test_trim.py: sweeps with 0.01 dB rounding and 0.02 dB noise at 1 and 9 MHz
       steps pick the right code with every peak within 5 MHz.
   * - D1
     - The plan's 13 kohm gate resistors on M3/M4 put 4kTR gm^2 into the tank, as much noise
       as the source itself: NF 5.85 dB at tt.
     - blocked nf
     - Gate resistors removed; the snubber and a smaller tail hold mu.
     - nf and stability at every corner; design_notes.rst, noise figure.
   * - D2
     - ngspice 45 takes a resistor's temp as degrees above 27 C for its noise, so source
       resistors at temp=16.85 made noise at 317 K and NF read 0.1 dB high.
     - costs margin (nf)
     - temp=-10.15 on the source resistors.
     - tests/test_source_noise.py checks 290 K at -40 and 85 C.
   * - D3
     - The bias slews 6 pF of coupling capacitance from a 50 uA replica, so the tone
       testbench measured a pair not yet on at 100 ns (5 dB at ss_cold).
     - blocked function
     - Tone windows after 200 ns; start-up recorded in design_notes.rst.
     - tone at every corner.
