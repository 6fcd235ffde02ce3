# snostep

snostep is a SKY130 hard macro for one element of a 2.4 GHz phased-array radar transceiver. It
contains a 6-bit step attenuator (0 to 31.5 dB in 0.5 dB steps) and one gain stage between two
50 ohm ports, RFA and RFB, and either port can be the input. The attenuator core is passive and
reciprocal. The gain stage is unidirectional, so a bridge of four switch arms turns it round when
DIR changes. Every switch is an nfet_01v8 in a deep n-well with its gate, p-well and deep n-well
each fed through a res_high_po (the double-well body-floating switch of the X-band bi-directional
T/R module article, Section 2.1.2). A spiral inductor of the kit in series at each RF pin, outside the
drawn core, absorbs the core's shunt capacitance into a low-pass match, so that the gain stage
stays inductorless. The pads' shunt switches turn on at VLEG, a level that the leg servo sets so
that their on-resistance is a fixed ratio of the pads' own poly resistors, which holds each step
over supply and temperature. The gain is trimmed once in production through TRIM[3:0].

```
 RFA -- L -- rfa' -- P16 -- P0.5 -- P4 -- P1 -- P8 -- P2 -- MID    (attenuator core, passive)

 MID -- arm_ai --+                     +-- arm_bo -- rfb' -- L -- RFB   DIR=0: ai, bo closed, RFA to RFB
                 AIN --> amp --> AOUT                                   DIR=1: bi, ao closed, RFB to RFA
 rfb' -- arm_bi --+                    +-- arm_ao -- MID                L: the kit's spiral ind_03_90

 ATT, DIR, EN --> ctrl (standard cells on VDD) --> drivers (leg buffers on VLEG, the rest on the RC-filtered VSW) --> pads and arms
 leg_servo (replica switch against a poly bar) --> VLEG
 cgm_ref (constant gm, start-up, EN power-down) --> trim_dac (TRIM) --> amp bias
```

## Results

Every figure below comes from one whole `signoff run signoff/snostep.toml` of this tree in a clean
clone (the CI run of the Verification section), which simulates the attenuator core from its
extraction, the port spirals from the kit's model, the control logic as the kit's standard cells,
and the gain stage, its bias, the leg servo and the drivers from their schematics. The corners are
tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C), ss_hot (ss, 1.62 V, 85 C) and ff_cold (ff, 1.98 V,
-40 C), with the resistor and capacitor corners following the process. The crossings are every
combination of 1.62 and 1.98 V with -40 and 85 C at tt, ss (ss_cold's corners) and ff (ff_cold's).
"Worst" is the worst corner or point, and a row marked open is listed in signoff/pending with its
reason.

