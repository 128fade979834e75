Ticvane datasheet
=================

Ticvane is a trimmed 2.44 GHz differential low-noise amplifier hard macro on SKY130 for the
receiver of a battery-powered sensor node. A capacitively cross-coupled common-gate pair, cascoded,
matches each 50 ohm side of a 100 ohm differential source and drives a 16 nH differential coil
outside the core. A cross-coupled NMOS pair across the coil raises its effective Q, a 4-bit MIM bank
centres the resonance, a 3-bit mirror trims the bias current, and a PMOS shunt, coupled to the tank
through 1 pF a side, gives a low-gain mode. A ladder of poly resistors holds the bank's plates and
the shunt's switch at 0.2, 0.5 and 0.8 of the supply, so that no device exceeds its rating up to
the maximum input of each mode. The core decouples its own supply with 23 pF of damped MOS
capacitance. It is drawn as one cell, lna_core, 172 x 162 um.

The trim codes are found by the host from tester sweeps (the procedure is lna/trim.py): the
frequency code first, at bias code 4, whose fitted gain peak lies nearest 2.44 GHz, then the
strongest bias code whose worst S11 from 2.40 to 2.48 GHz is -18 dB or better (the best-matched
code where none is). More bias current lowers the noise figure, and -18 dB leaves 9 dB of the
-9 dB limit to the package and board. The codes and HG are static inputs.

Gain is 20 log10 of the differential voltage at the mixer gates (OUTP to OUTN) over the source's
available voltage, which is half the EMF of the 100 ohm differential source.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 10 14 64

   * - pin
     - direction
     - type
     - level and use
   * - RFP, RFN
     - input
     - RF
     - differential input from the 100 ohm source through the package, ac-coupled inside by Cs
       (1.56 pF a side); dc 0 V
   * - SP, SN
     - bidirectional
     - RF, dc return
     - sources of the input pair; each takes a 4 nH board choke (Q 30) to ground through its
       own pad and bondwire, which carries the pair's 0.57 mA a side
   * - OUTP, OUTN
     - output
     - RF
     - tank and mixer-gate node; the 16 nH differential coil (Q 5) connects across them with
       its centre tap at VDD; dc at VDD less the coil's drop
   * - IREF
     - input
     - current
     - 20 uA reference current into the pin, from a source that the host turns off with EN; held
       at VSS inside while EN is low
   * - F0 to F3
     - input
     - 1.8 V CMOS, static
     - frequency code, F0 the least significant bit; a code adds about 14 fF a side; must not
       float (below)
   * - B0 to B2
     - input
     - 1.8 V CMOS, static
     - bias code, B0 the least significant bit; must not float
   * - HG
     - input
     - 1.8 V CMOS, static
     - high gain when high, low gain when low; must not float
   * - EN
     - input
     - 1.8 V CMOS, static
     - high turns the core on, low powers it down (Power-down, below); must not float
   * - VDD
     - supply
     - power
     - 1.62 to 1.98 V
   * - VSS
     - supply
     - ground
     - exposed paddle

Operating conditions
--------------------

The figures below hold over these conditions, with the package, board and routing parts that
follow.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - condition
     - value
     - note
   * - supply VDD
     - 1.62 to 1.98 V
     - 1.8 V typical
   * - temperature
     - -40 to 85 C
     -
   * - process
     - ss, tt, ff
     - with resistors and MIM capacitors at their high, typical and low corners
   * - source
     - 100 ohm differential
     - through a 3 nH bondwire and 200 fF pad on each RF pin
   * - load
     - coil and mixer gates
     - 16 nH differential, Q 5 at 2.44 GHz (a one-pi model, self-resonance 7.0 GHz), and a pair
       of nfet_01v8 W 10 um L 0.15 um gates
   * - supply package
     - VDD on 1 nH, VSS on 0.3 nH
     - each with 200 fF of pad and 0.2 ohm a nH of bondwire loss; codes, HG, EN and IREF are held
       against the die's own pins
   * - board chokes
     - 4 nH, Q 30
     - one on each of SP and SN
   * - routing outside the core
     - 5 to 25 fF
     - to VSS 25 fF from each of OUTP and OUTN, 15 fF from each of SP and SN and 10 fF from each
       of RFP and RFN, and 5 fF from OUTP to OUTN (benches/routing.spice); across the tank this is
       more capacitance than one frequency code adds

F0 to F3, B0 to B2, HG and EN drive only CMOS gates inside the core, with no pull-up or pull-down, so
each must be driven to VSS or VDD while VDD is present. A floating pin settles wherever leakage and
coupling put it; doc/code_tables.rst gives what each pin does when held at half the supply
(``make code-tables``, extracted core at tt): an F pin draws no extra current and leaves its bit
nearly off, a B pin turns its mirror leg mostly on, and HG leaves the core in high gain with its
switch partly on (21.1 against 21.2 dB).

