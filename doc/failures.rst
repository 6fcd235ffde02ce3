Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that was kept.
Figures are from schematic simulations at the corner named.

Switch cell and attenuator core
-------------------------------

False operating point on the p-well
   The kit's pw2dn diode has a series resistance of picoohms when its area is given in um2. With
   well and body resistors near 94 kohm, the operating point put a false 0.52 V on the p-well and
   broke the current balance, and a lone diode behind 94 kohm hung the operating point. The bias
   resistors are 19 kohm, and the p-wells are checked in the operating point (under 1 uV at ss,
   85 C).

Switch loss scaled from one width
   Scaling the admittance of a 100 um switch to other widths overstated the well loss (0.28 dB
   against 0.19 dB for 400 um). Every width that is used is characterised on its own.

Phase capacitor at the pi pad midpoint
   A capacitor from the midpoint of a split series resistor would have needed about 350 fF at
   16 dB and loaded the reference state. The phase capacitor is placed across each shunt leg
   resistor, where the off leg switch's Coff is in series with it.

T bits follow the resistor corner
   Steps set by a shunt leg scale as 1/R, so the T bits move by about 16 % with the resistor
   corner, and a matched T is worse. This cannot be removed and is carried in the RMS error at the
   corners (0.375 dB at ff, -40 C, with ideal amplifier ports).

16 dB step moving with the leg switches
   The 16 dB step moved by 0.3 to 0.4 dB with the on resistance of its leg switches over the
   corners. The pad is built near 65 ohm, so that the resistor corner cancels part of that.

Pads sized for ideal ports
   The first sizing used ideal 50 ohm ports and lost accuracy in the reverse direction. The pads
   are sized with a 40 ohm AOUT in the loop.

Pad resistors without their contact heads
   The kit's res_generic_po model has no head resistance, and the first pads were sized without
   the 152 ohm of each poly contact. One row of contacts added 2.6 ohm to a 40 um T series bar and
   101 ohm to a 1 um leg, and states at tt then gave 1.13 dB of RMS error. Every poly bar of the
   pads now carries both contact heads in its r parameter, by the rule that the layout draws
   (three rows of licons at each end), and the pads were re-sized with them in the 64-state
   cascade.

Mismatch of narrow legs
   The RMS error of tt mismatch sample 18 was 0.71 dB, because the legs were only 2 to 7 um2 of
   poly (4.5 to 8.4 % mismatch). Resistor mismatch alone reproduced it. The legs and pi series
   bars are now 3 to 12 um wide, and the worst of the 30 samples is 0.37 dB (states, tt, 30
   samples, schematic).

Short T bits
   The 0.5, 1 and 2 dB bits gave 0.31, 0.73 and 1.56 dB in reverse at tt, because their series bars
   were sized without contacts and their legs for ideal ports. After the re-sizing they give 0.41,
   0.89 and 1.89 dB in reverse and 0.45, 0.98 and 2.10 dB forward (states, tt, schematic). The
   remaining difference comes from the amplifier's port impedances, which MID sees forward and in
   reverse.

Poly load of wide pads
   The wide bars that keep the contacts and the mismatch small add about 650 fF to the reference
   path, a third of it poly to substrate, and take about 0.35 dB of gain and 1.1 dB of RFA return
   loss at tt. With an ideal 50 ohm amplifier port the core alone then shows 38.9 - j27.5 ohm at
   RFA at 2.4 GHz, a return loss of 9.9 dB.

Wider arms
   Arms of 600 um lost more in the system than 500 um (gain -0.27 dB against -0.15 dB, return loss
   8.37 dB against 8.60 dB at tt), because each open arm loads MID or AIN with its off
   capacitance. The arms are 500 um.

Non-monotonic step under mismatch at ff, -40 C
   An intermediate sizing stepped -0.068 dB from code 31 to 32 forward at 2.2 GHz in one ff, -40 C
   mismatch sample. The pads were re-tuned, and that step is now 0.39 to 0.42 dB at ff, -40 C.

Layout of the core
------------------

Magic's resistance extraction on metal resistors
   Magic 8.3 crashes in its resistance extraction on any layout that holds a metal resistor
   (68/13), even one beside a single nfet. layout/extract.py cuts the strap markers out of met1,
   extracts the rest with its resistance, puts each strap back as the kit's res_generic_m1, and
   adds the switch cells' tub diodes from the drawn wells. signoff holds that netlist to the
   schematic and to Magic's capacitance.

Contact arrays as one contact
   The first extraction gave 119 ohm from RFA to AIN, because Magic's resistance extraction treats
   a large contact or via array as a single contact. The mcon and via arrays are drawn in groups,
   and a solid array in a pad head raised the figure to 82 ohm again, so the gaps stay.

Coupling counted twice
   The resistance pass counted the coupling capacitance about twice (7.5 pF against 4.1 pF), so
   the capacitance is taken from a capacitance-only pass.

Floating nets in the extraction
   Floating nets and unparsed units made the operating point singular, and ngspice fell back to a
   slow transient one. Floating nets get 1e12 ohm to ground and the units are read.