| row | limit | tt | worst (corner) | status |
|---|---|---|---|---|
| RMS attenuation error, 64 states, 2.4 GHz | at most 0.5 dB | 0.14 dB | 0.36 dB (ff_cold) | met |
| the same at each crossing | at most 0.5 dB | 0.15 to 0.17 dB | 0.36 dB (ff, -40 C, 1.98 V) | met |
| the same, 30 mismatch samples at tt | at most 0.5 dB | | 0.29 dB (sample 14) | met |
| RMS relative phase, 64 states | at most 6 deg | 2.29 deg | 2.71 deg (ff_cold) | met |
| the same at each crossing | at most 6 deg | 1.98 to 2.82 deg | 4.07 deg (ff, 85 C, 1.62 V) | met |
| smallest attenuation step, 2.2 to 2.6 GHz | at least 0 dB | 0.29 dB | 0.14 dB (ff_cold) | met |
| the same at each crossing | at least 0 dB | 0.25 to 0.32 dB | 0.14 dB (ff, -40 C, 1.98 V) | met |
| the same, 30 mismatch samples at tt (project row) | at least 0 dB | | 0.19 dB (sample 24) | met |
| return loss, every state, 2.2 to 2.6 GHz | at least 10 dB | 11.59 dB | 10.33 dB (ff_cold) | met |
| the same at each crossing | at least 10 dB | 10.84 to 12.14 dB | 10.33 dB (ff, -40 C, 1.98 V) | met |
| reference-state return loss (project row) | at least 12 dB | 12.11 dB | 11.24 dB (ss_cold) | open |
| gain after trim, RFA to RFB, over supply and temperature | 0 +- 0.75 dB | -1.46 to -0.71 dB | -2.47 dB (ff_cold, 85 C, 1.62 V) | open |
| gain after trim, RFB to RFA | 0 +- 0.75 dB | -1.50 to -0.65 dB | -2.45 dB (ff_cold, 85 C, 1.62 V) | open |
| gain after trim at 1.8 V, -40 C, RFA to RFB (project row) | 0 +- 0.75 dB | -0.71 dB | -1.02 dB (ss) | open |
| the same, RFB to RFA (project row) | 0 +- 0.75 dB | -0.66 dB | -0.99 dB (ss) | open |
| forward minus reverse gain (project row) | +-0.2 dB | -0.06 to +0.03 dB | -0.09 dB (ff_cold, -40 C, 1.98 V), +0.09 dB (ss, 85 C, 1.62 V) | met |
| output P1dB, RFA to RFB | at least -8 dBm | -0.92 dBm | -5.20 dBm (ss_hot) | met |
| output P1dB, RFB to RFA | at least -8 dBm | -4.56 dBm | -9.18 dBm (ss_hot) | open |
| ripple sidebands, 50 mVpp at 10 MHz on VDD | at most -45 dBc | -50.2 dBc | -45.03 dBc (ss_cold) | met |
| power, code 15 | at most 36 mW | 34.9 mW | | met |
| stability factor mu, 10 MHz to 20 GHz | at least 1 | 1.058 | 1.052 (ss_hot) | met |
| start-up time, gain stage current within 2 % | at most 10 us | 2.2 us | 3.5 us (ss_cold) | met |
| whole circuit from power-up, every bit, both directions | at most 1 dB | 0.42 dB | | met |
| whole circuit from power-up, codes 0, 32 and 63 | at most 1 dB | 0.42 dB | 0.76 dB (ff_cold) | met |
| attenuator 1 dB gain change at 31.5 dB (stretch) | at least 8 dBm | 16.2 dBm | 15.8 dBm (ss_hot) | met |
| noise figure, reference state (stretch) | at most 10 dB | 10.4 dB | 11.7 dB (ss_hot) | missed |
| model against transistors, RMS attenuation error | at most 0.15 dB | 0.003 dB | 0.014 dB (ss_hot) | met |
| model's predicted RMS error (project row) | at most 0.5 dB | 0.15 dB | 0.37 dB (ff_cold) | met |
| shunt switch's on-resistance over a poly bar at each crossing (project row) | within 2 % of tt | | -0.63 % (ff, -40 C, 1.62 V), +0.28 % (tt, 85 C, 1.98 V) | met |
| leg servo's loop phase margin (project row) | at least 60 deg | 76.3 deg | 71.7 deg (ff_cold) | met |
| leg servo's start-up to 1 % from every node at 0 V (project row) | at most 10 us | 4.0 us | 6.1 us (ss_hot) | met |
| control logic testbench and reset test, failures | 0 | 0 | | met |
| control logic worst slack, slow and fast, 5 % derate | at least 0 ns | 0.154 ns (hold, fast) | | met |
| control logic routing and DRC violations | 0 | 0 | | met |

The drawn core alone (signoff/core.toml, extracted) passes Magic's and KLayout's DRC and netgen's
LVS, and its layout fault is caught. Its own rows, from the same CI run:

| row | limit | tt | worst (corner) | status |
|---|---|---|---|---|
| series resistance from RFA to AIN, reference state, DC (project row) | at most 26 ohm | 33.3 ohm | 40.2 ohm (ss_hot) | open |
| passive loss from RFA to RFB with both port spirals (plan budget) | at most 5.0 dB at tt | 4.99 dB | | met |
| shunt capacitance along the reference path, 2.4 GHz (plan budget) | at most 1,050 fF at tt | 1,421 fF | | open |

The trim clamps at code 15 at every corner (22.9 wanted at tt, 21.0 at ss, 25.5 at ff_cold),
because the extracted path with its port spirals loses 4.99 dB at tt where the schematic loses
3.41 dB, and the gain stage was sized for the schematic. That is most of the gain rows' miss, and
with the longer reverse output path it takes the reverse P1dB at ss_hot below its row. The ripple
row is met by 0.025 dB and the passive loss by 0.01 dB. The RMS attenuation error is largest at ff
and at ss, which the pads' fit balances, because at the same on-resistance the pads attenuate more
at ss than at ff. At 31.5 dB the attenuator can expand rather than compress, so its stretch figure
is the input power at which the gain has moved by 1 dB. The compression figures are taken after
the gain stage's bias has settled under drive: the first held level for five of its 25 ns time
constants, each later one, which starts from the settled bias of the level 2 dB below, for three,
always between two held levels 2 dB apart.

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
| drivers: VSW filter and one inverter for each gate line, on VLEG for the shunt legs and on VSW for the rest | spice/drivers.spice |
| leg servo: sets VLEG from a replica switch against a res_generic_po bar | spice/leg_servo.spice |
| top level | spice/snostep.spice |
| drawing of the attenuator core (gdstk), from the sizes in spice/ | layout/core.py |
| extraction of the drawn core with its resistance | layout/extract.py |