The mixer gate pair driven by OUTP and OUTN must return to the core's VSS (the exposed paddle),
not to a ground pin of its own. On a pin of its own (0.3 nH and 200 fF) the common-mode stability
factor falls to about 1.01 at 20 GHz at every corner, below the 1.05 that the project holds
(``make mixer-ground``, extracted core; the figures are in doc/design_notes.rst). No damping
beside the core restores it, because that pin's own resonance near 20 GHz keeps the port current
out of the core.

The corners are named process_temperature: tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C), ss_cold
(1.62 V, -40 C) and ff_cold (1.98 V, -40 C).

Results
-------

Every figure is after trim, with the codes trimmed at that corner's own supply and temperature.
Transistor figures are simulations of the extracted layout of the core (capacitance only) with its
package, from ``signoff run signoff/lna.toml`` in .ci/run; model figures come from model/lna.va
with every parameter taken at that corner from runs of the same extracted netlist (the model
testbench, below).

.. list-table::
   :header-rows: 1
   :widths: 30 14 12 22 22

   * - figure
     - limit
     - tt
     - worst (corner)
     - source
   * - high-gain gain at 2.44 GHz
     - 13 dB min
     - 20.53 dB
     - 19.38 dB (ss_hot)
     - extracted, gain
   * - S11, 2.40 to 2.48 GHz, high gain
     - -9 dB max
     - -18.38 dB
     - -17.18 dB (ff_cold)
     - extracted, s11
   * - S11, 2.40 to 2.48 GHz, low gain
     - -9 dB max
     - -18.00 dB
     - -16.87 dB (ff_cold)
     - extracted, s11
   * - noise figure, 2.40 to 2.48 GHz
     - 5.0 dB max
     - 3.57 dB
     - 4.50 dB (ss_hot)
     - extracted, nf
   * - supply current, IREF included
     - 4 mA max
     - 1.443 mA
     -
     - extracted, idd and core_idd
   * - gain peak
     - 2400 to 2480 MHz
     - 2444.6 MHz
     - 2434.7 to 2444.6 MHz
     - extracted, gain
   * - gain peak over 10 mismatch samples at tt
     - 2400 to 2480 MHz
     -
     - 2444.4 to 2445.4 MHz
     - extracted, gain
   * - low-gain drop at 2.44 GHz
     - 12 dB min
     - 14.80 dB
     - 13.12 dB (ss_cold)
     - extracted, lowgain
   * - stability factor mu, 0.1 to 10 GHz, 256 states
     - 1.05 min
     - 1.143
     - 1.123 (ff_cold)
     - extracted, stability
   * - common-mode mu, 0.1 to 20 GHz, 256 states
     - 1.05 min
     - 1.131
     - 1.129 (ss_cold)
     - extracted, stability
   * - ring decay over 10 ns after a differential kick
     - 12 dB min
     - 121 dB
     - 111 dB (ff_cold)
     - extracted, kick
   * - decay after a common-mode kick
     - 12 dB min
     - 46 dB
     - 34 dB (ff_cold)
     - extracted, kick
   * - whole circuit in transient, 2.44 GHz tone
     - 13 dB min
     - 20.50 dB
     - 19.33 dB (ss_hot)
     - extracted, tone
   * - worst terminal pair over 1.98 V (a pair across the die supply at rest over its peak), at the
       maximum inputs and the worst host codes
     - 0 V max
     - -0.177 V
     - -0.005 V (ff_cold)
     - extracted, ratings
   * - worst junction forward bias, at the maximum inputs and the worst host codes
     - 0.3 V max
     - 0.273 V
     - 0.277 V (ss_hot)
     - extracted, ratings
   * - supply current with EN low, IREF's source included (project row; 10 nA stretch at tt)
     - 1 uA max
     - 0.99 nA
     - 1.42 nA (ss_hot)
     - extracted, off
   * - high-gain gain 1 us after EN rises, from its settled value (project row)
     - 0.5 dB max
     - 0.001 dB
     - 0.001 dB (ff_cold)
     - extracted, wake
   * - bank code change, every bit, to 1% of its step (project row)
     - 1 us max
     - 0.27 us
     - 0.48 us (ss_cold)
     - extracted, settle
   * - worst terminal pair over 1.98 V with EN low and 0 dBm in (project row)
     - 0 V max
     - 0.253 V
     - 0.448 V (ff_cold), unmet
     - extracted, off_ratings
   * - worst junction forward bias with EN low and 0 dBm in (project row)
     - 0.3 V max
     - 0.463 V
     - 0.495 V (ff_cold), unmet
     - extracted, off_ratings
   * - low-gain input 1 dB point
     - -15 dBm min
     - +0.2 dBm
     - -3.2 dBm (ff_cold)
     - model
   * - model against transistors, high-gain gain at 2.44 GHz
     - 1 dB max
     - 0.076 dB
     - 0.079 dB (ss_cold)
     - model and extracted
   * - high-gain IIP3 (stretch)
     - -14 dBm min
     - -7.9 dBm
     - -12.0 dBm (ff_cold)
     - model
   * - high-gain IIP3 (stretch, project row)
     - -14 dBm min
     - -8.5 dBm
     - -12.2 dBm (ff_cold)
     - extracted, linearity
   * - model against transistors, high-gain IIP3 (project row)
     - 1 dB max
     - 0.63 dB
     - 2.66 dB (ss_hot)
     - model and extracted, linearity
   * - model against transistors, high-gain 1 dB point (project row)
     - 1 dB max
     - 0.05 dB
     - 0.34 dB (ff_cold)
     - model and extracted, linearity
   * - model against transistors, low-gain 1 dB point (project row)
     - 1 dB max
     - 0.79 dB
     - 3.31 dB (ss_cold)
     - model and extracted, linearity
   * - noise figure at tt (stretch)
     - 3.6 dB max
     - 3.567 dB
     -
     - extracted, nf