Short series bar
   The 2 dB pad's series bar of 0.25 um broke Magic's poly.3 rule (0.33 um). The re-sized T bars
   have a 0.5 um body.

Leg riser across both series heads
   On the 60 um T bars of the 1 and 2 dB pads, the metal riser from the shunt leg to the centre
   head was as wide as the leg and overlapped both outer heads, which shorted both series bars.
   pex found 14 poly resistors against 18. The riser is narrowed between the heads.

Leg risers over strap markers
   The pi pads' leg risers lay over the marker of a strap, and one reached into the next pad, so
   Magic extracted those straps at the wrong size. Only lvs on a copy found it, because the
   extraction writes the straps back at their drawn size. The risers are 1.5 um wide beside the
   RF line.

Series resistance of the drawn core
   The extracted core had 37.3 ohm from RFA to AIN at tt and 42.9 ohm at ss, 85 C, against 19.2 and
   25.0 ohm on the schematic. Met3 over the switch buses, 4 um strap feed lines and a first grouping of
   the contact arrays (from 56.5 ohm) came first. A nodal solve of the extraction at tt then split
   the 37.1 ohm it gave into 8.5 ohm of channels, 3.4 of poly bodies, 3.0 of straps, 10.9 in the T
   pads' heads and centre nodes (the contact rule gives 4.0) and 10.8 in the five conducting
   switches' strips. Feeding the switch buses' met2 and met3 from where the feed line lands, widening
   them by 2 um and cutting the finger mcons back to the 70 % of each strip nearest its own bus left
   34.5 ohm at tt and 40.0 ohm at ss, 85 C. The row stays open.

Contact heads as Magic extracts them
   Magic merges a contact array into one contact at its centre, so the poly from the body edge to
   the middle of the rows counts as well. One 5.45 um segment head extracts at 45.6, 8.81, 8.66 and
   9.19 ohm with one to four rows, where 152 ohm a contact gives 9.5, 4.75, 3.17 and 2.38. Rows
   drawn apart read 15.0 ohm, and metal spread 5 um outward 8.38. No drawing agrees with the rule,
   and each T pad segment head comes out 5 to 5.5 ohm high.

Tub junctions counted twice
   Magic gives each switch cell's tub-to-substrate and tub-to-well junctions as plain capacitance,
   and layout/extract.py added the tub diodes as well. The extraction lost 0.62 dB to the tubs where
   the schematic loses 0.29 dB. The plain capacitance is dropped where the diodes stand for it
   (S21 of the core alone at tt, -5.61 to -5.35 dB).

Bus straps short of the feed line
   The met2 and met3 over the series switches' buses stopped 4 um above where the feed line lands, so the
   current climbed through the met1 bus (0.41 ohm for each 500 um cell). They now reach the feed line.

Drain-to-source capacitance of the finger metal
   A lone 500 um switch cell extracts 81 fF from drain to source, from its interleaved met1
   fingers, which the schematic did not hold. It is 56 fF with the shortened mcons. The 80 fF
   couplings between RF nets and strap nets of the first extraction were this capacitance, not
   metal crossings, and no crossing couples more than 20 fF. Put into the switch schematic at
   0.11 fF per um with the old pads, it moved the states rows at tt from 0.22 to 0.39 dB RMS error
   and 1.96 to 5.09 deg RMS phase and the trim from code 11 to 14, and at ss, 85 C to 0.53 dB with
   the trim at 15. The switch schematic now carries 0.111 fF per um plus 0.13 fF, fitted to Magic's
   extraction of lone cells of 15 to 500 um, and the pads were re-sized with it (legs of the T pads,
   the 16 and 8 dB series bars and their phase capacitors).

Finger capacitance from li1
   Cutting the met1 overlap of the fingers took a 500 um cell only from 56 to 40 fF (0.080 fF per
   um, 7 % more on-resistance), and one mcon a strip to 36 fF (52 % more). Most of what remains is
   the li1 strips on both sides of every gate, 0.27 um apart along the whole finger, about
   0.062 fF per um in Magic's model. None of the splits beat the 70 % cover on Ron times Coff at
   ss, 85 C (930 fs), so that cover stays.

T pad series elements in metal
   Met1 series elements (5 um by 40 um, 0.99 ohm, no contact in the path) brought the extracted
   series resistance to 25.3 ohm at tt and 31.9 ohm at ss, 85 C, and the core's extracted S21 to
   1.16 dB below its schematic's. The specification asks for res_generic_po resistors in every pad,
   so the series elements stay poly bars, now 75 um wide and 0.5 um long, 0.98 ohm with their
   straps, which gives 30.6 ohm at tt, 35.9 ohm at ss, 85 C, and a gap of 1.94 dB (core.toml and
   the scratch deck of the core alone at tt).

