# snostep datasheet

snostep is a 6-bit step attenuator (0 to 31.5 dB in 0.5 dB steps) with one bidirectional gain stage
between two 50 ohm ports, for one element of a 2.4 GHz phased-array radar on SKY130. Pins and blocks
are described in the README. Every figure on this page comes from one whole
`signoff run signoff/snostep.toml` of this tree in a clean clone, which simulates the attenuator
core from its extraction (wire, via and contact resistance with Magic's capacitance), the port
spirals from the kit's model, the control logic as the kit's standard cells, and the gain stage, its
bias, the leg servo and the drivers from their schematics. The plots are drawn from that run's records by python/snostep/plots.py
(`make plots`), and are generated files.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 1.62 | 1.8 | 1.98 | V |
| temperature | -40 | 27 | 85 | C |
| RF frequency | 2.2 | 2.4 | 2.6 | GHz |
| port impedance | | 50 | | ohm |

## Electrical characteristics

Limits are the specification's. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C),
ss_hot (ss, 1.62 V, 85 C) and ff_cold (ff, 1.98 V, -40 C). The crossings are every combination of
1.62 and 1.98 V with -40 and 85 C at tt, ss (res and cap high) and ff (res and cap low). Rows that
are not met yet are marked and are listed in signoff/pending.

| parameter | condition | tt | worst | limit | unit |
|---|---|---|---|---|---|
| RMS attenuation error | 64 states, 2.4 GHz, trimmed code | 0.14 | 0.36 (ff_cold) | 0.5 max | dB |
| RMS attenuation error | the same at each crossing | 0.15 to 0.17 | 0.36 (ff, -40 C, 1.98 V) | 0.5 max | dB |
| RMS attenuation error, mismatch | 30 samples at tt | | 0.29 (sample 14) | 0.5 max | dB |
| RMS relative phase | 64 states, 2.4 GHz | 2.29 | 2.71 (ff_cold) | 6 max | deg |
| RMS relative phase | the same at each crossing | 1.98 to 2.82 | 4.07 (ff, 85 C, 1.62 V) | 6 max | deg |
| smallest attenuation step | 2.2, 2.4, 2.6 GHz | 0.29 | 0.14 (ff_cold) | 0 min | dB |
| smallest attenuation step | the same at each crossing | 0.25 to 0.32 | 0.14 (ff, -40 C, 1.98 V) | 0 min | dB |
| smallest attenuation step, mismatch | 30 samples at tt | | 0.19 (sample 24) | 0 min (project row) | dB |
| return loss, RFA and RFB | every state, 2.2 to 2.6 GHz | 11.6 | 10.3 (ff_cold) | 10 min | dB |
| return loss, RFA and RFB | the same at each crossing | 10.8 to 12.1 | 10.3 (ff, -40 C, 1.98 V) | 10 min | dB |
| return loss, reference state | 2.2 to 2.6 GHz | 12.1 | 11.2 (ss_cold, not met) | 12 min (project row) | dB |
| reference-state gain after trim | over supply and temperature, both directions | -1.50 to -0.65 | -2.47 (ff_cold, 85 C, 1.62 V, not met) | 0 +- 0.75 | dB |
| reference-state gain after trim | 1.8 V, -40 C, both directions | -0.71 to -0.66 | -1.02 (ss, not met) | 0 +- 0.75 (project row) | dB |
| forward minus reverse gain | trimmed code | -0.06 to +0.03 | -0.09 (ff_cold, -40 C, 1.98 V), +0.09 (ss, 85 C, 1.62 V) | +-0.2 (project row) | dB |
| output P1dB, RFA to RFB | reference state, bias settled | -0.9 | -5.2 (ss_hot) | -8 min | dBm |
| output P1dB, RFB to RFA | reference state, bias settled | -4.6 | -9.2 (ss_hot, not met) | -8 min | dBm |
| ripple sidebands | 50 mVpp 10 MHz on VDD, 2.4 GHz carrier | -50.2 | -45.03 (ss_cold) | -45 max | dBc |
| power | EN high, code 15 | 34.9 | | 36 max | mW |
| stability factor mu | 10 MHz to 20 GHz, code 15 | 1.058 | 1.052 (ss_hot) | 1.0 min | |
| start-up time | VDD ramp of 1 us or 100 us, or EN, gain stage current within 2 % | 2.2 | 3.5 (ss_cold) | 10 max | us |
| noise figure | reference state, 2.4 GHz, source at 290 K | 10.4 | 11.7 (ss_hot, not met) | 10 max (stretch) | dB |
| attenuator 1 dB gain change | 31.5 dB state, input power | 16.2 | 15.8 (ss_hot) | 8 min (stretch) | dBm |
| trim code chosen | trim at 27 C, 1.8 V | 15 (clamped, 22.9 wanted) | 15 at every corner (clamped) | 0 to 15 | |
| trim step | at the chosen code, tt | 0.11 | | 0.25 max (project budget) | dB |
| trim range about code 8 | tt | -1.89 to +0.94 | | | dB |
| passive loss, RFA to RFB | reference state, both port spirals, core alone | 4.99 | | 5.0 max at tt (plan budget) | dB |
| series resistance, RFA to AIN | reference state, DC, core alone | 33.3 | 40.2 (ss_hot, not met) | 26 max (project row) | ohm |
| control logic, testbench and reset test | 256 input combinations, EN low with the other inputs unknown | 0 failures | | 0 | |
| control logic, worst slack | ss 1.60 V -40 C and ff 1.95 V -40 C Liberty, 5 % derate, 2 ns pin to pin | 0.154 (hold, fast) | | 0 min | ns |
| control logic, routing and DRC violations | stock OpenROAD flow, sky130hd | 0 | | 0 | |

After a VDD ramp, VSW, the gate level of the bypass and arm switches, follows VDD through its RC
filter (corner near 120 kHz) and settles after the gain stage. VLEG, the shunt legs' gate level,
comes within 1 % of its final value 4.0 us after the end of a 1 us VDD ramp at tt and 6.1 us at
worst (ss_hot), from the leg servo bench of the same run, which starts the servo alone with every
node at 0 V.

## Model against transistors

The model cascades two-ports of each cell, simulated at the same corner from the same netlist
(README, Model). Each pair is model / transistors, from the model bench of the same run.

| figure | tt | ss_cold | ss_hot | ff_cold | limit | unit |
|---|---|---|---|---|---|---|
| RMS attenuation error, worse direction | 0.146 / 0.143 | 0.301 / 0.305 | 0.259 / 0.264 | 0.367 / 0.362 | | dB |
| agreement in RMS attenuation error | 0.003 | 0.004 | 0.014 | 0.005 | 0.15 max | dB |
| RMS relative phase, worse direction | 2.33 / 2.29 | 1.55 / 1.54 | 2.16 / 2.07 | 2.73 / 2.71 | | deg |
| noise figure, reference state, code 8 | 10.48 / 10.40 | 9.60 / 9.51 | 11.74 / 11.66 | 8.63 / 8.53 | | dB |
| trim code | 15 / 15 | 15 / 15 | 15 / 15 | 15 / 15 | | |

On the schematic of the tree before the core was redrawn (not run again since), over 1,000
resistor-mismatch samples of the model at tt (`make model-mismatch`), the RMS error had
a mean of 0.146 dB and a largest value of 0.241 dB, the smallest step never fell below 0.110 dB,
and the trim picked code 12, 13 or 14.

## Curves

Attenuation error against the ideal 0.5 dB per code at 2.4 GHz, at the trimmed code, both directions:

![attenuation error](plots/attenuation_error.png)

Phase of S21 relative to the reference state at 2.4 GHz, at the trimmed code:

![relative phase](plots/relative_phase.png)

RMS attenuation error, worse direction, at each crossing of 1.62 and 1.98 V with -40 and 85 C:

![RMS error at the crossings](plots/crossing_error.png)

Worst return loss at RFA and RFB over every state and in the reference state:

![return loss](plots/return_loss.png)

Output power against available input power in the reference state (solid RFA to RFB, dashed RFB to
RFA):

![compression](plots/compression.png)

Reference-state gain at the code trimmed at 27 C and 1.8 V, at each supply and temperature corner of
each process corner, with the limits of 0 +- 0.75 dB:

![trimmed gain](plots/trimmed_gain.png)

Reference-state noise figure at code 8 over the band (solid RFA to RFB, dashed RFB to RFA):

![noise figure](plots/noise_figure.png)

Attenuation error of each state from the model bench's own runs, transistors as lines and the model
as points:

![model against transistors](plots/model_against_transistors.png)