Every row is from ``signoff run signoff/lna.toml`` at commit df97499, the same command as in
.ci/run, except the off current, which is from .ci/run at commit 1d86afb (Power-down, below). Three stretch rows are met: the noise figure at tt, the off current at tt, and the
high-gain IIP3 at every corner on the model (-7.9, -7.3, -8.5 and -12.0 dBm at tt, ss_hot,
ss_cold and ff_cold) and on the transistors (-8.5, -5.3, -9.2 and -12.2 dBm). The model's
agreement with the transistors misses its 1 dB on the low-gain 1 dB point at ss_hot and ss_cold
and on the IIP3 at ss_hot, and the ratings while off are not met (signoff/pending, Linearity and
Power-down below). The ratings rows use the maximum inputs below at the worst codes that the host
may set.

The 1 dB point is the input power at which the gain first moves 1 dB from its small-signal
value, in either direction. In low gain the gain expands before it compresses, so the figure is
the 1 dB expansion point and the 1 dB compression point lies above it.

.. image:: gain.png

.. image:: s11_nf.png

.. image:: mu.png

.. image:: compression.png

The compression curves are the model and the transistors at tt over the same one-tone sweep
(``make model-sweeps``, record build/sweeps/compression_tt.txt). Each mode's curves end at its
absolute maximum input, which the plot marks.

Linearity
---------

The linearity testbench (``python3 -m lna.linearity``, bench linearity in signoff/lna.toml) reads
the transistors' input 1 dB point in each mode from one-tone transients at 2.44 GHz and the
high-gain IIP3 from two tones at 2.42 and 2.46 GHz, at each corner's trimmed codes on the extracted
core, and then the model's, taken from the same netlist, the same way. The IIP3 is read at -51 and
-45 dBm a tone, where the third-order products rise 3 +- 0.3 dB/dB; where they do not, because
they lie on the simulator's floor, the pair of powers moves up 6 dB at a time (at ss_hot it is
read at -39 and -33 dBm). Tones 10, 20 and 40 MHz apart give intercepts within 0.25 dB of each
other at tt and ff_cold (``make model-sweeps``, intercept). Low gain is read 20 to 30 ns after the
tone starts; its gain keeps creeping down, by 0.18 dB over 400 ns at 0 dBm on tt as first drawn, as the low-gain
shunt's bias feeds settle, so a continuous tone expands slightly less than the figures below.

.. list-table::
   :header-rows: 1

   * - corner
     - high-gain 1 dB point, transistors / model
     - low-gain 1 dB point, transistors / model
     - high-gain IIP3, transistors / model
   * - tt
     - -6.7 / -6.7 dBm (compression)
     - -0.6 / +0.3 dBm (expansion)
     - -8.5 / -7.8 dBm
   * - ss_hot
     - -5.6 / -5.5 dBm (compression)
     - +1.4 / +3.1 dBm (expansion)
     - -5.3 / -8.0 dBm (at -39 and -33 dBm)
   * - ss_cold
     - -4.9 / -4.9 dBm (compression)
     - -4.8 / -1.3 dBm (expansion)
     - -9.2 / -8.4 dBm
   * - ff_cold
     - -8.0 / -7.6 dBm (compression)
     - -2.5 / -3.3 dBm (expansion)
     - -12.2 / -11.9 dBm

