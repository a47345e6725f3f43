Verilog-A model
===============

model/nanbgr.va is a continuous-time model of the nanbgr macro for OpenVAF.
It computes the core's branch current and VREF from the PNP, resistor and OTA
laws that the block runs give, carries the supply rejection of the feed, the
shunt loop, the core and the idle test mux as poles and residues on internal
nodes, and connects VTEST to the selected node through the mux's
on-resistance. Every parameter comes from a block run at the corner of the
run, never from the closed core.

1. Ports
--------

The model has the macro's ports, in the macro's order.

=======================  =========  ==============================================
Port                     Direction  Use
=======================  =========  ==============================================
VDD                      supply     feeds the rejection path and draws the supply current
VSS                      supply     reference of every voltage
VDDL                     supply     logic rail, sets the select threshold at VDDL/2
tsel0, tsel1, tsel2,     input      select VREF, VREG, VBE of Q0 and VPTAT onto VTEST
tsel3
VREF                     output     reference, behind the divider's own resistance
VTEST                    output     test pin
=======================  =========  ==============================================

2. Core equations
-----------------

The core OTA holds the top of branch B, above R2 and the eight Q1 units, at
the emitter of Q0. Both branches carry the mirror current I, so

::

    I R2 = VBE(I) - VBE(I/8) + Vos(T)

where VBE(IE) is the base-emitter voltage of one W3p40L3p40 unit fed with
emitter current IE, and Vos is the OTA's input offset at the level-shift
output level. The model solves this by fixed-point iteration. Branch C
carries 2 I into the node above R3. Q2 takes IE2 of it through R3 and the rest
flows in R4 + R5, so

::

    IE2 (1 + R3/(R4 + R5)) = 2 I - VBE(IE2)/(R4 + R5)
    VREF = (VBE(IE2) + IE2 R3) R5/(R4 + R5) = R5/(R3 + R4 + R5) (VBE(IE2) + 2 I R3)

R2, R3, R4 and R_ptat are 4, 19, 1 and 40 short units (0.69/13.1) and R5 is
48 long units (0.69/231.7). Each unit follows R0 (1 + tc1 dT + tc2 dT^2) with
dT from 27 C, because the short unit holds a larger share of contact head,
which the kit gives no temperature coefficient, than the long one. VPTAT is
I R_ptat. VREG is 2 VREF plus the offset of the shunt loop, and the supply
current is a fixed multiple of I.

The PNP law is solved at the collector current. With the base and collector
at VSS,

::

    VBE = n(T) VT (ln(IC/IS(T)) - ln(1 - VBE/VA) + ln(1 + k(T) IC))
    IS(T) = IS exp(Eg/(n VT) (T/T0 - 1)) (T/T0)^XTI
    IB = IC/(BF (T/T0)^XTB) + ISE (T/T0)^XTISE exp(EgISE/(NE VT) (T/T0 - 1) + VBE/(NE VT))

