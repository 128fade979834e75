Design notes
============

Each note gives a failure met while the first cut was brought up, its cause and its fix, then the
runs that the design review asks for. Figures are from the schematic with estimated wire loads
(spice/lna_wires.spice), after trim, unless a note says otherwise. A figure names the run that made
it: ``lna.bench NAME --corner C`` is the testbench runner outside signoff with the kit's corner
files, ``signoff sim`` and ``signoff run`` are the sign-off command on signoff/lna.toml.

Design failures
---------------

Noise figure, Q-enhancement gate resistors
   The first cut carried the planned 13 kohm gate resistors on M3/M4 to roll their negative
   conductance off above 4 GHz. ``lna.bench nf --corner tt`` read 5.85 dB. The noise summary at
   2.44 GHz showed each resistor as loud as a source resistor: its noise voltage reaches the tank
   as a current of 4kT R gm^2, and R gm was about 9. With the gate resistors shortened to
   L 4 um and 1 um the figure fell to 5.09 and 4.64 dB, and with none to 4.30 dB. The resistors
   were removed; mu is held by the snubber and the smaller tail below.

Noise figure at ss_hot
   With M1/M2 at W 40 um the noise figure was 5.20 dB at ss_hot (``lna.bench nf --corner
   ss_hot``), over the 5.0 dB limit. At the trimmed codes the noise, referred to one source
   resistor, was the CG devices 0.87, the coil 0.53, the Q-enhancement pair 0.28, the cascodes
   0.16 and the snubber 0.11. Four changes, each checked at ss_hot and tt, brought it to
   4.58 dB: M1/M2 at W 80 um (gm/ID 13 to 15.4, lower gamma), cascodes at W 80 um (less of their
   noise through the drain node), the Q-enhancement tail cut from 150 uA to 50 uA (its noise and
   its high-frequency negative conductance both fall, the gain stays above 19.9 dB), and the
   board choke cut from 9 nH to 4 nH so that the source node resonates at 2.44 GHz.
   A longer M1 (L 0.3 um) and a wider M1 (160 um) were tried and made it worse (6.0 and 5.25 dB).
   The noise figure still rises with bias current (4.54 dB at B 7 against 5.13 dB at B 3 on
   the earlier sizes), but the trim picks B for S11, as the plan defines it.

Source resistors at the wrong temperature
   The source resistors carried temp=16.85 to make noise at 290 K. A two-resistor deck showed
   that ngspice 45 takes a resistor's temp as degrees above 27 C for its noise: temp=16.85 gave
   317 K at any circuit temperature, and temp=-10.15 gives 290.0 K. The noise figure had read
   about 0.12 dB high. benches/source.spice now uses temp=-10.15, and tests/test_source_noise.py
   checks 290 K at -40 and 85 C so a change of behaviour in ngspice is caught.

Whole-circuit tone at ss_cold
   The first ``signoff run`` gave 5.1 dB for the tone testbench at ss_cold and 18.9 dB at tt,
   against 20 to 22 dB from AC. The tone amplitude against time showed the pair off until 60 to
   100 ns: at power-up the replica mirror (about 50 uA) must charge the 3 pF coupling capacitor
   of each gate, so VBCG slews for roughly 90 ns. The measurement windows were moved to 200 to
   250 ns (high gain) and 350 to 400 ns (low gain), with HG falling at 260 ns. The gain is
   within 1 dB of its final value from about 130 ns at every corner. No row states a start-up
   time; a faster start would need more bias current or a smaller Cc.

Frequency code at the end of the range
   With a 12.5 fF LSB the trim chose F 15 at ff_cold and F 4 at ss (``signoff run``, project
   row freq_code_margin). The spread from ss to ff_cold is about ten codes, wider than the MIM
   corners alone because the junction and gate capacitances move with them. The LSB was raised
   to 14 fF a side (steps 23 to 30 MHz near 2.44 GHz) and the fixed plates were sized so that tt
   trims to F 7, the ss corners to F 3 and ff_cold to F 12. Three codes (42 fF a side) stay in
   hand at ss for the capacitance that extraction will add.

Stability with the series-loss coil
   With the 150 uA tail, stability with passives/coil_series.spice at ff_cold gave mu 1.039 at
   5.0 GHz (``lna.bench stability --corner ff_cold --coil coil_series``). That coil has no
   shunt loss, so above the band only the snubber opposes the pair. A larger snubber capacitor
   fixed mu but cost 0.3 dB of noise figure at ss_hot; the 50 uA tail gives mu 1.057 with a
   lower noise figure.

Testbench control scripts
   Three faults in the ngspice control language were met and avoided: a comment holding ``|``
   inside a while loop stopped the loop after one pass; ``shell`` refuses output redirection,
   so the trim's report goes to the ngspice log; and ``$&code.txt`` reads a vector named
   ``code.txt``, so file names are written as ``{$&code}.txt``.

Model testbench
   Eight faults were met while the model testbench and its records were brought up (``python3 -m lna.model --corner
   C --netlist build/extracted/lna_core.spice``), and each is fixed as follows.

   * The ports were first held through 1 uF and 10 mH bias tees. In transient the current through
     a 1 uF capacitor is computed from node voltages a few nanovolts apart, and the input
     conductance of a known stand-in core read 16 mS instead of 5 mS. The ports are now held by
     sources at the pins' own bias, and the stand-in gives back every parameter to 2%
     (tests/test_model_extract.py).
   * The stand-in core's transconductors, first referred to VSS, fed the paddle a negative
     conductance, and its common mode oscillated. They now sense the differential input.
   * The third-order products of the model's two-tone runs read -50 dBc at -50 dBm, with slope
     below 1. The environment rings for about 60 ns after the tones start, and the default
     tolerances leave errors of the same size. The intercept window now opens at 60 ns, and the
     model decks run at reltol 1e-5 and chgtol 1e-20. The products then read -75 dBc at -50 dBm
     with slope 2.96.
   * The model's noise figure read 3.06 dB at tt against 3.60 dB on the transistors. The coil sat
     outside the parameter runs, so its loss was in the resonator but its noise was not. With
     the coil on the drains in the parameter runs the model gave 2.80 dB, because the real part
     of the port correlation alone cancels too much. With the correlation taken with its phase
     (-168 degrees) the model gives 3.57 dB.
   * At ff_cold the two-tone residual stayed near -50 dBc and the intercept could not be read.
     The model's coil halves were lossless, so the output common mode rang undamped. The coil's
     series loss now sits in the model's centre tap, where the differential path does not see it.
   * The lossless coil of the stand-in's tests, driven by sources across its ends, made a loop of
     sources and inductors, so the operating point failed and the transients started from a wrong
     state. Each half now carries 1 mohm (Q about 1e5).
   * The transistor two-tone deck, run at chgtol 1e-20 as the model decks are, stopped at 20 fs
     on "timestep too small" at the HG source. It now runs at reltol 1e-5 alone, and only for two
     tones (benches/compression.cir, OPTIONS).
   * The low-gain gain of the model expands. A cubic fitted to small swings expands without
     bound, and one fitted over all the swings gave a 1 dB point of +3.8 dBm or none at all. With
     that fit the planted gain-control fault read -12.1 dBm and was not caught. Each drive of the
     one-tone sweep now takes the cubic terms that pass through the ports' describing functions
     at its own swings. The model then reads -6.6 dBm at tt, and -20.2 dBm with the fault.

Runs for the design review
--------------------------

R1, trim power and peak
   The gain testbench prints the chosen F, the trim's fitted peak and the peak fitted on the
   final 1 MHz sweep at every corner and mismatch sample. ``signoff run``: F 7, 3, 3 and 12 at
   tt, ss_hot, ss_cold and ff_cold, peaks 2446.7 to 2451.0 MHz, and 2446.1 to 2447.5 MHz over
   the ten mismatch samples at tt. The -3 dB width of the unloaded response is 387 to 441 MHz,
   well inside the 1 GHz limit that rejects a loaded sweep.

R2, stability at ff_cold
   ``make review`` (lna.review states --corner ff_cold), worst over 0.1 to 10 GHz:

   ==========  ====  ========  ========================  ===============
   F           B     mode      mu_min (at)               max abs(S22)
   ==========  ====  ========  ========================  ===============
   0           0     HG        1.117 (3.55 GHz)          0.893
   0           0     LG        1.693 (10 GHz)            0.589
   0           7     HG        1.117 (3.55 GHz)          0.894
   0           7     LG        1.687 (10 GHz)            0.591
   15          0     HG        1.109 (3.98 GHz)          0.900
   15          0     LG        1.408 (10 GHz)            0.709
   15          7     HG        1.108 (3.98 GHz)          0.901
   15          7     LG        1.405 (10 GHz)            0.710
   ==========  ====  ========  ========================  ===============

   mu against frequency for F 15, B 7, HG: 1.869 at 0.1 GHz, 1.497 at 1 GHz, 1.153 at
   2.44 GHz, 1.109 at 4 GHz, 1.124 at 7 GHz, 1.124 at 10 GHz. Over all 256 states the least mu
   is 1.108 at 3.98 GHz. With the series-loss coil (``make series-coil``) it is 1.057 at
   ff_cold (5.6 GHz), 1.070 at tt and 1.065 at ss_hot (10 GHz).

R3, coupling ratio and mode independence
   ``make review`` (lna.review modes --corner tt) at 2.44 GHz: vG/vS of M1 is 0.935 at -179.6
   degrees in high gain and 0.938 in low gain; the admittance at the source plane is
   12.39 - j0.92 mS in high gain and 12.42 - j1.08 mS in low gain, 1.3% apart.

R4, S11 at the bias extremes
   ``lna.bench s11``, worst from 2.40 to 2.48 GHz, high gain / low gain: at ss_cold, B 0
   -27.9 / -27.7 dB, B 7 -14.1 / -13.9 dB, trimmed B 3 -20.2 / -20.1 dB; at ff_cold, B 0
   -13.5 / -13.3 dB, B 7 -8.2 / -8.0 dB, trimmed B 2 -11.0 / -10.9 dB. At ff_cold the top codes
   miss -9 dB, and the trim's S11 criterion keeps them out. The extracted repeat comes with the
   layout.

R9, input network
   ``make review`` (lna.review input --corner tt): the impedance seen from the M1 source toward
   the source through Cs is 65.67 + j0.37 ohm at 2.44 GHz.

