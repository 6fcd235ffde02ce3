# snostep

snostep is a SKY130 hard macro for one element of a 2.4 GHz phased-array radar transceiver. It
contains a 6-bit step attenuator (0 to 31.5 dB in 0.5 dB steps) and one gain stage between two
50 ohm ports, RFA and RFB, and either port can be the input. The attenuator core is passive and
reciprocal. The gain stage is unidirectional, so a bridge of four switch arms turns it round when
DIR changes. Every switch is an nfet_01v8 in a deep n-well with its gate, p-well and deep n-well
each fed through a res_high_po (the double-well body-floating switch of the X-band bi-directional
T/R module article, Section 2.1.2). A spiral inductor of the kit in series at each RF pin, outside the
drawn core, absorbs the core's shunt capacitance into a low-pass match, so that the gain stage
stays inductorless. The gain is trimmed once in production through TRIM[3:0].

```
 RFA -- L -- rfa' -- P16 -- P0.5 -- P4 -- P1 -- P8 -- P2 -- MID    (attenuator core, passive)

 MID -- arm_ai --+                     +-- arm_bo -- rfb' -- L -- RFB   DIR=0: ai, bo closed, RFA to RFB
                 AIN --> amp --> AOUT                                   DIR=1: bi, ao closed, RFB to RFA
 rfb' -- arm_bi --+                    +-- arm_ao -- MID                L: the kit's spiral ind_03_90

 ATT, DIR, EN --> ctrl (standard cells on VDD) --> drivers (buffers on the RC-filtered VSW) --> pads and arms
 cgm_ref (constant gm, start-up, EN power-down) --> trim_dac (TRIM) --> amp bias
```

## Results

Every figure below is a schematic figure: the attenuator core is drawn and extracted, but the
macro's rows still simulate its schematic (see the drawn core under Blocks, and signoff/pending).
The control logic is simulated as the kit's standard cells in every bench of the whole circuit.
The figures come from one whole `signoff run signoff/snostep.toml` of this tree in a clean clone,
at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C), ss_hot (ss, 1.62 V, 85 C) and ff_cold
(ff, 1.98 V, -40 C), with the resistor and capacitor corners following the process. "Worst" is the
worst corner, and a row marked open is listed in signoff/pending with its reason.

| row | limit | tt | worst (corner) | status |
|---|---|---|---|---|
| RMS attenuation error, 64 states, 2.4 GHz | at most 0.5 dB | 0.13 dB | 0.31 dB (ss_cold) | met |
| the same, 30 mismatch samples at tt | at most 0.5 dB | | 0.23 dB (sample 22) | met |
| RMS relative phase, 64 states | at most 6 deg | 3.46 deg | 4.02 deg (ff_cold) | met |
| smallest attenuation step, 2.2 to 2.6 GHz | at least 0 dB | 0.18 dB | 0.06 dB (ss_hot) | met |
| the same, 30 mismatch samples at tt (project row) | at least 0 dB | | 0.07 dB (sample 11) | met |
| return loss, every state, 2.2 to 2.6 GHz | at least 10 dB | 6.77 dB | 6.18 dB (ss_cold) | open |
| reference-state return loss (project row) | at least 12 dB | 6.77 dB | 6.18 dB (ss_cold) | open |
| gain after trim, RFA to RFB, over supply and temperature | 0 +- 0.75 dB | -0.63 to +0.25 dB | -1.39 dB (ff_cold, 85 C, 1.62 V) | open |
| gain after trim, RFB to RFA | 0 +- 0.75 dB | -0.49 to +0.42 dB | -1.22 dB (ff_cold, 85 C, 1.62 V) | open |
| forward minus reverse gain (project row) | +-0.2 dB | -0.14 to -0.17 dB | -0.18 dB (ff_cold, -40 C, 1.98 V) | met |
| output P1dB, RFA to RFB | at least -8 dBm | -0.74 dBm | -4.94 dBm (ss_hot) | met |
| output P1dB, RFB to RFA | at least -8 dBm | -3.12 dBm | -7.76 dBm (ss_hot) | met |
| ripple sidebands, 50 mVpp at 10 MHz on VDD | at most -45 dBc | -49.9 dBc | -44.92 dBc (ss_cold) | open |
| power, code 15 | at most 36 mW | 34.4 mW | | met |
| stability factor mu, 10 MHz to 20 GHz | at least 1 | 1.060 | 1.054 (ss_hot) | met |
| start-up time | at most 10 us | 2.2 us | 3.5 us (ss_cold) | met |
| whole circuit from power-up, every bit, both directions | at most 1 dB | 0.28 dB | | met |
| whole circuit from power-up, codes 0, 32 and 63 | at most 1 dB | 0.25 dB | 0.58 dB (ss_cold) | met |
| attenuator 1 dB gain change at 31.5 dB (stretch) | at least 8 dBm | 14.1 dBm | 13.7 dBm (ss_hot) | met |
| noise figure, reference state (stretch) | at most 10 dB | 9.3 dB | 10.8 dB (ss_hot) | missed |
| model against transistors, RMS attenuation error | at most 0.15 dB | 0.003 dB | 0.015 dB (ss_hot) | met |
| model's predicted RMS error (project row) | at most 0.5 dB | 0.13 dB | 0.31 dB (ss_cold) | met |
| control logic testbench and reset test, failures | 0 | 0 | | met |
| control logic worst slack, slow and fast, 5 % derate | at least 0 ns | 0.154 ns (hold, fast) | | met |
| control logic routing and DRC violations | 0 | 0 | | met |