The table is the linearity testbench of the run above (extracted core and model). The model's
IIP3 in the results table is the model testbench's, read at -51 and -45 dBm at every corner.

Codes found at 1.8 V and 27 C and kept at ff_cold, in place of that corner's own trimmed codes,
leave the input matched several dB worse, and the high-gain 1 dB point falls to about the -12 dBm
maximum input.

Integrated load coil
--------------------

The specification's rows are judged with its lumped coil (passives/coil.spice). The macro's own
coil, lna_coil, is drawn beside the core by layout/lna_coil.py (``make layout``, build/gds/lna_coil.gds):
a symmetric, centre-tapped octagonal spiral of 6 turns, 8 um wide and 3 um apart, 296 um across
the outer turn's flats, on met5. The turns cross on met4 at the symmetry line, the centre tap leaves
the inner turn on met3 between the two ends, and a met1 shield of 2 um strips across the current,
slotted along the diagonals and open at one corner so that no loop closes, lies under it on VSS.
With the shield the coil takes 306 x 313 um (95,778 um2). The core and the coil, as placed for the
picture with the coil's ends facing OUTP and OUTN (``make plots``), take 306 x 495 um
(0.151 mm2); the wiring between them is the level above's.

.. list-table::
   :header-rows: 1

   * - pin
     - joins
   * - OUTP, OUTN
     - the core's OUTP and OUTN
   * - CT
     - VDD, as the core's supply
   * - VSS
     - the core's VSS (the shield)

No field solver is on this machine, so every figure of the coil is an estimate from its own drawn
metal (python3 -m lna.coil, ``make coil``):

* inductance and resistance against frequency by a partial-element calculation over the drawn
  segments, each split into filaments across its width and thickness, with the two halves'
  coupling and each layer's sheet resistance and temperature coefficients at the corner;
* the capacitance between turns from Magic's extraction of a copy whose winding is cut into one
  net per half-turn (lna_coil_cut), and the capacitance to the shield with the shield strips'
  resistance to VSS;
* a multi-section SPICE model, one coupled section per half-turn, written for each corner to
  build/coil/lna_coil.CORNER.spice.

Figures of that model at 2.44 GHz, differential (bench coil of ``signoff run
signoff/lna_coil.toml``, and python3 -m lna.coil):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - inductance at 10 MHz
     - 11.77 nH
     - 11.73 nH
     - 11.77 nH
     - 11.79 nH
   * - effective inductance
     - 16.55 nH
     - 17.89 nH
     - 17.95 nH
     - 15.22 nH
   * - Q
     - 6.22
     - 4.30
     - 6.11
     - 9.16
   * - self-resonance
     - 4.38 GHz
     - 3.99 GHz
     - 4.01 GHz
     - 4.92 GHz
   * - common-mode inductance, ends against CT
     - 0.342 nH
     - 0.335 nH
     - 0.343 nH
     - 0.343 nH
   * - coupling of the halves
     - 0.81
     - 0.82
     - 0.81
     - 0.81

The cut copy's extraction holds 683 fF from the winding to the shield and substrate and 183 fF
between half-turns. A met5 resistor marker (72/13) 2 um long across the winding on each side of
the tap makes Magic read the winding as OUTP, CT and OUTN joined by two
sky130_fd_pr__res_generic_m5 of W 8 um and L 2 um, about 7 mohm each at the kit's typical sheet of
0.0285 ohm a square and part of the metal that the model already holds. spice/lna_coil.spice
holds the same two resistors, and ``signoff run signoff/lna_coil.toml`` extracts lna_coil and
matches it by LVS; an LVS of the level above sees them too. The aims of Q 8 and a self-resonance of 6 GHz are not reached: the capacitance
to the shield brings the self-resonance near 4 GHz (signoff/pending, coil_q and coil_srf).

.. image:: coil.png