Extraction that changed from run to run, and its operating point
   The reduced network of the core had 44,554 to 44,714 resistors in four runs of the same drawing,
   and ngspice took about 50 s to read it. Magic numbers the nodes of its resistance extraction
   differently in each run (the capacitance-only pass repeats exactly), and the reduction eliminated
   nodes only up to twelve neighbours, in an order that followed those numbers. Reading took so long
   because each of the 1,149 fingers was its own kit transistor (about 30 s for the transistors
   alone). That netlist's operating point also put 0.60 V on the p-wells of two switches of the open
   arms (the false operating point above): with a nodeset of 0 V its series figure at tt moves from
   30.62 to 30.84 ohm. Each net's capacitance sat on one of its nodes, and the node chosen moved the
   core's S21 at 2.4 GHz by 0.3 dB. layout/extract.py now eliminates every inner node of a net,
   names the kept nodes from the drawn place of their device, merges the fingers of each switch
   into one transistor of m fingers with their mean diffusion, and spreads each net's capacitance
   over its kept nodes as extresist spreads it. Runs of the same drawing give the same netlist or
   differ in the last of six digits of a few values (520 nodes, 3,030 resistors, read in about 3 s).
   At tt the series figure is 30.84 ohm with every finger its own device (nodeset) and 30.81, 30.80
   and 30.79 ohm with 10, 50 and 100 fingers merged, and the core's S21 at 2.4 GHz -4.720 dB with
   10 and -4.726 dB with 100 (scratch decks of the core alone between 50 ohm ports).
   tests/test_extract.py holds the reduction to a hand-written case.