The drawn core (signoff/core.toml) passes Magic's and KLayout's DRC and its extraction matches the
schematic, but its series resistance from RFA to AIN in the reference state is 30.8 ohm at tt and
36.2 ohm at ss_hot on the extraction (17.1 and 22.6 ohm on the schematic) against 26 ohm, and its
LVS stays open (see signoff/pending). By hand, with the core's extraction in place of its schematic,
states at tt wants trim code 33.6 (clamped at 15) and reads 0.80 dB RMS error and 7.34 dB return
loss (signoff sim of states at tt with the core's layout key, nominal run); the extraction's
wiring holds 15.9 ohm of the 30.8.

At 31.5 dB the attenuator can expand rather than compress, so its stretch figure is the input power
at which the gain has moved by 1 dB. The compression figures are taken after the gain stage's bias
has settled under drive, on levels held for five of its 25 ns time constants, and always between two
held levels 2 dB apart. The gain rows at tt give the range over the four supply and temperature
points. The trim picks code 13 at tt, 15 at ss_cold and ss_hot (clamped, 15.6 wanted) and 10 at
ff_cold. The smallest step at ss_hot, 0.06 dB, is thin, and in a hand run of the 30 mismatch samples
at ss_hot, made before the gain stage's drain bleed, it fell below 0 in four of them (signoff/pending,
mismatch_corners).

## Pins

| pin | type | function |
|---|---|---|
| RFA, RFB | analog | 50 ohm ports, 2.2 to 2.6 GHz, held at 0 V DC inside the macro through 2 kohm each |
| ATT[5:0] | input | attenuation in 0.5 dB steps, ATT[5] is the 16 dB pad |
| DIR | input | 0: RFA is the input, 1: RFB is the input |
| EN | input | 1: enabled, 0: bias and amplifier off, all four arms open, attenuator at 31.5 dB |
| TRIM[3:0] | input | amplifier current code of the production gain trim |
| VDD, VSS | supply | 1.62 to 1.98 V, shared with the beamformer's logic and carrying its ripple |

All control pins are static CMOS levels on VDD.

## Blocks