Every row of signoff/lna.toml is also run with this model in place of the lumped coil
(``signoff run signoff/lna.toml -D coil=drawn``, in .ci/run). Nothing in the core was retuned. The
coil's outer size was set so that the trim lands inside F 1 to 14 at every corner.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - worst (corner)
     - lumped coil, tt
   * - high-gain gain at 2.44 GHz
     - 13 dB min
     - 22.40 dB
     - 19.58 dB (ss_hot)
     - 20.53 dB
   * - S11, high gain / low gain
     - -9 dB max
     - -18.44 / -17.99 dB
     - -17.30 / -16.86 dB (ff_cold)
     - -18.38 / -18.00 dB
   * - noise figure
     - 5.0 dB max
     - 3.41 dB
     - 4.49 dB (ss_hot)
     - 3.57 dB
   * - supply current
     - 4 mA max
     - 1.443 mA
     -
     - 1.443 mA
   * - gain peak after trim
     - 2400 to 2480 MHz
     - 2438.5 MHz
     - 2429.4 to 2440.4 MHz
     - 2444.6 MHz
   * - gain peak, 10 mismatch samples
     - 2400 to 2480 MHz
     -
     - 2438.3 to 2439.1 MHz
     -
   * - frequency code (1 to 14)
     -
     - 6
     - 1 (ss_hot, ss_cold), 14 (ff_cold)
     - 7
   * - low-gain drop
     - 12 dB min
     - 16.40 dB
     - 13.47 dB (ss_hot)
     - 14.80 dB
   * - mu, 0.1 to 10 GHz
     - 1.05 min
     - 1.075
     - 1.057 (ff_cold)
     - 1.143
   * - common-mode mu, 0.1 to 20 GHz
     - 1.05 min
     - 1.226
     - 1.146 (ff_cold)
     - 1.131
   * - ring decay, differential / common mode
     - 12 dB min
     - 84 / 45 dB
     - 56 / 33 dB (ff_cold)
     - 121 / 46 dB
   * - whole circuit in transient
     - 13 dB min
     - 22.36 dB
     - 19.53 dB (ss_hot)
     - 20.50 dB
   * - low-gain input 1 dB point (model)
     - -15 dBm min
     - +0.1 dBm
     - -3.3 dBm (ff_cold)
     - +0.2 dBm
   * - high-gain IIP3, transistors (stretch)
     - -14 dBm min
     - -10.5 dBm
     - -12.2 dBm (ss_cold), none at ff_cold
     - -8.5 dBm

These figures are from ``signoff run signoff/lna.toml -D coil=drawn`` on the extracted core at
commit df97499, beside the lumped coil's run at the same commit. The higher Q buys 1.9 dB of gain and
0.16 dB of noise figure at tt at the same current, and up to 5.5 dB of gain at ff_cold, where the Q
is 9. No damper is needed: the common-mode mu stays at 1.146 or more. The coil's common-mode
inductance is a tenth of the lumped model's, since its halves couple with k 0.81.

What the drawn coil does not meet yet, each in signoff/pending with its figures:

* At the -12 dBm high-gain maximum input with B 7 the rated voltages still drift by 26 to 130 mV
  over the ratings testbench's window at every corner, so the ratings rows have no value, and
  with the drawn coil no maximum input is stated. At -10 dBm and the trimmed codes the low-gain
  switch's junction was forward-biased by 0.41 to 0.56 V (tt, ss_cold, ff_cold).
* The linearity testbench gives no figure at ff_cold, where the high gain is already 1 dB
  compressed at -24 dBm, and the model's high-gain 1 dB point misses the transistors' by 1.46 dB
  at ss_cold. The high-gain IIP3 stretch is missed at ff_cold (-18.2 dBm on the model).
* The bank does not keep range for +-50% of the coil's own capacitance (``make coil-range``): at
  1.5 times it the trim ends at F 0 with the peak at 2255 MHz at ss_hot, and at 0.5 times at F 15
  with 2586 MHz at ff_cold.

Trim codes
----------

.. list-table::
   :header-rows: 1

   * - corner
     - F
     - B
   * - tt
     - 7
     - 4
   * - ss_hot
     - 4
     - 7
   * - ss_cold
     - 4
     - 6
   * - ff_cold
     - 11
     - 0

Each corner's codes are found at that corner's own supply and temperature, and every figure given
at the trimmed codes uses them. The codes and the frequency-code range also assume the routing
outside the core given in Operating conditions. With less capacitance on OUTP and OUTN every code
peaks higher and the trim picks a higher frequency code, leaving less range at ff_cold.

At ff_cold no bias code reaches -18 dB of S11, and the trim takes the best-matched one, B 0
(-17.1 dB). Over the 10 mismatch samples at tt the trim picks F 7 in every sample, and B 2 to
B 5; the trimmed peak lies from 2444.0 to 2445.4 MHz (gain testbench of the same run). The
frequency code keeps at least one code of range at each end at every
corner (project row freq_code_margin, 1 to 14).

Absolute maximum input
----------------------

The maximum input of each mode holds at every code that the host may set, not only at the trimmed
codes.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - mode
     - maximum input
     - what sets it
   * - high gain
     - -12 dBm
     - the low-gain switch's junction in its VDD well, 0.223 V of forward bias at ff_cold with
       B 7 and F one below the trimmed code (0.359 V there at -10 dBm)
   * - low gain
     - -1 dBm
     - the input pair's source junction (0.277 V of forward bias at ss_hot and ss_cold with B 0),
       because the source sits at 0 V on its board choke and swings with the input in either
       mode

