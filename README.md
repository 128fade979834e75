# Ticvane

Ticvane is a trimmed 2.44 GHz differential low-noise amplifier hard macro on SKY130 for the receiver of a battery-powered sensor node. A capacitively cross-coupled common-gate pair, cascoded, matches each 50 ohm side at half the current of a plain common-gate stage and drives a lumped 16 nH differential coil. A cross-coupled NMOS pair across the coil raises its effective Q without cancelling its loss; it is drawn long (L 0.7 um) so that it stays out of weak inversion and linear over 0.3 V of swing. A 4-bit MIM bank centres the resonance, a 3-bit mirror trims the bias, and a PMOS shunt, coupled to the tank through 1 pF a side, gives a low-gain mode. A ladder of poly resistors holds the bank's plates and the shunt's switch at 0.2, 0.5 and 0.8 of the supply, so that no device sees more than its rating at the stated maximum input. A damped 23 pF MOS capacitor decouples the supply inside the core. The trim codes are found by a Python procedure (lna/trim.py) from tester-style sweeps. The core is drawn by a gdstk script (layout/lna_core.py), 172 x 162 um, and every row is simulated on its extracted netlist. The macro's own coil, a centre-tapped octagonal met5 spiral over a slotted met1 shield (layout/lna_coil.py, 306 x 313 um), is drawn beside it and modelled from its own metal (lna/coil.py); every row is also run with that model in place of the lumped coil (doc/datasheet.rst, Integrated load coil).

## Block diagram

```
 100 ohm diff   package, per side        lna_core (the drawn unit)                         outside the core
 source ── 3 nH ── RFP pad ── Cs ──┬── M1 ── M1c (gate VDD) ── OUTP ──┬── coil 16 nH, Q 5, centre tap at VDD
                     200 fF        │   gate ← Cc ← source of M2         ├── lna_qenh: M3/M4 cross-coupled, tail M5, RC snubber
 board choke ── 3 nH ── CHP pad ───┘                                    ├── lna_bank: fixed plates, F[3:0] binary MIM bank
                        200 fF                                          ├── lna_gainctl: PMOS + 107 ohm poly, HG
                                                                        └── mixer gate pair (load)
 IREF 20 uA ── lna_bias: mirror, B[2:0] legs, replica of M1 ── VBCG to the M1/M2 gates, VBT to M5
 EN ── lna_bias: ENB holds IREF, VBCG and VBT at VSS and the mirror gate at VDD while low
 VDD ── lna_ladder: ten 15 kohm units, cut by EN ── VHI (0.8 VDD) to the shunt's switch, VMID and VLO (0.5, 0.2 VDD) to the bank plates
 board supply ── 1 nH ── VDD pad ──┬── lna_decap: 23 pF MOS, 1.2 ohm metal damping ──┬── VSS pad ── 0.3 nH paddle ── board ground
 (N side is the mirror image)
```

| block | file | ports |
|---|---|---|
| lna_cgpair | spice/lna_cgpair.spice | RFP RFN SP SN DP DN VBCG VDD VSS |
| lna_qenh | spice/lna_qenh.spice | DP DN VBT VSS |
| lna_bank | spice/lna_bank.spice (typed out by spice/lna_bank.py) | DP DN F0 F1 F2 F3 VMID VLO VDD VSS |
| lna_gainctl | spice/lna_gainctl.spice | DP DN HG VHI VDD VSS |
| lna_bias | spice/lna_bias.spice | IREF B0 B1 B2 EN VBCG VBT VDD VSS |
| lna_ladder | spice/lna_ladder.spice | VHI VMID VLO EN VDD VSS |
| lna_decap | spice/lna_decap.spice | VDD VSS |
| lna_core | spice/lna_core.spice | RFP RFN SP SN OUTP OUTN IREF F0..F3 B0..B2 HG EN VDD VSS |