R10, run time
   On the extracted core the stability testbench dominates: 256 four-port sweeps of 3981 points
   cost about 2.2 s of CPU a state, about 9.4 minutes a corner (a reduced deck of two and four
   states, timed alone; ngspice's KLU solver was slower than the default here). The other
   testbenches take seconds to a minute each. The whole of .ci/run in a fresh clone with an empty
   HOME took 667 s of wall time on an 8-core machine (printed at its end): 604 s for the rows of
   signoff/lna.toml with its fault, and 30 s for signoff/lna_core.toml. On a machine with 2 cores
   the four stability corners alone need about 19 minutes, so the whole run is estimated at 25 to
   40 minutes, at or past the 30-minute aim; a coarse sweep refined around each dip would halve
   the stability time. With the model testbench and its fault added, .ci/run took 991 s in a fresh
clone (608 s for the rows of signoff/lna.toml, 333 s for its two faults). The schematic figures of the first cut (61 s for a whole signoff run) no longer
   apply.

R11, supply current
   ``signoff run signoff/lna.toml`` (idd, extracted, settled): 1.354 mA at the trimmed B 3 and
   1.768 mA at B 7 at tt. The first cut's 1.28 mA was read before the bias had settled (R13).

Linearity
---------

The linearity testbench (``python3 -m lna.linearity``, signoff bench linearity) runs the extracted
core at its trimmed codes at every corner. Each mode's gain is read from one-tone transients at
2.44 GHz, stepped up in power until it has moved 1 dB from the ac gain at 2.44 GHz, with one more
run at the interpolated crossing; high gain settles to 0.01 dB within 10 ns and is read from 10 to
20 ns, low gain from 20 to 30 ns. The high-gain IIP3 comes from two tones at 2.42 and 2.46 GHz,
read from 25 to 50 ns at -51 and -45 dBm a tone, where the third-order products must rise
3 +- 0.3 dB/dB and the tones 1 +- 0.1 dB/dB, or the figure is refused. While the tones still rise
1 dB/dB, a pair of powers whose products do not is moved up 6 dB (up to -27 dBm), because at these
levels the products sit within 20 dB of the simulator's floor (about -87 dBc at reltol 1e-5 and a
5 ps step) or on a cancellation of two terms. The model is then fitted from the same netlist and
swept the same way, and each figure is printed beside the transistors'.

In ``signoff run signoff/lna.toml`` at commit a091303 the linearity testbench took 630 to 710 s a
corner and the model testbench 370 to 420 s, with the stability testbench (1100 to 1170 s) and
the rest sharing the 8 cores, and the row group took 1720 s. The testbenches are since listed
longest first, so that the short ones run beside the stability testbench, and high gain starts
its search at -24 dBm in 4 dB steps instead of -34 dBm in 3 dB steps.

Model linearity
   At tt on the first drawn core the model's 1 dB points were 5.5 and 6.6 dB pessimistic and its
   IIP3 1.5 to 3.7 dB optimistic (R29). Three causes were found, and each is fixed.

   * ngspice's ``altermod`` takes the first parameter on its line and drops the rest without a
     warning. The one-tone sweep wrote every drive's cubic terms on one line, so only the input
     conductance's term changed, and every drive kept the small-signal cubic of the drains, far
     too strong at large swings. Each term now has its own line, which tests/test_model.py checks.
   * The Q-enhancement pair ran in weak inversion and switched through by 0.1 V at the drains, so
     its describing function is not cubic above a few tens of millivolts. The drains' cubic was
     fitted over 0.1 to 0.5 V and gave half the small-signal term (0.99 against 1.90 mA/V^3 at
     tt). The forced sines at the drains now start at 10 mV, and the intercept's terms come from
     the swings up to 0.1 V.
   * A forced sine's conductance at the drains read 1.3% above the ac one at every swing, because
     the 3 ns run holds the start of the coil's current. The secants are now taken from each
     describing function's own zero-swing value.

   With these, at tt on the first drawn core, the model's IIP3 was -16.54 dBm against -16.82 dBm
   on the transistors, and its gain against power followed the transistors' within 0.1 dB in both
   modes (the 1 dB points are then -17.1 against -19.0 dBm in high gain, where the gain falls
   only 0.05 dB/dB near -1 dB, and +1.7 against +0.9 dBm in low gain). A cubic of the drains'
   capacitance was then added to the model, because the tank loses 1.6 fF a side at 0.5 V; it
   moved the gains by 0.01 dB.

   On the resized pair (below) the model's high-gain 1 dB points lie within 0.4 dB of the
   transistors' (.ci/run at commit 50952a9) and its IIP3 within 0.8 dB at tt, ss_cold and ff_cold. Two rows still miss
   (signoff/pending):

   * Low gain at ss_cold (3.48 dB apart) and ss_hot (1.65 dB). Low gain expands slowly by about
     1 dB over 10 dB of drive, so 0.1 dB of gain moves the point by several decibels, and the
     transistors keep creeping after the tone starts: at tt and 0 dBm the gain falls from +0.97 to
     +0.79 dB over 400 ns, because the coupled shunt's 45 kohm bias feeds and 1 pF plates settle
     with a time constant near 50 ns. The forced sines last 3 ns and the transistors are read at
     20 to 30 ns. As a third attempt the forced sines were run for 30 ns and read from 20 to 30 ns
     at ss_cold (outside CI): the model's point moved from -1.32 to -0.90 dBm, no nearer the
     transistors' -4.80 dBm, and at -6 dBm it still expands +0.51 dB against +0.78 dB. What is left
     lies in the two ports swinging together, which forced sines at one port at a time do not see;
     a joint drive of both ports is the next candidate.
   * The IIP3 at ss_hot (2.74 dB apart). There the products of the pair and of the input stage
     nearly cancel: at -51 and -45 dBm the transistors' products lie on the simulator's floor, the
     testbench moves to -39 and -33 dBm and reads -5.3 dBm, while the model's cubic terms read
     -8.0 dBm at the same powers.

Intercept stretch
   The stretch asks for a high-gain IIP3 of -14 dBm or better at every corner on the model. With
   the model repaired, the first drawn core read -16.8 dBm at tt and -20.9 dBm at ff_cold on the
   transistors (10, 20 and 40 MHz apart: -16.9, -16.9 and -16.7 dBm at tt). The products come
   almost wholly from the Q-enhancement pair: by the model's parameters at tt its cubic term is
   about 40 times the input stage's, referred to the drains. Three attempts were made. The second
   and third were tried as what-if runs on a copy of the extracted netlist with the pair's fingers
   and length or the tail's units changed, and the adopted one was then drawn and extracted
   (transistors, two tones at -51 and -45 dBm, noise figure at 2.44 GHz):

   =========================================  ======  =======  ======  =======  =======
   attempt                                    IIP3    IIP3     gain    NF tt    NF
                                              tt      ff_cold  tt      2.44     ss_hot
                                              (dBm)   (dBm)    (dB)    GHz      2.44 GHz
   =========================================  ======  =======  ======  =======  =======
   first drawn core, W 6 um, L 0.15 um        -16.8   -20.9    21.22   3.545    4.49
   2. pair W 3 um, L 0.3 um, tail 160 uA      -10.6   -16.2    22.10   3.847    4.72
   2. pair W 2 um, L 0.3 um, tail 160 uA       -6.9   -11.2    21.45   3.753    4.64
   3. pair W 2 um, L 0.3 um, tail 40 uA        -9.5   -13.6    20.44   3.575    4.50
   3. pair W 3.36 um, L 0.3 um, tail 40 uA    -13.5   -17.7    20.74   3.614
   3. pair W 3.36 um, L 0.5 um, tail 40 uA    -10.5   -14.6    20.71   3.566    4.49
   3. pair W 3.36 um, L 0.7 um, tail 40 uA     -8.5   -12.2    20.54   3.548    4.48
   =========================================  ======  =======  ======  =======  =======

   1. The trim's bias rule could weigh the gain so that ff_cold trims to less of it. It already
      picks B 0 there, the lowest code, so no rule can lower the gain at ff_cold this way; the
      rule was left as it is.
   2. A stronger tail at the same transconductance lets the pair switch over a larger swing. Four
      times the tail current with half or a third of the fingers at L 0.3 um raised the IIP3 by
      6 to 10 dB, but the tail's and the pair's noise cost 0.2 to 0.3 dB of noise figure at tt
      (the stretch of 3.6 dB is lost) and 0.15 to 0.23 dB at ss_hot; four times the tail alone gave
      3.96 dB at tt.
   3. The same tail with a smaller W/L moves the pair out of weak inversion at no current. W 2 um
      at L 0.3 um met the stretch at tt, ss_cold (-10.4 dBm) and ff_cold, with ss_hot's products
      on the simulator's floor, but its drawn gate network is 15.3 ohm at
      res high, over the 10 ohm that the gates are held to; eight fingers of 0.42 um meet it. At
      L 0.3 um the eight fingers leave too much W/L, and L 0.7 um (W/L 4.8, 5.7 ohm) was adopted.
      It meets the stretch at every corner on the model and on the transistors, keeps the
      noise-figure stretch (3.561 dB at tt) and every binding row, and draws no more current. The
      larger gate area moved the tt peak from 2458.5 to 2444.7 MHz with the same codes.

   On the adopted design (``signoff run signoff/lna.toml`` at commit a091303, extracted core) the
   IIP3 is -7.8, -7.2, -8.4 and -11.9 dBm on the model at tt, ss_hot, ss_cold and ff_cold, and
   -8.5, -5.3, -9.2 and -12.2 dBm on the transistors. ``make model-sweeps`` (intercept) gives
   -8.67, -8.63 and -8.51 dBm at tt and -12.43, -12.37 and -12.18 dBm at ff_cold for tones 10, 20
   and 40 MHz apart, so the bias feeds' corners near 10 MHz move the intercept by 0.25 dB at most.

   The transistors' 1 dB points moved up with the pair: high gain from -19.0 to -6.7 dBm at tt,
   so the high-gain maximum input of -10 dBm now lies below every corner's 1 dB point.

Model records
-------------

``make model-sweeps`` (python3 -m lna.sweeps, extracted core, tt) records what the testbenches
are too short to hold: compression in both modes over a fixed sweep (model and transistors), the
intercept against tone spacing, the model's IIP3 against the bias code, and the response over
every frequency code. Each record lies in build/sweeps and names its run.

Response over every frequency code at B 3 on the first drawn core: the model's gain at 2.44 GHz is
0.07 to 0.08 dB above the transistors' at every code from F 0 to F 15. Its peak is 10 to 20 MHz
below theirs (2440 against 2460 MHz at F 7), because the resonator is a parallel L, C and G fitted
from 2.34 to 2.54 GHz while the coil's loss is in series.

The planted gain-control fault (tests/faults/gainctl_shunt_same_side.patch) leaves low gain with
nearly the high-gain gain. On the first drawn core the model's low-gain 1 dB point fell to
-20.2 dBm at tt, below the -15 dBm of lg_ip1db, which caught it. With the resized pair high gain
compresses near -6.5 dBm, so the fault moves the model's low-gain 1 dB point only to about that
and lg_ip1db no longer fails; the fault is now caught by lg_drop.

Crossings
---------