| block | file |
|---|---|
| switch cell | spice/sw.spice |
| shunt-switched T pad (0.5, 1 and 2 dB) | spice/pad_t.spice |
| series-bypass pi pad with phase correction (4, 8 and 16 dB) | spice/pad_pi.spice |
| bridge arm | spice/arm.spice |
| attenuator core: six pads, four arms, port bleed resistors | spice/core.spice |
| port match: the kit's spiral sky130_fd_pr__ind_03_90 (1.525 nH, 2.04 ohm) in series at RFA and at RFB, centre tap open | spice/port.spice |
| cascode shunt-feedback amplifier with a PMOS drain bleed and a supply ripple canceller, bias time constant near 23 ns under drive | spice/amp.spice |
| constant-gm reference of 0.15 um devices, cascoded, with start-up and EN power-down | spice/cgm_ref.spice |
| trim DAC, base 16 plus 1, 2, 4 and 8 units, with a temperature shaping and a filtered supply slope | spice/trim_dac.spice |
| control logic: EN gating and DIR decoding | rtl/snostep_ctrl.sv, synthesised to build/logic/ctrl.spice |
| drivers: VSW filter and one inverter on VSW for each gate line | spice/drivers.spice |
| top level | spice/snostep.spice |
| drawing of the attenuator core (gdstk), from the sizes in spice/ | layout/core.py |
| extraction of the drawn core with its resistance | layout/extract.py |

The drawn core is 362.3 by 281.9 um. Its RF line is 10 um wide on met1 to met5
with via stacks at every element, and the bottom arms mirror the top ones about the AOUT line, so
that both directions see the same leads. Every poly bar of the pads carries its two contact heads
in its r parameter (152 ohm a licon), and layout/core.py draws exactly those contacts, as unit
segments with a dummy strip at each end. Magic's resistance extraction crashes on metal resistors,
so layout/extract.py cuts the strap markers out of met1, extracts the rest with its resistance and
puts the straps back as the kit's res_generic_m1. It leaves the diffusion contacts to the nfet
model, which already carries their resistance, merges each bar's parallel segments and each
switch's fingers, eliminates every node inside a net but the device terminals and the labelled
nets between cells (n16, n05, n4, n1, n8, mid), and names the kept nodes from the drawn place of
their device: 328 nodes, 173 resistors and 125 devices. The tub junctions, which Magic gives as
plain capacitance, are set to the kit diodes' capacitance at their reverse bias, so the leaf
schematics hold the drawn devices only and lvs matches them. signoff/core.toml signs off on that
netlist (its `extracted` key), which it holds to the schematic and to Magic's capacitance, and
signoff/snostep.toml simulates it in place of the core's schematic in every row. layout/core.py
also writes each cell's box into build/layout/core.json, by which the budgets bench and the model
cut the extraction into its pads and arms.

![drawn core](doc/plots/core_layout.png)

## Control logic