and IC = IE - IB is iterated. The k term stands for high injection and the
emitter resistance. The model carries the base current because beta of this
device is only 9 to 24 at tt (9.0 for Q0 and 8.5 for a Q1 unit at -40 C,
24.3 and 23.4 at 125 C). The difference of alpha between Q0 and a Q1 unit adds
0.12, 0.08 and 0.04 mV to I R2 at -40, 27 and 125 C, and the base current of
Q2 lowers VBE(IE2). Together they lower VREF by 0.92 to 0.97 mV at tt, from
the model's own parameters of `signoff sim signoff/nanbgr.toml model --corner
tt --samples 0`.

3. Supply rejection
-------------------

A ripple on VDD reaches VREF by two routes. The first passes the feed, the
shunt loop and the core, each transfer fitted to a block run:

1. the feed admittance, VDD to the short-circuit current into VREG (uS),
2. the VREG impedance of the shunt loop, that current to VREG (Mohm),
3. the reference gain of the shunt loop, VREF at the pin to VREG (V/V),
4. the shunt OTA's input, VREG to the current that the OTA drives into VREF
   (uS),
5. the core transfer, VREG to the open-circuit VREF.

The reference gain closes the loop that the shunt OTA makes through the core,
because the OTA holds VREG at twice the VREF that it sees. It is about 2 at
low frequency and moves the rejection at 100 kHz by 0.7 dB at ss_cold. The
OTA's input current enters at the VREF pin. At tt it is 0.017 uS at 100 kHz
and 0.15 uS at 1 MHz, against 0.34 and 0.20 uS of the core's own drive into
VREF.

The second route is the idle test mux. Its off switches sit in wells on the
filtered rail, which follows VDD below about 16 kHz, and each switch terminal
takes a current from that rail. Two transfers carry it:

6. the mux's current into VREF per volt of VDD (pA), which enters at the VREF
   pin,
7. VDD to the open-circuit VREF through the mux's current into VBE and VPTAT
   (uV), the product of that current and the core's response to it.

The current that the mux drives into VREG is left out, because its path lies
117 to 130 dB below the path through the core at 100 Hz. Every current that
enters at the pin meets the output resistance and the user's load.

A section holds one real pole or one complex pair, with its residue. Its
nodes obey dx/dt = p x + u, and it adds 2 Re(r x) to the transfer's output
node, so a ripple of any shape (a square wave with real edges, a step, a
modulated carrier) passes through the fitted rational transfer. The fit is a
vector fit over 1 Hz to 1 GHz in relative error, at the lowest order that
comes within 0.5 dB, and the bench fails a fit worse than 1 dB. VREF then
sees the user's load through R5 || (R3 + R4 + re2), where re2 is the emitter
resistance of Q2, about 137 kohm at tt.

4. Parameters and the runs that set them
----------------------------------------

Every block run uses the bench's corner (process, resistor and capacitor
models, VDD and temperature) through $SIGNOFF_HEADER. The decks are in
benches/model and the fits in measure/model.py.

================================  ======================================  ============================================
Parameters                        Block run                               Fit
================================  ======================================  ============================================
pnp_lnis, pnp_xti, pnp_eg,        pnp.sp: one unit at seven emitter       Levenberg-Marquardt on VBE of both sets,
pnp_n, pnp_tn1, pnp_tn2,          currents (0.125 to 8 uA) and eight      the eight units at their current per unit
pnp_iva, pnp_kf, pnp_tkf          units at 2 uA, -40 to 125 C in 5 C
pnp_lnbf, pnp_xtb, pnp_lnise,     the same run, base and collector        on ln IB
pnp_ne, pnp_xtise, pnp_egise      currents through their own 0 V sources
short_r, short_tc1, short_tc2,    resistor.sp: one short unit at 2 uA,    quadratic in temperature
long_r, long_tc1, long_tc2        one long unit at 0.23 uA
ota_vos, ota_vos1, ota_vos2       core_ota.sp: nanbgr_core_ota alone,     quadratic in temperature; the gain is
                                  two copies 1 uV apart, tail and input   printed, the level-shift output sits at
                                  level from the core's currents          the load diode's level
vreg_offset, ivdd_ratio           prereg.sp: nanbgr_prereg and            VREG - 2 VREF, and the settled mean VDD
                                  nanbgr_shunt_ota on the block benches'  current over the stand-in's core current
                                  core stand-in
feed_*                            prereg.sp: a second copy with VREG      AC current into the holding source
                                  held at 2.4 V
zout_*                            prereg.sp: current probe into VREG,     AC VREG per ampere
                                  VDD quiet
reference_*                       prereg.sp: AC on the held VREF,         AC VREG per volt of VREF
                                  VDD quiet
shunt_input_*                     prereg.sp: the current probe run        AC current into the VREF source per volt
                                                                          of VREG
core_*                            core_ac.sp: the extracted core alone    AC VREF per volt of VREG, VREF unloaded
                                  on a held VREG, start-up stand-in
mux_vref_*                        mux_ac.sp: nanbgr_testmux with its      AC current into the VREF source per volt
                                  level shifters, selects low, VDD        of the mux's VDD pin
                                  through the rail model
mux_core_*                        mux_ac.sp, and core_ac.sp with AC       sum over VBE and VPTAT of the mux's
                                  current into VBE and VPTAT              current times VREF per ampere
ron_vref, ron_vreg, ron_vbe,      mux.sp: one nanbgr_testmux per          pin 1 mV above the node, AC at 1 Hz
ron_vptat                         select, nodes held at their levels
================================  ======================================  ============================================

The core OTA's offset at the load diode's level is under 20 nV at every
corner and temperature, because the pair is symmetric there. Its gain is 205
to 273 V/V over the corners and temperatures, so an output 10 mV away from
that level would add about 0.4 mV to VREF. The core
alone does not start on a held VREG, so core_ac.sp pulls 1 uA from pgate
until VREF is above about 1 V. Only the AC transfers of that run are used.

mux_ac.sp holds VREF, VBE and VPTAT at the levels of the core run and VREG at
2.4 V, each through its own source. Every node's own source impedance, at most
about 270 kohm at VPTAT, is far below that of the off switches, so the source
reads the current that the mux injects. VTEST carries the bench's 20 pF load.
The table below gives the currents at 100 Hz and the core's response to them.

=========================  ===============  ===============  ===============
Quantity at 100 Hz         tt               ss_cold          ff_hot
=========================  ===============  ===============  ===============
mux current into VREF      1.02 pA/V        1.02 pA/V        3.00 pA/V
mux current into VBE       1.02 pA/V        1.02 pA/V        2.45 pA/V
VREF per ampere into VREF  137.0 kohm       148.7 kohm       125.4 kohm
VREF per ampere into VBE   125.5 kohm       128.8 kohm       113.1 kohm
=========================  ===============  ===============  ===============

Below a few kHz each current is ngspice's gmin (1 pS) across the reverse
junction of an off PMOS to its well, which follows VDD. In a copy of
mux_ac.sp at tt with gmin set to 0.1 pS, the in-phase part of the current into
VREF fell from 1.00 to 0.10 pA/V at 100 Hz. At ff_hot the junctions' own
leakage adds to it. The transistor benches use the same simulator settings,
so their 100 Hz rejection is set by the same currents, and the model carries
them as they are.

5. Agreement
------------

The model bench (`signoff sim signoff/nanbgr.toml model --corner CORNER
--samples 0`) compiles the model with openvaf in its run folder, runs it
over -40 to 125 C in 15 C steps, and simulates the whole transistor circuit
over the same temperatures at the same corner: the extracted core with its
OTA, and the other blocks as schematics. vref_error_mv is the largest VREF
difference, model against transistors, and the rejection figures are the
model's own, from its VDD pin. The table below gives the three corners of the
runs `signoff sim signoff/nanbgr.toml model --corner CORNER --samples 0 --out
build/model2_CORNER`. Each took 36 to 37 s of wall time with two ngspice
processes.

======================  ============  ============  ============  ==========
Figure                  tt            ss_cold       ff_hot        Limit
======================  ============  ============  ============  ==========
vref_error_mv           0.655 mV      0.831 mV      0.521 mV      2 mV
psrr_100hz_db           131.3 dB      130.7 dB      123.3 dB
psrr_100khz_db          77.4 dB       75.5 dB       73.5 dB       35 dB
======================  ============  ============  ============  ==========

The model reads higher than the transistors at every temperature of every
corner, by 0.37 to 0.66 mV at tt, 0.54 to 0.83 mV at ss_cold and 0.16 to
0.52 mV at ff_hot. The PNP fit leaves at most 15 uV of VBE. The run folder holds
model_vref.txt (temperature, model VREF, transistor VREF) and model_psrr.txt
(1 Hz to 100 MHz, 10 points a decade).

The rejection is compared below with the psrr bench on the transistor circuit
(`signoff sim signoff/nanbgr.toml psrr --corner CORNER --samples 0`, whose run
folder holds psrr_ac.txt). That bench feeds VDD through the rail model, and
the model bench drives the model's VDD pin directly.

==============  =====================  =====================  =====================
Frequency       tt                     ss_cold                ff_hot
==============  =====================  =====================  =====================
100 Hz          131.3 dB, 131.3 dB     130.7 dB, 130.5 dB     123.3 dB, 123.1 dB
100 kHz         77.4 dB, 76.4 dB       75.5 dB, 73.3 dB       73.5 dB, 73.0 dB
1 MHz           65.4 dB, 61.8 dB       65.4 dB, 62.1 dB       63.6 dB, 60.0 dB
10 MHz          73.2 dB, 70.0 dB       71.7 dB, 67.9 dB       72.8 dB, 69.6 dB
==============  =====================  =====================  =====================

Each cell gives the model first. From 1 Hz to 10 kHz the model stays within
0.4 dB of the transistors at every corner. Between 20 and 60 kHz the two
routes cancel in part, and there the gap reaches 3.2 dB at tt and 4.5 dB at
ss_cold (31.6 kHz). Without the mux path the model read 167.3, 166.1 and
149.4 dB at 100 Hz.

At 100 kHz the model reads 0.5 to 2.2 dB high. The path through the mux lies
more than 30 dB below the feed there, and hand runs of the transistor circuit
at ss_cold place the rest of the gap in VREG. With the shunt OTA's reference
held at the VREF level by a quiet source, VREG reads 48.2 dB at 100 kHz, where
the feed admittance times the VREG impedance of prereg.sp gives 49.7 dB. The
start-up's VDD pin on a quiet source moves VREG by 0.2 dB, the core's own load
on VREG (2.7 uS at 100 kHz) is close to the core stand-in's 5 pF (3.1 uS), and
a pgate that follows VREG exactly at the feed bias moves it by less than
0.1 dB, so none of these explains the 1.5 dB.

At 1 and 10 MHz the model reads 3.2 to 3.8 dB high. Without the shunt OTA's
input current it read 4.4 to 5.7 dB high at 1 MHz and 10.6 dB high at 10 MHz
(tt). The model's output resistance is real, while the core run's own VREF
impedance falls above 1 MHz. Evaluated offline from the same block runs at
tt, with that impedance in place of the resistance, the model would read
64.6 dB at 1 MHz and 69.7 dB at 10 MHz.

6. Planted fault
----------------

tests/faults/miller_on_vdd.patch wires the four Miller units of the shunt
loop from VDD instead of VREG. On a copy of the project with the patch
applied, the model reads 30.2, 26.4 and 34.1 dB at 100 kHz at tt, ss_cold and
ff_hot, against the row model_psrr_100khz (at least 35 dB), while
vref_error_mv stays 0.65, 0.83 and 0.52 mV. Each run took 36 to 37 s. The
feed cascodes with their gates on VSS were tried first and left 61.8 dB at
100 kHz and 143.6 dB at 100 Hz at tt, inside both limits, with the model of
that time.

7. Spectrum under logic ripple
------------------------------

.. image:: model_spectrum.png

The curve above comes from the model alone, with the parameters of the run
`signoff sim signoff/nanbgr.toml model --corner tt --samples 0 --out
build/model2_tt`, drawn by doc/model_spectrum.py (`make spectrum` does the
same into build/model_tt). VDD is 5.0 V with 100 mV of 10 MHz square wave,
edges of about 1.6 ns, whose amplitude follows a 100 Hz raised cosine. It
shows VREF over 20 ms with a Hann window. The largest line is 7.0 uV at
10 MHz, which is the carrier's 31.8 mV through the model's 73.2 dB at 10 MHz.
The envelope moves the mean of VDD by 25 mV at 100 Hz, which the mux path
passes as a line of 7.7 nV. The floor between the clock's lines lies 89 dB
and more below the largest line and comes from the run's time step. The model
is linear around its operating point, so it gives no shift of the VREF mean
from rectification, which the ripple bench measures on the transistors.

8. Limits
---------

The model holds the working state only. It has no start-up, no behaviour
below the lowest supply, no noise and no mismatch. Its supply current covers
the feed and its bias branches (33.7 uA at tt) and leaves out the start-up and
the level shifters, which the idle bench includes (36.0 uA). The rejection
transfers are fitted at the corner's VDD and temperature and applied at
every temperature of a sweep. The mux's supply path is that of the idle mux,
and it is kept when a select is high.