The drawn core is 384.1 by 280.4 um. Its RF line is 10 um wide on met1 to met5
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
with one inverter, onto VLEG for the shunt-leg lines a0 to a5 and onto VSW for the others, beside
the VSW filter. The two arms that conduct together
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

## Leg servo

A pad's step is set by its shunt legs, each a res_generic_po bar in series with a switch, against
its series bar. spice/leg_servo.spice makes VLEG, the on level of the shunt switches (lines a0 to
a5), such that a switch's on-resistance is a fixed ratio of res_generic_po, so that a leg keeps its
value against the series bar over supply and temperature and moves with the resistor corner like
the rest of the pad. A replica of two 5 um fingers, each its own device in the form of the core's
extraction, sits in a resistive bridge against a 700 um2 res_generic_po bar. The bridge hangs from a follower
on VLEG, which keeps the replica's drain near 25 mV, so that its on-resistance stays close to that
of a switch at 0 V DC. A two-stage op-amp with a PMOS input pair and a Miller capacitor drives
VLEG, whose 36 pF capacitor is the loop's load. The block is biased from a resistor and is always
on, because EN low turns every leg on. The bypass and arm switches stay on VSW, because a lower
gate level would raise the reference path's loss.

The leg servo bench (bench/leg_servo.sp) measures a 100 um switch at 0 V DC, driven through its
inverter and gate resistor, against a 5 by 5 um bar, and runs the loop, the supply ripple, the
start-up from every node at 0 V and a step that turns 485 um of legs on at once. In the CI run:

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| VLEG (V) | 1.191 | 1.139 | 1.213 | 1.135 |
| on-resistance of a 100 um switch (ohm) | 13.30 | 14.48 | 16.30 | 10.86 |
| current from VDD (uA) | 233 | 164 | 201 | 270 |
| loop phase margin (deg) | 76.3 | 73.6 | 77.1 | 71.7 |
| start-up to 1 % (us) | 4.0 | 5.7 | 6.1 | 3.4 |
| dip for 485 um of legs (mV), back within 1 mV (us) | 19.2, 0.24 | 15.6, 0.29 | 17.9, 0.39 | 20.1, 0.14 |
| 10 MHz from VDD to VLEG (dB) | -50.0 | -53.6 | -57.0 | -40.7 |

