Design review
=============

The plan was reviewed before circuit work by reviewers who had no part in it, and the findings below
changed it. R1 to R10 came from that review. C1 and C2 came from a second reading of the plan and were
checked against the circuits once they existed. Every figure here is from the schematic at tt unless a
corner is named. "signoff run" means the whole sign-off run of this tree, and a bench name refers to
its log at that corner.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 33 28

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - covered by, with the figure
   * - R1
     - Series resistance of the T pads, bypass switches and arm in the reference state breaks the
       RFA return loss and the accuracy.
     - high
     - T series resistors kept below their matched values, with the shunt legs setting the steps.
       Pads sized in the whole 64-state cascade, with the switches' Ron and Coff and the estimated
       metal resistance.
     - bench/pads.sp: 19.6 ohm from RFA to AIN at tt (budget 20), 26.5 ohm at ss, 85 C (budget 26,
       missed). states: rms_error 0.36 dB. Reference-state return loss 10.4 dB forward, 11.1 dB
       reverse (row return_loss_reference, 12 dB, pending, see C2).
   * - R2
     - mu falls below 1 between 20 and 100 MHz, where the coupling capacitors leave the ports nearly
       lossless.
     - high
     - 2 kohm bleed resistors from RFA and RFB to VSS, feedback capacitor as large as the coupling
       capacitors, mu swept from 10 MHz.
     - stability at code 15, 10 MHz to 20 GHz, reference and 31.5 dB states: mu_min 1.059 at tt,
       1.053 worst over the four corners (ss_hot).
   * - R3
     - A linear DAC cannot give the trim range in 0.25 dB steps, and a straight-line interpolation
       is biased.
     - high
     - The DAC scales the current by (16 + code)/(16 + 8). The base is 16, not 15, because the slope
       of gain against ln(current) is largest at low current. The trim interpolates against
       ln(16 + code) and rounds.
     - tests/test_trim.py on a known log law. trim at tt: code 11, slope 2.80 dB per neper, step 0.10 dB
       at the chosen code, residual after rounding -0.04 dB, range -1.38 to +0.66 dB about code 8.
       The upper end is short of +1.0 dB because the gain flattens at high current.
   * - R4
     - The bypass switches' off capacitance gives the pi pads a phase lead of 5 to 16 deg.
     - high
     - A MIM capacitor across each shunt leg resistor of every pad, in series with the leg switch's
       Coff in the reference state, sized from the switch cell's measured Coff.
     - bench/switch.sp: Coff 95 fF for the 300 um bypass switch. bench/pads.sp: relative phase
       -0.96 to 0.45 deg over the six bits. states: -0.84 to 0.75 deg with the whole circuit,
       rms_phase 0.93 deg.
   * - R5
     - Forward minus reverse gain and the switch drift use up the gain row at ss, 1.62 V, 85 C.
     - high
     - Forward minus reverse held to 0.2 dB and printed at every point.
     - row direction_difference: -0.07 to +0.02 dB over all corners, supplies and temperatures
       (signoff run). The drift is not held yet: gain_fwd and gain_rev reach -1.55 dB at
       ff, 85 C, 1.62 V (pending).
   * - R6
     - Amplifier headroom is worst at ss, 85 C, and compression at ss, -40 C.
     - medium
     - Headroom sized at ss, 85 C, code 15, 1.595 V. Compression is current-limited at ss, -40 C
       and is not met yet.
     - bench/amp.sp by hand at ss, 85 C, code 15, 1.595 V: drain drop 0.88 V (budget 0.9). p1db: op1db_rev -5.0 dBm
       at tt, -8.8 dBm at ss, -40 C (pending).
   * - R7
     - 12 dB of amplifier return loss at every code and corner cannot be met.
     - medium
     - Return loss judged at each corner's trimmed code. states runs the trim search first.
     - states at every corner (see C2).
   * - R8
     - The start-up time goes negative on a slow ramp.
     - medium
     - ready_us is measured from VDD or EN at its level to the current's last exit from its 2 %
       band, 0 if already inside, and a current that never settles gives no value.
     - tests/test_measure.py on waveforms that settle early, late and never. startup: 5.7 us at
       tt, 8.5 us worst (ss, 85 C).
   * - R9
     - The CPU time was undercounted and the longest run reached the 30 minute limit.
     - medium
     - The function benches keep the carrier off until 12 us, and the carrier is a repeated PWL cycle
       whose corners hold the time step under the carrier only.
     - func 3.3 minutes alone at tt, func_tt 7.7 minutes within the whole run. The whole signoff run took 12.5 minutes on 8 cores, with the two faults
       another 1.4 minutes.
   * - R10
     - Kind models runs no DRC or LVS, so the layout checks and the layout fault had nothing to run.
     - medium
     - signoff/core.toml of kind analog, with the core as its one cell.
     - Not built yet: the core is not drawn (signoff/pending, core_layout and core_config).
   * - C1
     - A capacitance-only extraction of the drawn core drops the contact, via and metal resistance
       of the RF path, which is comparable with the small T pad resistors, so a lossy core could
       pass every row.
     - high
     - Every series element and ground return of the schematic carries its estimated contact, via
       and metal resistance as a kit metal resistor (0.3 ohm per pad resistor, 0.4 ohm per series
       switch, 0.5 ohm per ground return), and the pads were sized with it. The drawn core must keep
       these as kit metal resistors matched in LVS.
     - Schematic: 3.8 ohm of the 19.6 ohm from RFA to AIN is metal (bench/pads.sp). Layout: not built
       yet (signoff/pending, core_layout).
   * - C2
     - AIN and AOUT cannot both be 35 to 40 ohm with the budgeted load resistor, and return loss
       fails.
     - high
     - 10 ohm in series with AOUT. The case held, and in the whole circuit the input side was also
       capacitive (35.7 - j28.3 ohm at RFA, forward, tt), with 8.4 dB of return loss. The stage now
       runs 12.6 mA at code 8 with a 47 ohm load and a 125 ohm feedback resistor, and the feedback
       capacitor's bottom plate is on the drain. AIN is about 41 - j15 ohm and AOUT about 29 ohm
       plus the 10 ohm.
     - Row return_loss: 10.3 dB at tt over every state (met), 8.5 dB at ff, -40 C (pending).
       Row return_loss_reference: 10.4 dB at tt against the 12 dB budget (pending).