ATT, DIR and EN are decoded by a small combinational block, rtl/snostep_ctrl.sv. `make logic`
synthesises it with yosys to sky130_fd_sc_hd cells (flow/synth.tcl) and writes build/logic/ctrl.v
and build/logic/ctrl.spice, the subcircuit ctrl followed by the transistor netlists of the kit
cells that it uses (python/snostep/netlist.py maps each cell's pins by name). Both are generated and
never committed. The whole-circuit benches simulate that subcircuit, and the stock OpenROAD flow
places and routes the very same netlist (flow/run.py), then proves the routed netlist equal to it
and it equal to the RTL. The port buffers that the flow adds are not in the simulated netlist. The kit's cell netlists carry no junction areas, so the copy gives each
MOSFET the drain and source areas that the hand-drawn schematics use (0.29 um of diffusion beside
each gate).

When EN is low every pad attenuates and every arm is open, whatever the other pins are. Each
output of ctrl is the complement of one gate line of the core, and spice/drivers.spice inverts it
onto the VSW level with one inverter, beside the VSW filter. The two arms that conduct together
share one series and one shunt line. The table gives the gate lines, so ctrl's output for line x
is x_n.

| port | direction | function |
|---|---|---|
| att0 to att5 | input | ATT[5:0] |
| dir | input | DIR, 0: RFA is the input |
| en | input | EN, 1: enabled |
| a0, a1, a2 | gate line | shunt switch of the 0.5, 1 and 2 dB T pads, 1 attenuates (ATT[k] or not EN) |
| a3, a4, a5 | gate line | shunt legs of the 4, 8 and 16 dB pi pads, 1 attenuates (ATT[k] or not EN) |
| a3b, a4b, a5b | gate line | bypass switches of the same pads, the complement of a3, a4 and a5 |
| fwd | gate line | series switches of arms ai and bo, EN and not DIR |
| fwdb | gate line | shunt switches of the same arms, the complement of fwd |
| rev | gate line | series switches of arms bi and ao, EN and DIR |
| revb | gate line | shunt switches of the same arms, the complement of rev |
| vdd, vss | supply | VDD and VSS |

A self-checking Icarus testbench (rtl/snostep_ctrl_tb.sv) compares the block with a reference model
over all 256 inputs, then holds EN low with every other input unknown and fails on any unknown or
wrong output, and releases EN. The flow (sky130hd, 50 by 50 um, 13 logic cells and 21 port
buffers) times the block at ss, 1.60 V, -40 C and at ff, 1.95 V, -40 C with a 5 % derate against a
2 ns budget from every pin to every output, which flow/ctrl.sdc states with its reason. The slow
Liberty file is the cold one because these cells are slower cold than hot at 1.60 V, and the fast
one is the fastest that the kit has, 30 mV under the macro's 1.98 V.

## Production trim

The gain of the reference state is measured at TRIM codes 4 and 12 at 27 C and 1.8 V, in both
directions. The mean of both directions is interpolated to 0 dB against ln(16 + code), because the
DAC scales the amplifier current by (16 + code)/(16 + 8), and the result is rounded to the nearest
code. python/snostep/trim.py is the procedure, and reads the base from the trim_dac cell. The trim,
states and p1db benches run it first at every corner and mismatch sample.

## Model

The model (python/snostep/model.py) cascades the chain matrices of the macro's cells into the 64
states in both directions. Every pad and arm, in each of its two states, and the gain stage at a
trim code are two-ports, simulated at the corner from the netlist that the rows sign
(python/snostep/cells.py). An arm that is open in a direction is not in the path, and enters the
cascade as its driving-point admittance at each end, with its other end grounded. The model adds
the resistor mismatch of the pads' and the gain stage's poly bars, the noise of every cell, and the
production trim.

The model cuts the macro at the nets between the core's cells (the core's rfa, n16, n05, n4, n1, n8,
mid, ain, aout and rfb). Each cell is simulated in both of its states between two 50 ohm ports of
its own, with its gates at the drivers' VSW level or at ground. The elements placed directly on a
named net (the port bleed resistors, the wiring left on the nets, and the top level's wire loads)
are gathered by net and simulated as one shunt admittance at that net. The gain stage is simulated from AIN to AOUT with
the reference and trim DAC that spice/snostep.spice joins to it. The top level's wire loads at AIN
and AOUT belong to those nets and not to the stage, and each port spiral is a two-port of its own,
simulated from the kit's subcircuit through the port instances of spice/snostep.spice. The rows
simulate the core's extraction, so the model cuts that netlist: each device goes to the cell whose
drawn box (build/layout/core.json) holds its place, a resistor that joins two cells on a labelled
net is split in halves at the label's node, and a capacitor between two cells (12.9 fF in all at tt)
goes to ground on each side. The cut cells in cascade give the uncut core's reference-state S21
within 0.025 dB at tt (budgets, extracted_cascade_error_db).

| part | how the model takes it |
|---|---|
| resistor mismatch | sigma 0.12/sqrt(w l) for each res_generic_po bar of the pads and the gain stage (24 bars, w and l in um), the kit's mismatch coefficient read from its models at run time, each bar drawn on its own with a fixed seed. Each bar is raised and lowered by 1 % in runs of its own, and the cell's S-parameters follow to second order. On the largest draw of 1,000 (bars moved by up to 5.7 %) the model was within 0.0014 dB of the transistors in every state (hand runs of the whole macro at tt with its bars altered) |
| noise | the gain stage's noise parameters are fitted to .noise at seven source impedances (three more impedances, left out of the fit, were predicted within 0.0001 dB), the passive cells' noise follows from their own S-parameters at the corner temperature, and the correlation matrices are cascaded. The noise figure is referred to a 290 K source |
| trim | the production trim of python/snostep/trim.py on the model, with the cells at 27 C and 1.8 V and the gain stage at codes 4 and 12 |

The model bench (python/snostep/modelbench.py, bench model in signoff/snostep.toml) makes its own
trim search and 64-state run of the whole netlist, and prints the model's figures beside the
transistors'. In the last whole run (schematic), model and transistors read:

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| RMS attenuation error, model / transistors (dB) | 0.129 / 0.131 | 0.314 / 0.306 | 0.180 / 0.194 | 0.234 / 0.232 |
| agreement, worse direction (dB, at most 0.15) | 0.003 | 0.009 | 0.015 | 0.002 |
| RMS relative phase (deg) | 3.34 / 3.45 | 1.99 / 2.08 | 2.94 / 3.02 | 3.93 / 4.02 |
| noise figure, reference state, code 8 (dB) | 9.42 / 9.32 | 8.68 / 8.58 | 10.94 / 10.82 | 7.36 / 7.27 |
| trim code (exact) | 13 (13.42) / 13 (13.17) | 15 (15.65) / 15 (15.57) | 15 (15.65) / 15 (15.57) | 10 (10.20) / 10 (9.90) |

Most of the remaining difference is the leakage through the open arms that the shunt loads leave
out. With the open arms kept as whole two-ports in a nodal solution of the same cell data (a hand
calculation on the model bench's records, made before the control logic moved into standard
cells), the forward RMS error at tt reads 0.0928 dB against the cascade's 0.0960 and the
transistors' 0.0926, and at ss_hot 0.1395 against 0.1296 and 0.1415. The model's noise figure is about 0.1 dB high,
because a conducting switch of the kit makes less noise in .noise than its conductance would at
the device temperature (a closed arm by 0.058 dB, pi pads in the reference state by 0.03 to
0.05 dB), and because the model's reference path loses about 0.04 dB more than the transistors'.

Two runs of the model are too long for CI and are make targets at tt, outside sign-off, on the
schematic:

| command | result |
|---|---|
| `make model-mismatch` | 1,000 resistor-mismatch samples, each trimmed on its own and taken at its own code (transistor mismatch is not drawn). RMS error, worse direction: mean 0.146 dB, sigma 0.019 dB, 99 % below 0.211 dB, largest 0.241 dB. Smallest step: mean 0.184 dB, least 0.110 dB, none below 0. Trim code: 12 in 3 samples, 13 in 594 and 14 in 403 (exact mean 13.42, sigma 0.31), so every sample keeps a spare code on each side |
| `make touchstone` | one Touchstone file for each state and direction, 2.0 to 2.8 GHz in 81 points, into build/touchstone/ (128 files at trim code 13). Port 1 is RFA in both directions, and the reverse transmission of each file leaves out the open arms' leakage |

## Verification

Sign-off uses the `signoff` command, which this project needs installed and does not contain. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in signoff/pending, the list of rows not yet met and parts not yet built, which CI
prints.

On a fresh machine with ngspice, Magic, netgen, KLayout, yosys, Icarus Verilog, OpenROAD with the
OpenROAD flow scripts under FLOW_HOME, the SKY130 PDK under PDK_ROOT, the Python packages numpy,
scikit-rf and gdstk, and `signoff` installed:

| command | what it does |
|---|---|
| `make` | writes the generated decks, synthesises the control logic and runs the whole circuit at typical (bench func_tt), printing its gains against the available source power |
| `make check` | runs the tests of the Python code, draws and extracts the core, synthesises the control logic, then `signoff run` on each configuration in signoff/, side by side, and prints each one's output when all have ended |
| `make logic` | synthesises rtl/snostep_ctrl.sv to sky130_fd_sc_hd cells and writes build/logic/ctrl.v and build/logic/ctrl.spice |
| `make model-mismatch`, `make touchstone` | the model's runs outside CI (see Model) |
| `make plots` | draws the datasheet's curves in doc/plots/ from the records of a whole sign-off run in build/signoff/snostep/ |
| `make layout` | draws the attenuator core (layout/core.py) and extracts it with its resistance (layout/extract.py) into build/layout/ |
| `make block-NAME CORNER=C` | runs the block bench bench/NAME.sp (switch, pads, amp, bias, drivers) at corner C, in build/bench/NAME-C/ |
| `make crossed` | runs every block bench at each crossed corner of bench/crossed.toml |
| `make gmid` | writes the gm/ID tables of nfet_01v8 and pfet_01v8 to build/gmid/ |

CI runs `.ci/run`, which stops at once if iverilog, yosys or openroad is missing, installs the
Python packages and calls `make check`. The last whole CI run of this tree in a clean clone on 8
cores with an empty HOME took 1,919 s, and the tree before the model, the control logic and the
flow took 1,899 s on the same machine just before it, so the 30 minute aim is still not held
(signoff/pending, ci_time). In that run the model bench took 61 to 154 s a corner and the flow
137 s on two cores, both beside the long transients, and the four planted faults took 124 s. The
longest jobs were the settled compression staircases (16 to 21 minutes a corner, the longest at
ss_hot, where held levels are added below the first guess). A 2-core machine has not been timed.

Two configurations are signed off. signoff/snostep.toml (kind models) holds every row of the
specification on the macro's transistor netlist at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V,
-40 C), ss_hot (ss, 1.62 V, 85 C) and ff_cold (ff, 1.98 V, -40 C), with the resistor and capacitor
corners following the process, and a 30-sample fixed-seed mismatch run at tt. signoff/core.toml
(kind analog) holds the drawn core: Magic and KLayout DRC, netgen LVS, the extraction, and the
core's series resistance at the same four corners.

