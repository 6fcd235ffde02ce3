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
   gate bias has a time constant near 0.3 us. At ss, -40 C, reverse, -8 dBm in, the compression
   read 0.95 dB in that window, 0.89 dB at 200 ns and 0.82 dB at 390 ns. The sweep is now one
   staircase a direction, each level held for five of the slowest bias time constants, and the
   compression point is printed from a window at the middle and at the end of each hold.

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

Switch drivers
--------------

Level check counting whole vectors
   The drivers testbench first indexed a shell list variable (`expect_$out[state]`) in the
   ngspice control language, so each check compared whole vectors and the error count was
   wrong. Each row is now copied into a vector before it is compared.