Review of the bias plan, first version
--------------------------------------

The bias of the first circuit was replaced (see L1 and L2 below). The changed section of the plan
was reviewed before it was built by a reviewer who had only the specification and the changed plan,
and who worked by arithmetic and by simulations of single kit devices and small test circuits.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 33 28

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - covered by, with the figure
   * - B1
     - Only the PMOS mirrors of the planned beta multiplier were cascoded, so the drain of the
       0.15 um loop device followed VDD and its DIBL moved the current 28 to 38 % over 1.62 to
       1.98 V.
     - high
     - Both loop NMOS and both PMOS cascoded, the PMOS of pfet_01v8_lvt so that the cascodes fit at
       1.62 V.
     - bench/bias.sp at the four corners and the crossed ones (make block-bias). trim:
       the bias share of the gain swing over supply at tt fell from 0.23 dB to 0.07 dB.
   * - B2
     - A beta multiplier of short devices holds their gm only to within -4.7 % (85 C) and +3.7 %
       (-40 C) at ff with low resistors.
     - high
     - The loop residue is carried in the simulated temperature law of the DAC (see D1), not
       assumed from the square law.
     - trim at every corner, printing the amplifier's in-circuit gain beside the path's loss.
   * - B3
     - A ratio of res_generic_po and res_high_po (about +890 and +500 ppm/K) gives at most +0.2 dB
       from 27 to 85 C, far short of the switches' drift.
     - high
     - The DAC subtracts Vsg/R from its input, which steepens the current's temperature law. The
       second review (D1) found this slope wrong over process.
     - trim (gain_fwd, gain_rev) at every corner.
   * - B4
     - With VSW following VDD the drift budget of +-0.45 dB fails at ss, 85 C, 1.62 V.
     - medium
     - A filtered supply slope in the DAC current cancels part of the VSW share. VSW is still the
       RC-filtered VDD.
     - trim at every corner over 1.62 and 1.98 V.
   * - B5
     - The 1/70 replica and the small loop pair dominate the mismatch of the amplifier current
       (sigma about 9 %), which is 0.25 to 0.3 dB of gain.
     - medium
     - Replica 1/14 of m1, loop pair four times larger, eight-unit DAC input.
     - states, 30 samples at tt: the trim point's sigma fell from 1.8 to 1.35 codes (schematic,
       on the pads before their re-sizing).

Review of the bias as built, second version
-------------------------------------------