The trim codes, HG and EN are static 1.8 V CMOS inputs held by the host; EN high turns the core on, and the host gates its IREF source with it. The board choke on each CHP/CHN pin is 4 nH with a Q of 30; with its 3 nH bondwire it resonates the 0.6 pF source node. IREF is 20 uA into the IREF pin. The figures assume VDD on a 1 nH bondwire and VSS on an exposed paddle of 0.3 nH, each with 200 fF of pad and 0.2 ohm a nH of loss, and the capacitance of the routing outside the core to the pads, the coil and the mixer gates (benches/routing.spice, listed in the datasheet's Operating conditions); with the decoupling, the common-mode stability hardly depends on the ground inductance from 0.1 to 1 nH (doc/design_notes.rst, R12).

## Results

Every transistor figure below is from the extracted layout of the core (capacitance only) with its supply package, after trim at each corner's own supply and temperature, from `signoff run signoff/lna.toml`. The model rows come from model/lna.va, whose parameters are taken at each corner from runs of the same extracted netlist. The full datasheet, with the pins, operating conditions, trim codes, start-up time and the model's agreement with the transistors, is doc/datasheet.rst. The crossings outside the corners are in doc/design_notes.rst.

| figure | limit | tt | spread over tt, ss_hot, ss_cold, ff_cold | testbench |
|---|---|---|---|---|
| high-gain gain at 2.44 GHz | 13 dB min | 20.5 dB | 19.4 (ss_hot) to 21.5 dB (ff_cold) | gain |
| S11, 2.40 to 2.48 GHz, high gain | -9 dB max | -18.4 dB | -20.2 to -17.2 dB (ff_cold) | s11 |
| S11, 2.40 to 2.48 GHz, low gain | -9 dB max | -18.0 dB | -19.9 to -16.9 dB (ff_cold) | s11 |
| noise figure, 2.40 to 2.48 GHz | 5.0 dB max (3.6 stretch at tt) | 3.57 dB | 2.72 (ff_cold) to 4.50 dB (ss_hot) | nf |
| supply current, IREF included, settled | 4 mA max at tt | 1.443 mA | | idd, core_idd |
| gain peak after trim | 2400 to 2480 MHz | 2444.6 MHz | 2434.7 to 2444.6 MHz | gain |
| peak over 10 mismatch samples at tt | 2400 to 2480 MHz | | 2444.4 to 2445.4 MHz | gain |
| low-gain drop at 2.44 GHz | 12 dB min | 14.8 dB | 13.1 (ss_cold) to 16.1 dB | lowgain |
| stability factor mu, 0.1 to 10 GHz, 256 states | 1.05 min | 1.143 | 1.123 (ff_cold) to 1.159 | stability |
| common-mode mu, 0.1 to 20 GHz, 256 states (project row) | 1.05 min | 1.131 | 1.129 (ss_cold) to 1.131 | stability |
| ring decay over 10 ns after a differential kick | 12 dB min | 121 dB | 111 (ff_cold) to 133 dB | kick |
| decay after a common-mode kick (project row) | 12 dB min | 46 dB | 34 (ff_cold) to 59 dB | kick |
| whole circuit in transient, 2.44 GHz tone | 13 dB min | 20.5 dB | 19.3 (ss_hot) to 21.5 dB | tone |
| worst terminal pair over 1.98 V at the maximum inputs and the worst host codes (project row) | 0 V max | -0.18 V | -0.005 V (ff_cold) | ratings |
| worst junction forward bias at the maximum inputs and the worst host codes (project row) | 0.3 V max | 0.27 V | 0.28 V (ss_hot) | ratings |
| die supply's own peak at the maximum inputs | | 1.803 V | 1.983 V (ff_cold, low gain) | ratings |
| supply current with EN low (project row; 10 nA stretch at tt) | 1 uA max | 0.99 nA | 0.77 (ss_cold) to 1.42 nA (ss_hot) | off |
| gain 1 us after EN rises, from its settled value (project row) | 0.5 dB max | 0.001 dB | 0.001 dB or less | wake |
| bank code change, to 1% of the step (project row) | 1 us max | 0.27 us | 0.20 (ff_cold) to 0.48 us (ss_cold) | settle |
| worst terminal pair over 1.98 V, EN low, 0 dBm in (project row) | 0 V max | 0.25 V | -0.02 to 0.45 V (ff_cold), unmet | off_ratings |
| worst junction forward bias, EN low, 0 dBm in (project row) | 0.3 V max | 0.46 V | 0.41 to 0.49 V (ff_cold), unmet | off_ratings |
| trimmed codes F, B | F from 1 to 14 | F 7, B 4 | F 4 to 11, B 0 to 7 | gain |
| core area, drawn | | 27,938 um2 (172 x 162 um) | | signoff/lna_core.toml |
| low-gain input 1 dB point (model) | -15 dBm min | +0.2 dBm | -3.2 (ff_cold) to +2.9 dBm | model |
| model against transistors, gain | 1 dB max | 0.08 dB | 0.076 to 0.079 dB (ss_cold) | model |
| high-gain IIP3 (model, stretch) | -14 dBm min | -7.9 dBm | -12.0 (ff_cold) to -7.3 dBm | model |
| high-gain IIP3 (transistors, stretch, project row) | -14 dBm min | -8.5 dBm | -12.2 (ff_cold) to -5.3 dBm | linearity |
| high-gain input 1 dB point (transistors) | | -6.7 dBm | -7.9 (ff_cold) to -4.8 dBm | linearity |
| low-gain input 1 dB point (transistors) | | -0.6 dBm | -4.8 (ss_cold) to +1.5 dBm | linearity |
| model against transistors, IIP3 (project row) | 1 dB max | 0.63 dB | 0.18 to 2.66 dB (ss_hot) | linearity |
| model against transistors, high-gain 1 dB point (project row) | 1 dB max | 0.05 dB | 0.05 to 0.34 dB (ff_cold) | linearity |
| model against transistors, low-gain 1 dB point (project row) | 1 dB max | 0.79 dB | 0.76 to 3.31 dB (ss_cold) | linearity |

The maximum inputs are -12 dBm in high gain and -1 dBm in low gain, at any code that the host may set (doc/datasheet.rst). The trimmed codes assume the routing outside the core; with less capacitance on OUTP and OUTN every code peaks higher and the trim picks a higher frequency code, leaving less range at ff_cold. The three stretch rows are met at every corner where they apply. The model's agreement with the transistors misses its 1 dB on the low-gain 1 dB point at ss_hot and ss_cold and on the IIP3 at ss_hot, and the core is not within its ratings with EN low and a 0 dBm tone at its input (listed in signoff/pending). Every row is from `signoff run signoff/lna.toml` at commit df97499, the command that .ci/run runs, except the off current, which is from .ci/run at commit 1d86afb, where the off testbench reads both ends of the codes; every other figure of that run equals these with the lumped coil. The curves below are runs of the gain, s11, nf and stability testbenches on the extracted core at the four corners (`make plots`). The stability curves are taken at each corner's trimmed codes in both modes.

![Gain after trim](doc/gain.png)

![S11 and noise figure after trim](doc/s11_nf.png)

![Differential and common-mode mu at the trimmed codes](doc/mu.png)

![Gain against input power, model and transistors at tt](doc/compression.png)

![The drawn core, 172 x 162 um](doc/layout.png)

The picture of the core is drawn from build/gds/lna_core.gds by layout/render.py (KLayout, with the kit's layer colours), also by `make plots`. The input pair and its Cs/Cc plates fill the bottom, the tank rails run up to OUTP/OUTN at the top edge with the Q-enhancement pair, the bank and the gain control between them, the bias sits on the left with the reference ladder above it, and the decoupling on the right. The low-gain shunt's two 1 pF couplings sit under the tank rails at the top, with their 45 kohm bias resistors in the channels beside the rails. Every RF gate (M1/M2, the cascodes, M3/M4) is contacted at both ends of each finger under a metal strap; `make gates` prints each device's gate network from the drawing.



## Use

The project needs ngspice 45, the sky130A kit under $PDK_ROOT and a python3 of 3.11 or newer with its venv module. Two commands do the set-up and check it, and CI runs exactly these first, from a login shell with an empty HOME:

```
make sim
make test
```

The first of them creates a virtual environment in .venv with the python3 found on PATH and installs the project into it (`pip install -e ".[test]"`). Every make target runs in that environment. Commands typed by hand (`python3 -m lna.bench`, `python3 -m lna.trim`, `signoff run` and `signoff sim`) need it active, so run `. .venv/bin/activate` once in each shell.

| command | what it does |
|---|---|
| `make sim` | the whole circuit at typical on the schematic, with the estimated wire loads inside the core: trim, then gain, peak, NF, S11 in both modes, supply current and the codes, each beside its limit from signoff/lna.limits.toml |
| `make test` | the tests (`python3 -m pytest -q` in the environment) |
| `make layout` | draws the core into build/gds/lna_core.gds, and the coil and its cut copy into build/gds/lna_coil.gds and lna_coil_cut.gds |
| `make extracted` | draws the core and extracts it into build/extracted/lna_core.spice (`make layout`, then `signoff extract signoff/lna_core.toml lna_core`) |
| `make views` | draws the core and generates its LEF abstract (build/lef/lna_core.lef, layout/lef.py) and a Verilog stub with power pins (build/views/lna_core.v, layout/verilog_stub.py) |
| `make model` | compiles model/lna.va with OpenVAF into build/model/lna.osdi |
| `make coil` | draws the coil, extracts its cut copy (`signoff extract signoff/lna_coil.toml lna_coil_cut`) and writes the coil's model for every corner into build/coil (`python3 -m lna.coil`), also with half and one and a half times its own capacitance |
| `make coil-range` | the trim at each corner with the drawn coil's capacitance at 0.5 and 1.5 of its extracted value (build/coil/range/summary.txt) |
| `make ratings-codes` | the ratings testbench at every code that the host may set (each B at the trimmed F, B 0 and B 7 at F - 1 and F + 1, both modes) at every corner on the extracted core (build/ratings/summary.txt) |
| `make gates` | prints the gate network of every RF device from the drawing, and fails above 10 ohm at res high |
| `make code-tables` | doc/code_tables.rst: supply current of every bias code, peak of every frequency code, floating pins (extracted core) |
| `make model-params` | doc/model_parameters.rst: the model's parameter set at every corner (extracted core) |

`make sim CORNER=ss_hot` runs another corner, and `make sim NETLIST=build/extracted/lna_core.spice` runs the extracted core in place of the schematic. Each command here that names build/extracted/lna_core.spice needs `make extracted` first. `python3 -m lna.bench NAME --corner C --netlist build/extracted/lna_core.spice` runs one testbench on the extracted core outside signoff, and `python3 -m lna.model --corner C --netlist build/extracted/lna_core.spice` runs the model testbench the same way. `python3 -m lna.linearity --corner C --netlist build/extracted/lna_core.spice` runs the linearity testbench: the transistors' 1 dB point in each mode and high-gain IIP3, with the model's beside them. `make crossings`, `make series-coil`, `make mixer-ground`, `make damper`, `make model-sweeps` (all on the extracted core) and `make review` run the longer checks recorded in doc/design_notes.rst. `make plots` redraws the curves above.

The trim codes are picked from tester sweeps by `python3 -m lna.trim freq|bias FOLDER`. `python3 -m lna.trim --help` gives the sweep format (file names, columns, separators and span), which doc/datasheet.rst repeats.

## Sign-off

The project needs `signoff`, the sign-off command of this machine, to judge the design, and OpenVAF to compile the model. Its testbench commands call `python3`, so signoff is run with the environment active (`. .venv/bin/activate`), after `make layout` and `make model`; `make signoff` does all of this. `signoff run signoff/lna_core.toml` checks the drawn core (DRC in Magic and KLayout, LVS with netgen, capacitance-only extraction, its LEF abstract after `make views`, the supply current of the extracted core and a planted layout fault). `signoff run signoff/lna.toml` simulates every testbench on the extracted core at every corner of signoff/lna.limits.toml, with the mismatch samples and the three planted circuit faults (the third powers down wrongly). It simulates the specification's lumped coil; `signoff run signoff/lna.toml -D coil=drawn` runs every row again with the drawn coil's model in place of it (after `make coil`), and its items are named lna-drawn. `signoff run signoff/lna_coil.toml` checks the drawn coil: DRC on it and its cut copy, LVS and extraction of the coil, and its Q, self-resonance and effective inductance from its model. Only a run whose last line is SIGNOFF PASS is signed off. What is not met or not built yet stands in signoff/pending, which CI prints. CI (.ci/run) installs what it uses and runs the two set-up commands above through `env -i HOME="$(mktemp -d)" PDK_ROOT="$PDK_ROOT" bash -lc 'make sim && make test'`, as a new user would. It then activates .venv, builds the gm/ID tables, checks that the bank netlist is its script's output, draws the core and the coil, generates the core's views, compiles the model, builds the coil's model, runs `make test` and then `signoff run` on each configuration, with signoff/lna.toml run with the lumped and the drawn coil side by side. It took 1317 s of wall time in a fresh clone on an 8-core machine with nothing else running (commit 1d86afb), the two runs of signoff/lna.toml side by side taking 983 and 1079 s for their spec groups. The testbenches simulate the extracted core with its identical fingers merged into one instance each (lna/parallel.py), except in a mismatch sample; .ci/run prints its wall time at the end.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | the blocks, the core and the estimated wire loads inside it (schematic runs only) |
| layout/ | the gdstk scripts that draw the core and the coil, the device helpers they share, and the script that pictures them |
| passives/ | coil (one-pi and series-loss), choke, package pin and mixer gate pair |
| benches/ | ngspice decks of the testbenches, the environment, the routing outside the core and the trim control script |
| lna/ | trim procedure, measurements, testbench runner, the coil's model, gm/ID tables, review runs and plots |
| tests/ | pytest tests, their cases and the planted faults |
| signoff/ | configuration, locked limits and the pending list |
| model/ | the Verilog-A model of the core and its coil |
| doc/ | datasheet, design review, design notes and plots |