``make crossings`` runs every testbench once at two crossings that the sign-off corners leave
out: ff_hot (ff devices, res and cap low, 85 C, 1.62 V) and ss_cold with res and cap low (ss
devices, -40 C, 1.62 V). ``make series-coil`` runs gain, stability and kick with the series-loss
coil (passives/coil_series.spice) at tt, ss_hot and ff_cold. Both targets simulate the extracted
layout, build/extracted/lna_core.spice from ``signoff extract signoff/lna_core.toml lna_core``,
through ``lna.bench NAME --corner C --netlist``, and write to build/crossings. Every run
completed. Figures from the extracted layout:

=====================  ======  =====  =====  ====  =====  =====  =====  =====  ========  =====  =====
run                    F, B    gain   S11    NF    drop   mu     mu_cm  decay  decay_cm  tone   idd
                               (dB)   (dB)   (dB)  (dB)                 (dB)   (dB)      (dB)   (mA)
=====================  ======  =====  =====  ====  =====  =====  =====  =====  ========  =====  =====
ff_hot                 11, 6   20.4   -18.9  4.08  14.8   1.132  1.130  123    46.2      20.3   1.61
ss_cold, res/cap low   10, 6   20.7   -18.1  3.07  13.9   1.125  1.127  118    33.9      20.7   1.29
series coil, tt        8, 4    20.2                       1.086  1.015  148    46.4
series coil, ss_hot    4, 7    19.4                       1.096  1.013  160    59.8
series coil, ff_cold   12, 0   21.3                       1.065  1.012  134    34.4
=====================  ======  =====  =====  ====  =====  =====  =====  =====  ========  =====  =====

