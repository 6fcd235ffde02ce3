Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that was kept.
Figures are from schematic simulations at the corner named.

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
