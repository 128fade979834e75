# Ticvane

Ticvane is a trimmed 2.44 GHz differential low-noise amplifier hard macro on SKY130 for the receiver of a battery-powered sensor node. A capacitively cross-coupled common-gate pair, cascoded, matches each 50 ohm side at half the current of a plain common-gate stage and drives a lumped 16 nH differential coil. A cross-coupled NMOS pair across the coil raises its effective Q without cancelling its loss. A 4-bit MIM bank centres the resonance, a 3-bit mirror trims the bias, and a PMOS shunt gives a low-gain mode. The trim codes are found by a Python procedure (lna/trim.py) from tester-style sweeps.

## Block diagram

```
 100 ohm diff   package, per side        lna_core (the drawn unit)                         outside the core
 source ── 3 nH ── RFP pad ── Cs ──┬── M1 ── M1c (gate VDD) ── OUTP ──┬── coil 16 nH, Q 5, centre tap at VDD
                     200 fF        │   gate ← Cc ← source of M2         ├── lna_qenh: M3/M4 cross-coupled, tail M5, RC snubber
 board choke ── 3 nH ── CHP pad ───┘                                    ├── lna_bank: fixed plates, F[3:0] binary MIM bank
                        200 fF                                          ├── lna_gainctl: PMOS + 150 ohm poly, HG
                                                                        └── mixer gate pair (load)
 IREF 20 uA ── lna_bias: mirror, B[2:0] legs, replica of M1 ── VBCG to the M1/M2 gates, VBT to M5
 (N side is the mirror image)
```

| block | file | ports |
|---|---|---|
| lna_cgpair | spice/lna_cgpair.spice | RFP RFN SP SN DP DN VBCG VDD VSS |
| lna_qenh | spice/lna_qenh.spice | DP DN VBT VSS |
| lna_bank | spice/lna_bank.spice (typed out by spice/lna_bank.py) | DP DN F0 F1 F2 F3 VDD VSS |
| lna_gainctl | spice/lna_gainctl.spice | DP DN HG VDD |
| lna_bias | spice/lna_bias.spice | IREF B0 B1 B2 VBCG VBT VDD VSS |
| lna_core | spice/lna_core.spice | RFP RFN SP SN OUTP OUTN IREF F0..F3 B0..B2 HG VDD VSS |

The trim codes and HG are static 1.8 V CMOS inputs held by the host. The board choke on each CHP/CHN pin is 4 nH with a Q of 30; with its 3 nH bondwire it resonates the 0.6 pF source node. IREF is 20 uA into the IREF pin.

## Results

Every figure below is from the schematic with estimated wire loads (spice/lna_wires.spice), after trim, from `signoff run signoff/lna.toml`. Nothing has run on an extracted layout yet, and the model rows are not built (signoff/pending).

| figure | limit | tt | spread over tt, ss_hot, ss_cold, ff_cold | testbench |
|---|---|---|---|---|
| high-gain gain at 2.44 GHz | 13 dB min | 21.4 dB | 20.1 (ss_hot) to 23.4 dB (ff_cold) | gain |
| S11, 2.40 to 2.48 GHz, high gain | -9 dB max | -18.4 dB | -23.3 to -11.0 dB (ff_cold) | s11 |
| S11, 2.40 to 2.48 GHz, low gain | -9 dB max | -18.2 dB | -23.0 to -10.9 dB (ff_cold) | s11 |
| noise figure, 2.40 to 2.48 GHz | 5.0 dB max (3.6 stretch at tt) | 3.46 dB | 2.14 (ff_cold) to 4.58 dB (ss_hot) | nf |
| supply current, IREF included | 4 mA max at tt | 1.28 mA | | idd |
| gain peak after trim | 2400 to 2480 MHz | 2446.7 MHz | 2446.7 to 2451.0 MHz | gain |
| peak over 10 mismatch samples at tt | 2400 to 2480 MHz | | 2446.1 to 2447.5 MHz | gain |
| low-gain drop at 2.44 GHz | 12 dB min | 16.0 dB | 14.2 (ss_hot) to 18.1 dB | lowgain |
| stability factor mu, 0.1 to 10 GHz, 256 states | 1.05 min | 1.135 | 1.108 (ff_cold) to 1.147 | stability |
| ring decay over 10 ns after a kick | 12 dB min | 111 dB | 102 (ff_cold) to 118 dB | kick |
| whole circuit in transient, 2.44 GHz tone | 13 dB min | 21.3 dB | 19.9 (ss_hot) to 23.4 dB | tone |
| trimmed codes F, B | F from 1 to 14 | F 7, B 3 | F 3 to 12, B 2 to 4 | gain |
| low-gain input 1 dB compression (model) | -15 dBm min | not built | | model |
| model against transistors, gain | 1 dB max | not built | | model |
| high-gain IIP3 (model, stretch) | -14 dBm min | not built | | model |

![Gain after trim](doc/gain.png)

![S11 and noise figure after trim](doc/s11_nf.png)

The curves are schematic runs of the gain, s11 and nf testbenches at the four corners (`make plots`).

## Use

Two commands do all the set-up on a fresh machine of this kind (ngspice 45 and the sky130A kit under $PDK_ROOT):

| command | what it does |
|---|---|
| `make sim` | the whole circuit at typical: trim, then gain, peak, NF, S11 in both modes, supply current and the codes |
| `make test` | the tests (`python3 -m pytest -q`) |

`make sim CORNER=ss_hot` runs another corner. `make crossings`, `make series-coil` and `make review` run the longer checks recorded in doc/design_notes.rst. `make plots` redraws the curves above.

## Sign-off

The project needs `signoff`, the sign-off command of this machine, to judge the design: `signoff run signoff/lna.toml` simulates every testbench at every corner of signoff/lna.limits.toml, with the mismatch samples and the planted faults. Only a run whose last line is SIGNOFF PASS is signed off. What is not met or not built yet stands in signoff/pending, which CI prints. CI (.ci/run) installs what it uses, builds the gm/ID tables, checks that the bank netlist is its script's output, runs `make test` and then `signoff run` on each configuration.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | the blocks, the core and the estimated wire loads |
| passives/ | coil (one-pi and series-loss), choke, package pin and mixer gate pair |
| benches/ | ngspice decks of the testbenches, the environment and the trim control script |
| lna/ | trim procedure, measurements, testbench runner, gm/ID tables, review runs and plots |
| tests/ | pytest tests, their cases and the planted faults |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | design review, design notes and plots |