The temperature shaping and the supply slope in the DAC went beyond the reviewed plan, and were
reviewed only after they were built, by a reviewer who had only the specification and the plan as
built. Its findings stand open.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 33 28

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - covered by, with the figure
   * - D1
     - The Vsg/R shaping is steepest at ss and shallowest at ff, the reverse of what the path needs
       (current at -40 and 85 C against 27 C: 0.52 and 1.43 at ss, 0.81 and 1.20 at ff, against
       0.78 and 1.28, and 0.62 and more than 1.6 needed). No shaping resistor fits every corner.
     - high
     - The DAC's shaping was reworked with the 0.15 um loop and the DAC's supply slope, and the
       ratios above no longer hold. The DAC's output into the gain stage's replica at code 8 and
       1.8 V is now 0.785 and 1.119 of its 27 C value at -40 and 85 C at tt, 0.814 and 1.156 at ss
       with resistors high, and 0.709 and 1.199 at ff with resistors low (a scratch deck of
       cgm_ref, trim_dac and amp, schematic), so it is no longer shallowest at ff. The gain rows
       still miss at ff, 85 C, 1.62 V for another cause: the constant-gm loop holds gm at its own
       current density, not at the gain device's. At ff, code 8, 1.8 V the gain device's gm is
       160.5, 154.7 and 141.0 mS at -40, 27 and 85 C while its current rises from 10.8 to 14.9 and
       17.6 mA (the same scratch deck).
     - trim: gain_fwd and gain_rev miss at ff, 85 C, 1.62 V (signoff/pending).
   * - D2
     - Because of D1 the current at ss, -40 C is about half its 27 C value, so the reverse output
       P1dB was estimated to fall short of -8 dBm there.
     - high
     - None needed in the end. With the bias settled under drive, the gate's dc rises and the
       compression is lighter than the estimate, which was made from the current alone.
     - p1db at ss_cold: op1db_rev -4.14 dBm (signoff sim at ss_cold, schematic).
   * - D3
     - Holding the gain at ff, 85 C, 1.62 V, code 15 needs more current than the 47 ohm load leaves
       headroom for.
     - medium
     - None yet.
     - bench/amp.sp at the crossed corner ff_hot_lowvdd: cascode margin 0.006 V at code 15
       against 0.1 V.
   * - D4
     - The 200 kHz filter of the supply sense would carry the 10 MHz ripple into the bias if its
       capacitor returned to VSS.
     - medium
     - None needed: the capacitor returns to VDD.
     - ripple at every corner.
   * - D5
     - The shaping moves the DAC current away from constant-gm tracking by about 9 % at ss and ff,
       which leaves fewer than two spare trim codes at the ends.
     - medium
     - None yet.
     - trim at the crossed corners (bench/crossed.toml), see X5 below.
   * - D6
     - The 3 % supply slope cancels about a quarter of the 0.35 dB that the gain moves over the
       supply, not most of it.
     - low
     - None yet. It is carried in the drift.
     - trim over 1.62 and 1.98 V.
   * - D7
     - The supply sense of the DAC draws about 12 uA with EN low.
     - low
     - None yet. No row bounds the current with EN low.
     - none.

Review of the first circuit
---------------------------

