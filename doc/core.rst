Core notes
==========

1. Operating point
------------------

The core OTA holds the tops of branches A and B equal, so the branch current
is I = VT ln 8 / R2. Every resistor of the core is built from res_high_po
units 0.69 um wide, drawn in one orientation. R2 is four 13.1 um units, about
26.8 kohm, which gives 2.0 uA at 27 C. Branch C carries 2 I through R3 into
Q2, and the open-circuit voltage of that node, VBE2 + 2 I R3, is flattest at
R3 = 19 units (2 R3 / R2 = 9.5). That voltage is about 1.23 V. R5 then loads
it to the output:

    VREF = VBG0 x R5 / (R3 + R4 + R5)

R4 is one short unit, the place of a later trim. R5 is 48 long units of
231.7 um, about 5.3 Mohm or 39 (R3 + R4), and sets VREF to 1.2011 V at tt.
The ratio depends only on resistors of one material, so it adds no
temperature coefficient. Branch D mirrors I into R_ptat, 40 short units or
10 R2, for the test node (0.54 V at 27 C).

The OTA drives the mirror through the level-shift NMOS, two series pairs of
10/20 devices at the OTA load's current density. Its output therefore sits at
one VGS, equal to its own diode's, which cancels the systematic offset. The
OTA tail is two 100/4 units mirrored from a diode of the same size, so it has
about 0.4 V of headroom at ss, -40 C. The input pair is a cross-quad of four
80/10 units, 1600 um2 a side, because it leads the mismatch budget below.

2. Resistor array
-----------------

The kit draws res_high_po only at 0.35, 0.69, 1.41, 2.85 and 5.73 um. The
unit width sets the matching of R3 against R2, which carries the PTAT term
(about 0.6 V of VREF), and the area of R5, which is by far the largest
resistor. At a fixed resistance the poly area grows with the square of the
width. More current in branch C shrinks R3 and R5 together, at the cost of
more mirror units and supply current. The table below compares the options.
The sigma column is the R2 and R3 part of the VREF sigma, taken from the
simulated sensitivities of section 3 at 0.69 um and scaled with the width.
Every option uses the same material, so the temperature coefficient is set
by 2 R3 / R2 alone. Only the chosen row was simulated whole (21.6 ppm/C at
tt, schematic).

The poly areas and lengths are computed from the kit's sheet resistance of
325 ohm per square, without the contact heads.

==========  ========  ==========  ==========  ==========  =============
Unit width  Branch C  R5 length   Core poly   R2, R3      Supply
                                  area        sigma
==========  ========  ==========  ==========  ==========  =============
0.35 um     2 I       5.7 mm      2150 um2    3.6 mV      36.0 uA
0.69 um     2 I       11.2 mm     8350 um2    1.8 mV      36.0 uA
1.41 um     2 I       22.9 mm     34900 um2   0.9 mV      36.0 uA
0.69 um     4 I       5.6 mm      4390 um2    1.9 mV      about 41 uA
1.41 um     4 I       11.4 mm     18300 um2   0.9 mV      about 41 uA
==========  ========  ==========  ==========  ==========  =============

The 0.69 um unit with branch C at 2 I was chosen. At 0.35 um the resistor
term alone would take a third of the sigma limit, and 1.41 um quadruples the
area for a term that is already small beside the OTA and the mirror. Doubling
branch C would halve R5 but adds two mirror units with their cascodes to the
common-centroid row and about 5 uA from VDD, for no gain in accuracy.

3. Mismatch budget
------------------

The budget below comes from simulation of the whole circuit at tt
(schematic, run `signoff sim signoff/crossings/nanbgr_crossings.toml
mismatch --corner tt --samples 0 --schematic`, benches/block/mismatch.sp).
Each device is stepped alone, a MOS by 1 mV of threshold and a resistor or
PNP unit by 1 %, and the VREF change is scaled to the kit's one-sigma
mismatch of that device: 12 mV um over sqrt(W L) for pfet_g5v0d10v5,
8.2 mV um for nfet_g5v0d10v5, 2.06 % um for the res_high_po body and 0.216 %
of IS for a W3p40L3p40 unit. The groups add in squares. Contact-head
resistance and PNP beta mismatch are left out.