The benches are in bench/ and signoff/snostep.toml. states, trim, p1db, ip1db, stability, noise,
func_tt and func are command benches (python/snostep/benches.py) that write their own decks around the
macro, model is the model bench (python/snostep/modelbench.py), logic runs the Icarus testbench
(python/snostep/logicbench.py) and flow runs the OpenROAD flow (flow/run.py). The others are plain
ngspice decks, some with a post script (python/snostep/posts.py).
The two-port benches take each state's S-parameters from one operating point (an `sp` analysis),
and the function and compression benches run the two directions as two ngspice processes side by
side. The function benches' decks are also written to bench/func_tt.sp and bench/func.sp (`make
decks`) for a run by hand, with both directions one after the other. A corner's model
header for the block benches is composed from PDK_ROOT in the same way as the kit's combined library
(python/snostep/corners.py), so no deck names a path of the kit.

Planted faults are patches in tests/faults/, each applied by signoff to a copy of the project, which
must then fail the named check:

| fault | patch | caught by |
|---|---|---|
| the reference's start-up device disconnected | startup_disconnected.patch | startup_current |
| the 8 dB pad's series resistor given the 4 dB pad's length | pad8_series.patch | rms_error (0.89 to 1.15 dB over the corners), and model_rms_error (the model predicts 0.89 to 1.13 dB) |
| DIR decoded with the wrong polarity | dir_polarity.patch | logic_bench (132 failed checks) |
| a gate resistor of one arm shorted in the drawing | arm_gate_short.patch (signoff/core.toml) | lvs of the core, open (signoff/pending) |

The crossed corners of bench/crossed.toml (ss transistors with low resistors and capacitors, ff
transistors with high ones, and ff at 85 C and 1.62 V) are not sign-off corners. They are run by
hand with `make crossed` and with `signoff sim bench/crossed.toml BENCH --corner NAME`, and what fails
there is listed in signoff/pending.
