Core notes
==========

1. Operating point
------------------

The core OTA holds the tops of branches A and B equal, so the branch current
is I = VT ln 8 / R2. R2 is two 1/40 um units of res_high_po, about 27 kohm,
which gives 2.03 uA at 27 C. Branch C carries 2 I through R3 into Q2, and the
open-circuit voltage of that node, VBE2 + 2 I R3, has its flattest temperature
curve at R3 = 8 units plus a 60 um remainder, about 124 kohm. That voltage is
1.23 V. R5 then loads it to the output:

    VREF = VBG0 x R5 / (R3 + R4 + R5)

R5 is eight 0.35/640 um units, about 5 Mohm or 40 (R3 + R4), and sets VREF to
1.2004 V at tt. The ratio depends only on resistors of one material, so it
adds no temperature coefficient. Branch D mirrors I into R_ptat, twenty units
or 10 R2, for the test node (0.54 V at 27 C).

The OTA drives the mirror through the level-shift NMOS, two series pairs of
10/20 devices at the OTA load's current density. Its output therefore sits at
one VGS, equal to its own diode's, which cancels the systematic offset. The
OTA tail is two 100/4 units mirrored from a diode of the same size, so it has
about 0.4 V of headroom at ss, -40 C.

2. Mismatch budget
------------------

The offset gain from the OTA input to VREF is about 8.3, set by 2 R3 / R2. The
terms below are hand estimates from matching coefficients of 12 mV um for
pfet_g5v0d10v5, 8.2 mV um for nfet_g5v0d10v5, 2.1 % um for res_high_po and
0.22 % of IS for each W3p40L3p40 unit.

==========================  ===================  ===========
Term                        Size                 VREF sigma
==========================  ===================  ===========
OTA input pair              80/10, 800 um2 each  5.0 mV
OTA NMOS load               2 x 10/20 a side     1.5 mV
Mirror A against B          30/20, 600 um2       1.0 mV
Branch C against A and B    two units            1.2 mV
R3 against R2               1/40 units           1.3 mV
PNP saturation currents     W3p40L3p40 units     0.5 mV
Sum of squares                                   5.6 mV
==========================  ===================  ===========

The 30 fixed-seed mismatch samples of the dc bench at tt give 10.3 mV, against
the specification's 12 mV (run: signoff run signoff/nanbgr.toml, schematic).
The kit's mismatch models give more than the hand estimate. The input pair
dominates both, so it is the first place to spend area.

3. Loop compensation
--------------------

ngate is the dominant node, with a 13 pF MIM capacitor to VSS, and the
crossover sits near 50 kHz. pgate is a diode node loaded by about 10 pF of
unit gates and a 4 pF capacitor to VREG, which makes pgate follow fast VREG
steps. Its pole is the second one and sets the margin, 60.8 to 67.8 degrees
over the corners and both temperature ends (loop_core).
