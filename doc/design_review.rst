Design review
=============

The plan was reviewed before any circuit existed (findings R1 to R11), and read again against the
specification (findings S1 and S2). The first circuit was then reviewed (R12 to R14), a fresh
reviewer read the revised plan (R15 to R19), and a held-out run added R20. The drawn core was then
reviewed as a new user would try it (R21 to R25), the plan beyond the specification was
reviewed (B1 to B5), and the redrawn core was reviewed (R26 to R29). Each finding is kept
below with its failing case, its severity, the fix and the test or run that covers it here. The
D rows are faults that the simulations found, the M rows findings on the model and its linearity, and the L rows
faults met while the core and the coil were drawn. Figures name the run that made them and say whether they come
from the schematic, the extracted layout or the model.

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
     - s11 testbench prints B 0 and B 7 in both modes at every corner; repeated on the
       extracted core (signoff run).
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
     - The model takes the pair's two-port admittances, source port to drain port, from AC runs
       at the same corner and the trimmed codes (of the whole extracted core, R17).
     - model testbench at every corner (signoff sim, bench model): gain_err_db 0.05 to 0.08 dB,
       and the low-gain drop printed beside the transistors' (15.88 against 15.89 dB at tt);
       tests/test_model_extract.py gives back a known stand-in's two-port.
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
     - ``make review`` (lna.review input) prints Re Z at the M1 source; nf at ss_hot on the
       extracted core (signoff run).
   * - R10
     - Trim repeated in every testbench with the kit reloaded per case would take 11 minutes a
       corner for stability alone.
     - costs the CI aim
     - One ngspice process a testbench: alter on the code sources, trim called from the
       control script; 41 log points plus 41 in-band points for the S-parameters.
     - CPU time per testbench at ss_cold and the CI wall time in design_notes.rst. The model
       testbench runs once a corner (80 to 120 s); the second circuit fault is aimed at its
       lg_ip1db row, a model row as the specification asks, rather than at model_gain.
   * - R11
     - Supply current at B 7 is 2.28 mA with the first sizes, not 2.2 mA.
     - minor
     - Budget restated.
     - idd prints idd_b7_ma at every corner.
   * - S1
     - Only core_idd would run on the extracted core, so an extraction that adds 35 fF a side
       could pull the peak out of the window unseen.
     - blocks every binding row after layout
     - Every transistor row's testbench runs on the extracted lna_core at every corner
       (signoff/lna.toml lists lna_core with its layout); the wire loads inside the core are
       dropped there and kept in schematic runs.
     - ``signoff run signoff/lna.toml`` (extracted layout); the schematic against extracted
       table in design_notes.rst.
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
   * - R12
     - With ideal supplies and no decoupling, the common-mode two-port at ff_cold, F 15, B 7,
       high gain has mu -0.17 at 10 GHz once VDD and VSS sit on 1 nH bondwires.
     - costs margin
     - lna_decap (23 pF, damped by a 1.2 ohm metal resistor) inside the core; every testbench
       feeds VDD through 1 nH and VSS through the 0.3 nH paddle, each with its pad and loss.
     - stability prints mu_cm_min over all 256 states (project row mu_cm, 1.05 min); kick
       prints decay_cm_db (project row decay_cm, 12 dB min); ``make review`` records mu_cm
       against ground inductance (design_notes.rst).
   * - R13
     - idd averaged 150 to 200 ns after power-up, before the bias settles (1.281 mA read
       against 1.360 mA settled at tt); tone at ss_cold crept 0.2 dB in its window.
     - minor
     - idd reads 400 to 500 ns, tone 300 to 350 ns (high gain) and 410 to 460 ns (low gain);
       each prints its drift and fails above 0.1% per 100 ns or 0.05 dB.
     - idd, tone and core_idd at every corner; tests/test_measure.py (settling, flat and
       still-drifting traces).
   * - R14
     - Extraction adds capacitance on OUTP/OUTN; with the schematic's fixed plates the
       extracted core trims to F 1 at tt (``signoff sim signoff/lna.toml gain``).
     - costs margin (peak, freq_code_margin)
     - Fixed plates re-centred from 5.3 to 4.2 um (spice/lna_bank.py, drawn from the same
       constant): tt trims to F 7, ss to F 4, ff_cold to F 12 on the extracted core.
     - gain at every corner on the extracted core; project row freq_code_margin.
   * - R15
     - The source resistors' temp=-10.15 was read as an offset from the circuit temperature,
       which would put them at 348 K at ss_hot.
     - wrong
     - None: ngspice 45 reads an instance temp as degrees above 27 C whatever .temp is, so the
       resistors are at 290 K at every corner. The finding was checked and found wrong.
     - tests/test_source_noise.py at -40 and 85 C.
   * - R16
     - Once lna_core is simulated from its layout, a circuit fault that patches spice/ alone
       cannot move a row.
     - blocks the circuit fault entries
     - A circuit fault patches the schematic and layout/lna_core.py alike and rebuilds the core,
       so LVS still matches and only a row catches it.
     - tests/faults/cg_gate_own_source.patch ([[fault]] on s11_hg in signoff/lna.toml).
   * - R17
     - The extracted core is flat, so a model that takes its tank from the schematic bank misses
       the wiring that re-centring removed from the fixed plates.
     - blocks model_gain
     - The model takes the pair and the tank from AC runs of the netlist that signoff supplies,
       with the coil on the drains; noise from .noise and cubic terms from forced-sine runs of the
       same netlist. No parameter is typed in.
     - model_gain at every corner on the extracted core (0.08 dB at worst, ff_cold); over every
       frequency code at tt within 0.08 dB (``make model-sweeps``, design_notes.rst).
   * - R18
     - A lossless decoupling capacitor and lossless bondwires resonate near 1 GHz, where only
       the tank damps the common mode, and a log sweep steps over the dip.
     - costs margin
     - Bondwires carry 0.2 ohm a nH; the decoupling is damped; the stability sweep has 5 MHz
       steps from 0.1 to 20 GHz.
     - stability (mu_cm_min) at every corner; decay_cm at 0.90 GHz in kick.
   * - R19
     - The bank's headroom at ss is two codes (28 fF a side), not three.
     - minor
     - Budget restated; the core re-centred after extraction (R14). The claim that mismatch
       samples run at every corner was wrong: they run at typical, as the row is written.
     - gain on the extracted core; freq_code_margin.
   * - R20
     - Narrow resonances fall between the points of a log sweep: without decoupling, ff_cold,
       F 0, B 0, low gain has mu_cm 0.08 at 9.2 GHz where 20 points a decade read above 1.1.
     - blocks mu
     - Uniform 5 MHz steps from 0.1 to 20 GHz for every state, in the four-port stability
       testbench.
     - stability at every corner; the grid and its CPU time in design_notes.rst.
   * - R21
     - The pair's gates were contacted at one end of each 4 um finger on a 0.17 um li strap fed
       at its two ends: by the drawing, M1/M2 110.5 ohm (155.5 at res high), M1c/M2c 106.4
       (147.8), M3/M4 517.7 (706.4). The kit's cards have no gate resistance and the extraction
       is capacitance only, so no row saw it. With these in series with the schematic's gates,
       nf is 4.50 dB at tt and 6.01 dB at ss_hot, against 3.53 and 4.86 dB without.
     - blocks nf, nf_stretch
     - Every RF gate is drawn by rf_mos(), each finger contacted at both ends under a met1
       strap. M1/M2 and the cascodes are 40 fingers of 2 um, M3/M4 W 6 um in 12 fingers of
       0.5 um (W 2 um cannot reach 10 ohm), and the replica follows the new finger. The gate
       networks are 8.37, 6.10 and 8.98 ohm at res high.
     - tests/test_gate_resistance.py (hand-worked fingers and strap; any RF gate over 10 ohm at
       res high fails); ``make gates``; ``python3 -m lna.review gates --corner tt|ss_hot``
       (3.67 and 5.00 dB on the schematic of the redraw with the drawn resistances);
       ``python3 layout/gate_crosscheck.py`` (Magic's extresist within 4% on M1 and M1c; the
       whole core crashes Magic in lna_decap).
   * - R22
     - At ff_cold, -15 dBm in high gain, an off bank switch had 2.38 V from gate to source and
       the low-gain PMOS drain on OUTP was forward-biased by 0.45 V in its VDD well; in low gain
       at 0 dBm 2.53 V and 0.59 V (schematic), 2.54 V and 0.66 V extracted.
     - reliability
     - A ladder (lna_ladder) gives 0.8, 0.5 and 0.2 VDD. Off bank plates sit at VMID, on plates
       at VLO. The low-gain shunt is coupled through 1 pF a side and its switch sits at VHI
       (80 um PMOS, 107 ohm of poly). Absolute maximum inputs: -10 dBm in high gain, -1 dBm in
       low gain, where the input pair's source junction reaches 0.26 to 0.27 V (0.30 V at 0 dBm).
     - ratings testbench and the project rows ratings_pair and ratings_forward at every corner
       (signoff run); tests/test_ratings.py; design_notes.rst, device ratings. The low-gain
       maximum lies below the transistors' low-gain 1 dB point at tt, ss_hot and ff_cold
       (signoff/pending).
   * - R23
     - From a login shell with an empty HOME, ``make sim`` and ``make test`` stopped at pip
       install into the externally managed system Python; CI's PATH hid it. The README did not
       say how the extracted netlist is made.
     - blocks first use
     - The Makefile makes and uses .venv; ``make extracted`` makes the netlist, and the README
       and datasheet say so.
     - .ci/run runs ``make sim`` and ``make test`` first through ``bash -lc`` with an empty HOME.
   * - R24
     - The trim's sweep format was written nowhere a user looks; comma-separated files were
       refused with misleading messages; ``make sim`` printed schematic figures without saying
       so or giving limits.
     - minor
     - ``python3 -m lna.trim --help`` and the datasheet give the format; comma-separated sweeps
       are read and a file given for the folder is refused by name; ``make sim`` names its view
       and prints each figure beside its limit from the sign-off limits.
     - tests/test_trim.py (CSV cases, file for a folder); tests/test_summary.py.
   * - R25
     - With the mixer pair on a ground pin of its own (0.3 nH, 200 fF), common-mode mu falls to
       about 1.01 at 20 GHz on the extracted core.
     - costs margin (integration condition)
     - The datasheet states that the mixer pair must share the core's ground. A damper beside
       the core cannot hold the crossing (at 1 pF and 25 ohm mu_cm stays at 1.007 while mu falls
       to 1.019), because the pin's own resonance near 20 GHz keeps the port current out of the
       core; the crossing stays listed in signoff/pending.
     - ``make mixer-ground`` (stability with ``--mixer-ground own`` at four corners); ``make
       damper``; design_notes.rst, mixer on a ground pin of its own.
   * - R26
     - The high-gain maximum input holds the junction forward bias under 0.3 V only at the trimmed
       bias code: at ff_cold, F 11 and -10 dBm the low-gain switch's junction reads 0.276 V at
       B 0 and 0.363 V at B 7, while the host may write any B.
     - reliability (the datasheet's maximum input holds at one code)
     - ``make ratings-codes`` rated every B at the trimmed F and B 0 and B 7 at F - 1 and F + 1:
       high gain is worst at B 7 and F - 1, low gain at B 0. Two ways of gaining headroom at the
       switch cost the low-gain drop (design_notes.rst, power-down, host codes and code changes),
       so the high-gain maximum input is lowered to -12 dBm, where the worst forward bias over
       every code is 0.223 V (ff_cold). It now lies further below the high-gain 1 dB point
       (hg_max_input in signoff/pending).
     - ratings testbench at B 7 (high gain) and B 0 (low gain) of F - 1, F and F + 1 at every
       corner (signoff run); ``make ratings-codes`` over every code (build/ratings/summary.txt).
   * - R27
     - The ratings rule names every terminal pair but rates gate-source, gate-drain, drain-source
       and junction bias, and judges a pair against the die supply's own peak where that is
       above 1.98 V.
     - documentation (the row checks less than it says)
     - Gate-bulk is rated in accumulation, and the rule is stated as built in lna/ratings.py and
       the datasheet: every pair against 1.98 V, except a pair that spans the die supply at rest,
       which is judged against that supply's peak. The peak is printed as supply_peak_v (1.983 V
       at ff_cold in low gain).
     - tests/test_ratings.py (gate-bulk with the channel on and in accumulation, a pair across the
       supply against one that is not, in both orders); ratings testbench (signoff run).
   * - R28
     - The bank's complement PMOS runs in subthreshold at ss_cold and 1.62 V, so bit 3 takes
       39 us to settle after a code change.
     - blocks a wake-up within 1 us; no row at risk today
     - A low-threshold complement pfet (W 1 um, L 0.35 um) in the existing VDD well, and a ladder
       of 15 kohm units, because VMID sagged as every plate took its charge: the worst bit
       settles in 0.48 us at ss_cold on the extracted core.
     - code_settle (settle testbench, every bit on and off at once, at every corner, signoff run);
       wake (the gain 1 us after EN rises).
   * - R29
     - With the trim at B 0 at ff_cold, the transistors' high-gain IIP3 was 3.7 dB below the
       model's, so the intercept stretch was judged on a model that was wrong where it was judged.
     - blocks the intercept stretch's verdict
     - The model's cubic terms come from swings down to 10 mV at each corner's trimmed codes,
       every term is applied (M5), and the linearity testbench puts the transistors' figure
       beside the model's at every corner.
     - model_iip3 and iip3_hg_transistors in the linearity testbench (signoff run);
       tests/test_linearity.py.
   * - B1
     - With IREF drawn from the die's VDD, a power-down that diverts it inside the macro still
       leaves 20 uA, 2000 times the off-current aim.
     - blocks the power-down figure
     - The host gates its reference with EN. The core holds IREF at VSS while EN is low, and every
       testbench feeds IREF from a pmos mirror of the host's reference that follows EN, so the
       off current includes the mirror's leakage (0.99 nA at tt, .ci/run at commit 1d86afb).
     - idd_off and idd_off_stretch (off testbench, signoff run); the power-down fault
       (tests/faults/ladder_switch_wrong_phase.patch, caught by idd_off).
   * - B2
     - An on-chip search for the largest swing at 2.44 GHz picks a code whose peak is 21 to 42 MHz
       high, and neighbouring codes differ by less than a comparator's offset.
     - blocks the peak row for an on-chip search
     - Open: balance the swing at 2.40 and 2.48 GHz.
     - None yet (no on-chip search is built).
   * - B3
     - With no tone, a wrong tone level, EN low or the override selected, an on-chip search ends
       on an end code and reports done.
     - blocks safe use of an on-chip search
     - Open: a fail flag that keeps the previous code.
     - None yet (no on-chip search is built).
   * - B4
     - A drawn coil whose winding is one net hides its capacitance between turns from the
       extraction, which would put the self-resonance at 3.4 to 5.1 GHz while every run passes.
     - blocks peak and freq_code_margin with a drawn coil
     - The coil's model takes the capacitance between turns from Magic's extraction of lna_coil_cut,
       a copy whose winding is cut into one net per half-turn (183 fF between half-turns, 683 fF to
       the shield and substrate at tt), placed at the section ends of a multi-section model. The
       outer size was set so that every corner trims inside F 1 to 14. Open: the bank does not keep
       range for +-50% of that capacitance (coil_bank_range in signoff/pending).
     - bench coil of ``signoff run signoff/lna_coil.toml`` (the cut copy's capacitance and the
       model's self-resonance, 3.99 to 4.92 GHz); gain, peak and freq_code_margin at every corner in
       ``signoff run signoff/lna.toml -D coil=drawn`` (F 6 at tt, F 1 at ss_hot and ss_cold, F 14 at
       ff_cold); ``make coil-range`` (F 0 at 1.5 times the capacitance at tt, ss_hot and ss_cold,
       F 15 at 0.5 times at ff_cold). The whole coil's own extraction, which holds the capacitance
       between turns only as lumps among OUTP, OUTN and CT, is not compared with the cut copy's.
   * - B5
     - A drawn coil's model of series loss over a low-loss shield, with coupled halves, leaves the
       common mode without the shunt loss that the one-pi coil gives it.
     - blocks mu_cm with a drawn coil
     - The model keeps the mutual inductance of every pair of sections (the halves couple with
       k 0.81, and the common-mode inductance is 0.34 nH against 3.9 nH in the lumped coil) and the
       shield strips' resistance. mu_cm holds without a damper, so none is added.
     - stability and kick at every corner in ``signoff run signoff/lna.toml -D coil=drawn``: mu_cm
       1.146 to 1.305, decay_cm 33 to 57 dB, mu 1.057 to 1.091; the series-loss crossing stays as
       recorded (signoff/pending).
   * - D4
     - 0.6 ohm of bondwire loss moved S11 so that the trim picked B 3 at ss_hot, and the noise
       figure rose from 4.58 to 4.85 dB. After the redraw of R21 the same pick gave 5.14 dB at
       ss_hot on the extracted core, over the limit, with B 3 0.995 dB below the strongest code.
     - blocks nf
     - The trim takes the strongest bias code whose worst S11 is -18 dB or better (the best
       matched where none is): B 7 at ss_hot, 4.50 dB. The snubber at 500 ohm and the
       Q-enhancement tail at 40 uA take a further 0.06 dB.
     - nf at every corner (signoff run); tests/test_trim.py (the rule, swapped sweeps, ties in
       both orders, no code matched); design_notes.rst, noise figure after the redraw.
   * - D5
     - With the low-gain shunt coupled through 1 pF, a differential kick in low gain does not
       ring, and the decay measurement refused the trace at every corner.
     - blocks ringdown (the testbench)
     - The low-gain envelope is read at the tank frequency of the high-gain kick at the same
       code.
     - kick at every corner (signoff run).
   * - D6
     - With EN low and a 0 dBm tone at the input (a transmitter sharing the antenna), the off input
       pair conducts on the negative half and its source junctions are forward-biased by 0.39 to
       0.50 V, and an off bank switch's gate-drain passes 1.98 V by up to 0.45 V at ff_cold.
     - reliability while off (unmet)
     - Open: three arrangements of the off state were tried (design_notes.rst, ratings while off);
       the input pair's source junction sets the floor in each and needs the pair's body on its
       source in an isolated p-well. ratings_off_pair and ratings_off_forward stand in
       signoff/pending.
     - off_ratings testbench at every corner (signoff run).
   * - D7
     - The host's reference mirror, added to the board supply file, drove a floating IREF node in
       the model's own deck, which has no core, and every model run stopped on a time step of
       50 fs.
     - blocks the model rows (the testbench)
     - The host's reference and EN are in benches/host.spice, included only where the core is.
     - model and linearity testbenches (signoff run).
   * - D8
     - The datasheet left out the routing capacitance that every testbench adds, and never said
       that each corner's figures use codes trimmed at that corner.
     - misleads a user
     - Both stated in the datasheet and README.
     - Documents only.
   * - M1
     - The model's compression disagreed with the transistors': on the first drawn core at tt its
       1 dB points were -20.8 dBm in high gain and -6.7 dBm in low gain, against -15.3 and
       0.0 dBm.
     - costs margin (pessimistic model figures)
     - Found in three causes (M5, the drains' cubic fitted over swings where the weakly inverted
       Q-enhancement pair is no longer cubic, and a 1.3% offset of the forced sines' conductance),
       each fixed. The high-gain 1 dB points now agree within 0.4 dB at every corner; the
       low-gain ones miss by 1.65 dB at ss_hot and 3.48 dB at ss_cold, where the gain expands by
       1 dB over 10 dB of drive and the transistors' shunt bias creeps for hundreds of
       nanoseconds (signoff/pending).
     - model_hg_ip1db and model_lg_ip1db in the linearity testbench (signoff run);
       tests/test_linearity.py; design_notes.rst, linearity.
   * - M2
     - The model's peak is 10 to 20 MHz below the transistors', because its resonator is a
       parallel L, C and G while the coil's loss is in series.
     - minor
     - Kept: the gain at 2.44 GHz, the row's figure, agrees within 0.08 dB at every code.
     - ``make model-sweeps`` (codes), design_notes.rst.
   * - M3
     - The planted gain-control fault was not caught while the low-gain cubic was fitted over
       every swing (-12.1 dBm).
     - blocks the model fault entry
     - Each drive takes the cubic terms through the ports' describing functions at its own
       swings (-20.2 dBm at tt with the fault).
     - [[fault]] tests/faults/gainctl_shunt_same_side.patch on lg_ip1db (signoff run).
   * - M4
     - The model's high-gain IIP3 was 1.5 dB above the transistors' at tt on the core before the
       ratings repairs (-12.3 against -13.8 dBm), and 3.7 dB at ff_cold after them (R29).
     - blocks the intercept stretch's verdict
     - The drains' cubic from swings down to 10 mV, with M5: the model is within 0.8 dB of the
       transistors at tt, ss_cold and ff_cold. At ss_hot the pair's and the input stage's
       products nearly cancel, the transistors are read at -39 and -33 dBm, and the two differ by
       2.7 dB (signoff/pending).
     - model_iip3 and iip3_hg_transistors in the linearity testbench (signoff run).
   * - M5
     - ngspice's altermod keeps only the first parameter of a line, so every drive of the model's
       one-tone sweeps changed only the input conductance's cubic and kept the drains'
       small-signal cubic at any swing.
     - blocks model_hg_ip1db and model_lg_ip1db
     - One altermod line for each term.
     - tests/test_model.py (one line a term); the linearity testbench's model sweeps.
   * - M6
     - The high-gain intercept missed the stretch at every corner once the model was repaired
       (-16.8 dBm at tt and -20.9 dBm at ff_cold on the transistors): the Q-enhancement pair ran in
       weak inversion and switched through by 0.1 V at the drains.
     - loses the intercept stretch
     - The pair drawn at W 3.36 um and L 0.7 um in eight fingers, at the same tail: -8.5 dBm at tt
       and -12.2 dBm at ff_cold on the transistors, the noise-figure stretch kept. Two attempts
       before it are recorded in design_notes.rst.
     - iip3_hg and iip3_hg_transistors (signoff run); design_notes.rst, intercept stretch.
   * - L1
     - Magic counts the met4 top plate over the met3 bottom plate of every MIM as a further
       capacitor, about 4.4% of each Cc and Cs and about 1 fF a bank unit.
     - costs margin (pessimistic figures)
     - Kept: the extracted rows are met with it.
     - extracted rows; design_notes.rst, layout.
   * - L2
     - The two gate crossings of the pair cannot be exact mirror images, because the nets that
       swap sides would meet on one layer; G1 and G2 differ by 0.6% of their capacitance.
     - minor
     - Same layers and lengths on both crossings, tracks at different heights.
     - ``signoff extract`` capacitances in design_notes.rst.
   * - L3
     - Magic couples neighbouring bank bits' bottom plates (3.7 fF from P0 to P1 and from P1 to
       P2), so the extracted bits weigh about 1 : 2.2 : 4.6 : 9.4 and the frequency steps range
       from 15 to 47 MHz.
     - minor
     - None yet: half the largest step keeps a trimmed peak inside the band.
     - ``make code-tables`` (doc/code_tables.rst); design_notes.rst.
   * - L4
     - The coil's one-piece winding extracted as one net, so lna_coil could be neither extracted
       nor matched.
     - minor
     - A met5 resistor marker beside the tap on each half.
     - lvs and pex of ``signoff run signoff/lna_coil.toml``.
   * - L5
     - The npc over the RF devices' poly heads reached 0.045 um past the head contacts on the
       diffusion side and 0.07 um on the far side, against the 0.1 um of licon.15, at 1032 contacts
       of the core (the kit's sky130A.lydrc with its front-end rules on, run on the drawn core).
       Neither Magic nor the KLayout deck that signoff runs flags it.
     - breaks a rule of the kit
     - npc drawn 0.1 um past each head's contacts toward and away from the diffusion, which leaves
       0.09 um to the gate (npc.4), and 0.1 um past the head's ends.
     - tests/test_device_layout.py (the core's device sizes, and known answers); drc, lvs and pex
       of ``signoff run signoff/lna_core.toml``.