Pruned links and split finger terminals in the reduction
   A first version of the new reduction dropped every link under 1e-4 of both its nodes'
   conductance. Near-shorts (Magic's zero-ohm links, read as 1 mohm) make a node's total huge, so
   all the weak links out of a shorted island were dropped together and islands came loose: the
   series figure read 27.7 ohm and an open arm's nodes sat at 217 to 540 mV. Nothing is pruned now.
   The first finger merge joined a run's terminals by their place in the device line, and since
   neighbouring fingers swap drain and source, each net's terminals fell into two groups and the
   merged device reached only one: 31.2 ohm against 30.8. Terminals are now joined by net.

The macro's rows on the extraction
   With the core's layout key in signoff/snostep.toml, each operating point of the whole circuit
   took about 0.73 s against 0.15 s on the schematic (matrix fill 6,450 against 1,460), one states
   run 359 to 540 s against 74 to 117 s, and p1db at tt ran past 30 minutes; the drawn core's loss
   clamps the trim at tt (code 33.6 wanted). The key is not kept until the series resistance comes
   down (signoff/pending, core_extraction).

Return loss against series resistance
   Lower T series resistance lowered the return loss further, because the legs then set more of
   each step: 0.6 ohm elements gave 6.84 dB at tt and 0.99 ohm elements 6.99 dB.

Series resistance of the redrawn core
   The core was drawn again with a 10 um RF line on met1 to met5, via stacks at every element, the
   diffusion contacts left to the nfet model and the bottom arms mirrored about the AOUT line. At
   today's sizes (250 um arms) the first drawing extracted 42.9 ohm at tt and the new one 33.3 ohm,
   against 24.3 ohm on the schematic and the 26 ohm row (signoff run signoff/core.toml: 27.1 ohm at
   ff_cold to 40.3 ohm at ss_hot). Three sizings were fitted on their own extraction: 40 um T bars
   (33.2 ohm at tt, 40.1 at ss_hot, kept), 80 um T bars (27.2 ohm, but each T pad gained 58 fF and
   the reference return loss at tt fell to 10.3 dB), and 80 um bars with 400 and 500 um bypasses and
   a 350 um input arm (24.2 ohm at tt, 29.4 at ss_hot, 5.03 dB passive loss, but 9.6 dB reference
   return loss after refitting the pads). The switches set a floor (6.8 ohm an arm, 2.0 to 2.9 ohm a
   bypass) and the heads add about 1.8 ohm a T pad over the schematic, while every ohm bought with
   width costs shunt capacitance that the port inductor cannot absorb. The row stays open.

Bottom arms shorted to the rail
   The first placement of the mirrored bottom arms ran the legs' met3 rail across their buses, so
   every bottom-arm net read 567 ohm to vss. The next one left the RFB bleed resistor floating.
   lvs of signoff/core.toml found both, and the legs' rail now stops short of the bridge.

Stacked bypass feed
   Carrying the pi pads' right bypass feed on the whole met1 to met5 stack broke the met5 and the
   wide-met3 spacing rules beside the line, so that feed keeps met1 to met2.

Gap between two pads
   One phase capacitor size (8.928 um against 8.93 um) left the end of the 2 dB pad's first strap
   touching nothing, because of a rounding gap between the 8 dB pad and the next lead, and the
   series figure read 2,028 ohm. layout/extract.py now stops on a strap end that touches no other
   element.

Pads fitted at one corner
   Pads fitted on the extraction at tt alone gave 0.496 dB RMS error at ss_cold and a reference
   return loss of 11.80 dB there, because the resistor corner moves the pi steps by 13 to 15 %. A
   fit over the four corners on the first drawing predicted 0.18 dB at tt but read 0.488 dB with a
   -0.30 dB step on the redrawn core, where a longer shunt leg changed more than its bar. The kept
   sizes were fitted on the redrawn core's own extraction at all four corners.

Reference return loss at the slow and fast corners
   With the port inductors the reference state reads 12.57 dB at tt, but 11.20 dB at ff_cold,
   11.67 dB at ss_cold and 11.88 dB at ss_hot against the 12 dB budget (states in the CI run,
   extracted core). 250 um output arms gave 11.28 and 11.80 dB at ff_cold and ss_cold, 200 um ones
   11.75 and 11.87 dB, and the 80 um bar variant 9.5 dB; bo went back to 250 um for the direction
   difference (below). Causes,
   from each cell's pi equivalent: AOUT's conductance and capacitive susceptance at a fast corner,
   about 1.37 pF along the path (without the tub junctions the core alone reads 14.8 dB at tt),
   and a spiral about 10 % larger than this capacitance wants.

Direction difference on the extraction
   With both output arms at 200 um, forward minus reverse gain read -0.16 to -0.26 dB over the
   sixteen supply and temperature points of the trim bench (whole CI run of that tree, 9 of 16
   outside +-0.2 dB, worst at ff_cold, 85 C, 1.62 V). Each direction then had one 250 um and one
   200 um conducting arm, so the offset came from the rest of the path (the pads and a spiral on the
   stage's input side forward and on its output side in reverse, and which open arm loads MID and
   rfb'); it was not split further. bo went back to 250 um: -0.09 to +0.08 dB at tt, ss_cold and
   ff_cold (trim by hand at each), for a reference return loss at ff_cold of 11.20 dB against 11.65.

Couplings moved to ground
   Putting every coupling capacitor under 2 fF onto vss at both ends cut the extraction's
   capacitors from 1,597 to 529 and a 30 ns transient of the whole circuit from 12.6 to 7.7 s, but
   moved the trim from code 23.3 to 26.4 (states at tt), because the floating wells and tubs follow
   the RF line and a coupling to them is not a load. The couplings stay as extracted.

Pads drifting with supply and temperature
   The pads were fitted at the four locked corners, where slow transistors run only at 1.62 V and
   fast ones only at -40 C. At the other crossings of supply and temperature the RMS error read
   0.83 dB at ff, 85 C, 1.62 V, 0.66 dB at ff, 85 C, 1.98 V and 0.51 dB at ss, -40 C, 1.98 V
   (states, extracted core). The shunt legs' and bypasses' on-resistance followed VSW, an
   RC-filtered VDD, and temperature. Between ff, -40 C, 1.98 V and ff, 85 C, 1.62 V the T bits
   moved by 0.03 to 0.04 dB and the 4, 8 and 16 dB bits by 0.23, 0.26 and 0.47 dB (states), the
   31.5 dB state of the passive path from RFA to AIN went from 32.07 to 30.60 dB (ideal gate
   levels), and a 100 um switch from 4.9 to 10.1 ohm (kit model in the extraction's form). The
   shunt switches now turn on at VLEG, which the leg servo sets so that their on-resistance is a
   fixed ratio of res_generic_po, and the pads were refitted over every crossing. Three gate levels
   were tried first on a copy of the macro with ideal sources (states at the twelve crossings, worst
   RMS error about the mean of all points): a level tracking poly for the shunt legs and the
   bypasses 0.27 dB, but the bypasses' loss in the reference path rose at tt; the same for the
   shunt legs alone 0.30 dB, kept; and a supply-independent level with a temperature slope of
   2 mV/K for every switch 0.50 dB. What remains is a process spread: at equal on-resistance the
   pads attenuate more at ss than at ff. On the passive chain at tt, swapping the capacitor corner
   from low to high moves the 31.5 dB state by 0.5 to 0.7 dB, and a 100 um switch is off at 32 fF
   at ff and 39 fF at ss. The fit balances ss against ff.

Refit on the former extraction
   The first refit, made in the cascade model on the extraction of the former sizes, predicted
   0.29 dB but read 0.68 dB at ff_cold on its own redrawn core, because the shorter leg bars'
   heads and the larger phase capacitors moved the extraction. Two more rounds of fitting on the
   newest extraction gave 0.46 and then 0.36 dB, the sizes kept. A fit that weighted the worst
   point more moved the worst error between ss and ff without lowering it.

Gain stage and trim DAC
-----------------------

Supply ripple through the feedback path
   The load resistor puts VDD ripple on the drain, and the feedback capacitor carries it to the
   gate, which gave sidebands of -43.5 dBc at tt. An NMOS on the cascode node whose gate is coupled
   to VDD cancels most of it (-54 dBc at tt). At ss, -40 C its gm falls to half of 1/R, and the
   sidebands are still -41.9 dBc there.

Feedback taken after the output coupling capacitor
   mu fell to 0.54 to 0.74 at 30 to 40 MHz, because the coupling capacitor and the feedback
   resistor made an RC phase-shift loop. The feedback is taken from the drain.

Finger width outside its model bin
   A multi-finger device (w = 4 um, nf = 2, l = 1 um) stopped ngspice with a fatal "Dsub negative"
   error, because the model bin is chosen by total width and the finger width fell outside it.
   Every multi-finger device uses 7 um fingers.

Compression read from a compressed reference point
   P1dB read about 0.8 dB optimistic when the small-signal gain was taken at -20 dBm, where the
   stage was already 0.2 dB compressed. The sweeps start at -25 dBm or lower.

Trim step at the lowest code
   A DAC base of 14 gave a 0.28 dB step from code 0 to 1, because the gain slope against ln(I) is
   largest at low current (4.1 dB per neper at tt). The base is 16.

Input match of the gain stage
   In the whole circuit the input side was capacitive (35.7 - j28.3 ohm at RFA in the forward
   reference state at tt), and the return loss was 8.4 dB. The stage now runs 12.6 mA at code 8
   (mirror ratio 70) with a 47 ohm load and a 125 ohm feedback resistor, and the feedback
   capacitor's bottom plate sits on the drain. This gives 10.3 dB at tt.

Smaller input coupling capacitor
   Shrinking the input coupling capacitor to 60 um square lowered the forward return loss at tt by
   0.8 dB, because its series reactance grew by more than its bottom plate saved. It stays 90 um.

Output match at ff, -40 C
   With 9 ohm in series with AOUT and the lower feedback resistor, the trim picked code 10 at
   ff, -40 C, the forward match at RFB fell to 8.4 dB and the attenuation stopped being monotonic
   (-0.018 dB). The series resistor is 10 ohm, which restores monotonicity by a thin margin.

Narrower input device
   A narrower input device at the same current lost 0.7 dB of gain for 0.4 dB of return loss.
   The width is kept and the current raised instead.

Resistor ratio for the temperature slope
   The reference's resistor was to be a mix of res_generic_po and res_high_po, so that the gain
   rises hot by the switches' loss. The kit gives the two +884 and about +500 ppm/K, which is at
   most +0.2 dB from 27 to 85 C, while the whole macro needs the amplifier current at 0.70 and 1.37
   times its 27 C value at -40 and 85 C (tt, ideal bias). The DAC now subtracts Vsg/R from its
   input, which steepens the law. The second review of the bias found that this shaping is
   steepest at ss and shallowest at ff, the reverse of what the path needs.

Standard PMOS without cascode room
   A pfet_01v8 needs 1.19 V of gate-source voltage at tt and 1.29 V at ss, -40 C, which leaves no
   room for a cascode at 1.62 V, and the first cascoded chain's current rose 13 % over the supply.
   The reference and DAC mirrors are pfet_01v8_lvt.

Small reference pair
   A small loop pair in the reference gave a trim sigma of 3.15 codes over the 30 mismatch
   samples. A pair four times larger, a one-unit output and an eight-unit DAC input give 1.35.

Too many gain-device fingers
   An 84-finger gain device made the input too capacitive, so it went to 70 fingers with a 132 ohm
   feedback resistor. Once a 10 ohm gate resistor isolated the gate capacitance from AIN, the
   device went back to 84 fingers for gm at the headroom of ff, 85 C, 1.62 V, and the feedback
   resistor rose to 150 ohm to recentre the trim (spice/amp.spice).

Supply slope and ripple
   Filtering the DAC's supply slope left the ripple sidebands at ss, -40 C unchanged (-42.98 and
   -42.95 dBc), so the ripple canceller of the gain stage is the limit there.

Gain at ff, 85 C
   Three bias versions missed the gain row at ff, 85 C, 1.62 V: -1.19 dB (res_high_po loop with a
   27 kohm shaping resistor), -1.36 dB (36 kohm) and -1.10 dB (0.15 um loop, 30 kohm), and the
   kept version reads -1.24 dB on the old pads (trim, ff_cold, schematic). At ff the stage's gain at
   fixed current falls 0.63 dB from 27 to 85 C on top of about 0.46 dB more path loss, and making
   that up needs about 1.6 times the current, for which the 47 ohm load has no headroom at 1.62 V.

Bias mode slowed by the Miller effect
   Under drive the gate's dc settled with about 220 ns, not the 80 ns that the bias resistor and
   the coupling capacitors suggest, because the feedback capacitor is multiplied by 1 + gm*RL at
   the gate. At ss, -40 C, reverse, -4 dBm in, the output read -6.07 dBm at 3 ns and -4.74 dBm
   after 1.15 us. The feedback capacitor is now 2.6 pF and the bias resistor 454 ohm, which gives
   22.9 ns under the same drive (output within 0.007 dB between 5 and 10 time constants).

Smaller coupling capacitors cost match
   Shrinking the input coupling capacitor with the feedback one made AIN more capacitive, and the
   return loss at tt fell to 6.3 to 6.7 dB. The input capacitor stays 16 pF.

Gate resistor noise
   A 40 ohm resistor in series with the gain device's gate made AIN resistive enough for 9.5 dB of
   return loss at tt, but the noise figure rose to 10.96 dB. It is 10 ohm.

T feedback network
   Splitting the feedback resistor into a T with a shunt MIM at its midpoint gave 0.4 to 0.9 dB
   more gain and 7.2 to 7.8 dB of return loss. It was not kept.

Return loss against the core's capacitance
   With ideal amplifier ports, a four-port model of the core at tt needs AIN and AOUT near 26 to
   30 ohm with an inductive part of up to 15 ohm for 12 dB at both ports, and below about -7 ohm
   of reactance at AIN even 10 dB cannot be reached. The stage's AIN is about 37 - j16 ohm, set by
   the gain device's gate capacitance, and an inductorless shunt-feedback stage does not leave that
   without a noisy gate resistor. The return-loss rows stay open.

Reverse compression at ss, 85 C
   The reverse output P1dB read -8.06 dBm at ss, 85 C, 1.62 V (settled). On the gain stage alone a
   1.8 V supply gave 1.35 dB more, and under drive the rectified current pulled the drain's dc down
   by about 80 mV, so the cascode and the gain device both reached the triode edge at the bottom
   of the swing. A cascode gate 40 to 80 mV lower gained 0.35 dB at a fixed code but cost 0.11 dB
   of gain, so the trim rose a code and the net was 0.07 dB. A 1.5 times wider cascode lost 0.7 dB.
   A 0.4 pF drain capacitor gained 0.65 dB but took the forward minus reverse gain to -0.20 dB, and
   a 7.5 ohm output resistor took the return loss at tt to 7.46 dB. A PMOS drain bleed mirrored from
   the DAC's current, then carrying about an eighth of the stage current past the load, took the
   figure to -7.21 dBm (p1db at ss_hot).

Supply ripple through the drain bleed
   The bleed's output conductance adds to the load's path for VDD ripple, and the sidebands at ss,
   -40 C went from -43.6 to -42.7 dBc. A ripple canceller of 70 fingers and a four times larger
   cascode gate capacitor gave -44.3 dBc, and 84 fingers -44.95 dBc (ripple at ss_cold). With an
   ideal bias current the gain stage alone reads 1.6 dB better, so part of the rest comes through
   the DAC and the reference, and filtering it in the gain stage would slow the bias that the
   compression bench settles.

Gain lost to the pads' refit
   The pads refitted over the supply and temperature crossings added 48 fF along the reference
   path and 0.03 dB of passive loss (budgets at tt, 4.96 to 4.99 dB). With the trim clamped at
   code 15, the reference-state gain fell by 0.03 to 0.04 dB at every point of the trim bench, and
   three points that had held went outside 0 +- 0.75 dB: ff, -40 C, 1.62 V forward -0.762 dB
   (-0.730 dB before), ss, 85 C, 1.98 V forward -0.776 dB (-0.734 dB) and tt, -40 C, 1.8 V
   reverse -0.760 dB (-0.731 dB); tt, -40 C, 1.98 V reverse read -0.749 dB (signoff sim of trim
   at each corner, extracted core). On copies of the macro, each with trim at every corner and
   supply and temperature point, the reference state at each corner, p1db at ss_hot and ripple at
   ss_cold: a 49.4 ohm load alone gained 0.13 dB but took the reverse P1dB at ss_hot from -9.13
   to -9.75 dBm, because the drain sat lower; a 1 ohm smaller output resistor gained 0.09 dB but
   took the reference return loss at ff_cold from 11.24 to 10.92 dB; a 154 ohm feedback resistor
   gained 0.10 dB but took the reference return loss at tt from 12.10 to 12.02 dB; the 49.4 ohm
   load with 24 bleed fingers held the P1dB (-9.14 dBm) but left the ripple at ss_cold at
   -45.01 dBc, and the same bleed at 0.75 um length read -44.85 dBc. Kept: a 49.3 ohm load, a
   151.4 ohm feedback resistor and 23 bleed fingers, which hold the drain's DC within 2 mV at ss,
   85 C, code 13 (amp block bench): the four points read -0.651 to -0.667 dB, the reverse P1dB at
   ss_hot -9.18 dBm and the ripple at ss_cold -45.03 dBc.


Benches
-------

Duplicate subcircuits in the command benches
   Listing every leaf cell in a command bench gave each parent its own copy of its children, and
   ngspice's parameter substitution broke on the repeated definitions of the switch cell. The
   command benches list only the top-level blocks, which carry their children once.

Function run at a fixed 5 ps step
   The first function deck set a 5 ps step for the whole 12 us run, because ngspice takes the
   print step as the largest step. A sine source does not hold the step either (seven points a
   cycle were seen). The carrier is a PWL cycle repeated after the power-up, so its corners are
   breakpoints, and the func deck takes 3.3 minutes at tt. Relative attenuation agreed with a 2 ps run within
   0.001 dB at 16 dB.

Compression read before the bias had settled
   The power sweep measured each level 2.5 ns after the operating point, while the gain stage's
   gate bias settles far more slowly under drive. At ss, -40 C, reverse, -8 dBm in, the compression
   read 0.95 dB in that window, 0.89 dB at 200 ns and 0.82 dB at 390 ns. A fast scan now finds the
   knee, and a staircase of levels about it, each held for five of the slowest bias time
   constants with the state carried over, gives the figure from a window at the middle and at the
   end of each hold.

Compression point drawn from the small-signal level
   The settled staircase held three levels from the scan's 1 dB point upward. At 31.5 dB the
   settled gain had already grown by 1.35 dB at the first held level (14.72 dBm in at tt), so the
   1 dB point was interpolated between it and the -10 dBm reference level, 25 dB apart, and read
   8.43 dBm (5.12 dBm at ss, 85 C). The attenuator's levels now start 4 dB below the scan's point,
   and held levels are added 2 dB apart below or above until two neighbouring held levels bracket
   the 1 dB change. The same state at tt reads 13.98 dBm (ip1db bench, schematic). In reverse at ss,
   85 C the first held level of the output P1dB had already compressed by 1.01 dB, and the two
   levels added below it put the point between held levels 2 dB apart (p1db at ss_hot).

Compression runs too long for CI
   With each held level at five time constants, p1db took 1,037 to 1,232 s a corner in the last
   whole run on the schematic, and the extraction slows every transient by about 1.9 times (ripple
   at tt 191 s on the schematic, 362 s on the extraction). Each level after the first now starts
   from the settled bias of the level 2 dB below and is held for three time constants, and both
   windows end the hold one time constant apart. At tt on the schematic the output P1dB moved by
   -0.006 dB forward and -0.005 dB reverse, the two windows differed by at most 0.009 dB at any
   level, and the run took 129 s against 197 s.

Every operating point by gmin stepping
   Each operating point of the whole circuit failed its direct Newton attempt and ended in dynamic
   gmin stepping, so each of a states run's 128 S-parameter points paid for both. The configuration
   now skips the direct attempt (noopiter) and runs on KLU: eight states gave the same S-parameters
   to 1e-11 in 0.84 s against 2.3 s, and every bench at tt printed the same figures, except the
   model's own predictions, which moved by at most 0.004 dB. KLU breaks .noise, so the noise decks
   set the sparse solver again.

Time step of the compression runs
   At ss, -40 C, reverse, -4 dBm in, a 20 ps step read 0.08 dB more compression than 10, 5 and 2 ps,
   which agree within 0.01 dB, and 40 ps read 0.25 dB more. The compression runs use 10 ps.

Direction change inside one function run
   The function run changed DIR between the forward and the reverse holds. The change kicks the
   dc of AIN and AOUT, and the gate bias of the gain stage recovers far more slowly than a 40 ns
   hold, so the first reverse code read 1.31 dB low at the middle of its hold and 0.63 dB low at
   its end (func at tt). Each direction now runs from its own power-up, and the two windows agree
   within 0.03 dB.

Braced parameter in a b-source product
   A b-source written as v = {1-reverse}*v(gate)*v(carrier) gave v(gate) alone, so the forward
   carrier never reached the port. ngspice drops the rest of a product that begins with a braced
   parameter. The direction now reaches the sources as node voltages.

Attenuator compression point
   At 31.5 dB the attenuator expands rather than compresses, because the off bypass switches open
   up at large swing, so a compression search found no point. The stretch figure is the input
   power at which the gain has moved by 1 dB either way.

Hand runs outside signoff's ngspice settings
   A copy of the ripple deck run by hand at ss_cold read -46.60 dBc where the whole run reads
   -44.91 dBc, and so did the whole run's own deck and cells run again by hand. signoff runs
   ngspice with its own start-up file (HSPICE compatibility, ten digits in the records); with
   it, the hand run gives -44.91 dBc again. Hand runs of the benches now take that file from a
   signoff sim folder (its spice/.spiceinit, by HOME). The core-alone S21 decks give -4.726 dB on
   the extraction either way, and the schematic reads -2.98 dB with the file and -2.96 dB without.

Constant-gm reference
---------------------

Model bin failure at l = 20 um
   The start-up sense pull-up was first drawn as a pfet_01v8 of l = 20 um. At ss the
   kit's model bin for that length has a negative Pclm, and ngspice stops with a fatal
   error. The device is now l = 8 um.

Supply ripple through a plain mirror
   With l = 1 um devices and no decoupling, 50 mVpp of 10 MHz on VDD moved the output
   current by 0.73 % at tt. The loop gain of the beta multiplier (about 0.75) multiplies the
   output-conductance errors of the pair and the mirror by about four, and the PMOS gate did
   not follow VDD at 10 MHz. The devices are now l = 2 um, the PMOS gate is decoupled to VDD
   (10 pF) and the NMOS gate to VSS (5 pF), and the output is cascoded, which gives 0.13 %.

Large output device
   An output PMOS of w = 120 um, l = 4 um made the ripple worse (0.45 %), because its drain
   junction and gate-drain capacitance couple VDD straight into the output. The output devices
   are kept moderate and the cascode small.

Cascode gate at a fixed level
   A cascode gate held at a fixed level cannot keep both output devices saturated at 1.62 V,
   since a pfet_01v8 needs 1.2 to 1.3 V between gate and source there. The cascode bias is
   ratioed from the core instead and sits near VSS, which leaves 0.24 V across the output
   device at ss, 1.62 V, -40 C.

Leg servo
---------

Replica in the many-finger form
   The first law for VLEG came from a switch of w = 100 um, nf = 20. The core's extraction gives
   its switches as 5 um devices with a multiplier, whose on-resistance at ff, -40 C and 1.16 V reads
   10.8 ohm against 8.1 ohm in the nf form, so a law from the nf form left the fast corner's 31.5 dB
   state about 0.5 dB low at -40 C against 27 C (passive path, ideal gate levels). The replica and
   the servo's bench use the extraction's form.

Bridge fed from VDD
   With the bridge fed from VDD, the replica's drain voltage followed VDD while its overdrive
   moved with the corner, and its reading above a switch at 0 V ran from 2.4 to 5.8 %: the pad
   switch's ratio to poly spread from -1.92 to +1.91 % over the corners and crossings. The bridge
   now hangs from a follower on VLEG, so the drain voltage scales with the overdrive: -0.63 to
   +0.28 % (leg_servo in the CI run).

Offset of the servo's op-amp
   The first op-amp met every corner figure, but its mirror devices gave 10 to 18 mV of offset in
   a Monte Carlo check against a 25 mV bridge signal. With a pair of 320 um2 a device, a mirror of
   100 um2 and the replica as one instance of two fingers, VLEG still spread by 15.7 mV sigma at tt,
   2.9 % sigma of on-resistance with one sample at -7.2 % (30 samples by hand, the kit's mismatch
   on), and at ss_cold one of the 30 fixed-seed samples of states read 0.55 dB. The pair is now
   1,280 um2 a device, the mirror 400 um2 and the replica two instances, each with its own draw:
   8.6 mV sigma, 1.6 % sigma, worst -3.5 % in the same check, and the reference bar was shortened
   by 0.7 % to hold 13.3 ohm at tt.

Slow turn-on of the legs
   With 0.84 um pull-ups on VLEG the function run at ss_cold read code 32 8.3 dB short in the middle
   of its 40 ns hold and still 0.7 dB short at its end (func), because VLEG is 1.14 V there, which
   leaves the pull-up little drive, and the leg's gate settled for over 40 ns. A pull-up of 4 um
   still left the on-resistance 8 % high 18 ns after the edge, 8 um 3 %, so the pull-ups are 8 um
   and the function runs hold each code for 60 ns, after which the two windows agree within
   0.07 dB.

Larger VLEG capacitor
   Doubling VLEG's capacitor to 72 pF halved the dip of a code change (8 to 10 mV at tt for 485 um
   of legs), but cut the loop's phase margin to 57 deg at ff_cold and stretched its start-up to
   9.3 us at ss_hot, and the function run's windows still differed by 0.2 dB at ss_cold, since
   that came from the gates. The capacitor stays at 36 pF.

Switch drivers
--------------

Two inverters a gate line
   The first drivers after the logic moved into standard cells were two inverters on VSW for each
   gate line, so that each line kept the polarity of its logic output. The 34 extra devices made
   every transient of the whole circuit slower: func at tt took 178 s against 153 s with the
   former transistor gates (two runs side by side), and the whole sign-off run took 2,576 s in a
   clean clone. The logic now gives the complement of each gate line, each driver is one
   inverter, and the two arms that conduct together share their lines, so the logic has 13 cells
   and the drivers 13 inverters where there were 17 cells and 34 inverters. func at tt takes 137 s
   and ripple at tt 258 s (ripple took 276 s with the former gates and 336 s with the two-inverter
   drivers), with the same figures within 0.003 dB. In the whole run, mu at code 15 moved from
   1.058 to 1.054 at ss_hot with the shared lines.

Level check counting whole vectors
   The drivers testbench first indexed a shell list variable (`expect_$out[state]`) in the
   ngspice control language, so each check compared whole vectors and the error count was
   wrong. Each row is now copied into a vector before it is compared.

Control logic
-------------

Delay cells as port buffers
   The stock flow's port buffering chose sky130_fd_sc_hd__clkdlybuf4s15_1 for the ports of the
   control logic, which took about 1 ns of the 2 ns pin-to-pin budget. flow/config.mk names
   sky130_fd_sc_hd__buf_2 for the port buffers.

Unknown check on a function result
   In Icarus 13, $isunknown() applied to the return value of an automatic function came out wrong
   after a failed check. The testbench reads the outputs through a continuous assignment and checks
   that net.

Fanout count of the timing session
   OpenROAD's sta::max_fanout_violation_count crashed (signal 11) when no fanout limit was set.
   Neither the SDC nor the Liberty sets one, so the flow script leaves that count out of its
   violations.

Model
-----

Floating buffer inputs in the model's cell deck
   Once the control logic moved into its own cell, the model's cell deck still took only the
   drivers from the top level, so the buffers onto VSW had floating inputs. Their crowbar current
   pulled VSW down through its filter resistor, the conducting switches lost gate drive, and the
   model's forward RMS error read 0.281 dB against the transistors' 0.093 dB, with trim code 15
   against 13 (model at tt). The deck now takes the logic with the drivers, and reads 0.096 dB and
   code 13.