These are the design as it stands (the coupled low-gain shunt, the ladder, the redrawn gates, the
40 uA tail, the 500 ohm snubber, the trim's -18 dB bias rule and the Q-enhancement pair at L 0.7 um),
run again with ``make crossings`` and ``make series-coil`` on its extracted core at commit
a091303. S11 is the worse of the two modes from 2.40 to 2.48 GHz, and idd is the supply current at
the trimmed codes. The ratings testbench at its maximum inputs gives a worst junction forward bias
of 0.262 V at ff_hot and 0.288 V at ss_cold with res and cap low, and no terminal pair above the
supply.

One figure misses its limit. With the series-loss coil, mu_cm is below 1.05 at every corner
run, always at F 15: 1.015 at tt (10.62 GHz, B 1, high gain), 1.013 at ss_hot (10.81 GHz, B 7,
low gain) and 1.012 at ff_cold (12.55 GHz, B 0, high gain). Every other figure meets its limit.
The least margin among them is mu with the series-loss coil at ff_cold, 1.065 at 5.58 GHz. With
the Q-enhancement pair as first drawn the same crossing gave 1.015, 1.017 and 1.012, and the
earlier core 1.016, 1.014 and 1.015; on the schematic with estimated wire loads the series-loss
coil had given mu_cm 1.043 at ff_cold (8.03 GHz, F 15, B 7, high gain).

The crossings took about 60 minutes of wall time and the series-coil runs about 60 minutes while
other runs shared the machine, most of it in the stability testbench (10 to 25 minutes a corner
with the machine shared).

Supply package and decoupling
-----------------------------

Every testbench now feeds the core through its supply pins: the board supply reaches VDD through
a 1 nH bondwire, and VSS reaches board ground through the 0.3 nH exposed paddle. Each bondwire
carries 0.2 ohm a nH, the loss of a 25 um gold wire at 2.44 GHz (skin depth 1.6 um). The
decoupling (lna_decap) is eight nfet_01v8 capacitors of W 180 um, L 2 um and 18 fingers, behind
a res_generic_m1 damping resistor of 9.3 squares (w 3 um, l 28 um). The first version damped
with 48 squares of generic poly; it was replaced by metal because the poly resistor's contacts
sit about 2 um from its body in the drawn device, which would add about 4 ohm that the extracted
netlist does not show. tests/test_decap.py reads 23 pF at tt, ss_cold and ff_cold, a real part
of 0.7 to 1.5 ohm at 1 GHz (the metal's temperature coefficient gives the low end at ff_cold),
and less than 5 ohm at 15 GHz. With the supply pins it resonates at 0.90 GHz.

Output ports of the four-port testbench
   A port source keeps its 50 ohm in the operating point, so the first four-port deck blocked
   the gates' bias from the output ports with 1 F. Its S22 differed from the two-port balun
   deck by up to 3e-3 near 5 GHz, growing with frequency: the block's admittance swamps the
   rest of the matrix. A 10 uF block leaves 0.2 mohm at 0.1 GHz and agrees to 4e-6.

Common-mode kick read at the wrong ring
   ring_decay_db takes the ring frequency from the first nanosecond after the kick, which for
   the common mode is a 4.2 GHz ring that is gone within about a nanosecond. What remains is
   the supply resonance at 0.9 GHz. At ss_cold, F 0 in high gain read 291 dB (the fit, on the
   fast ring) and the other three cases about 45 dB (the windows, on leakage of the slow
   ring). The common-mode envelope is now taken at the frequency that dominates 2 to 16 ns
   after the kick, and ring_decay_db accepts a given ring down to one period in a window
   (0.25 GHz). The four cases then read 44.1 to 44.2 dB. The differential figure is unchanged.

Kick control script
   ``if $kind eq diff`` compares vectors, not words, so both passes of the kick deck ran the
   common-mode kick and the differential figure read 42 dB. The deck loops over a number.

Noise figure at ss_hot after the bondwire loss
   With 0.6 ohm in each RF bondwire, nf at ss_hot rose from 4.58 to 4.85 dB. The loss moves
   S11 enough that the trim picks B 3 instead of B 4 at ss_hot, and the noise figure rises as
   the bias falls. With the wire loss removed and the decoupling kept, the trim picks B 4 and
   nf reads 4.58 dB again; the damping resistor adds nothing measurable. The row holds with
   0.15 dB in hand. At tt nf is 3.53 dB (3.46 before), 0.07 dB inside the stretch.

R13, settled power-up
   idd averages the supply current from 400 to 500 ns, at the trimmed codes and at B 7. The
   tone testbench reads high gain from 300 to 350 ns, drops HG at 360 ns and reads low gain
   from 410 to 460 ns (low gain settles within 15 ns of the switch). Each testbench prints the
   drift over its window and fails above 0.1% per 100 ns for the current (the change between
   the window's halves, scaled to 100 ns) or 0.05 dB for the gain (between the halves).
   ``signoff sim``:

   ==========  ========  ======================  ========  ====================
   corner      idd       drift, % per 100 ns     tone HG   drift, dB
   ==========  ========  ======================  ========  ====================
   tt          1.354 mA  0.0003 (B 7: 0.0000)    21.23 dB  0.0004
   ss_hot      1.214 mA  0.0072 (B 7: 0.0017)    19.61 dB  0.0044
   ss_cold     1.077 mA  0.0050 (B 7: 0.0009)    20.66 dB  0.0039
   ff_cold     1.500 mA  0.0000 (B 7: 0.0000)    23.27 dB  0.0000
   ==========  ========  ======================  ========  ====================

R12, R18 and R20, stability with the supply package
   The stability testbench drives four single-ended 50 ohm ports: the source plane (board side
   of the RF bondwires) and the mixer gates against the die ground. Each state is one sweep of
   5 MHz steps from 0.1 to 20 GHz, all 256 states in one ngspice process, each written as a
   binary raw file that is read and deleted in turn. mu_min is the differential mu (100 ohm)
   from 0.1 to 10 GHz, mu_cm_min the common-mode mu (25 ohm) from 0.1 to 20 GHz. The sweep
   costs 0.36 s a state against 0.09 s for 25 MHz steps; a coarse sweep with refinement would
   save up to 70 s a corner but can step over a resonance narrower than its step, so the
   uniform grid was kept. ``signoff sim``:

   ========  ==========================  ==========================  ==========  ========
   corner    mu_min (at, state)          mu_cm_min (at, state)       abs(Sdd22)  CPU (s)
   ========  ==========================  ==========================  ==========  ========
   tt        1.135 (3665 MHz, F 1 B 7)   1.143 (3920 MHz, F 7 B 7)   0.880       102
   ss_hot    1.147 (10 GHz, F 0 B 7)     1.146 (3950 MHz, F 7 B 7)   0.872       100
   ss_cold   1.135 (10 GHz, F 15 B 7)    1.145 (3930 MHz, F 7 B 7)   0.881       100
   ff_cold   1.109 (3975 MHz, F 15 B 7)  1.141 (3925 MHz, F 15 B 7)  0.901       119
   ========  ==========================  ==========================  ==========  ========

   Every worst case is in high gain. Before the package was added, on the old grid at tt, the
   four-port gave 1.13486 at 3548 MHz (F 1, B 7, high gain) against 1.13497 from the balun
   deck. The baluns leave the common mode open while the four-port terminates it in 25 ohm;
   the one-sided gain-control switch and snubber convert modes (abs(Sdc) up to 0.009), and the
   four-port with its common mode left open in the analysis gives the balun's 1.134965.

   The common-mode kick rings longest at the supply resonance: decay_cm_db is 41.6, 48.1, 44.1
   and 36.3 dB at tt, ss_hot, ss_cold and ff_cold (F 0, high gain, 0.90 GHz). decay_db reads
   110.9, 118.5, 111.1 and 102.5 dB as before.

R12, ground inductance
   ``make review`` (lna.review ground --corner ff_cold) at F 0 and 15, B 0 and 7, both modes:

   ========  ==============================  ==============================
   ground    mu_cm_min (at, state)           mu_min (at, state)
   ========  ==============================  ==============================
   0.1 nH    1.141 (3930 MHz, F 15 B 7 HG)   1.108 (3975 MHz, F 15 B 7 HG)
   0.2 nH    1.141 (3930 MHz, F 15 B 7 HG)   1.108 (3975 MHz, F 15 B 7 HG)
   0.3 nH    1.141 (3925 MHz, F 15 B 7 HG)   1.108 (3975 MHz, F 15 B 7 HG)
   0.5 nH    1.140 (3925 MHz, F 15 B 7 HG)   1.108 (3975 MHz, F 15 B 7 HG)
   1 nH      1.140 (3920 MHz, F 15 B 7 HG)   1.108 (3975 MHz, F 15 B 7 HG)
   ========  ==============================  ==============================

   With the decoupling, the ground inductance hardly matters when the output ports are
   referred to the die ground. Without it the same run reads mu_cm_min 0.02, 0.15, 0.25 and
   -0.72 at 0.1, 0.2, 0.3 and 0.5 nH (narrow dips from 7.8 to 9.0 GHz, as in R20) and 1.06 at
   1 nH. With the output ports referred to board ground instead, it falls from 1.139 at 0.1 nH
   to 1.088 at 1 nH (14.6 GHz, F 0 B 0 HG).

Series-loss coil with the supply package
   ``lna.bench stability --corner ff_cold --coil coil_series``: mu_min 1.057 at 5435 MHz
   (F 1, B 7, high gain), mu_cm_min 1.043 at 8030 MHz (F 15, B 7, high gain), below the
   1.05 of the mu_cm row. The damping (0.5 to 2 ohm) and twice the decoupling move it by less
   than 0.001; without the decoupling it is 0.78. The common-mode loss of the tank sets it, so
   the crossing stays open for the coil model. On the extracted core the
   same crossing reads 1.014 to 1.016 above 13 GHz in low gain (Crossings below), and it is
   listed in signoff/pending.

Layout
------

The core is drawn by layout/lna_core.py (``make layout``, build/gds/lna_core.gds), one gdstk
script with a function for each device kind and one for each block. The input pair fills the bottom
172 um of width, with Cs and the four Cc plates along the bottom edge and the CG devices and their
cascodes above them. The Q-enhancement pair, the bank and the gain control are stacked on the
centre line between two met4 tank rails (21.5 to 25.5 um either side of it) that run from the
cascode drains to the OUTP/OUTN pins at the top edge. The bias is placed on the left, the
decoupling on the right, and VSS (met2) and VDD (met3) straps run on both sides of the rails. The
core measures 172.3 x 162.1 um, and its drawn area is 27,938 um2 (0.028 mm2, ``signoff run
signoff/lna_core.toml``, figure lna_core.area_um2). That run reports DRC clean in Magic and
KLayout, LVS matched, and core_idd 1.354 mA at tt.

Extracted capacitance
   Wiring capacitance of the extracted core (``signoff extract signoff/lna_core.toml lna_core``,
   capacitance only, devices excluded):

   ========  ========  ========  ====================================================
   net       total     to VSS    largest other parts
   ========  ========  ========  ====================================================
   OUTP      73.3 fF   27.6 fF   D1 12.2, bank P3 7.6, gain-control NS 6.2, OUTN 5.6
   OUTN      69.4 fF   29.2 fF   D2 12.2, bank N3 7.6, OUTP 5.6
   SP        258.8 fF  39.7 fF   G2 131.0 (beside Cc), RFP 67.3 (beside Cs)
   SN        258.5 fF  39.7 fF   G1 131.0 (beside Cc), RFN 67.3 (beside Cs)
   ========  ========  ========  ====================================================

   OUTP and OUTN differ by 3.9 fF (5.6% of the wiring). Most of it is the gain control's own
   PMOS drain-to-source coupling on OUTP, which the switch and its resistor place across the tank
   in any case; against the tank's own capacitance of about 530 fF a side the difference is 0.7%.
   The 2% budget on the two sides is therefore met on the tank and missed on the wiring alone.
   The source node adds 40 fF to ground, well inside its 1.2 pF budget, and S11 holds at every
   corner on the extracted core.

Schematic against extracted
   Every row at the corner where the extracted core is worst. The extracted figures are from
   ``signoff run signoff/lna.toml``; the schematic figures from ``lna.bench NAME --corner C``, the
   same testbenches on the schematic with the estimated wire loads of spice/lna_wires.spice (whose
   tank estimate of 84 fF a side was itself taken from the extraction). Both trim to F 7, 4 and
   12 at tt, ss_hot and ff_cold.

   ================  ========  ===========  ===========  =====================
   row               corner    schematic    extracted    limit
   ================  ========  ===========  ===========  =====================
   gain_hg           ss_hot    19.48 dB     19.52 dB     13 dB min
   s11_hg            ff_cold   -11.35 dB    -12.30 dB    -9 dB max
   s11_lg            ff_cold   -11.23 dB    -12.06 dB    -9 dB max
   nf                ss_hot    4.86 dB      4.83 dB      5.0 dB max
   nf_stretch        tt        3.53 dB      3.61 dB      3.6 dB max (stretch)
   idd               tt        1.354 mA     1.354 mA     4 mA max
   peak              tt        2451.3 MHz   2458.3 MHz   2400 to 2480 MHz
   lg_drop           ss_hot    14.03 dB     13.91 dB     12 dB min
   mu                ff_cold   1.107        1.113        1.05 min
   ringdown          ff_cold   102.0 dB     104.4 dB     12 dB min
   function          ss_hot    19.45 dB     19.48 dB     13 dB min
   mu_cm             ss_cold   1.145        1.134        1.05 min (project)
   decay_cm          ff_cold   34.1 dB      34.2 dB      12 dB min (project)
   ================  ========  ===========  ===========  =====================

   The mismatch run (ten samples at tt, extracted) trims to F 7 in nine samples and F 8 in one,
   with peaks from 2421.7 to 2458.7 MHz. The whole ``signoff run signoff/lna.toml`` took 621 s of
   wall time on an 8-core machine while other runs shared it; the stability testbench costs about
   2.2 s of CPU a state on the extracted core (about 9.4 minutes a corner), against 0.36 s on the
   schematic.

Frequency code after extraction
   The extracted core trimmed to F 1 at tt with the schematic's fixed plates (``signoff sim
   signoff/lna.toml gain --corner tt``, peak 2442.8 MHz), six codes (84 fF a side) below the
   schematic's F 7, so only one code stayed in hand. The fixed plates were cut from 5.3 to
   4.2 um, and tt trims to F 7, ss_hot and ss_cold to F 4 and ff_cold to F 12. The drawing takes
   the plate size from spice/lna_bank.py, so the schematic and the layout cannot drift apart.

MIM top plates counted twice
   Magic extracts the met4 top plate of every MIM over its met3 bottom plate as one more
   capacitor, though the capm between them shields the two: 131 fF beside each 3 pF Cc pair
   (4.4%), 67 fF beside each Cs (4.3%) and about 1 fF for each bank unit. The extra capacitance
   is kept, so the extracted figures are slightly pessimistic.

Matching as drawn
   The pair, the Q-enhancement pair and the bank are drawn as mirror images about the centre
   line, with the same MIM orientation on both sides and one dummy row of bank units (both plates
   on VSS) above and below each array. Three items of the floorplan were not drawn: end dummies
   beside M1/M2, the replica of M1 beside the pair (it sits in the bias block on the left), and
   an interleaved ABBA M3/M4 (they are mirrored side by side). The kit's mismatch section
   varies every device of the extracted core, the pairs and the mirror as well as the bank, but
   the mismatch run draws only ten samples at tt and its row holds only the trimmed peak, so the
   matching of the pairs is not held by a row of its own; the drawing's symmetry is what is
   checked (``signoff extract`` capacitances above).

Via landings and cut arrays
   The first bias drawing failed DRC at every met1-to-met3 landing of 0.32 um, which holds a via1
   but not a via2 with its enclosure. via() now grows a landing to hold one cut of every level it
   crosses. A MOS capacitor then failed mcon spacing by 5 nm, because each cut of an array was
   snapped to the grid on its own; the array now starts on the grid and steps by whole pitches. The
   bias mirror's well first stopped short of its tap's own well, leaving a 0.2 um step that failed
   the 0.84 um nwell width; one well now covers the tap and both PMOS devices.

Nitride cut over the RF gate heads
   Each poly head of rf_mos (layout/devices.py) holds its licons under npc that reaches 0.1 um
   past the contacts toward and away from the diffusion and 0.1 um past the head's ends, so that
   it encloses every poly licon by the 0.1 um of licon.15. On the diffusion side this stops the
   npc 0.09 um from the gate, the least that npc.4 allows, since the first contact sits 0.19 um
   from the diffusion (licon.14). A short npc passes ``signoff run signoff/lna_core.toml``:
   Magic's rules do not flag it, and the one npc enclosure of a poly licon in the KLayout deck
   that signoff runs (the kit's sky130A_mr.drc, licon.6, 0.045 um) applies only inside the
   core-area marker. tests/test_device_layout.py checks both distances on the device sizes that
   the core draws. The npc does not enter the extraction: ``signoff extract signoff/lna_core.toml
   lna_core`` gives the same netlist line for line with the npc drawn 0.045 um past the contacts.

Gate bias line near the Cc plates
   The VBCG route from the bias came down on met3 to the pair's met2 line, 1.4 um above the Cc
   plates, which left it 1.2 um from a MIM bottom plate where Magic asks 1.34 um from the capm.
   The last 1.4 um of the descent is on met2.

Set-up and trim input
---------------------

Set-up from a login shell
   From ``bash -l`` with an empty HOME, python3 is Debian's 3.13, which is externally managed, so
   the pip install of ``make sim`` and ``make test`` stopped there. CI's non-login PATH found a
   pyenv Python first and hid this. The Makefile now makes .venv with the first python3 on PATH
   (3.11 or newer) and runs every target in it, and .ci/run begins with both commands from a login
   shell with an empty HOME. Signoff's testbench commands call python3, so signoff runs with the
   environment active; the trim deck of ``signoff sim signoff/lna.toml gain --corner tt`` then
   calls .venv/bin/python3.

Trim case written to the last bit
   The test that regenerates the trim cases failed on this machine: freq_wrdata/code_04.txt
   differed in its sixteenth digit (-2.274463796218640e+01 against the committed ...639e+01).
   numpy 2.2, 2.4 and 2.5 agree with each other here, so the committed file came from a machine
   whose log10 rounds its last bit the other way. The case is now written with eleven digits, as
   ngspice's wrdata writes them.

Device ratings
--------------

The ratings testbench (``python3 -m lna.bench ratings``, bench ratings in signoff/lna.toml) trims
the core, then drives high gain and low gain in turn with a 2.44 GHz tone at each mode's maximum
input, from the operating point. It reads every MOS of the netlist it is given, extracted or
schematic, with its four nodes as ngspice names them inside the core, saves those nodes, and over
the last 30 ns of a 70 ns tone takes the largest gate-source, gate-drain and drain-source voltage
of every device and the largest forward bias of every source and drain junction. Both figures are
read again over each half of the window and the run stops if either moves by more than 10 mV. The
rule as it now stands, with the codes it is run at, is under Power-down, host codes and code
changes below.

Over-stress at large swings
   With the core as first drawn, at ff_cold, F 12, B 1, the schematic run (``lna.bench ratings
   --corner ff_cold``) gave 2.381 V from gate to source of an off bank switch and 0.449 V of
   forward bias on the low-gain PMOS in high gain at -15 dBm, and 2.534 V and 0.585 V in low gain
   at 0 dBm (the extracted core: 2.297 V and 0.429 V, 2.543 V and 0.659 V). An off switch's plates
   were held at VDD and follow about 0.8 of the tank swing, over a gate at 0 V; the PMOS drain on
   OUTP sits in a VDD well while the tank swings 0.45 V and more above VDD. Three changes were
   tried, each on the schematic at ff_cold and ss_hot.

   * Off plates at mid-supply alone (the complement inverter's PMOS source on a divider tap): the
     off switches came within 2.0 V, but an on switch then reached 2.012 V in high gain and
     2.291 V in low gain, because an on switch's plates float at the tank's common-mode swing
     (about 0.3 V at 2f in low gain) around 0 V while its gate is at VDD. The PMOS was unchanged.
   * The low-gain shunt coupled through 1 or 2 pF to the tank, its switch nodes held at
     mid-supply: every junction held, but with only 0.81 V on its source the PMOS barely turned
     on at ss_hot, and the low-gain drop fell to 2.5 dB (W 40 um) and 4.2 dB (W 80 um) against the
     12 dB limit (``lna.bench lowgain --corner ss_hot``).
   * The design as it stands: a ladder of ten 45 kohm units (lna_ladder, 4 uA) gives VHI, VMID
     and VLO at 0.8, 0.5 and 0.2 of VDD. An off switch's plates sit at VMID and an on switch's at
     VLO, so its gate sees VDD less 0.2 VDD plus the common-mode swing. The shunt's switch nodes
     sit at VHI behind 1 pF couplings, 0.36 to 0.40 V below the tank, with a 80 um PMOS and 107 ohm
     of poly for the drop: 13.96 dB at ss_hot on the schematic, against 14.03 dB before.

Maximum input
   With the repairs, the schematic at 0 dBm in low gain forward-biased the input pair's source
   junctions by 0.299 to 0.307 V at every corner: the source sits at 0 V on its board choke and
   swings with the input, whatever the gain. The low-gain maximum input is set 1 dB lower, at
   -1 dBm, where the same junction reaches 0.261 to 0.273 V. In high gain at -10 dBm the PMOS
   switch's junction reached 0.359 V at ff_cold, because the tank keeps growing past the
   compression knee. The high-gain maximum was first set at -12 dBm, where it is 0.227 V, then
   raised to -10 dBm, and is now -12 dBm again, because at -10 dBm the junction holds only at the
   trimmed bias code (Power-down, host codes and code changes, below). Both are absolute maximum
   inputs in the datasheet.

Ratings repairs, drawn
----------------------

The reference ladder, the rewired bank inverters and the ac-coupled low-gain shunt are drawn by
ladder(), bank() and gainctl() in layout/lna_core.py, and the core keeps its outline of
172.3 x 162.1 um (27,938 um2, ``signoff run signoff/lna_core.toml --only drawn``, figure
lna_core.area_um2). That run reports DRC clean in Magic and KLayout and LVS matched (107 devices
and 17 ports).

The ladder's ten 0.35 um units stand side by side at a 1 um pitch in the empty region left of the
supply straps, above the bias block. Their taps leave at the bottom on met2 and cross the straps
on met1 between the bank's own VSS and VDD strips. VLO enters the bank from its left edge over the
bias resistor bodies and runs along the nfet source bars. VMID runs on met3 under the VDD strip to
the pfet bars, whose wells stay on VDD. The two coupling MIMs are the schematic's 22.4 um squares,
side by side between the rails with their top plates merged into the DP and DN rails. The switch
row sits below them in one n-well, with the 10 kohm gate feed laid along the row, the 80 um switch
and the series poly. XRP and XRN are 57 um long with their heads, so each runs in the channel
between its tank rail and the VSS strap, its top end beside its own bottom plate. Their VHI ends are
joined by a met3 line that crosses below the bank.

Extracted wiring (``signoff extract signoff/lna_core.toml lna_core``, capacitance only):

========  ========  ========  ======================================
net       total     to VSS    largest other parts
========  ========  ========  ====================================================
OUTP      109.3 fF  25.4 fF   NP 44.3 (MIM top plate), D1 12.2, bank P3 7.6, OUTN 6.0
OUTN      110.0 fF  26.2 fF   NN 44.5 (MIM top plate), D2 12.2, bank N3 7.6, OUTP 6.0
NP        69.8 fF   10.6 fF   OUTP 44.3, NS 12.0 (switch fingers)
NN        58.2 fF   11.6 fF   OUTN 44.5
========  ========  ========  ====================================================

OUTP and OUTN now differ by 0.7 fF (0.6%). The earlier gap of 3.9 fF came from the switch drain
sitting on OUTP, and that drain is now behind the P side's MIM.

Runs on the extracted core (``signoff sim signoff/lna.toml BENCH --corner C``):

=========  ========  ======  ===================================================================
bench      corner    F, B    figures
=========  ========  ======  ===================================================================
ratings    ff_cold   9, 1    worst pair 1.982 V, excess -0.1 mV (high gain), forward 0.263 V
ratings    tt        5, 3    worst pair 1.802 V, excess -0.178 V, forward 0.270 V
lowgain    ss_hot    2, 4    drop 13.60 dB (gain 19.37 dB high, 5.77 dB low)
gain       tt        5, 3    20.72 dB, peak 2438.3 MHz; ten mismatch samples all F 5, 2437.9 to 2439.9 MHz
s11        ff_cold   9, 1    -12.30 dB high gain, -12.05 dB low gain
=========  ========  ======  ===================================================================

Every row of these runs is met. The excess is the worst pair voltage above the larger of 1.98 V and
the supply's own peak. At ff_cold in high gain a pair reaches 1.9803 V against a supply peak of
1.9804 V, so that device sees the whole supply and no more.

Frequency code after the ratings repairs
   tt trims to F 5 on the extracted core, below the F 6 to 8 that the bank was centred for, and
   ss_hot to F 2, one code above the freq_code_margin limit. The schematic with the estimated wire
   loads (``lna.bench gain --corner C``) trims to F 6, 3 and 11 at tt, ss_hot and ff_cold, against
   F 7, 4 and 12 before the change. About one code therefore comes from the schematic and one or
   two from the drawing. The switch nodes now load the tank through the 1 pF couplings. Their
   extracted ground capacitance, mostly the MIM bottom plate and the long poly, is 10.6 and
   11.6 fF. The tank estimate of 84 fF a side in spice/lna_wires.spice was taken from the earlier
   extraction. The bank has not been re-centred.

Implant sliver beside the series poly
   The first drawing failed KLayout's psdm.1 (0.38 um) in the switch row. The switch's p+ implant
   and the series poly's implant were 0.2 um apart. The implant that joins them stopped 0.2 um
   short of the top of the resistor's own implant and left a notch of that width. The joining
   implant now spans the resistor implant's full height.

Planted faults
   tests/faults/gainctl_shunt_same_side.patch now ties the far end of XR6 to NP instead of NN in
   both views. Applied to a scratch copy, it leaves DRC clean and LVS matched. On its extracted
   core, the low-gain drop is 0.36 dB at tt (lowgain testbench) and the model's low-gain 1 dB
   point is -19.9 dBm (model testbench, ``signoff sim``), so lg_ip1db fails as intended.
   tests/faults/bank_unit_missing.patch applies unchanged, and LVS still fails on it (13 MIMs in
   the layout against 17 in the schematic).

Mixer on a ground pin of its own
--------------------------------

R25 asks how the common-mode stability depends on where the load is grounded. ``make
mixer-ground`` runs the stability testbench with ``--mixer-ground own`` on the extracted core at
tt, ss_hot, ss_cold and ff_cold (256 states, 5 MHz steps to 20 GHz). Its board
(benches/board_mixer_own.spice) returns the mixer pair's VSS to board ground through a pin of its
own, drawn like the paddle: 0.3 nH with 0.06 ohm of loss and 200 fF of pad across it. Ports 3 and
4 are referenced to the die side of that pin, the mixer's own ground, because the mixer's input is
the voltage from its gates to that ground. Ports 1 and 2 stay at board ground. The sign-off
configuration's own run keeps the mixer and ports 3 and 4 on the core's VSS. Figures from the
extracted layout:

=========  =========  ========  ================  ======  ========  ================
corner     mu_cm_min  at (GHz)  state             mu_min  at (GHz)  state
=========  =========  ========  ================  ======  ========  ================
tt         1.0086     20.00     F 15, B 0, LG     1.129   3.64      F 0, B 0, HG
ss_hot     1.0111     19.99     F 15, B 0, LG     1.147   3.58      F 0, B 0, HG
ss_cold    1.0091     20.00     F 15, B 0, LG     1.139   3.57      F 0, B 0, HG
ff_cold    1.0070     20.00     F 15, B 0, LG     1.110   3.88      F 15, B 0, HG
=========  =========  ========  ================  ======  ========  ================

The table is the core before the Q-enhancement pair was resized (the coupled low-gain shunt, the
ladder, the redrawn gates, the 40 uA tail and the 500 ohm snubber). The resized pair (commit
a091303) gives the same mu_cm_min to the fourth decimal at every corner (1.0086, 1.0111, 1.0091
and 1.0070, ``make mixer-ground``), and so did the core before the earlier changes, and the damper what-if below was run on it. Over the 256 states of a corner
mu_cm_min varies by less than 0.0003, so the state named is only the first of a near tie. Differential mu is that of the shared ground. The runs took about
6 minutes a corner, two corners at a time.

The mixer pin's bondwire and pad capacitance resonate at 20.5 GHz, with a Q of about 640 from the
bondwire's 0.06 ohm. Near that resonance the pin is almost an open, lossless branch: a common-mode
wave at ports 3 and 4 returns through the mixer's gate capacitance almost wholly reflected, and
the core, which no longer carries the port current, cannot add loss to it. The dip follows the
pin. ``python3 -m lna.mixer_ground --corner ff_cold`` (extracted core, F 0 and 15, B 0 and 7,
both modes, mixer on its own pin unless the row says otherwise) gives:

=================================================  =========  ========  ======
variant                                            mu_cm_min  at (GHz)  mu_min
=================================================  =========  ========  ======
ports at the mixer's ground (the crossing)         1.0070     20.00     1.113
ports at the core's VSS                            1.1352     4.10      1.113
ports at board ground                              1.0657     19.09     1.113
mixer pin 0.1 nH                                   1.0659     17.69     1.113
mixer pin 1 nH (resonance 11.3 GHz)                1.0042     11.06     1.113
damper beside the core, 25 fF a side, 150 ohm      1.0070     20.00     1.110
damper beside the core, 100 fF a side, 50 ohm      1.0069     20.00     1.097
damper beside the core, 1 pF a side, 25 ohm        1.0069     20.00     1.019
damper at the mixer gates to its pin, 50 fF, 100   1.1530     3.16      1.107
damper at the mixer gates to its pin, 100 fF, 50   1.1752     3.00      1.097
=================================================  =========  ========  ======

A damper that only the common mode sees (equal capacitors from OUTP and OUTN to a midpoint, a
resistor from it to VSS) was put beside the core in the testbench, never in its schematic or
layout (lna/damper.py wraps the extracted core). ``make damper`` uses 25 fF a side, under two bank
codes so that the trim absorbs it, and 150 ohm, the reactance of the two capacitors in parallel
at 20 GHz. The rows it could cost, each at its worst corner, extracted core:

========================================  ========================  ========================
row (corner)                              without                   with the damper
========================================  ========================  ========================
gain (ss_hot)                             19.52 dB, F 4             19.65 dB, F 3
nf (ss_hot)                               4.827 dB                  4.815 dB
S11 high / low gain (ff_cold)             -12.30 / -12.06 dB, F 12  -12.28 / -12.06 dB, F 10
mu, shared ground (ff_cold)               1.113                     1.110 (4.07 GHz)
mu_cm, shared ground (ss_cold)            1.134                     1.147 (4.02 GHz)
decay_cm (ff_cold)                        34.1 dB                   34.1 dB
decay (ff_cold)                           104.4 dB                  102.9 dB
mu_cm, mixer on its own pin (ff_cold)     1.0070                    1.0070
mu_cm, mixer on its own pin (tt)          1.0086                    1.0086
========================================  ========================  ========================

The column without the damper is ``lna.bench`` on the extracted core for gain, nf, s11 and kick,
``signoff run signoff/lna.toml`` for mu and mu_cm with the shared ground, and ``make
mixer-ground`` for the crossing. The common-mode damping cannot hold the crossing at 1.05: no
damper beside the core moves it by more than 0.0002, even at 1 pF and 25 ohm, where differential
mu has already fallen to 1.019. The same network at the mixer gates, returned to the mixer's own
pin, holds it at 1.153 to 1.175, but that network is the integrator's, not the core's. The damper
beside the core is not worth drawing: it takes one frequency code from the low end (ss_hot trims
to F 3) and 0.003 of mu for 0.013 of mu_cm, a row that already has margin with the shared ground.
The datasheet states instead that the mixer pair must share the core's ground.

Frequency code steps as drawn
   ``make code-tables`` gives steps between neighbouring frequency codes (B 4, high gain) of 15.3
   to 46.6 MHz on the extracted core, against 21.1 to 35.2 MHz on the schematic with estimated
   wire loads (``python3 -m lna.tables codes --corner tt``). Fitted to 1/f^2 the extracted bits
   weigh 1 : 2.2 : 4.6 : 9.4, and bit 0 moves the peak less when bit 1 is on (37.1 MHz from F 0,
   25.0 MHz from F 2 at tt). Magic couples the bottom plates of neighbouring bits by 3.70 fF (P0
   to P1) and 3.62 fF (P1 to P2), about a quarter of a 14 fF unit, so a bit that is on loads the
   floating bottom plate of its neighbour. Half the largest step, 23 MHz, still keeps a trimmed
   peak inside the band. The fix is to space or shield the bottom-plate routes of neighbouring
   bits in the drawing, which this change leaves as it is.

Gate resistance
---------------

The kit's nfet_01v8 cards carry no gate resistance and the sign-off extraction is capacitance
only, so the gate network of each RF device is computed from the drawing by layout/gate_network.py.
The drawing functions record, for every RF device, its block, a window round it and the feed where
its gate net arrives. ``python3 layout/lna_core.py --gates`` draws the core, traces each gate net
from its feed through poly, li and metal 1 to 3 and their cuts, meshes it on the edges of its own
shapes in cells of 50 nm at most, and solves it as a resistor network in which the channel draws
its charging current evenly over the gate area. The result is the series resistance at low
frequency: a finger of width w fed at one end reads Rsq w/(3L) beyond its contact, and one fed at
both ends Rsq w/(12L). Each cut counts as one of Magic's contacts, its resistance shared over its
area. The sheet and contact values are read from the extract section of Magic's sky130A.tech
(ngspice style): nominal, res high (variant hrhc) and res low (variant lrhc). The feed is the met3
of the column along the ring's left side for M1/M2 (where the crossing and RG1 arrive), the met2
VDD line for M1c/M2c and the met3 of the inner column, where the cross-coupling track lands, for
M3/M4. tests/test_gate_resistance.py checks the calculator on hand-worked fingers and a met1
strap, and fails if any RF device is over 10 ohm at res high.

Every RF gate is now drawn by rf_mos(): each finger ends in a poly head above and below the
diffusion, 75 nm from it, with a row of licons along the head under li, an mcon at every
finger and a 0.23 um met1 strap. Met1 at both sides joins the two straps into a ring. Source and
drain leave on met2, each column through two via1 at its own end only, so that source and drain
met2 never run side by side, to bars 0.5 um beyond the straps. The cascode is placed one finger
pitch to the right of M1, so that each D1 column runs straight from one device into the other,
joined by a 0.3 um bar midway between the two straps. mos() is unchanged for the other devices.

===========  ===========================  ==========================  =================================
device       before (W, fingers)          after (W, fingers)          gate network, nominal / res high
===========  ===========================  ==========================  =================================
M1, M2       80 um, 20 x 4 um, one end    80 um, 40 x 2 um, both      110.5 / 155.5 to 5.90 / 8.37 ohm
M1c, M2c     80 um, 20 x 4 um, one end    80 um, 40 x 2 um, both      106.4 / 147.8 to 4.37 / 6.10 ohm
M3, M4       2 um, 1 x 2 um, one end      6 um, 12 x 0.5 um, both     517.7 / 706.4 to 6.35 / 8.98 ohm
===========  ===========================  ==========================  =================================

The figures after are from ``python3 layout/lna_core.py --gates`` (res low: 4.01, 2.93 and
4.29 ohm). The figures before are the same calculator run on the drawing of git 0bd40e7, drawn
into build/old, with each device's window and feed given by hand, for example ``python3
layout/gate_network.py build/old/lna_core.gds lna_core --window=-32.5,32.9,-18.5,38.3 --port
met3:-31.91,33.465,-31.21,34.065`` for M1. They are higher than the review's hand estimate of 90
to 105 ohm because the poly necks, the contact squares and the met2 feed of the far pad are
included. The bias replica
XMR is redrawn as four 2 um fingers (W 8 um), a replica of the new finger at 1:10.

Noise figure with the gate resistances
   ``python3 -m lna.review gates --corner C`` puts a resistor of the computed value (the kit
   corner's resistance corner: nominal at tt, res high at ss_hot) in series with the gate of
   XM1, XM2, XM1C, XM2C, XM3 and XM4 of the schematic and runs the nf testbench; ``--ohm XM1=R``
   replaces a value. The extracted rows are from ``signoff sim signoff/lna.toml nf --corner C``
   on the redrawn core (capacitance only). Codes are F, B as trimmed.

   ==============================================  ==================  ==================
   run                                             tt                  ss_hot
   ==============================================  ==================  ==================
   schematic before, no gate resistance            3.53 dB (F 7, B 3)  4.86 dB (F 4, B 3)
   schematic before, gate resistance before        4.50 dB (F 7, B 3)  6.01 dB (F 4, B 4)
   schematic after, no gate resistance             3.61 dB (F 7, B 3)  4.93 dB (F 3, B 3)
   schematic after, gate resistance before         4.58 dB (F 6, B 3)  6.07 dB (F 3, B 4)
   schematic after, gate resistance after          3.67 dB (F 7, B 3)  5.00 dB (F 3, B 3)
   extracted before (signoff run)                  3.61 dB (F 7, B 3)  4.83 dB (F 4, B 4)
   extracted after                                 3.74 dB (F 5, B 3)  5.18 dB (F 3, B 3)
   ==============================================  ==================  ==================

   The schematic before is the one of git 0bd40e7, run with the same review code. Nearly all of
   the remaining cost is M1/M2's own 8.4 ohm: alone it gives 5.00 dB at ss_hot, while the
   cascodes' or M3/M4's alone give 4.93 dB. With B 4 held at ss_hot (a one-off copy of the nf deck
   with its trim replaced by fixed codes), M3/M4 at W 6 um add 0.04 dB on the schematic, the 2 um
   fingers of M1/M2 with their replica 0.04 dB, and the wiring of the redrawn core about 0.06 dB;
   the extracted core reads 4.97 dB at F 3, B 4, against 4.83 dB for the core before at F 4, B 4
   and 5.04 dB at F 4, B 3. The trim picks B 3 at ss_hot because B 3 now lies 0.995 dB below the
   strongest code, just inside its 1 dB power window (1.01 dB before), so the row at ss_hot is
   missed at the trimmed codes (D4 in design_review.rst). At tt the core trims to F 5, two codes
   below the F 6 to 8 of the design; the bank was not re-centred.

Gate resistance in the design as it stands
   After the noise-figure changes below, the same review run on the schematic with the estimated
   wire loads gives, with the drawn gate networks in series with the six RF gates, 3.49 dB at tt
   (F 7, B 4) and 4.38 dB at ss_hot (F 4, B 7), against 3.43 and 4.30 dB without them
   (``python3 -m lna.bench nf --corner C``). The extracted core, which carries no gate
   resistance, reads 3.557 and 4.499 dB (``signoff run signoff/lna.toml`` in .ci/run at 204ed9c).
   Adding the 0.06 to 0.08 dB that the gate networks cost on the schematic puts the drawn core
   near 3.62 dB at tt and 4.58 dB at ss_hot, within the 5.0 dB limit; the stretch at tt is met on
   the extracted figure the row judges, and would be missed by about 0.02 dB with the gates
   counted.

Extracted figures of the redrawn core
   ``signoff sim signoff/lna.toml BENCH --corner C`` after ``signoff extract``; DRC and LVS are
   clean (``signoff run signoff/lna_core.toml --only drawn``) and the area is unchanged.

   ========  =========  ===========  ===========================  ===========  ===========
   corner    codes      gain         S11 high / low gain          nf           peak
   ========  =========  ===========  ===========================  ===========  ===========
   tt        F 5, B 3   21.33 dB     -20.6 / -20.1 dB             3.74 dB      2449.3 MHz
   ss_hot    F 3, B 3   19.39 dB     -29.1 / -29.4 dB             5.18 dB      2428.0 MHz
   ========  =========  ===========  ===========================  ===========  ===========

   Wiring capacitance against the core before (``signoff extract``): OUTP 73.3 to 89.7 fF, OUTN
   69.4 to 85.9 fF, SP 258.8 to 265.7 fF, D1 29.5 to 40.3 fF and G1 151.9 to 165.4 fF. The
   straps' edges under the crossing met2 columns, the longer poly heads and the larger M3/M4
   account for it; the tank's share moves tt from F 7 to F 5. With the larger M3/M4 the least mu
   at ff_cold is 1.100 at 3.96 GHz (1.113 before) and the least common-mode mu 1.132
   (``signoff sim signoff/lna.toml stability --corner ff_cold``).

Cross-check with Magic's resistance extraction
   ``python3 layout/gate_crosscheck.py`` cuts each RF device from its block at its recorded
   window, labels its feed and runs Magic's extresist at nominal and hrhc. Magic joins each
   finger's gate at its middle, with half the finger from each end, so its network is compared
   with the calculator in a lumped mode that does the same (a finger fed at both ends then reads
   Rsq w/(4L)):

   ==========  ===================  ===================  ===================
   device      Magic, nom. / high   lumped, nom. / high  calculator
   ==========  ===================  ===================  ===================
   M1 after    8.34 / 11.19 ohm     8.58 / 11.47 ohm     5.90 / 8.37 ohm
   M1c after   6.78 / 8.89 ohm      7.05 / 9.20 ohm      4.37 / 6.10 ohm
   M3 after    9.94 / 13.64 ohm     8.55 / 11.53 ohm     6.35 / 8.98 ohm
   M1 before   121.3 / 168.1 ohm    121.0 / 167.6 ohm    110.5 / 155.5 ohm
   M1c before  118.5 / 162.0 ohm    116.7 / 159.7 ohm    106.4 / 147.8 ohm
   M3 before   623.4 / 829.4 ohm    616.7 / 821.0 ohm    517.7 / 706.4 ohm
   ==========  ===================  ===================  ===================

   The devices before agree within 2%, M1 and M1c after within 4%. M3 after differs by 16%:
   Magic merges each column of three head contacts into one and models the short fingers' heads in
   coarse tiles. Magic's extresist of the whole core ends on a segmentation fault (exit 139)
   right after it starts the resistance extraction; each block alone runs except lna_decap, which
   fails the same way, and lna_cgpair alone takes 2 s.

M3/M4 at W 2 um
   With L 0.15 um, the 75 nm poly neck at each end of a 0.5 um finger, its spreading into the
   head and the finger itself come to about 9 ohm for four fingers at res high before any
   contact, and the best drawing of W 2 um alone read about 18 ohm. W 4 um at L 0.3 um (the same
   W/L) read 8.5 ohm alone but raised nf by 0.09 dB at tt and ss_hot (``lna.bench nf``,
   schematic, trimmed); W 6 um at L 0.15 um in 12 fingers of 0.5 um costs 0.03 dB at tt and
   0.05 dB at ss_hot, raises the gain by 0.4 dB, and gives mu 1.098 at ff_cold
   on the schematic (``lna.bench stability``), against 1.107 before. It is drawn with three rows
   of head contacts, heads 0.5 um past the outer fingers and 1 um of met1 at the sides.

Wiring of the first redraw
   The first redraw ran every source and drain met2 column over the whole finger and laid the met2
   bars against the straps, with a 0.5 um D1 bar between the two devices. D1 rose from 29.5 to
   about 62 fF of wiring and the extracted nf at tt from 3.61 to 3.80 dB. Met2 now rises only at each
   column's own end, the bars keep 0.5 um from the straps, the straps are 0.23 um wide and the
   cascode is offset by a pitch so the D1 columns run straight.

Feed through a small via stack
   The first feed of M1, a 0.7 x 0.6 um stack with two via1 and one via2, put about 15 ohm at res
   high in series (via1 15 ohm and via2 8 ohm a cut). The stacks now run along the whole side of
   the ring, which is 1 um wide (24 via1 and 14 via2 for M1).

Replica with the old finger
   With M1/M2 in 2 um fingers and the replica still in 4 um fingers, the supply current at tt
   fell from 1.354 to 1.209 mA and nf rose to 3.82 dB (schematic), because the narrow fingers
   carry less current at the same gate voltage. The replica is drawn and netlisted as four 2 um
   fingers, and the current is 1.340 mA (``lna.bench idd``, schematic).

Tap on the ring
   The body tap kept its offset from the cascode's drain bar, which now ends short of the ring,
   and landed on the VDD ring: LVS found VDD shorted to VSS. The tap is placed from the ring.

Head contacts for Magic
   At the least licon spacing Magic merged each head's whole contact array into one contact
   joined at its end, and its M3 figure read twice the calculator's. The head licons are 0.19 um
   apart, which costs a few contacts (55 instead of 58 a head on M1, 0.1 ohm).

Noise figure after the redraw
-----------------------------

With the gates redrawn, the ratings repairs drawn and the bank not yet re-centred, the extracted
core read 5.20 dB at ss_hot (F 1, B 3) and 3.76 dB at tt (F 3, B 3), against the 5.0 dB limit
(``python3 -m lna.bench nf --corner C --netlist build/extracted/lna_core.spice``). A .noise run at
ss_hot with the contribution of every device written out (F 4, B 3, after the re-centring below)
gave, against one source resistor: the two CG devices 0.89, the coil 0.62, the cascodes 0.35,
the Q-enhancement pair 0.16, the bank switch that is on 0.05, the snubber about 0.05 and the
chokes and package 0.03. The coil is the specification's and the CG devices set the match, so
the changes went to the current and to the parts after the pair. Each was run on the extracted
core at ss_hot and tt, and the tt figure is the stretch row's.

Fixed plates re-centred
   tt trimmed to F 3 and ss_hot to F 1 (one code above freq_code_margin). The fixed plates were
   cut from 4.2 to 3.2 um, and the bridge that takes each plate's bottom plate to the other side
   now sits a fixed distance from the plate's edges instead of at offsets that assumed 4.2 um
   (the first try at 3.2 um failed LVS, a bottom plate left floating). tt then trims to F 8,
   ss_hot to F 5, ff_cold to F 12: 5.25 dB at ss_hot, 3.79 dB at tt.

Second attempt at the stretch: snubber and tail
   The snubber's resistor was halved to 500 ohm with the same 20 fF. Its in-band loss falls from
   0.09 to 0.05 mS while its loss at 10 GHz, where mu needs it, stays near 0.6 mS. The
   Q-enhancement tail was cut from 50 to 40 uA, which lowers the pair's noise more than it lowers
   the gain. On the schematic at tt the two give 3.528 and 3.494 dB against 3.559 dB. On the
   extracted core they give 3.70 dB at tt (F 7) and 5.14 dB at ss_hot (F 4, B 3), with the
   least mu at ff_cold 1.104 to 1.108 on the schematic. The stretch was still missed by 0.10 dB,
   and the ss_hot row by 0.14 dB.

Third attempt: the trim's bias rule
   The trim took the best-matched bias code among those within 1 dB of the strongest. The match
   is flat near its best while the noise figure falls with current (at ss_hot 5.14 dB at B 3,
   4.95 dB at B 4), and at ss_hot B 3 lay 0.995 dB below the strongest code, so the pick, and with
   it the row, hung on a few hundredths of a decibel. A 3.4 nH board choke in place of 4 nH
   moved the pick to B 4 (4.95 dB) and 3.7 or 4.4 nH did not. The trim now takes the strongest
   code whose worst S11 over the band is -18 dB or better, which leaves 9 dB of the -9 dB limit
   to the package, the board and mismatch, or the best-matched code where none reaches it. At
   -20 dB it picked B 3 at tt (3.70 dB), B 7 at ss_hot (4.50 dB) and B 0 at ff_cold. At -18 dB it
   picks B 4 at tt, B 7 at ss_hot, B 6 at ss_cold and B 0 at ff_cold, where no code reaches the
   target (B 0 is at -17.2 dB). The extracted core then reads 3.557 dB at tt, which meets the
   stretch, and 4.50 dB at ss_hot, 3.06 dB at ss_cold and 2.69 dB at ff_cold, with a supply
   current of 1.442 mA at tt, within the 1.5 mA budget. ff_cold trims to B 0 and 22.4 dB of gain
   instead of B 1 and 23.0 dB, which also moves its intercept the right way. The trim's tests
   cover the new rule with a known answer, the pick following the sweeps when two codes' files
   are swapped, a power tie between two matched codes in both orders, and a sweep set in which no
   code reaches the target, with a tie on the best match in both orders.

Kick in low gain
   With the shunt coupled through 1 pF, low gain damps the tank so far that a differential kick
   gives two zero crossings in the first nanosecond, and the ring decay measurement refused the
   trace ("no ring") at every corner. The tank frequency of a low-gain case is now taken from
   the high-gain kick at the same frequency code, which rings, and the envelope of the low-gain
   trace is read at it. The low-gain decays are 360 to 464 dB over 10 ns at tt; the row is set by
   high gain (kick testbench, extracted core).

Operating point in the model's low-gain runs
   The first ``signoff run`` of the design as it stands failed lg_ip1db at ff_cold (-25.4 dBm):
   the model's low-gain shunt came out as zero, so low gain modelled as high gain. In the model's
   parameter deck every operating point at ff_cold failed direct Newton, gmin and source stepping
   at sign-off's reltol of 1e-4, and ngspice fell back to a transient operating point, which takes
   each source's waveform value at time zero; HG's waveform starts high, so the low-gain AC runs
   were made in high gain. Runs outside signoff, at ngspice's default reltol, had converged. A
   1e12 ohm resistor from every node to ground (rshunt, 2 pA at 2 V) lets every operating point
   converge; it is in sign-off's simulator options, runs outside signoff now take the same
   options, and a testbench whose log shows a failed source stepping stops with an error instead
   of reading such a run.

Integrated coil
---------------

The coil is drawn by layout/lna_coil.py and modelled by lna/coil.py from the same list of
segments, so the model's metal is the drawing's. The model's known answers are in
tests/test_coil.py: a bar and a pair of bars against Ruehli's and Grover's partial inductances, a
square loop, the sheet resistance and its temperature coefficients, the skin-effect rise of stacked
wide strips, and the drawn spiral against the current-sheet expression of Mohan, Hershenson, Boyd
and Lee ("Simple accurate expressions for planar spiral inductances"), 3% below it. The modified
Wheeler expression in that paper has K1 = 2.25 for an octagon; with 3.25 it reads 45% high (13.5
against 9.3 nH on the first cut).

First cut too small
   The first drawing (5 turns, 9 um wide, 2 um apart, 290 um) was sized from the modified Wheeler
   expression with K1 = 3.25. Its model gave 9.0 nH at 10 MHz and 11.3 nH effective at tt, Q 6.87
   and a self-resonance of 5.16 GHz, and the trim ran to F 15 with the peak at 2602 MHz
   (``lna.bench gain --corner tt --coil drawn``). The capacitance to the met1 shield, 610 fF, and
   between turns, 186 fF, is several times what the lumped coil carries (175 fF in all).

Size for 16 nH
   ``python3 -m lna.coil sweep`` tried 54 sizes (4 to 7 turns, 6 to 14 um, 1.6 to 6 um), each with
   its outer size solved for 16 nH effective at tt and its capacitance scaled from the extraction.
   No size reaches Q 8 or 6 GHz at every corner: the best worst-corner Q is 4.75 at 371 um, and
   4.39 within 320 um (6 turns, 8 um, 3 um, 292 um). The capacitance to the shield sets both,
   since it brings the self-resonance to about 4 GHz. That size was adopted.

Bank range with the drawn coil
   The drawn coil's capacitance moves with the cap corners, so its effective inductance spans
   15.2 nH (ff_cold) to 18.0 nH (ss_cold) where the lumped coil has none of that. At 292 um the trim
   took F 2 at ss and F 15 at ff_cold, at 299 um F 0 at ss and F 13 at ff_cold, at 295 um F 1 and
   F 15, and at 297 um F 0 (ss_hot) and F 13. At 296 um every corner lands inside F 1 to 14 (F 6 at
   tt, F 1 at ss_hot and ss_cold, F 14 at ff_cold), with no code to spare, and that size is drawn.
   ``make coil-range`` shows that +-50% of the coil's own capacitance is far outside the bank's
   range (coil_bank_range in signoff/pending).

Every row with the drawn coil
   ``signoff run signoff/lna.toml -D coil=drawn`` took 1812 s for its spec group on an otherwise
   idle 8-core machine. The gain, match, noise, peak, mismatch, low-gain drop, stability, kicks and
   whole-circuit rows all hold at every corner. The higher Q gives 22.4 dB at tt and 26.1 dB at
   ff_cold, which overstresses the core at the -10 dBm high-gain maximum input (the ratings rows),
   compresses the high gain below -24 dBm at ff_cold, and takes the model's low-gain sweep at
   ff_cold to a failed transient at +10 dBm. Those rows stand in signoff/pending under lna-drawn.
   No damper was needed: mu_cm is 1.146 at ff_cold and more elsewhere.

Two sign-off runs side by side
   The first CI with the drawn coil ran the lumped and the drawn sign-off of signoff/lna.toml at
   once, 16 simulations on 8 cores. Each stability run then passed signoff's 30 minutes, so mu and
   mu_cm had no value in either run and CI failed (3295 s, fresh clone at commit b01eea8). .ci/run
   now runs the drawn-coil sign-off after the others, and passed in 3156 s at commit 7c6efc9.

Extraction of the one-piece coil
   The winding was one piece of metal from OUTP through CT to OUTN, so Magic read it as one net:
   signoff could not extract lna_coil (its ports shorted), and its LVS refused a schematic with no
   device. A met5 resistor marker 2 um long across the winding on each side of the tap now parts
   it into OUTP, CT and OUTN joined by two sky130_fd_pr__res_generic_m5, which spice/lna_coil.spice
   holds; the metal, and so the model and its figures, are unchanged. The cut copy still has no
   device, so its LVS is refused (signoff/pending).


Power-down, host codes and code changes
---------------------------------------

EN (high = on) drives an inverter in lna_bias. While EN is low, ENB holds IREF, VBCG and VBT at
VSS through minimum nfets, a pfet holds the mirror's gate line (SUM) at VDD, and an nfet at the
ladder's VSS end opens the ladder, so every tap rises to VDD with no current. The bank's
complements then sit between two rails at VDD, which puts every plate at VDD, and the gain
control's switch nodes follow VHI to VDD. The testbenches feed IREF from a pmos mirror of the
host's 20 uA (benches/host.spice) whose reference and gate follow EN, so the pin's own leakage and
the mirror's compliance are in every run.

Off current
   ``python3 -m lna.bench off --corner C --netlist build/extracted/lna_core.spice`` at commit
   498b0cb read 1.43, 1.81, 1.17 and 1.50 nA at tt, ss_hot, ss_cold and ff_cold with F 0, B 0 in
   high gain, the host's mirror leaking into IREF included, against 1 uA (and 10 nA at tt, the
   stretch). The host may leave any code set while off, so the testbench now also reads F 15, B 7
   in low gain and takes the larger: 0.99 against 0.96 nA at tt and 1.42 against 1.39 nA at
   ss_hot (the same command at commit 95a671a with the second case added).

Operating point of the off state
   ngspice takes a source's dc value, not its waveform's value at time zero, for the operating point
   that a transient starts from. EN and the host's reference had a dc value of VDD and 20 uA, so
   every off-state run began from the on state and fell to off at time zero, and the wake-up was
   read from a 20 ns off pulse rather than a settled off state. Both sources now take en0 as their
   dc value, and the wake testbench sets their dc values low with its waveforms. Separately, under
   the ladder fault with the drawn coil at ff_cold (F 15, B 7, low gain), the operating point itself
   lands with the supply drawing 117 mA, and the current was still drifting 3% per 100 ns at
   300 ns, so the row gave no value instead of failing; the off current is now read from 0.8 to
   1 us, where that case settles at 12.4 uA. The figures with the core intact are unchanged: the
   wake-up from a settled off state is within 0.0003 dB at ss_cold, and the off current reads as
   before.

A code step that never came
   The first settle testbench stepped the four F pins in a control loop, ``alter @$pin[pwl]``
   over vf0 to vf3. ngspice accepted the line and changed nothing, so every plate stayed at VMID and
   the run refused the trace as never settled. Each pin is now altered on its own line.

Code change settling (R28)
   The complement pfet had its source on VMID and its body on VDD, so at ss_cold and 1.62 V it
   was in weak inversion and bit 3 took 39 us to settle. A low-threshold pfet
   (sky130_fd_pr__pfet_01v8_lvt, W 1 um, L 0.35 um) in the same VDD well charges an ideal-rail
   plate pair in 0.14 us there (a 150 fF plate on each 50 kohm, ss_cold, schematic). In the
   settle testbench, which switches every bit on and then off at once, the ladder's 45 kohm units
   then set the time: VMID fell 0.12 V as the plates took their charge and took 0.97 us to
   recover at ss_cold (schematic). With 15 kohm units (12 uA at 1.8 V) the worst bit settles to
   1% of its step in 0.43 us on the schematic and 0.48 us on the extracted core at ss_cold
   (``lna.bench settle``, commit 498b0cb); bit 3 going off is the worst at every corner.

Wake-up
   The wake testbench starts from the operating point with EN low, raises EN and the host's
   reference together at 20 ns and reads the high-gain gain over 20 ns from 1 us after, with the
   tone started 100 ns before the reading. The same run with EN high throughout is the settled
   value. The two differ by 0.003 dB or less at every corner on the extracted core (``lna.bench
   wake``, commit 498b0cb), so the bias and the ladder have settled well inside the microsecond.

Ratings at every host code (R26)
   ``make ratings-codes`` rates every B at the trimmed F and B 0 and B 7 at F - 1 and F + 1, in both
   modes, at every corner on the extracted core (build/ratings/summary.txt). At -10 dBm the
   low-gain switch's junction was forward-biased by 0.359 V at F 10, B 7 on ff_cold, against
   0.265 V at the trimmed B 0 (``lna.bench ratings``, commit 498b0cb). The high gain is worst at
   B 7 and F - 1 at every corner, and the low gain at B 0, within 1 mV over F - 1 to F + 1, so the
   sign-off rates B 7 in high gain and B 0 in low gain at F - 1, F and F + 1. Three ways were
   tried.

   * VHI at 0.7 instead of 0.8 of the supply (the tap one unit lower): 0.230 V at -10 dBm at
     F 9, B 7 on ff_cold, but the PMOS switch, with 0.7 VDD on its source, leaves a low-gain drop
     of 9.8 dB at ss_cold against the 12 dB row (schematic).
   * The same with the series poly halved (53 ohm): 10.2 dB at ss_cold (schematic).
   * The high-gain maximum input lowered to -12 dBm: over every code the worst forward bias is
     0.223 V (ff_cold, F 10, B 7), 0.173 V at ss_cold, 0.170 V at tt and 0.134 V at ss_hot, and no
     pair passes its bar. This is adopted. It leaves the maximum input further below the
     transistors' high-gain 1 dB point (hg_max_input in signoff/pending). The next step is a switch
     whose nodes sit at VMID in high gain and at VHI in low gain, with its own complement.

The ratings rule (R27)
   The testbench rates gate-source, gate-drain and drain-source of every MOS, gate-bulk only in
   accumulation (with a channel under the gate the oxide sees the gate-source and gate-drain
   voltages, so M3/M4's 2.7 V from gate to bulk at ff_cold is not a stress), and the forward bias
   of every source and drain junction. A pair is judged against 1.98 V. A pair that spans the die
   supply at rest (its mean within 50 mV of the supply's, as across the EN inverter, a mirror or
   the decoupling) is judged against the die supply's own peak where that is higher, with 5 mV for
   the ripple of nodes held by devices that are on, because at ff_cold the board supply is at
   1.98 V and the macro's own ring lifts the die supply above it. That peak is printed as its own
   figure, supply_peak_v: 1.983 V at ff_cold in low gain at -1 dBm, B 0.

Ratings while off
   With EN low and a 0 dBm tone at the input the pair's sources swing on their chokes with no
   termination, and the off input pair conducts on the negative half, so the tank still swings
   about 0.4 V. On the extracted core (``lna.bench off_ratings``, commit 498b0cb) an off bank
   switch's gate-drain passes 1.98 V by 0.253 V at tt and 0.448 V at ff_cold (F 0, high gain),
   and junctions are forward-biased by 0.41 to 0.50 V. Three arrangements were tried.

   * The ladder cut at its VSS end, as drawn: the plates sit at VDD. 0.448 V over the bar and
     0.495 V forward at ff_cold, at the low-gain switch's node.
   * The ladder cut at its VDD end (a pfet from ENB), so every tap falls to VSS: 0.316 V over the
     bar at ff_cold, on the low-gain switch's gate-drain, and 0.392 V forward at the input pair's
     source (schematic).
   * The host holding HG low and F at 15 while off, which the second case of the testbench is: the
     pairs pass their bar except at ff_cold, by 0.042 V on the low-gain switch's gate-source, but
     the input pair's source junction is still forward-biased by 0.39 to 0.40 V at every corner.

   The input pair's source junction sets the floor in every case, as it sets the low-gain maximum
   input; it needs the pair's body tied to its source in an isolated p-well. ratings_off_pair and
   ratings_off_forward stand in signoff/pending.

Reference mirror in the model's deck
   The model's own deck includes the board supply but no core, so the host's mirror, once it was
   in benches/supply.spice, drove a floating IREF node, and every model run stopped with a time
   step too small at 50 fs. The host's reference and EN are now in benches/host.spice, which only
   the decks that instance the core include.

Simulation time
   With the coil's variant the sign-off took 53 minutes (commit 7c6efc9), because Magic extracts
   each finger as its own device, 387 MOS instances where 82 differ. The testbench runner now
   simulates the extracted netlist with identical fingers merged into one instance with m set to
   their count (lna/parallel.py), except in a mismatch sample, where copies made with m would
   share one draw. The stability, tone, linearity and model testbenches run 3 to 5 times faster,
   and their figures agree with the unmerged netlist's within 1e-5 (mu on six states at tt) and
   0.01 dB. KLU saved 8 to 24% on the unmerged netlist but changed a forced-sine trace of the
   model's extraction by 2% of its peak on the merged one, so it is not used. With both coils'
   sign-offs side by side, CI took 1171 s in a fresh clone at commit 96dfef7, and 1317 s at commit
   1d86afb, where the off current is read over a longer run at both ends of the codes.

Power-up from a full-supply operating point
   The same ngspice behaviour holds for the board supply in the power-up testbenches (idd and tone,
   whose supply ramps from 0 V over 10 ns): their logs note that VDD's dc value is used for the
   operating point, so the transient starts from the on state with the supply's waveform at 0 V,
   not from a core with no charge. The start-up times in the datasheet come from such runs. This is
   recorded, not mended: starting them from a discharged core needs the supplies' dc values at
   vstart, and those testbenches rerun at every corner.