Up to these inputs, available power from the 100 ohm source at 2.44 GHz, every MOS of the core
keeps its gate-source, gate-drain and drain-source voltages, and its gate-bulk voltage in
accumulation, within 1.98 V, and every source and drain junction within 0.3 V of forward bias, at
every corner and every code: each B at the trimmed F and B 0 and B 7 at F - 1 and F + 1, in both
modes (``make ratings-codes``, extracted core, build/ratings/summary.txt). The sign-off rates the
worst of them, B 7 in high gain and B 0 in low gain at F - 1, F and F + 1 (ratings testbench,
project rows ratings_pair and ratings_forward). A pair that spans the die supply at rest, across
the EN inverter, a mirror or the decoupling, is held to the die supply's own peak instead, which
the macro's ring lifts above the board supply:

.. list-table::
   :header-rows: 1

   * - corner
     - board supply
     - die supply peak, at the maximum inputs
   * - tt
     - 1.80 V
     - 1.803 V
   * - ss_hot
     - 1.62 V
     - 1.624 V
   * - ss_cold
     - 1.62 V
     - 1.623 V
   * - ff_cold
     - 1.98 V
     - 1.983 V (low gain, -1 dBm, B 0)

The figures are from ``make ratings-codes`` on the extracted core at commit c77f116. With the drawn coil
the high gain is 2 to 5 dB higher and no maximum input is stated yet (Integrated load coil,
below). The transistors' 1 dB points at the
trimmed codes are below, from the linearity testbench of the run at commit df97499.

.. list-table::
   :header-rows: 1

   * - corner
     - high gain
     - low gain
   * - tt
     - -6.7 dBm (compression)
     - -0.6 dBm (expansion)
   * - ss_hot
     - -5.6 dBm (compression)
     - +1.5 dBm (expansion)
   * - ss_cold
     - -4.8 dBm (compression)
     - -4.8 dBm (expansion)
   * - ff_cold
     - -7.9 dBm (compression)
     - -2.5 dBm (expansion)

Both maximum inputs lie below some corners' 1 dB points: in high gain below every corner's, and
in low gain below those at tt and ss_hot. The gain there stays within 1 dB of its small-signal
value up to the maximum input, and no operating point above the maximum input is quoted
(signoff/pending). With codes found at 1.8 V and 27 C and kept at ff_cold, the high-gain 1 dB
point falls to about the -12 dBm maximum input (Linearity).

Trim sweep format
-----------------

The host picks the codes with ``python3 -m lna.trim freq FOLDER`` and then ``python3 -m lna.trim
bias FOLDER`` (``--help`` gives the same format). The frequency folder holds one sweep for each
frequency code in high gain at B 4, code_00.txt to code_15.txt. The bias folder holds one for each
bias code at the picked F, code_0.txt to code_7.txt.

Each file is a table. Blank lines and lines that start with # are skipped, and the first other
line is the header. The columns below are found by name, in any order, and other columns are
ignored. Values are separated by spaces or tabs, or by commas when the header holds a comma (a
field may then be in double quotes). Every row has a field for each column of the header.

.. list-table::
   :header-rows: 1

   * - column
     - unit
     - content
   * - freq_hz
     - Hz
     - frequency, rising from row to row
   * - pout_dbm
     - dBm
     - differential output power; only differences between points and codes are used
   * - s11_db
     - dB
     - input reflection

A sweep has at least 5 points. A frequency sweep must cover 2440 MHz and should hold its code's
gain peak with points on both sides within 1 dB of it, since the peak is a fit over those points.
A fit with no maximum or with a -3 dB width over 1000 MHz is refused. A bias sweep must cover 2400
to 2480 MHz. The testbenches sweep 2200 to 2700 MHz in 1 MHz steps.

Start-up
--------

From the start of a 10 ns supply ramp, the supply current is within 1% of its settled value
after 216 ns at tt, 238 ns at ss_hot, 248 ns at ss_cold and 222 ns at ff_cold (``python3 -m
lna.bench idd --corner C --netlist build/extracted/lna_core.spice``, figure startup_ns; 215.6 ns
at tt in ``signoff run``). The
bias slews while the replica mirror charges the 3 pF coupling capacitor of each gate.

Power-down
----------