The first whole circuit was reviewed by reading its netlists, benches and waveforms and by short
simulations of copies of it. Figures in the last column are from the schematic unless they say
otherwise, from the whole signoff run of this tree where a row is named, and from the bench that is
named otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 33 28

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - covered by, with the figure
   * - L1
     - The constant-gm loop held the gm of its L = 2 um devices, not that of the 0.15 um gain
       device, so the gain fell 1.16 dB hot at ff and the gain rows missed by 0.8 dB.
     - high
     - Loop of 0.15 um devices that follow m1 over process, cascoded, with a res_high_po resistor,
       and a temperature shaping in the DAC (B1 to B3, D1).
     - trim: gain_fwd and gain_rev met at tt and ss, missed at ff, 85 C, 1.62 V after three
       attempts (doc/failures.rst, signoff/pending).
   * - L2
     - The bias chain and VSW followed VDD (12 % of current over the supply at tt).
     - high
     - Cascoded supply-independent bias (within 1 % over the supply) and a filtered supply slope in
       the DAC against the VSW share. VSW itself still follows VDD (B4, D6).
     - trim: at tt the gain over 1.62 to 1.98 V and -40 to 85 C lies within -0.57 and +0.36 dB
       (it was -0.75 to +0.69 dB), and the DAC's slope cancels about a quarter of the 0.35 dB that
       VSW, the bias and the drain add over the supply (D6).
   * - L3
     - Pad resistors were sized without their contact heads.
     - high
     - Every poly bar of the pads carries both contact heads in its r parameter by the rule that
       layout/core.py draws (three rows of licons at each end), and the pads were re-sized in the
       64-state cascade at the four corners. The drawn core is extracted with resistance.
     - states at every corner (rms_error, monotonic). signoff/core.toml: series_resistance on the
       extracted core (signoff/pending).
   * - L4
     - The T bits were short (0.31, 0.73 and 1.56 dB in reverse at tt).
     - high
     - T legs and bars re-sized with their contacts and with the amplifier's ports in the loop.
     - states at tt: 0.41, 0.89 and 1.89 dB in reverse, 0.45, 0.98 and 2.10 dB forward (pads
       alone into 50 ohm, bench/pads.sp: 0.49, 1.07 and 2.33 dB).
   * - L5
     - The trim was not centred (code 11 at tt, clamped at 15 in slow parts and mismatch).
     - high
     - Larger replica and loop devices (B5). The gain lost to the re-sized pads moved the centre
       back up, and the spare codes miss at the crossed corners (D5).
     - trim at every corner and states with 30 mismatch samples (trim_code printed).
   * - L6
     - Monotonicity had no margin (0.004 dB at ff, -40 C, and a negative step outside CI's seeds).
     - medium
     - Pads re-sized for step margin under mismatch. The project's row monotonic_mismatch holds
       the smallest step over the 30 fixed-seed samples.
     - monotonic at every corner, monotonic_mismatch at tt.
   * - L7
     - Return loss passed by 0.3 dB at tt and missed at the other corners.
     - medium
     - Not fixed. The contact heads and poly loads of the re-sized pads and the switches' finger
       capacitance made it worse. The core alone in the reference state at tt, with ideal 50 ohm
       ports at AIN, AOUT and RFB, presents 33.1 - j27.0 ohm at RFA, a return loss of 8.77 dB (a
       scratch deck of spice/core.spice with the gates at 1.8 V and 0 V, schematic). Three
       attempts on the pads and four on the gain stage are in doc/failures.rst.
     - return_loss and return_loss_reference at every corner (signoff/pending).
   * - L8
     - p1db measured 2.5 ns after the operating point, before the gate bias had settled, and ran
       past its limit on a loaded machine.
     - medium
     - A fast scan finds the knee, and a staircase of levels about it, each held for five of the
       slowest bias time constants with the state carried from level to level, gives the figure
       from two windows per level. The step is 10 ps, because 20 ps read 0.08 dB more compression.
     - p1db and ip1db at every corner (op1db_*_mid_hold_dbm beside op1db_*_dbm).
   * - L9
     - The noise bench counted the load's noise and took the source at the circuit temperature.
     - medium
     - Noiseless port resistors, so the input-referred noise is what the macro adds, and
       F = 1 + added/(4kT0R) with T0 = 290 K.
     - noise at every corner. tests/test_measure.py on known densities.
   * - L10
     - The trim interpolated against ln(15 + code) while the DAC has a base of 16.
     - low
     - The base is a parameter of the trim_dac cell, and the trim procedure reads it from there.
     - tests/test_trim.py (the base read from the cell and from a test cell).
   * - L11
     - Committed decks carried this machine's kit path, and the block benches had no make target.
     - medium
     - No deck names the kit. The sign-off decks take their models from signoff, and the block
       benches from `make block-NAME CORNER=...`, which composes the corner's header from PDK_ROOT.
       `make crossed` runs every block bench at the crossed corners.
     - make block-pads CORNER=tt and the other block benches, run by hand from a clean tree.

Review of the T pad series elements and the switch finger load
--------------------------------------------------------------

The extraction of the drawn core showed two things that its schematic lacked, and the plan was
changed for them: the T pads' series elements as metal resistors, and the switch cell's
drain-to-source capacitance of its finger metal in its schematic. A reviewer who had only the
specification and the changed plan reviewed both before they were built (M1 to M11). The metal
elements were then built and measured, but not kept, because the specification asks for
res_generic_po resistors in every pad; the T pads' series bars are poly, 75 um wide. Figures are
from states at each corner with --samples 0 and the 30 mismatch samples at tt (schematic), and
from signoff run signoff/core.toml (extraction), on the kept tree.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 33 28

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - covered by, with the figure
   * - M1
     - A metal element of about 1 ohm is comparable with its own wiring and vias.
     - high
     - Each metal element was drawn node to node on one layer. Not kept (poly bars, see above).
     - core.toml on the metal version: 25.3 ohm at tt.
   * - M2
     - The resistance extraction gives no inductance, and the pad chain is long.
     - high
     - None. No hand sum from RFA to MID and no inductance sensitivity run were made.
     - Not run (signoff/pending, review_checks).
   * - M3
     - Metal's temperature coefficient adds reference-state loss hot that the poly bias does not track.
     - medium
     - Moot with poly bars.
     - None.
   * - M4
     - The metal resistor model may carry no corner or mismatch.
     - medium
     - Read from the kit's model card: res_generic_m1 has rsh 0.124 ohm/sq, +-0.019 at the resistor
       corners, tc1 3.179e-3 and no mismatch term. Moot with poly bars.
     - None.
   * - M5
     - Electromigration of narrow metal elements.
     - low
     - Moot with poly bars, which are 75 um wide.
     - None.
   * - M6
     - The pads must be sized with the off capacitance of the switch as drawn.
     - high
     - The switch schematic carries 0.111 fF per um plus 0.13 fF, and the 16 and 8 dB series bars and
       phase capacitors and the T legs were re-sized with it.
     - states: RMS error 0.13 dB at tt, 0.30 dB at ss_cold; RMS phase 3.96 deg at ff_cold. The 16 dB
       step's phase is 2.0 to 2.9 deg (plan budget 1.5 deg, missed; the row is met).
   * - M7
     - An ideal capacitor in the switch schematic has nothing to match in lvs.
     - medium
     - It is named as a wire load (cwire_finger), so it leaves the lvs copy with the other loads.
     - core.toml lvs lists it with the other loads (open, signoff/pending). The gate-short fault was
       not rerun on such a copy.
   * - M8
     - Finger capacitance does not scale with width alone.
     - medium
     - Fitted over eight lone cells of 15 to 500 um. All have 5 um fingers, so width and finger count
       are not separated.
     - Magic extraction of the lone cells.
   * - M9
     - Moving drain and source metal apart raises on-resistance.
     - medium
     - The cover of the fingers was chosen by the lone cell's extracted Ron times Coff at ss, 85 C.
     - 930 fs with 70 % cover, against 933 to 1303 fs for the other splits.
   * - M10
     - Open-arm isolation goes as Coff squared, and mu has little margin.
     - low
     - None for isolation, which was not rerun. mu runs in the whole run.
     - stability (signoff run).
   * - M11
     - The phase capacitors follow the capacitor corner and the finger capacitance does not.
     - low
     - states at ss and ff.
     - 16 dB phase step 2.7 to 2.9 deg at ss_hot, 2.0 to 2.1 deg at ff_cold.

Review of the gain stage's drain bleed, after building
------------------------------------------------------

The PMOS drain bleed of the gain stage and its larger ripple canceller were built before they were
reviewed, and were then reviewed by a reviewer who had only the specification and the changed plan
(A1 to A9). Figures are from the schematic, from the whole run of this tree unless a bench is named.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 33 28

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - covered by, with the figure
   * - A1
     - The headroom is argued at ss, 85 C, but the plan's worst case is ff, 85 C, 1.62 V, code 15,
       which no sign-off corner holds.
     - high
     - None. The cascode margin there is still below its budget (X2).
     - make block-amp CORNER=ff_hot_lowvdd: cascode margin -0.007 V at code 15 against 0.1 V.
   * - A2
     - The bleed's drain capacitance loads the output and moves its match and the direction
       balance.
     - medium
     - The bleed is 126 um at l = 0.5 um with its junction areas in the schematic.
     - states (return loss) and trim (direction_difference) at every corner.
   * - A3
     - The bleed's gate node decides how much supply ripple and mirror noise reach the drain.
     - medium
     - The gate is a PMOS diode on VDD with a 20 by 20 um MIM to VDD, mirror ratio 18.
     - ripple and noise at every corner.
   * - A4
     - Upward swing room shrinks cold, at high resistance and low codes, so the bleed may set P1dB
       there.
     - medium
     - None.
     - p1db at ss_cold and ff_cold at the trimmed code. At code 0, by hand (the p1db bench with the
       code held at 0, in signoff's ngspice settings, schematic): output P1dB -0.26 dBm forward and
       -2.67 dBm reverse at ss_cold (-1.64 and -4.10 dBm at the trimmed code 15), 2.95 and 0.95 dBm
       at ff_cold (1.91 and -0.15 dBm at the trimmed code 10). Code 0 was not run at tt and ss_hot.
   * - A5
     - The larger canceller's dc current and noise count against the current and power budgets.
     - medium
     - None beyond the rows.
     - power at code 15, noise at every corner, amp_current (signoff/pending).
   * - A6
     - The cancellation depends on gm_c, which moves with the code and corner.
     - medium
     - None. The canceller is biased from the cascode stack, which follows the DAC.
     - ripple at every corner at the nominal code.
   * - A7
     - The ripple bench runs at the nominal code and -20 dBm, not at the trimmed code or code 15.
     - medium
     - None.
     - At code 15, by hand (the ripple deck with all trim inputs high, in signoff's ngspice settings,
       schematic): -47.68 dBc at ss_cold, -49.98 at tt, -50.27 at ss_hot and -52.76 at ff_cold,
       against -44.91, -49.87, -49.62 and -50.78 dBc at code 8 in the whole run. The trimmed codes
       lie between 8 and 15 at every corner but were not run apart.
   * - A8
     - The bleed and the canceller add noise.
     - low
     - None beyond the row.
     - noise at every corner (stretch row, 10 dB).
   * - A9
     - With EN low the bleed's gate could float.
     - low
     - The bleed's mirror takes its current from the DAC, so with EN low its diode pulls the gate to
       VDD and the bleed is off.
     - startup (EN power-down) at every corner.

Crossed corners
---------------

Each block bench ran once outside CI at the crossings that the specification's ranges allow and
the locked corners leave out (make crossed), and states and trim ran there through
bench/crossed.toml. What failed is listed in signoff/pending under crossed. The figures below are
from the first run. On the tree with the switches' finger capacitance, the re-sized pads and the
gain stage's drain bleed, states, trim and every block bench ran again at each crossed corner:
RMS error 0.84 dB at ss_hot_reslow and 0.85 dB at ff_cold_reshigh, RMS phase 7.28 deg at
ss_hot_reslow (X6), trim code 18.2 wanted at ss with res low, gain -1.39 dB at ff_hot_lowvdd,
return loss 6.45 dB at ff_hot_reshigh, and a cascode margin at code 15 of -0.02 V at
ff_hot_reshigh and ss_hot_reslow with up to 24.6 mA at ff_hot_lowvdd. On the extracted core with the
leg servo, states at every crossed corner, each over 1.62 and 1.98 V and -40 and 85 C, read an RMS
error of 0.41 dB, an RMS phase of 5.24 deg and a return loss of 10.32 dB at worst.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 33 28

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - covered by, with the figure
   * - X1
     - ss transistors with res and cap low, 85 C, 1.62 V: the 16 dB step falls to 15.4 dB and the
       RMS error reaches 0.94 dB (0.5 dB row).
     - high
     - The leg servo holds the leg switches at a fixed ratio of res_generic_po, so they follow the
       resistor corner with the bars (V1).
     - states at ss_hot_reslow on the extracted core: 0.41 dB (signoff/pending, crossed).
   * - X2
     - ff transistors at 85 C and 1.62 V: the gain rows reach -1.40 dB, and the gain stage's
       cascode margin at code 15 is -0.03 to +0.01 V against 0.1 V.
     - high
     - None yet (D1, D3).
     - trim and bench/amp.sp at ff_hot_lowvdd and ff_hot_reshigh.
   * - X3
     - The gain stage's current at code 15 reaches 23 mA at ff, 85 C, 1.62 V against the 14 mA
       budget.
     - medium
     - None yet.
     - bench/amp.sp at ff_hot_lowvdd.
   * - X4
     - ff transistors with res and cap high: return loss 7.25 dB.
     - medium
     - None yet (L7).
     - states at ff_hot_reshigh.
   * - X5
     - ss transistors with res and cap low: the trim wants code 19.2 and clamps at 15, while ff
       transistors with res and cap high pick code 4, so the range has no spare code at the slow
       end.
     - high
     - None yet (D5). A wider DAC range or a smaller untrimmed spread is needed.
     - trim at ss_cold_reslow and ff_cold_reshigh (trim_exact printed).
   * - X6
     - ss transistors with res and cap low: RMS phase 7.28 deg at 85 C and 6.16 deg at -40 C against
       6 deg, once the finger capacitance is in the switch schematic; ff at 85 C, 1.62 V reads 6.11 deg.
     - medium
     - The phase capacitors follow the capacitor corner, and the finger capacitance and the
       switches' off capacitance do not (M11). With the leg servo and the pads refitted over the
       crossings the phase is met.
     - states on the extracted core: 5.24 deg at ss_hot_reslow, 4.09 deg at ff_hot_lowvdd.

Review of the port match and the core's budgets
-----------------------------------------------

F1, G1 to G4 and P2 came from a review of the first drawn core, the model and the control logic,
simulated on copies of that tree. Q1 to Q10 came from a reviewer who had only the specification
and the plan with its new port match block, before the block was built; the reviewer's figures
are lumped two-port calculations and lone kit devices, and say where they were only reasoned. The
fixes are figures of the extracted core at tt unless a corner or the schematic is named:
"budgets" is the budgets bench of signoff/core.toml, and the other bench names are those of
signoff/snostep.toml.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 33 28

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - covered by, with the figure
   * - F1
     - The core alone in the reference state reads 32.9 - j26.9 ohm at RFA (8.73 dB return loss)
       with ideal 50 ohm ports, from about 1.4 pF of shunt capacitance along the path, so no
       change to the gain stage reaches 10 dB.
     - high
     - A kit spiral (sky130_fd_pr__ind_03_90, 1.525 nH) in series at RFA and at RFB, outside the
       drawn core (spice/port.spice), 250 um arms (ao 200 um), 40 um T bars, and
       the pads refitted on the extraction over all 64 states in both directions at the four
       corners, with a return-loss floor on every state.
     - budgets: return loss at RFA of the core alone 8.18 dB without and 13.87 dB with the
       inductor. states in the CI run: return_loss 11.80 dB at tt, 10.43 dB worst (ff_cold);
       return_loss_reference 12.57 dB at tt, 11.20 dB at ff_cold (signoff/pending).
   * - G1
     - The first drawing extracted 30.8 ohm from RFA to AIN against 17.1 on the schematic: metal
       4.4 ohm on a 4 um met1 and met2 line, head poly 3.9, diffusion contacts 3.8, li1 1.6, vias
       0.9, and 79 um leads on the bottom arms against 14 um on the top ones.
     - high
     - The RF line is 10 um wide on met1 to met5 with via stacks at every element. The diffusion
       contacts are left to the nfet model, which already carries 12.9 ohm a side of a 5 um finger
       against Magic's 13.2 ohm a strip. The bottom arms mirror the top ones about the AOUT line.
       The head contact rows are 0.2 um apart, so that Magic extracts them as a ladder. The line
       still carries met1 and met2, and the switch buses are fed from their foot, not along their
       length. The row stays open (signoff/pending).
     - series in signoff/core.toml: the first drawing at today's sizes read 42.9 ohm at tt, the
       new one 33.3 ohm at tt and 40.3 ohm at ss_hot in the CI run (schematic 24.2 at tt). Split at tt by giving one of Magic's resistances a
       milliohm (layout/extract.py --without): poly contacts 7.6 ohm (5.2 of it the designed
       heads), head poly 4.7, metal 3.4, li1 0.6, mcon 0.5, vias 0.5.
   * - G2
     - signoff's lvs of the core failed only because the leaf schematics held estimated wire
       capacitors and tub diodes, which Magic cannot extract from a plain deep n-well.
     - high
     - The leaf schematics hold the drawn devices only. The tub junctions enter the extraction as
       Magic's capacitance, set to the kit diodes' value at their reverse bias: 0.2375 fF/um2 and
       0.2653 fF/um for the p-well to deep n-well junction and 0.0376 fF/um2 and 0.6079 fF/um to
       the substrate, where Magic gives 0.12 fF/um2 and no sidewall. What remains is -25 % at
       ff_cold to +26 % at ss_hot, and 2 % over VSW. The block benches of the switch and the pads
       add the tub diodes themselves.
     - signoff run signoff/core.toml: lvs passes, and the fault arm_gate_short is caught by lvs.
   * - G3
     - The reduced extraction kept complete meshes in the T pads' head nets (2,808 of 3,030
       resistors).
     - medium
     - Each bar's parallel segments are merged into one device before the inner nodes are
       eliminated.
     - 173 resistors in the reduced netlist (989 without the merge on the new drawing).
       tests/test_extract.py.
   * - G4
     - A capacitance-only extraction drops the heads and wiring (14.3 ohm and S21 -3.12 dB
       against 30.8 ohm and -4.73 dB), so it would meet the series row by leaving out what
       matters.
     - low
     - The core keeps parasitics = "rc" in both configurations.
     - signoff/core.toml and signoff/snostep.toml.
   * - P2
     - A 250 um arm loses 0.48 dB at tt and 0.72 dB at ss, 85 C, 1.62 V in 50 ohm, above the old
       0.4 dB arm budget.
     - high
     - The plan budgets 0.65 dB at tt. On the extraction one conducting arm loses 0.76 dB at
       250 um, so the budget is missed, and the drift of the switches' loss is not cancelled yet
       (it belongs to the bias and VSW).
     - budgets: extracted_arm_ai_loss_db 0.76 dB; bench/switch.sp: Ron 3.05 ohm per 250 um
       switch. The passive loss from RFA to RFB with both spirals, 4.96 dB, meets its 5.0 dB
       budget (row passive_loss).
   * - Q1
     - The gain stage's port admittance windows break the reference-state return loss at a fast
       corner, where AOUT's conductance rises.
     - high
     - Confirmed in effect at ff_cold: RFB read 11.28 dB with 250 um output arms, AOUT being
       25.3 + j12.8 mS at code 15, its susceptance above the +10 mS window. 200 um output arms
       gave 11.75 dB, but put forward minus reverse gain at -0.26 dB, so only ao stays at 200 um.
       The windows themselves belong to the gain stage.
     - states at ff_cold and ss_cold: return_loss_reference (signoff/pending).
   * - Q2
     - The shunt capacitance split (1.05 pF) does not add up with the kit's switches: a closed
       arm carries 139 to 322 fF, and 10 um lines 0.14 to 0.21 fF/um.
     - high
     - None yet. On the extraction the path holds 1.37 pF: pads 873 fF, closed arm 123 fF,
       open arms 274 fF, nets between cells 112 fF; without the tub junctions the pads would
       hold about 133 fF less.
     - budgets: row path_shunt of signoff/core.toml (signoff/pending).
   * - Q3
     - A 12 dB reference state does not give 10 dB in every state: state 7, with all three T pads
       attenuating, is worst, because the T series bars sit far below their matched values.
     - high
     - Confirmed: state 7 is the worst state at every corner in both directions. The pads were
       fitted with a return-loss floor on all 64 states.
     - states: return_loss at every corner.
   * - Q4
     - The gain budget adds 50 ohm S21 figures across mismatched interfaces, about 1 dB short of
       the transducer gain, so the nominal code sits about 1 dB low.
     - medium
     - None here. On the extraction the trim clamps at code 15 at every corner (code 24 wanted
       at tt), so the gain rows stay open until the gain stage is sized for the extracted path.
     - trim in the CI run: trim_exact 23.7 at tt; gain_fwd and gain_rev down to -2.56 dB
       (signoff/pending).
   * - Q5
     - The 5.0 dB passive loss does not close from the plan's own figures.
     - medium
     - The redraw and arm bo at 250 um: 4.96 dB on the extraction with both inductors
       (schematic 3.43 dB), met by 0.04 dB (5.08 dB with bo at 200 um).
     - budgets: row passive_loss of signoff/core.toml.
   * - Q6
     - The kit's spiral model has no corner or temperature terms, and the install has no layout
       cell for it.
     - medium
     - The spiral stays the kit's model, and port.spice says that its loss and inductance are
       typical everywhere. A hand run at ff_cold on the final sizes scaled its two legs and L:
       10.58 dB in every state nominal, 10.19 dB with 0.6 ohm legs, 10.24 dB with L + 10 %, and
       9.88 dB with both, below the 10 dB row. The spirals are not drawn.
     - signoff/pending (port_match).
   * - Q7
     - No ESD protection is named at the pins; 200 fF on the pin side of the spiral takes the
       reference return loss from 12.2 to 10.9 dB.
     - medium
     - None. The macro's RF pins are taken to join other blocks of the transceiver on the die, so
       any clamp sits at the chip's pads. A clamp's capacitance at the pins has no budget yet.
     - signoff/pending (port_match).
   * - Q8
     - Two spirals need area and a floorplan, and couple to each other past the attenuator
       (about -58 dB at 300 um apart, reasoned).
     - medium
     - None. The spirals are not drawn, and no field solver is on this machine.
     - signoff/pending (port_match).
   * - Q9
     - A series inductor could resonate with the path capacitance or the stage's feedback.
     - low
     - The reviewer found no peak. mu is taken at the pins with the spirals in place from 10 MHz
       to 20 GHz, beyond their self-resonance of about 15.5 GHz.
     - stability in the CI run: mu_min 1.058 at tt, 1.052 at ss_hot.
   * - Q10
     - Each spiral's 2 ohm adds about 0.18 dB of noise figure at 27 C.
     - low
     - The noise bench simulates the spirals' model (typical resistance).
     - noise in the CI run: nf_db 10.4 dB at tt, 11.6 dB at ss_hot (stretch row 10 dB, missed).

Review of the leg servo
-----------------------

V1 is the fault that the leg servo mends. S1 to S5 came from a reviewer who had only the
specification and the plan with the new leg servo, before the block was built; the reviewer's
figures are simulations of lone kit devices with an ideal op-amp, and hand calculations where the
row says so. The covering figures are from the CI run of the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 33 28

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - covered by, with the figure
   * - V1
     - RMS error 0.83 dB at ff, 85 C, 1.62 V: leg switches on VSW, pads fitted at four corners.
     - high
     - Leg switches on VLEG from the leg servo; pads refitted over every crossing.
     - rms_error_crossings: 0.36 dB worst.
   * - V2
     - The refit cost the reference path 0.03 dB; three gain points that held went past -0.75 dB.
     - medium
     - Load 47 to 49 ohm, feedback 151 ohm, 23 bleed fingers holding the drain's DC.
     - trim: those points -0.66 to -0.67 dB.
   * - S1
     - A replica at about 0.1 V, a fixed fraction of VDD, reads 9 to 23 % above a switch at 0 V DC,
       so the pad switch's ratio to poly spreads 8 to 10 % at each process.
     - high
     - The replica runs near 25 mV, fed from a follower on VLEG, so its drain voltage scales with
       its overdrive.
     - leg_tracking at every corner and crossing: the ratio within -0.63 and +0.28 % of its tt
       value.
   * - S2
     - Replica, bar and op-amp offset give about 3 % sigma of on-resistance, which the trim cannot
       see because every leg is off in the reference state.
     - medium
     - Input pair of 1,280 um2 a device, mirror of 400 um2, a 700 um2 bar and the replica as two
       instances: 1.6 % sigma at tt (30 samples by hand). The ratio is not trimmed, because the 30
       mismatch samples at tt, servo included, stay well inside the row.
     - rms_error_mismatch: 0.30 dB worst of 30 samples. monotonic_mismatch: 0.19 dB.
   * - S3
     - One finger at 0.1 V with an equal reference arm draws 0.68 mA against the 0.25 mA budget.
     - medium
     - 25 mV on two fingers and a reference arm ten times higher: 233 uA at tt.
     - power: 34.9 mW at tt (36 mW row). leg_servo prints servo_ua.
   * - S4
     - A filter outside the loop lets a code change dip VLEG by 34 to 48 mV for about 2 us.
     - low
     - VLEG's 36 pF is the loop's own load and the replica's gate sits on VLEG: 485 um of legs
       dip it by 16 to 28 mV, back within 1 mV in 0.14 to 0.39 us. A larger capacitor cost loop
       margin (doc/failures.rst). The leg drivers take VDD-level inputs from the logic.
     - leg_servo (vleg_dip_mv, vleg_restore_us); the function runs' two windows agree within 0.07 dB.
   * - S5
     - A bench that checks the replica sees none of S1, S2 or S4, and the worst points lie off the
       locked corners.
     - medium
     - The bench measures a 100 um switch at 0 V DC, driven through its inverter and gate
       resistor, against a poly bar, and its row runs at every crossing.
     - leg_tracking, 16 points.

The reviewer found sound: the PMOS input pair at 0.09 V with 1.62 V, the headroom at ff, 85 C,
1.62 V (1.40 V needed), start-up without a stuck state, the 10 MHz ripple through the capacitor,
the loop's poles with the replica's gate resistor, and the bench's CPU time. Not checked by the
reviewer: the op-amp as built (its margin is a row), the sf and fs corners, and layout.
