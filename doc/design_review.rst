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