Over every crossing of 1.62 and 1.98 V with -40 and 85 C at each corner, the switch's ratio to the
bar stays within -0.63 and +0.28 % of its value at tt (row leg_tracking, 2 %), and VLEG reaches
1.404 V at ff, 85 C, 1.62 V. At ss, -40 C VLEG leaves the legs' 8 um pull-ups little drive, and a
leg reaches its on-resistance about 30 ns after its line changes, so the function runs hold each
code for 60 ns.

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
its own, with its gates at the drivers' VLEG or VSW level or at ground, the leg servo being
simulated with the drivers. The elements placed directly on a named net (the port bleed resistors, the wiring left on the nets, and the top level's wire loads)
are gathered by net and simulated as one shunt admittance at that net. The gain stage is simulated from AIN to AOUT with
the reference and trim DAC that spice/snostep.spice joins to it. The top level's wire loads at AIN
and AOUT belong to those nets and not to the stage, and each port spiral is a two-port of its own,
simulated from the kit's subcircuit through the port instances of spice/snostep.spice. The rows
simulate the core's extraction, so the model cuts that netlist: each device goes to the cell whose
drawn box (build/layout/core.json) holds its place, a resistor that joins two cells on a labelled
net is split in halves at the label's node, and a capacitor between two cells (12.2 fF in all at tt)
goes to ground on each side. The cut cells in cascade give the uncut core's reference-state S21
within 0.012 dB at tt (budgets, extracted_cascade_error_db).

| part | how the model takes it |
|---|---|
| resistor mismatch | sigma 0.12/sqrt(w l) for each res_generic_po bar of the pads and the gain stage (24 bars, w and l in um), the kit's mismatch coefficient read from its models at run time, each bar drawn on its own with a fixed seed. Each bar is raised and lowered by 1 % in runs of its own, and the cell's S-parameters follow to second order. On the largest draw of 1,000 (bars moved by up to 5.7 %) the model was within 0.0014 dB of the transistors in every state (hand runs of the whole macro at tt with its bars altered) |
| noise | the gain stage's noise parameters are fitted to .noise at seven source impedances (three more impedances, left out of the fit, were predicted within 0.0001 dB), the passive cells' noise follows from their own S-parameters at the corner temperature, and the correlation matrices are cascaded. The noise figure is referred to a 290 K source |
| trim | the production trim of python/snostep/trim.py on the model, with the cells at 27 C and 1.8 V and the gain stage at codes 4 and 12 |

The model bench (python/snostep/modelbench.py, bench model in signoff/snostep.toml) makes its own
trim search and 64-state run of the whole netlist, and prints the model's figures beside the
transistors'. In the CI run (extracted core), model and transistors read:

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| RMS attenuation error, model / transistors (dB) | 0.146 / 0.143 | 0.301 / 0.305 | 0.259 / 0.264 | 0.367 / 0.362 |
| agreement, worse direction (dB, at most 0.15) | 0.003 | 0.004 | 0.014 | 0.005 |
| RMS relative phase (deg) | 2.33 / 2.29 | 1.55 / 1.54 | 2.16 / 2.07 | 2.73 / 2.71 |
| noise figure, reference state, code 8 (dB) | 10.48 / 10.40 | 9.60 / 9.51 | 11.74 / 11.66 | 8.63 / 8.53 |
| trim code (exact) | 15 (23.2) / 15 (22.9) | 15 (21.2) / 15 (21.0) | 15 (21.2) / 15 (21.0) | 15 (25.9) / 15 (25.5) |

The model's noise figure is about 0.1 dB high, because a conducting switch of the kit makes less
noise in .noise than its conductance would at the device temperature (a closed arm by 0.058 dB, pi
pads in the reference state by 0.03 to 0.05 dB, hand runs on the schematic before the core was
redrawn). The leakage through the open arms, which the shunt loads leave out, was the largest part
of the remaining RMS-error difference on the schematic (a hand calculation on the model bench's
records before the control logic moved into standard cells); it has not been split again on the
extraction.

Two runs of the model are too long for CI and are make targets at tt, outside sign-off. The
figures below were made on the schematic of the tree before the core was redrawn and its extraction
entered the rows, and have not been run again:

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
Python packages and calls `make check`. The CI run of this tree in a clean clone on 8 cores with an
empty HOME took 537 s and ended with SIGNOFF OPEN for both configurations. Its longest jobs, timed
from the first to the last file written in their run folders, were the function run at typical
(about 200 s), the settled compression runs (90 to 150 s a corner, the longest at ss_hot), the
ripple runs (120 to 140 s a corner) and the function runs at the other corners (about 120 s each);
the 30 mismatch samples of states took 14 to 22 s each and the four planted faults 77 s. A 2-core
machine has not been timed.

Two configurations are signed off. signoff/snostep.toml (kind models) holds every row of the
specification on the macro's transistor netlist at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V,
-40 C), ss_hot (ss, 1.62 V, 85 C) and ff_cold (ff, 1.98 V, -40 C), with the resistor and capacitor
corners following the process, and a 30-sample fixed-seed mismatch run at tt. signoff/core.toml
(kind analog) holds the drawn core: Magic and KLayout DRC, netgen LVS, the extraction, the core's
series resistance at the same four corners, and two of the plan's budgets at tt from the budgets
bench (python/snostep/budgets.py): the passive loss from RFA to RFB with both port spirals, and the
shunt capacitance along the reference path. The budgets bench also prints, on the extraction and on
the schematic, the core's reference-state S21, its return loss at RFA and RFB with and without the
spirals, and the series resistance and shunt capacitance of each cell's pi equivalent.

The benches are in bench/ and signoff/snostep.toml. states, trim, p1db, ip1db, stability, noise,
func_tt and func are command benches (python/snostep/benches.py) that write their own decks around the
macro, model is the model bench (python/snostep/modelbench.py), logic runs the Icarus testbench
(python/snostep/logicbench.py) and flow runs the OpenROAD flow (flow/run.py). The others are plain
ngspice decks, some with a post script (python/snostep/posts.py).
Every operating point of the whole circuit needs gmin stepping, so signoff/snostep.toml skips the
direct attempt (noopiter) and runs ngspice on KLU; the noise decks go back to the sparse solver,
because KLU breaks .noise. The two-port benches take each state's S-parameters from one operating point (an `sp` analysis),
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
| the 8 dB pad's series resistor given the 4 dB pad's length | pad8_series.patch, the core drawn and extracted again | rms_error (1.39 to 1.60 dB over the corners), and model_rms_error (the model predicts 1.40 to 1.60 dB) |
| DIR decoded with the wrong polarity | dir_polarity.patch | logic_bench (132 failed checks) |
| a gate resistor of one arm shorted in the drawing | arm_gate_short.patch (signoff/core.toml) | lvs of the core |

The crossed corners of bench/crossed.toml (ss transistors with low resistors and capacitors, ff
transistors with high ones, and ff at 85 C and 1.62 V) are not sign-off corners. They are run by
hand with `make crossed` and with `signoff sim bench/crossed.toml BENCH --corner NAME`, and what fails
there is listed in signoff/pending.