========================  ========================  ===========
Group                     Units                     VREF sigma
========================  ========================  ===========
OTA input pair            four 80/10                4.24 mV
Mirror units              seven 30/20               3.20 mV
OTA NMOS load             four 10/20                2.21 mV
R2                        four 0.69/13.1            1.71 mV
R3                        nineteen 0.69/13.1        0.58 mV
Q0                        one W3p40L3p40            0.55 mV
Q1                        eight W3p40L3p40          0.17 mV
Bias devices              five                      0.14 mV
Q2, R4, R5, cascodes,     each                      under 0.06 mV
level shift, OTA tail
Sum of squares                                      6.06 mV
========================  ========================  ===========

The mirror's share is almost all XMB (2.8 mV). An error in branch B's
current reaches VREF both through the VBE ratio and through the drop across
R2, which the OTA sets, so B weighs three times as much as A.

The input pair led the first cut's budget at 800 um2 a side. It is now a
cross-quad of 1600 um2 a side, which took its term from 6.0 to 4.2 mV. The
30 fixed samples of sign-off read 6.11 mV with the start-up and feed of that
time (run `signoff sim signoff/nanbgr.toml dc --corner tt`, schematic), and
6.40 mV in the final `signoff run signoff/nanbgr.toml` with the extracted
core, whose devices draw in another order after the start-up grew. The first
cut read 10.3 mV against the specification's 12 mV. A run of 300 samples (`signoff sim
signoff/nanbgr.toml dc --corner tt --samples 300`, schematic, outside CI,
with the start-up and feed of that time) reads 5.90 mV. The next place to spend area is the mirror, where four
times the unit area would halve the 3.2 mV term.

The table above was made before the mirror units were split into halves,
and `make mismatch`, which now steps the halves (each at its own 15/20
matching), was not run again. With the four blocks drawn, the fixed 30
samples of the clean-clone sign-off run at commit 9d4b12f read 8.09 mV. The
split and the detector's halves add devices, so every sample draws a new
set of values, and sets of 30 spread widely (the first cut's set read
10.3 mV where 300 samples read 6.8 mV).

4. Loop compensation
--------------------

ngate is the dominant node, with 13 pF of MIM capacitance to VSS in nine
units, and the crossover sits near 50 kHz. pgate is a diode node loaded by
about 10 pF of unit gates and 4 pF to VREG in four units, which makes pgate
follow fast VREG steps. Its pole is the second one and sets the margin
(loop_core).

5. Run time
-----------

Every operating point comes from a 200 us power-up transient (the optran
line of the sign-off configurations), because gmin stepping stopped on false
solutions once the start-up was in place. ngspice solves every point of a
.dc sweep from scratch in the same way, so the first cut's dc bench, with
86 points, took about 3 minutes a run. A Newton start from the previous
point (optran 1 0 0 after the first operating point) failed at the first
point of both sweeps, and the transient fallback from the failed state
failed as well (timestep too small), so the sweeps keep their transient
points on a coarser grid: 12 temperatures in 15 C steps and 11 supplies in
0.25 V steps. At tt on the schematic this moved TC from 21.64 to
21.55 ppm/C and line regulation from 2.2 to 2.1 uV, and the run time from
110 to 34 s.

The table below gives each bench's runs in one `signoff run
signoff/nanbgr.toml` and their CPU time, from the run folders of a whole run
with the extracted core on 8 cores that were shared with other work. The
runs of one bench are independent, so the wall time is about the total over
the number of cores.

===========  ====  ===============  ==============
Bench        Runs  Each             Total
===========  ====  ===============  ==============
dc           33    61 to 183 s      43 min
ripple       3     67 to 69 s       3.4 min
startup      6     29 to 37 s       3.1 min
loop_core    6     21 to 31 s       2.5 min
loop_vreg    6     21 to 27 s       2.4 min
testmode     3     28 s             1.4 min
psrr         3     8 s              0.4 min
idle         1     8 s              0.1 min
===========  ====  ===============  ==============

The whole run took 8 min 13 s (51 CPU minutes), and the planted fault 32 s
more. The 30 mismatch samples of dc are three quarters of it. Each own-row
bench stays under 70 s a run. On the schematic at tt, before the layout key
went in, single runs took: dc 36 s, testmode 17 s, loop_core 15 s,
loop_vreg 13 s, startup 8 s (before its 1 us and 1 ms ramps), psrr 5 s and
idle 4 s.

The drawn pre-regulator, shunt OTA and start-up make every whole-circuit run
slower. Each bench was timed once with `signoff sim signoff/nanbgr.toml BENCH
--corner tt --samples 0`, one bench after another, before the layout keys
went in (commit 98ee0c3, only the core extracted) and after (the four blocks
extracted), the two series side by side on an otherwise idle 8-core machine.
A bench whose rows name both temperature ends runs twice.

==========  =====  ========  ========
Bench       Runs   Before    After
==========  =====  ========  ========
dc          1      73 s      116 s
psrr        1      15 s      26 s
loop_core   2      28 s      42 s
loop_vreg   2      31 s      45 s
startup     2      45 s      68 s
idle        1      11 s      19 s
ripple      1      73 s      113 s
testmode    1      60 s      98 s
low_state   2      no bench  21 s
==========  =====  ========  ========

The whole of `.ci/run` on a clean clone at commit 9d4b12f, with the four
drawn blocks and their four configurations, took 23 min 33 s on 8 cores, part
of it beside other simulations. The sign-off of nanbgr.toml took 931 s for
its rows and 288 s for its three planted faults. A second clean-clone run at
commit ebb764d, on an otherwise idle machine, took 20 min 42 s.

6. Layout and matching
----------------------

layout/nanbgr_core.tcl draws the core (`make layout`). Every mirror device,
A, B, C1, C2, D, the bias copy E and the diode PD, is 600 um2 and drawn as
two 15/20 halves, and spice/nanbgr_core.spice lists each half as its own
instance (XMA_1 and XMA_2 and so on), so LVS matches them one to one and each
half draws its own mismatch. The fourteen halves stand in one row mirrored
about its centre, with a dummy at each end:

    DM1 C1 D E PD C2 A B | B A C2 PD E D C1 DM2

so the centroids of all seven devices coincide at the centre of the row: A
with B, C1 and C2 with PD, and D with E. A and B, which carry most of the
mirror's share of the VREF sigma, take the four middle places. The cascode
halves (15/4) stand in a second row, each above its own mirror half, with
dummies above the halves of PD and E and at both ends. The 13 MIM units
(XCPG1 to 4 on pgate, XCNG1 to 9 on ngate) stand in their own array right of
the OTA, off both rows, so no mirror half is under a different cover.

In the OTA, the input cross-quad has a one-finger dummy of its own finger at
both ends of each row and a fingered dummy strip above and below it, all tied
to tail, the pair's source rail. The NMOS load row, XM3A XM4A XM4B XM3B, has
a dummy at both ends and a strip above and below, tied to VSS. Every dummy has
its gate, source and drain on one net, so LVS drops it.

The table gives the centroid offset of each matched group, the first set of
units less the second, read from the drawn cell by `make centroids`
(`python3 -m measure.centroid build/layout/nanbgr_core/nanbgr_core.mag`).
measure/centroid.py takes each device's position from its use record, the
centre of its box carried through its transform, and the PNP units from the
pitch of the 5 x 5 array.

================  ==========================  =========  =========
Group             Units                       dx         dy
================  ==========================  =========  =========
A with B          XMA_1, XMA_2 less XMB_*     0.000 um   0.000 um
C1 + C2 with PD   XMC1_*, XMC2_* less XMPD_*  0.000 um   0.000 um
D with E          XMD_1, XMD_2 less XME_*     0.000 um   0.000 um
Input quad        XM1A, XM1B less XM2A, XM2B  0.000 um   0.000 um
OTA load          XM3A, XM3B less XM4A, XM4B  0.000 um   0.000 um
PNP               eight Q1 units less Q0      0.000 um   0.000 um
================  ==========================  =========  =========

Before this layout, the mirror row held single 30/20 units in the order DM1
C1 D A PD B E C2 DM2, and the centroids of A and B lay 43 um apart, where a
gradient that neither LVS nor Monte Carlo sees moves VREF by about 5.7 mV for
each mV of threshold between them. The split row made the cell 428 by 251 um
(107,550 um2, from 278 by 247 um): the row of sixteen places is 346 um long,
so R5 moved to the right of it and the MIM array took its old place.