EN low powers the core down. An inverter inside drives ENB, which holds IREF, the input pair's gate
bias and the Q-enhancement tail's gate at VSS and the bias mirror's gate line at VDD, and EN opens
the reference ladder at its VSS end, so that every tap, and with them every bank plate and the
low-gain switch's nodes, rises to VDD with no current. No gate or plate floats. The host must turn
its IREF source off with EN, because a reference left on would flow into the held pin; the host
should also keep the codes and HG driven, at any level. On EN rising, the host's reference and the
core start together.

The figures are from the extracted core, with IREF fed by a pmos mirror of the host's 20 uA that
follows EN (benches/host.spice), so the pin's own leakage is included.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - supply current with EN low, IREF's source included (1 uA max; 10 nA at tt, stretch)
     - 0.99 nA
     - 1.42 nA
     - 0.77 nA
     - 1.01 nA
   * - high-gain gain 1 us after EN rises, against EN high throughout (0.5 dB max)
     - 0.001 dB
     - 0.00001 dB
     - 0.0003 dB
     - 0.001 dB
   * - code change, every bank bit, to 1% of its step (1 us max)
     - 0.27 us
     - 0.37 us
     - 0.48 us
     - 0.20 us

They are the off, wake and settle testbenches of ``signoff run signoff/lna.toml`` (rows idd_off,
idd_off_stretch, wake and code_settle), the off current from .ci/run at commit 1d86afb, where it is
the larger of F 0, B 0 in high gain and F 15, B 7 in low gain, and the rest at commit df97499. The
drawn coil gives 0.85 to 1.50 nA, 0.0004 dB or less and the same settling times. A code change settles slowest when bit 3 turns off, since
every plate then draws its charge from VMID. With EN low and a 0 dBm tone at the input, as from a
transmitter that shares the antenna, the core is not within its ratings: the input pair's source
junctions are forward-biased by 0.39 to 0.50 V, and at ff_cold an off bank switch sees 2.43 V from
gate to drain with F 0 in high gain (off_ratings testbench; signoff/pending). Holding HG low while
off keeps the pairs within 0.05 V of 1.98 V but not the junctions.

Supply current and code steps
-----------------------------

doc/code_tables.rst, generated by ``make code-tables`` on the extracted core with the package,
coil, mixer gates and routing of Operating conditions, gives the supply current of every bias code
in both modes at each corner, the gain peak of every frequency code and the step between
neighbouring codes, and what a floating code pin does. Each bias step adds 0.07 to 0.13 mA (1.015
to 1.744 mA from B 0 to B 7 at tt), and the worst supply current over corners, codes and modes is
2.019 mA, at ff_cold and B 7; the two modes differ by less than 0.1 uA. A frequency code moves the
peak by 14.8 MHz (ff_cold, F 14 to 15) to 45.4 MHz (ss_cold, F 3 to 4). The steps are not uniform
on the extracted core, because neighbouring bits' bottom plates couple (doc/design_review.rst, L3).

Extracted netlist
-----------------

Every transistor figure here is a run of the extracted core. ``make extracted`` draws the core
(``make layout``) and extracts it with ``signoff extract signoff/lna_core.toml lna_core`` into
build/extracted/lna_core.spice, capacitance only; ``python3 -m lna.bench NAME --corner C
--netlist build/extracted/lna_core.spice`` then runs one testbench on it.

Area
----

The core is 172 x 162 um, 27,938 um2 of drawn area (lna_core.area_um2 in ``signoff run
signoff/lna_core.toml``). Its layout is drawn by layout/lna_core.py. With the integrated coil
(95,778 um2, lna_coil.area_um2 in ``signoff run signoff/lna_coil.toml``) placed above it, the
macro takes 306 x 495 um, 0.151 mm2. The picture shows the coil with its met1 shield left out.

.. image:: layout.png

Views
-----

The build generates two views of lna_core from its sources (``make views``). build/lef/lna_core.lef
is a LEF abstract read from the drawn GDS by layout/lef.py: CLASS BLOCK, 172.32 x 162.13 um, each
pin on the metal under its label (VDD as POWER, VSS as GROUND, the rest as SIGNAL, the codes, HG
and EN as inputs), and obstructions over all other metal on li1 and met1 to met4.
``signoff run signoff/lna_core.toml`` checks it (lef). build/views/lna_core.v is a Verilog stub
with power pins, written by layout/verilog_stub.py from the subcircuit's port order: the supplies
and the analog pins as inout, F0 to F3, B0 to B2, HG and EN as inputs.

Model
-----

The parameter sets of every corner are in doc/model_parameters.rst, generated by ``make
model-params`` from the model testbench's own parameter runs on the extracted core.

model/lna.va (OpenVAF, ``make model``) models the core with its coil as a differential network
about 2.44 GHz. It has five parts:

* the series capacitors Cs between the RF pins and the sources;
* the pair as its two-port admittances, source port to drain port, with a cubic term on the
  transfer and on the input conductance;
* the resonator as parallel L, C and G, where G holds the negative conductance of the
  Q-enhancement pair, with cubic terms on G and C, and the coil's centre-tap loss for the common
  mode;
* the low-gain shunt as a conductance and capacitance, each with a cubic term;
* the noise as the short-circuit noise currents of the two ports, with their correlation on one
  shared source.

The model testbench (``python3 -m lna.model``, bench model in signoff/lna.toml) trims the
transistors, takes the three-port admittance of the core and coil from AC runs at the trimmed
codes, the noise currents from .noise, and the describing functions of each port from transients
with a forced sine, all on the netlist that signoff supplies. No parameter is typed in. The
intercept's cubic terms come from swings up to 0.14 V at the sources and 0.1 V at the drains,
where the IIP3 is read, each from its describing function's own zero-swing value. In a one-tone
sweep each drive takes the cubic terms that pass through the ports' describing functions at the
swings the model itself sees there, in passes until no gain moves more than 0.02 dB. The IIP3 is
read from two tones 40 MHz apart at 2.42 and 2.46 GHz, at -51 and -45 dBm a tone, from 25 to
50 ns.

.. list-table::
   :header-rows: 1

   * - corner
     - gain, transistors
     - gain, model
     - noise figure at 2.44 GHz, transistors / model
     - low-gain drop, transistors / model
   * - tt
     - 20.54 dB
     - 20.62 dB
     - 3.55 / 3.54 dB
     - 14.80 / 14.80 dB
   * - ss_hot
     - 19.41 dB
     - 19.48 dB
     - 4.48 / 4.43 dB
     - 13.28 / 13.27 dB
   * - ss_cold
     - 20.08 dB
     - 20.16 dB
     - 3.07 / 3.04 dB
     - 13.11 / 13.11 dB
   * - ff_cold
     - 21.52 dB
     - 21.60 dB
     - 2.70 / 2.72 dB
     - 16.06 / 16.05 dB

The table is the model testbench of the same run. On the first drawn core (F 7, B 3 at tt,
``make model-sweeps``), over every frequency code at tt the model's gain at 2.44 GHz was within
0.08 dB of the transistors', and its peak lay 10 to 20 MHz below theirs, because the resonator
is fitted as parallel L, C and G from 2.34 to 2.54 GHz while the coil's loss is in series.

Not covered
-----------

* Gate resistance is not in any simulated row: the kit's MOS cards have none and the sign-off
  extraction is capacitance only. Each RF device's gate network is computed from the drawing
  (``make gates``: 8.4, 6.1 and 5.7 ohm at res high for the CG devices, the cascodes and the
  Q-enhancement pair), and the schematic with the first two in series, and 9.0 ohm on the
  Q-enhancement pair as first drawn, read 0.06 dB more noise figure at tt and 0.08 dB more at
  ss_hot (doc/design_notes.rst, gate resistance). Counted on top of the extracted figures, that
  puts the noise figure near 3.62 dB at tt, just over the 3.6 dB stretch, and 4.57 dB at ss_hot. A resistance extraction of the
  whole core crashes Magic in the decoupling block; cuts of single devices extract and agree with
  the figures above within 4% (16% on M3/M4).
* Device ratings are held at the maximum inputs of each mode at the four corners and at every
  code the host may set (each B at the trimmed F, and the extreme B at F - 1 and F + 1). The
  maximum inputs lie below the transistors' 1 dB point in high gain at every corner and in low gain
  at tt and ss_hot, and the core is not within its ratings with EN low and 0 dBm at its input
  (signoff/pending).
* The wake-up is read at the trimmed codes in high gain only, and the code-change time with B at 4
  in high gain; neither was run at other codes.
* The model's low-gain 1 dB point lies 1.7 and 3.5 dB from the transistors' at ss_hot and ss_cold,
  and its high-gain IIP3 2.7 dB from theirs at ss_hot (signoff/pending).
* The model is differential only. The common mode of its ports is left to the environment,
  apart from the coil's centre-tap loss.
* Electrostatic discharge protection and the pads themselves are outside the macro, and the routing
  to them, the coil and the mixer gates enters only as the capacitances of Operating conditions.
  The board chokes and the mixer are modelled parts, not drawn ones. The drawn coil's figures are
  estimates with no field solver: its substrate loss under the shield's slots, the capacitance that
  Magic gives to the substrate through them (treated as lossless), and any current in the shield
  beyond its strips' resistance are not modelled.
* Mismatch runs are made at tt only, as the specification's rows are written.
