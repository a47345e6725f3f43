Design failures
===============

Each failure met while building the first cut is listed with its cause and
fix. Figures come from schematic simulations with the SKY130 models in ngspice.

1. Devices longer than 20 um
----------------------------

A 10/40 NMOS load stopped ngspice with "could not find a valid modelname".
The g5v0d10v5 models end at L = 20.2 um. Long loads are drawn as two 20 um
devices in series.

2. Core bias branch could not start
-----------------------------------

The first core cascoded its bias branch from pcas, and pcas was generated
from the current of that same branch. With no current the cascode sat at its
threshold and the branch stayed off, so the mirror cascodes had no gate
voltage and VREF stayed at 0 V. The bias branch now feeds its NMOS diode
directly. Its accuracy does not matter, because it only sets pcas and the OTA
tail.

3. Cascode bias diode too narrow
--------------------------------

A 2/20 diode for pcas gave a VSG 0.8 V above the unit's threshold, twice the
intended 2 Vov, and squeezed the branch C cascode at ff, 125 C. It is 4/20.

4. Start-up sensed its own pull on pgate
----------------------------------------

The first start-up pulled pgate low and released when a copy taken from
pgate conducted. It saw its own pull, released at once, and left the core in
the zero-current state with VREG at 1.9 V (tt, ramp to 3.0 V). The start-up
now charges ngate instead, so the pgate copy carries only current that the
core's own loop lets through.

5. VBE in the detector's source
-------------------------------

A PNP placed under the VREG-sense transistor to add a VBE to the threshold
raised the source of the current detector as well. Its VGS fell to 0.72 V,
below threshold, and the start-up never released. The VREG condition is now a
series device above the detector.

6. Limit cycle after a fast ramp to 5.5 V
-----------------------------------------

With ngate charged at up to 30 uA from VDD, ngate overshot to 1.7 V at ff,
-40 C. The core current and the feed (14 copies of it) jumped, VREG rose
faster than pgate could follow, and the feed grew further. VREG then swung
between 2.3 and 5.4 V for the whole 120 us run. Both loops were stable in
small signal there (59 and 64 degrees). The injection is now weaker (L = 10)
and a 4 pF capacitor from pgate to VREG makes pgate follow fast VREG steps.

7. Injection taken from VREG
----------------------------

Charging ngate from VREG instead of VDD stopped the overshoot but left every
corner in a false state with VREG near 1.1 V. The injection was too weak to
lift the core while VREG was low. It was returned to VDD.

8. Release before the feed bias could conduct
---------------------------------------------

The feed bias in the pre-regulator is a diode stack that needs VREG near
1.9 V. The start-up released once VREG passed one NMOS threshold, and its
NMOS follower could not lift VREG above VDD less a threshold with body
effect. VREF settled at 0.44 to 0.98 V at every corner. Release now also needs
VREG/2 above an NMOS threshold, and VREG is fed by a PMOS from VDD while the
start-up is engaged.

9. False operating points with the start-up in place
----------------------------------------------------

With the start-up's comparator in the circuit, Newton failed from time to
time and ngspice's gmin stepping then stopped on points that were no
solution. At tt the dc bench read VREF = 1.1894 V at 125 C against 1.1960 V
from a fresh start, and a 1 C sweep jumped to VREF = 1.42 V, so the first TC
figure was 55.7 ppm/C. Started from every node voltage of such a point, Newton
went straight to the working state. Removing the start-up's actions removed
every failure. The benches now take the operating point from a 200 us
power-up transient (ngspice optran), and the TC at tt is 22.5 ppm/C.

10. VBE select from a pin at 0 V
--------------------------------

Selecting VBE with the pin precharged to 0 V shares the pin's 20 pF with node
A, which falls to 30 mV. The core OTA then cuts the core current, and at ss,
-40 C the core took about 65 us to recover with the start-up half engaged.
The testmode bench held each select for only 54 us and read a VREF shift of
354 mV. The selects are now held 144 us, and the shift is under 0.1 mV at
every corner. The recovery time itself is a property of the circuit and is
listed in the datasheet's test-mode section once that exists.

11. Test mux power-up
---------------------

In a 10 us VDD ramp the filtered well rail trailed VDD, so a node above it
turned its PMOS gate on and the pin rose to about 1 V at ss_cold. A PMOS
bypass now shorts the filter until a slow stack releases it. Below one
threshold of VDD neither the shifter's load nor its inverter can hold the
select off, so small capacitors to VDD carry those nodes up during a ramp.

12. Feed bias of the pre-regulator
----------------------------------

An uncascoded sink under the feed's mirror diode let VDD ripple through its
output conductance, and the feed copies that current 13 times into VREG. The
PSRR of VREG at 100 kHz stayed near 35 dB until the sink was cascoded. A
cascode gate taken from a stack of diodes then left the core current copy no
headroom at ss, -40 C, and a short cascode at 5.5 V and 125 C passed ripple
through its substrate current. The sink cascode's gate is now VREG.

13. VREF mean shift under 10 to 30 MHz ripple
---------------------------------------------

The ripple bench (100 mV peak to peak on VDD through the rail model, one
`signoff sim` run at each corner) read a VREF mean shift of 1.10 mV at 10 MHz and 2.79 mV at 30 MHz at ss_cold, 0.67
and 1.64 mV at tt, and 0.40 and 0.82 mV at ff_hot. VREG carried 50 mV peak
to peak at 10 MHz and 38 mV at 30 MHz (ss_cold). An .ac run of the top level at
ss_cold put VREG at 0.55 of VDD at 3 MHz and 0.38 at 30 MHz.

The shunt loop has no gain there, and VREG had only about 0.4 pF of its own.
Two paths from VDD reached it. The feed cascode gate hangs on the poly string
and the mirror gate on its diode, so at 3 MHz the cascode gate carried only 0.54
of the VDD ripple and the feed passed ripple current. Above 10 MHz the drain
junctions of the feed cascodes, which sit in the VDD well, formed a
capacitive divider with VREG. A transient with probes in the core at
ss_cold showed the rectification. 38 mV on VREG left 10.5 mV on
nodes A and B and on the OTA's tail at 30 MHz, but only 3.4 mV on the emitter
of Q1, behind R2. Q0 rectifies the ripple in its exponential, and its mean
VBE fell 0.46 mV against 0.17 mV for Q1. The PTAT current fell with the
difference, and 2 R3 / R2 carried that into VREF (-2.79 mV).

Each feed gate now has a 1.8 pF unit to VDD, and VREG has 3.6 pF to VSS.
VREG stays near 2 % of VDD above 10 MHz and peaks at 6 % near 1 MHz, and the
ripple bench reads 2.3 and 2.2 mV peak to peak on VREG at ss_cold. The
shifts fell to 0.0022 and 0.0089 mV at ss_cold, 0.0011 and 0.0040 mV at tt,
and 0.0006 and 0.0006 mV at ff_hot. The loop_vreg bench's worst margin fell from
58.2 to 54.9 degrees (ff_hot, -40 C), and at ss_cold from 69.7 to 65.7
degrees.

14. Feed gates held alone
-------------------------

The first fix held only the feed's two gates to VDD. VREG still passed 0.2 of
VDD at 30 MHz through the cascodes' drain junctions, and the ripple bench read
0.10 mV at 10 MHz and 0.71 mV at 30 MHz (ss_cold). Four decoupling units
(7.3 pF) on VREG brought the shifts to 0.0006 and 0.0023 mV but cost the VREG
loop 6 degrees at ff_hot (52.1 degrees). Two units meet the rows with a wide
margin and keep 54.9 degrees.

15. VREF overshoot at power-up
------------------------------

The start-up charged ngate from VDD at 2 to 15 uA, held sgate at VSS and fed
VREG from VDD until a copy of the core current flowed and VREG/2 passed an
NMOS threshold. The core current first shows at pgate only after pgate has
slewed about 1.3 V across some 10 pF, so ngate kept charging meanwhile and
reached 1.5 to 1.8 V against 1.1 V settled. The core and the feed (13 copies
of it) then ran at several times their current while VREG followed VDD. In
the startup bench's 10 us ramp to 5.5 V at ff, -40 C, VREF peaked at 4.46 V
and VREG at 5.21 V, with 315 uA from VDD. The ramp to 3.0 V peaked at 2.65 V
at ss, -40 C, and a dip of VDD to 1.5 V for 10 us at ss_cold gave 1.45 V.

The start-up now holds ngate at the VGS of a level-shift replica that carries
a PTAT current, about 80 % of the core current, so the start-up itself never
overdrives the core. It releases only when VREF is also above an NMOS threshold, and
the hold on ngate lasts 8 to 14 us longer than the release of sgate and of
the VREG feed. Over tt, ss_cold and ff_hot at -40 and 125 C, the largest VREF
overshoot of the startup bench is now 0.8 % in the 10 us and 1 us ramps and
7.1 % in the 1 ms ramp (ff, -40 C), against 274 %, 127 % and 54 % before. The
dip at ss_cold gives 0.2 %.

In the 1 ms ramp the start-up releases near VDD = 2.4 V, where VREG cannot
yet reach 2 VREF (2.25 V at the peak). The core OTA then winds ngate up as in
entry 22, which gives the 7.1 %.

16. Release before VREF was up
------------------------------

With ngate held, the copy taken from pgate released the start-up while VREF
was still near 0 V, because the core's cascode and OTA bias lag pgate by
several microseconds. The shunt OTA then pulled VREG towards 2 VREF and VREG
fell from 2.4 to 1.6 V (ss, -40 C, ramp to 3.0 V). VREF is now a third
condition of the detector, on its own port of the start-up.

17. Hold released with the core OTA still biasing
-------------------------------------------------

Releasing the ngate hold together with sgate, while VREG still came down from
VDD and the core OTA's tail was still rising, let the OTA drive ngate 60 mV
high. VREF overshot by 15 to 22 % at -40 C. The hold now ends 8 to 14 us
after the rest of the start-up.

18. Hold current from a VGS over a resistor
-------------------------------------------

A hold current of VGS/R falls by a quarter from -40 to 125 C, while the core
current is PTAT and grows. At 125 C the hold kept ngate 150 mV below its
settled value, and settle_us reached 55 us at ss (ramp to 3.0 V). A beta
multiplier with the core's 1:8 ratio now sets the hold current.

19. Beta multiplier kick left on at 5.5 V
-----------------------------------------

The multiplier's kick was held off by one copy of its unit current against a
weak pull-up from VDD. At 5.5 V the pull-up won, the kick stayed on and
ngate was held at 1.36 V. In the 10 us ramp to 5.5 V at ff, -40 C, the start-up
then cycled and ended latched with VREF at 2.0 V, VREG at 5.0 V and 350 uA.
The copy is now eight units against a pull-up of four long devices.

20. Slow edge of the hold signal
--------------------------------

The delay capacitor ramps slowly through the first inverter, and a switch
driven from that inverter began to turn the multiplier off before the hold
ended. The hold current fell, VREF dropped, the detector engaged again, and
the start-up cycled (tt, 125 C, ramp to 5.0 V, VREF ending at 0.88 V). The
first inverter now has positive feedback, and every switch runs from a later
stage.

21. Sink outlasting the follower at the release
-----------------------------------------------

At the end of the hold the follower turned off before the sink, which pulled
ngate 47 mV low. VREF fell by 13 %, VREG followed it down to 1.96 V, the
detector engaged half way and VDD drew 134 uA to the end of the run (tt,
-40 C, ramp to 5.0 V). The sink now opens one gate ahead of the follower.

22. Overshoot after a VDD dip at 125 C
--------------------------------------

A dip of VDD from 3.0 to 1.5 V for 10 us, with 1 us edges, does not engage
the start-up at 125 C, because VREF stays near 1.05 V. The core OTA winds
ngate up by 90 mV while VREG has no headroom, and when VDD returns VREF
overshoots by 21 % at ff and 14 % at ss (3.5 % at tt, 27 C). The figures are
the same with the start-up of the first cut, so the overshoot is the core
loop's, which the start-up does not see.

The startup bench now runs this dip as its fifth transient, 80 us after a
10 us ramp to 3.0 V, and startup_overshoot judges it with the ramps. In the
dip at tt, 125 C, VREG fell to 1.38 V, sgate to 0.06 V and ngate rose from
1.082 to 1.152 V, and on the return VREG and VREF peaked at 2.82 and 1.40 V.
sgate falls to VSS whenever VREG is below 2 VREF, which is when the core
lacks headroom. The start-up now senses sgate with an NMOS of the
shunt's length and eight squares against a weak pull-up from VDD, and pulls
the hold node low while sgate is low. The ngate hold is then taken again and
ends 8 to 14 us after VREG is back in regulation, as at power-up. The same
condition holds ngate through the 1 ms ramp until VREG can reach 2 VREF.

The table lists the largest VREF overshoot of the startup bench (extracted
core, `signoff sim signoff/nanbgr.toml startup --corner C --samples 0`)
before and after the change.

==========  =====  ============  ============  ============  ============
Corner      Temp   Dip, before   Dip, after    1 ms, before  1 ms, after
==========  =====  ============  ============  ============  ============
tt          -40 C  0.35 %        0.34 %        0.52 %        0.63 %
tt          125 C  19.12 %       0.50 %        1.07 %        0.98 %
ss_cold     -40 C  0.20 %        0.20 %        0.46 %        0.26 %
ss_cold     125 C  15.72 %       0.27 %        0.82 %        0.58 %
ff_hot      -40 C  3.13 %        0.52 %        3.38 %        0.85 %
ff_hot      125 C  23.25 %       0.79 %        1.12 %        1.30 %
==========  =====  ============  ============  ============  ============

The ramps of 10 us and 1 us stay at or below 0.79 %. startup_time reads
48.9 us at ss_cold, -40 C, against 48.2 us before.

23. Supply ripple through the VREF sense
----------------------------------------

en is held low only by the detector stack against a pull-up whose current
follows VDD, so it carries 25 mV per volt of VDD ripple at 100 kHz. With the
VREF device in the middle of the stack, its channel passed that ripple to VREF
through its gate capacitance, and psrr_100khz fell from 90.5 to 80.4 dB at tt,
85.8 to 77.0 dB at ff_hot and 97.0 to 79.4 dB at ss_cold. At the foot of the
stack it gives 84.7, 80.8 and 81.0 dB. The rest of the gap is not a single
path. Adding 0.3 fF from VDD to ngate alone moves VREF's ripple at 100 kHz by
a factor of 1.7 at tt, so figures near 90 dB there rest on fF strays and will
move again with the extracted layout.

24. Start-up held half way at -40 C
-----------------------------------

The cold_op bench takes the power-up operating point at -40 and -25 C. Over
300 mismatch samples at tt (`signoff sim
signoff/crossings/nanbgr_crossings.toml cold_op --corner tt --samples 300
--schematic`), samples 26 and 163 settled at -40 C with VREF at 1.15 V, VREG
at 1.97 and 1.99 V, en half way and 73 to 78 uA from VDD. In sample 26, en
sat at 1.99 V, so XMF fed VREG and XMSG held sgate at VSS. With sgate held
there, XMinn of the shunt OTA conducts backwards into XMSG, and XMinp draws
7.1 uA from VREG through the OTA's diode load. That clamps vtap near XMinp's
own threshold. The detector device on vtap was 8/1 against XMinp's 20/2, and
at -40 C it carried only 1.6 uA there, below the pull-up's 1.7 uA, so the
start-up never released. XMDV is now drawn as XMinp, and sample 26 then
released with VREF at 1.203 V.

25. VREG below 2 VREF at the cold end
-------------------------------------

Released, the same samples and others at -25 C still settled with VREG below
2 VREF and no current in the shunt. Sample 26 read VREF 1.203 V with VREG
2.045 V at -40 C, and VREF 1.205 V with VREG 2.276 V at -25 C, where the
start-up of the first cut also left it. At -40 C each feed unit carried 0.75
of the bias unit in sample 26 (1.20 against 1.60 uA) and 0.90 in sample 1,
whose shunt took only 1.17 uA. The 13 units then fell short of the core, the
two OTAs and the current copies. The feed now has 15 units, and the shunt
takes 2.4 to 2.9 uA in the draws of samples 26 and 163 at -40 and -25 C.
supply_current reads 36.7 uA at tt, against 31.5 uA before, with about
1 uA of it in the pull-up of entry 22.

Adding devices ahead of the core changes which random draws the core gets,
so the fixes of entries 22, 24 and 25 are judged over the whole set. With
all three, the cold_op run over the same 300 samples reads VREF from 1.1772
to 1.2193 V and VREG from 2.3548 to 2.4346 V at -40 and -25 C, and VREG is
within 15 mV of 2 VREF in every sample.


26. Start-up regulating VREG with en half way
---------------------------------------------

en had one fixed pull-up, so en, the inverter, XMF and the detector formed a
linear loop. XMF fed VREG in proportion to enb, and the detector current rose
with vtap, so the loop could hold VREG at the detector's threshold. In the
testmode bench at fs, 5.5 V, -40 C, selecting VREG onto the test pin
precharged to 0 V pulled VREG down to 0.88 V. The start-up engaged again and
stopped with en at 2.21 V, enb at 3.84 V, sgate at 0.046 V, hold at 0 V and
VREG at 2.14 V, with 82 uA from VDD, and it stayed there after the select
ended. testmode_shift read 8.2 mV. The loop_core bench at ff_hot_high_rc had
one operating point with |T| of 0.033 at 1 Hz, and entries 24 and 25 met the
same state in mismatch samples at -40 C.

The pull-up is now two stacks of six 0.42/20 PMOS in parallel, the same
current as the three of the first cut while engaged. The gates of one stack
are at VSS. The gates of the other are at enb, so its current follows that of
XMF. Any enb level at which XMF feeds VREG in part then adds current to en
that pushes it further the same way, and en settles only high or low. Once
released, the pull-up is half, so the detector current must fall to half its
release threshold before the start-up engages again. A loss of VREG or of the
core current takes it to zero.

The table lists the figures after the change, from `signoff sim` with
`--samples 0` on signoff/nanbgr.toml, and on the crossings configuration for
fs_cold_5v5 and ff_hot_high_rc.

=============================  ===============  ==============================
Row                            Corner           Result
=============================  ===============  ==============================
testmode_shift                 fs_cold_5v5      0.0038 mV
core_phase_margin              ff_hot_high_rc   62.9 deg, lowest of 4
startup_time                   tt               41.5 us
startup_time                   ss_cold          48.97 us
startup_time                   ff_hot           34.9 us
startup_overshoot              tt               0.66 %
startup_overshoot              ss_cold          0.55 %
startup_overshoot              ff_hot           1.29 %
testmode_shift                 ss_cold          0.0040 mV
testmode_shift                 ff_hot           0.061 mV
core_phase_margin              ss_cold          63.7 deg
core_phase_margin              ff_hot           58.7 deg
vreg_phase_margin              ss_cold          71.0 deg
vreg_phase_margin              ff_hot           59.2 deg
psrr_100khz                    ss_cold          73.3 dB (73.7 dB before)
vref_typical                   tt               1.2011 V
supply_current                 tt               36.0 uA
=============================  ===============  ==============================

In a hand run of the first 500 us of the testmode bench at fs_cold_5v5, VREG
fell to 0.80 V as it was selected and read 2.396 V with 33 uA from VDD 134 us
later, before the select ended. Over the first 60
samples of the cold_op bench at tt (`signoff sim
signoff/crossings/nanbgr_crossings.toml cold_op --corner tt --samples 60
--schematic`), VREF reads 1.1833 to 1.2105 V and VREG 2.3636 to 2.4226 V.

27. Core OTA offset loop that did not settle
--------------------------------------------

The first offset run of the core OTA closed the loop in the bench with a
B source that set the negative input 1000 times the output error above the
positive one, with 1 pF on the output. Every transient operating point
failed with "timestep too small" and the run took 5 minutes. A loop gain of
10 with 1 nF failed as well, on a singular matrix at the PNP that set the
input level. The run now holds two open-loop copies of the OTA 1 uV apart
and reads offset and gain from their outputs against their load diodes
(5 s).

28. Core alone settled at VREF = 0.67 V
---------------------------------------

The core's AC run on a held VREG first released its start-up stand-in at
VREF = 0.6 V. The core then settled at VREF = 0.668 V with VPTAT at 48 mV, a
tenth of its branch current. The stand-in now pulls until VREF is above
about 1 V, and the run fails unless the core settles between 1.1 and 1.3 V.

29. PNP law without high injection
----------------------------------

An ideal exponential with an emitter and a base resistance left 184 uV of
VBE residual, and 60 uV of delta-VBE, which is about 0.6 mV at VREF. A term
ln(1 + k IC), with k linear in temperature, brought the residual to 15 uV.

30. Early voltage stuck in the fit
----------------------------------

With the Early voltage VA itself as a fit parameter, the fit of a
synthetic device of known parameters stopped at 5 uV of residual and 3 uV
of delta-VBE, on a VA of the wrong sign. The fit now takes 1/VA, which
passes through 0, and recovers the synthetic device to 1 nV.

31. VREF load counted twice
---------------------------

The core's AC run first loaded VREF with the harness's 2 pF. The model puts
the divider's own 130 kohm behind that transfer and the bench adds the
same 2 pF, so the model gained a second pole near 610 kHz and read 118 dB
at 100 MHz against 74 dB from the product of its three fits. The core's run
now leaves VREF unloaded.

32. Supply current from the operating point
-------------------------------------------

The VDD current of the pre-regulator at its operating point read 47.7 uA
with two copies in the deck and 18.7 uA with one, while its VDD devices
carried 33.2 uA in both. The operating point is the end of a power-up
transient, whose source currents still hold capacitor charging. The current
is now the mean over the last 100 us of a 400 us transient (33.2 uA at tt,
as the prereg block bench reads).

33. Model rejection above the transistors' at 100 Hz
----------------------------------------------------

The model reads 167.3 dB at 100 Hz at tt, the psrr bench 131.3 dB. The VREG
ripple of the whole circuit (-99.5 dB) agrees with the model's feed and
shunt loop (-100.7 dB), and with the test mux fed from a quiet supply the
whole circuit reads 165.5 dB. The gap is VDD reaching the core's nodes
through the idle mux, which the model left out. Its off switches take about
1 pA per volt of VDD from their wells into VREF, VBE, VREG and VPTAT, mostly
ngspice's gmin across the reverse junctions. The model now carries the
currents into VREF and VBE from a block run of the mux (mux_ac.sp) and reads
131.3 dB at tt.

34. Feed cascode fault inside the limits
----------------------------------------

A planted fault with the gates of the fifteen feed cascodes on VSS lowered
the model's rejection at tt from 167.3 to 143.6 dB at 100 Hz and from 78.3
to 61.8 dB at 100 kHz, inside both of the specification's limits. The
planted fault wires the Miller units from VDD instead (miller_on_vdd.patch).

35. Controller time in seconds under d_cosim
--------------------------------------------

The RTL has no timescale, so Icarus ran the controller in units of 1 s when
d_cosim loaded it. Every event from ngspice then fell at time zero and the
selects never rose. The testbench wrapper benches/testmode_controller.sv
sets 1 ns / 1 ps and is compiled ahead of the RTL, so the RTL takes the same
scale.

36. Reset at time zero not seen by the controller
-------------------------------------------------

With rst_n low from the operating point on, the flip-flops stayed unknown and
tsel never left x. d_cosim applies the first input values before the Icarus
processes wait on their edges, so the low level at time zero is no falling
edge. The tester now releases rst_n at 0.2 us and asserts it again at 0.3 us
before the real release at 2 us.

37. Icarus under d_cosim not restarted after reset
--------------------------------------------------

The first testmode deck ran its two passes as two transients with a reset
between them, as the deck before the controller did. ngspice stopped at the
second transient and used no CPU until it was killed. The Icarus engine of
d_cosim cannot be started twice in one process. The two passes now run as one
transient of 2100 us, with the precharge level stepping from 0 V to VDD at
1050 us, and the .control block splits the vectors into testmode_low.txt and
testmode_high.txt with the times of each pass counted from its start.

38. d_source unknown after a transient operating point
------------------------------------------------------

The tester was first a d_source table behind DAC bridges. Under the optran
line of the sign-off configuration, every tester pin sat at 0.9 V, the
bridges' unknown level, for the whole run, so the controller never saw a
frame and testmode_pin read 4456 mV at tt. The same deck without optran
worked. The tester pins are now PWL sources with 2 ns edges, written by
benches/testmode_tester.py into benches/testmode_tester.spice and repeated
for the second pass.

A missing compiled controller gives no ngspice error either: d_cosim then
leaves its outputs low. The select phases catch that case, because the pin
stays at its precharge level and testmode_pin fails.

39. Model rejection at 100 kHz at ss_cold
-----------------------------------------

With the mux path added, the model read 76.6 dB at 100 kHz at ss_cold against
73.3 dB from the psrr bench, 3.4 dB apart. The shunt OTA holds VREG at twice
the VREF that it sees, so VREF ripple returns to VREG through the core, and
the transistor circuit read 74.5 dB with that input held by a quiet source.
The model now carries the shunt loop's gain from VREF to VREG, measured in
prereg.sp, and reads 75.9 dB, or 75.5 dB with the shunt OTA's input current
into VREF as well.

40. Start-up time past 50 us at the cold end with high R and C
--------------------------------------------------------------

The ngate hold outlasted en by 14.6 to 17.8 us at -40 C, because its delay
is half the PTAT current into two MIM units, and both the current (through
XRB) and the capacitance are at their worst with high R and C in the cold.
While the hold lasts, the replica keeps VREF 5 to 9 % below its final value,
so VREF cannot enter the 1 % band before it ends. The startup bench read
51.68 us with sf, high R and C at -40 C, 49.43 us with tt there, and
49.96 us at ff with high R and C at -40 C (`signoff sim
signoff/crossings/nanbgr_crossings.toml startup --corner CORNER --at
temp=-40 --samples 0`). Over the fixed 30 mismatch samples at ss_cold,
-40 C, 10 samples took longer than 50 us, the worst 53.69 us; no startup
row drew samples, so sign-off did not see it.

The hold now has one capacitor unit (a delay of about 8.3 us at ss_cold,
-40 C) and the replica carries 1.1 times the PTAT current, so VREF waits 3
to 5 % below its final value. With both, the nominal worst is 42.86 us (sf,
high R and C, -40 C) and the 30 samples at ss_cold, -40 C read 27.9 to
46.3 us. A replica at 1.2 times gained another 1.8 us but raised the
overshoot at tt, 125 C, from 0.87 to 4.8 %. The crossings tt and sf with
high R and C at -40 C are now in the crossings configuration, and the own
row startup_time_mismatch holds the 30 samples at ss_cold, -40 C.

41. Start-up released twice at power-up
---------------------------------------

At every power-up, en released at 22 to 25 us, engaged again for 3 to 6 us
and released a second time. A 10 us ramp to 3.0 V at ss_cold, -40 C, with
en, hold, sgate, vtap, VREG and VREF recorded, showed the cause. The core
comes on at about 21 us and draws its full current from VREG, while the
prereg feed mirror follows the core current through about 3 pF of gate
capacitance and takes about 4 us to catch up. VREG sagged from 2.48 to
1.91 V with XMF still on. en then released as VREF passed XMDR, which turned
XMF off and took about 12 uA from VREG. VREG fell to 1.53 V within 0.2 us,
vtap passed back under XMDV, and en stayed half way for 3.9 us, with XMF as a
partial feed, until the feed mirror had caught up. sgate stayed at VSS
through all of it, so the shunt took no part.

XMF is now gated by holdd instead of enb, so it feeds VREG until the ngate
hold ends, and the shunt sinks its current once en has released. en now
releases once, at 22.3 us, and VREG falls no lower than 1.76 V. The hold
still ends about 8 us after VREG is in regulation, because lowreg keeps it
while sgate is low, so the nominal start-up time gains less than 1 us. The
startup bench (`signoff sim signoff/crossings/nanbgr_crossings.toml startup
--corner CORNER --at temp=T --samples 0`) read as follows.

==================  =======  ==================  ================
Corner              Temp     settle_us            vref_peak_pct
                    (C)      before / after       before / after
==================  =======  ==================  ================
ss_cold             -40      39.78 / 39.46       0.44 / 0.34
sf_cold_high_rc     -40      42.86 / 42.09       0.42 / 0.43
ff_hot_high_rc      -40      40.74 / 40.31       0.51 / 1.11
tt                  125      26.59 / 25.82       0.87 / 1.03
ff_hot              125      22.45 / 22.14       1.28 / 1.28
==================  =======  ==================  ================

The fixed 30 mismatch samples (`--samples 30`) read as follows.

==================  =======  ======================  ======================
Corner              Temp     settle_us before        settle_us after
                    (C)      (range, sigma)          (range, sigma)
==================  =======  ======================  ======================
ss_cold             -40      27.9 to 46.3, 3.5       27.0 to 45.8, 4.1
ff_hot_high_rc      -40      20.6 to 47.3, 5.3       27.8 to 46.4, 3.6
==================  =======  ======================  ======================

Every sample's slowest ramp is faster than before, by 0.07 to 8.7 us at
ss_cold and 0.40 to 0.99 us at ff_hot_high_rc. The lowest figure at
ff_hot_high_rc rose, because two samples no longer settle early on the ramp
to 5.5 V. The largest sampled overshoot is 6.30 % at ss_cold (6.34 % before)
and 7.00 % at ff_hot_high_rc on the ramp to 5.5 V (6.76 % before). It comes
from samples whose replica holds VREF above its final value while VREG
overshoots as the feed mirror catches up, and it was there before the
change. The dip case stays within the overshoot limit, and loop_vreg reads
at least 71.1 degrees at ss_cold and 59.3 degrees at ff_hot, because XMF is
off in regulation.

42. Low state after a VBE select from a pin at 0 V
--------------------------------------------------

In the testmode bench at the crossing sf with high R and C, 3.0 V, -40 C, the
VBE select from a pin precharged to 0 V pulled the VBE node to 0.09 V. The
start-up engaged again and released into a state with VREF at 0.84 V, VREG
at 1.69 V (twice VREF, so the shunt loop regulates) and 6 uA from VDD. There
the core OTA, fed from VREG, lacks headroom at its input level, while the
copy current and VREF still pass the start-up's detector. VREF crept up by
40 mV in 0.55 ms and recovered only with the next select. The start-up with
two hold units, and the one-unit hold with a 1:1 replica, recovered in the
same run; the one-unit hold with the 1.1:1 replica of entry 40 did not, with
or without the feed gated by the hold of entry 41.

A VREF device 32 times weaker (XMDR 2/4 in place of 16/1) told the low state
from the working one in that run, but the detector's pull-up grows with VDD,
so it never released in the ramps to 5.0 and 5.5 V at -40 C (tt, ff_hot,
fs_cold_5v5, ss_cold_5v5). One 128 times weaker (1/8) did not release at
ff_hot, 125 C either. A detector
threshold that holds over VDD needs a pull-up current from a reference that
stays on after the release, and has not been built. The case stays in
signoff/pending, and the datasheet tells the tester to precharge the pin to
the level of the node before it selects it. Entry 44 gives the fix.

43. Mux on-resistance of the wrong sign at ff, 125 C
----------------------------------------------------

The model bench took each select's on-resistance from two operating points
with the pin 1 and 2 mV above the node. At the crossing ff, 5.5 V, 125 C with
high R and C the two operating points differed by more than the switch's own
0.2 uA, because the off gates of the four muxes leak there, and the VREF
select read +1297 ohm, so the bench stopped. mux.sp now takes the slope from
a small-signal run at 1 Hz about one operating point: 5662 ohm for VREF at
that crossing, and 5063 ohm at tt, where the two-point figure was 5062 ohm.

44. Low state refused, and a first threshold that retook the hold
-----------------------------------------------------------------

The start-up's detector now also needs the core OTA at work. A copy of the
OTA's load current (from dp, a new port of the core and of its OTA) is set
against a small copy of the mirror current from pgate, buffered by an
inverter on VREG, and the buffer drives an NMOS switch at the foot of the
detector stack. An NMOS driven by holdb bypasses the switch while the hold
sets ngate. The low_state bench holds VREF at 0.85 V and ngate at 0.92 V for
the operating point and lets them go. With the landed start-up VREF stayed at
0.858 V and VREG at 1.72 V for 120 us at sf, -40 C with high R and C, and
the testmode bench at that crossing showed the state from 490 us to the next
select, as in entry 42.

The first sizing set the load copy at twice the mirror copy. At each release
of the hold the OTA was still slewing, with most of its tail away from dp,
so dp sat 40 mV below its balanced level. The load copy then lost, en rose,
the hold was taken again, and the start-up cycled every 8.5 us with VREF near
the replica level of 1.11 V. The mirror copy is now a sixtieth of a mirror
unit (0.5/20), so the load copy wins by 7.5 times when the OTA is balanced,
while in the low state dp is 0.3 V below its working level and carries next
to nothing. With the start-up still a schematic and the core extracted,
`signoff sim signoff/nanbgr.toml low_state --corner CORNER` then read 12.0 to
18.1 us at the sign-off corners and both temperature ends, startup_time 39.24 us at ss_cold, -40 C
(39.46 us before), and startup_time_mismatch 43.77 us at most over the fixed
30 samples (45.81 us before). In the clean-clone sign-off run at commit
9d4b12f, with the core, pre-regulator, shunt OTA and start-up extracted,
low_state_recovery read 12.0 to 19.5 us, startup_time 40.35 us and
startup_time_mismatch 44.38 us at most.

The testmode bench was then run at every crossing of
signoff/crossings/nanbgr_crossings.toml (`signoff sim
signoff/crossings/nanbgr_crossings.toml testmode --corner CORNER --samples 0`,
schematic start-up with the extracted core). Every phase was in its working
state, and both test-mode rows were met at every crossing.

===============  ==============  ==============
Crossing         vref_shift_mv   pin_error_mv
===============  ==============  ==============
ss_hot_3v0       0.01097         0.00102
ff_cold_3v0      0.01196         0.000262
sf_hot_3v0       0.1649          0.000999
fs_cold_5v5      0.01319         9.67e-05
ss_cold_5v5      0.01092         8.8e-05
ss_cold_low_rc   0.01364         0.000383
ff_hot_high_rc   0.08572         0.00031
tt_cold_high_rc  0.01591         0.000339
sf_cold_high_rc  0.0125          0.000333
===============  ==============  ==============

45. 0.35 um resistor units shortened from the wrong library
----------------------------------------------------------

The drawn start-up and pre-regulator need their res_high_po units under the
width's own name, sky130_fd_pr__res_high_po_0p35. A check in the kit's
ngspice library (libs.tech/ngspice) read that model 13 % above the generic
res_high_po of the same size, so the units were first shortened (XRB from
100 to 88.25 um, the tap units to 88.24 um, the cascode string to 95.27 um
and the nulling resistor to 35.49 um). Every sign-off run loads the combined
library (libs.tech/combined), where the two models agree at the same length
(100.6 and 100.5 kohm for 100 um at 27 C). The shortened XRB raised the start-up's PTAT current by
13 %, and startup_overshoot read 8.18 % at tt, 125 C (ramp to 5.0 V), against
1.22 % with the generic resistor. Every 0.35 um unit is back at its first
length, in the schematics and in the layout scripts.

46. pgate tracks beside VDD
---------------------------

With the pre-regulator, shunt OTA and start-up extracted as well as the core,
psrr_100khz at tt fell from 76.5 dB to 54.4 dB (psrr bench, `signoff sim
signoff/nanbgr.toml psrr --corner tt --samples 0`). Reruns of that run's deck
with parts of the extracted wiring removed traced it to pgate: its metal1
track ran beside the VDD track in one channel of the start-up (3.75 fF to
VDD) and of the pre-regulator (3.1 fF). pgate is held to VREG only by the
core's 4 pF, so a few femtofarads from VDD move every mirror current. Taking
the start-up's pgate wiring out of that deck gave 59.9 dB, and the
pre-regulator's wiring to VDD 58.1 dB. Each channel now has VREG between
pgate and VDD (0.81 and 0.30 fF left), and the same run reads 63.4 dB.

47. Layout rule and connection errors while drawing the blocks
--------------------------------------------------------------

Each was found by the sign-off tool's drc or lvs, or by the layout script's
own check of its drops, and mended before the block signed off:

- Shunt OTA: two drops of the mirror net met, because the NMOS units stood
  edge to edge at 3.63 um. They stand at 5.6 um, the right half mirrored.
- Shunt OTA: the tail units' drains were wired to VSS in the script's net
  table, which split the tail net (lvs).
- Start-up: the via stack on XCH1's plates stood 0.45 um from the bottom
  plate (capm.2b_a, capm.11), from an offset copied from the core's smaller
  units.
- Start-up: on the 0.42 um wide units of 1 um length the source and drain
  via pads came 0.12 um from the gate contacts (m1.2). Those strips have a
  0.42 um tall metal1 pad.
- Start-up: the first floor plan was 40.7k um2, set by two long pull-ups in
  each row. One pull-up a row, back to back in pairs, gave 30.6k um2.
- Pre-regulator: the gate via pad of a 0.5 um cascode came within 0.14 um of
  the strip ends (m1.2), and abutted NMOS rings put neighbouring n+ implants
  too close (hvntm.2). The pad is raised 0.1 um and the nbias units stand
  2 um apart.
- Pre-regulator: a metal3 bus under the MIM row counted as unrelated metal3
  (capm.11). It stands 3 um below the row.
- Model bench: after dp became a port of the core OTA, benches/model/core_ota.sp
  still probed v(xota0.dp), so the model bench stopped. It probes the port.

48. Overshoot after a VDD dip with the start-up extracted
---------------------------------------------------------

In the clean-clone sign-off run with every analog block but the mux
extracted, the startup bench's dip of VDD from 3.0 to 1.5 V for 10 us gave
VREF a peak of 1.264 V, 5.50 % above final (ss_cold, 125 C), against 0.63 %
with the start-up as a schematic. startup_overshoot holds it (at most 10 %).
The run's own deck, rerun with parts of the start-up's extracted wiring
removed, showed the cause: while VDD sits at 1.5 V the hold is taken, the
PTAT bias and the replica have no headroom, and ngate drifts from 1.07 to
1.11 V, so the core comes back with about 4 % too much current when VDD
returns. How far ngate drifts depends on when lowreg and the hold nodes
switch, and no single coupling capacitor explains it (the wiring of lowreg
alone, removed, gave 1.211 V, and the start-up schematic 1.2006 V). The hold
is not made to work below the 3.0 V rail, and nothing was changed. The
figure stays in the README with the other peaks.


49. Mux buffer on a well of its own sources
-------------------------------------------

The lower follower of the precharge buffer first had its input pair in a well
tied to the pair's sources. In a VREG select that follower is off, its sources
float, and the upper follower holds drive near 2.4 V. The drain junction of
XPL2 then conducted into the well and XPL1 passed the current to VSS, so the
pin stood 78 mV below VREG when the buffer let go (mux block on stand-in nodes,
ff_hot). The well now hangs on the tail above the tail switch, which the tail
device pulls to VDD while the follower is off. The same run then read 8.5 mV,
the upper follower's own offset.

50. Stale close at a change of owner
------------------------------------

The first owner latches accepted a new select as soon as the first timer ramp
was empty. The later stages reset through long inverters and still stood high
for tens of nanoseconds, so in the testmode bench's swap from VREF to VREG,
with runt tck edges in the break, the VREG gate closed for a moment onto a pin
at VREF's level. VREG fell to 2.249 V and VREF by 5.1 mV (tt). idle now also
waits for sense and close to fall. The same swap then moved VREF by 0.50 mV.

51. Sense switch charge on VBE and VPTAT
----------------------------------------

With one preset level (nbias, 1.07 to 1.27 V) for all three low nodes, the sense
switch met VBE 0.75 V away at ff_hot, where VBE is 0.52 V. Node A of the core
answers a few femtocoulombs with millivolts at VREF, and the VBE select carried
VREF 12.0 mV above its value (vref_excursion_mv 11.99 at ff_hot, `signoff sim
signoff/nanbgr.toml testmode --corner ff_hot --samples 0`). A VPTAT select
lifted VPTAT by 0.28 V and VREF by 4.3 mV. A wide diode in weak inversion now
lowers nbias to about one NMOS threshold for VBE and VPTAT selects, and the
same run reads 7.4 mV for VBE and 0.2 mV for VPTAT.

52. Slow lower follower, and its tails switched off at close
------------------------------------------------------------

The first lower follower had a 4/4 input pair, at strong inversion and about
28 uS, and 5 us between sense and hold. At tt the pin still stood 9 mV above
VBE when the gate closed, and VREF rose 5.9 mV. The pair is 8/2 and the window
10 us, which leaves 2 mV. The buffer's tails were also first switched off at
close: through the gate's on-resistance the tail's collapse reached VREF's
2.2 pF before the pin could take it, 1.6 mV at tt on stand-in nodes. The
buffer now stays biased until the select ends, and the sense switch opens 1 us
after the gate has closed.

53. Layout rule, connection and area errors while drawing the test mux
-----------------------------------------------------------------------

Each was found by Magic's full DRC, by `signoff extract
signoff/nanbgr_testmux.toml`, or by the layout script's own check of its
metal2 lines, and mended before the mux signed off:

- On a 0.5 um gate the gate's via pad came 0.125 um from the strip metal of
  a 2 um NMOS (met1.2), and on a 0.42 um unit it overlapped the strip pads.
  The pad now stands at least 0.42 um beyond the diffusion and 0.65 um from
  the unit's centre.
- PMOS units that abutted to share a ring side put their ring contacts
  0.17 um apart where their sizes differed, or their width was 0.42 um
  (mcon.2, met1.2). No unit abuts another; PMOS units stand 3 um apart.
- Two PMOS rows back to back left their wells 1.83 um apart (nwell.8 asks
  2.0 um). Rows without a channel between them stand 0.6 um further apart.
- The 7 um timer capacitors in the row below a shifter came within 0.84 um
  of the shifter's own MIM units (capm.2a). Every MIM unit in a row is now
  checked against those already placed and moves right until clear.
- Two drops of one net 0.35 um apart put their via cuts 0.05 um apart
  (via.2). A drop that lands beside one of its own net on a track now takes
  that one's via.
- The first column of the capacitor array joined its two release units on a
  metal4 strip through the gap that the second column's ramp_hold strap
  crosses, which shorted ramp_hold to release (lvs). Each release unit has a
  strap of its own.
- The metal3 of the array's first column stood 0.47 um from the second
  column's MIM (capm.11). The two columns' bottom plates join on metal3 over
  the whole gap.
- The first complete floor plan was 159 by 252 um (40,164 um2): every node's
  selects ran on spines, each drive row slid right past the drops of the row
  it faced, and the buffer's bias devices widened its upper row. With each
  node's drive group standing over its gates, joined to them by risers of its
  own, the twelve selects share three tracks; the upper row of each pair is
  placed first, the weak bias pull-up moved to the logic row, and spines that
  never meet in height share a column. The cell is 132 by 238 um
  (31,414 um2).

54. Assembling the macro
------------------------

Each was met while layout/nanbgr.tcl was written and mended before the macro
passed drc and lvs:

- The script first joined each block's ports to the macro's nets by their
  order. The mux's labels are not in the order of its subcircuit (VSS
  follows the selects), so its wiring table now names every port, and the
  script stops on a port that the table does not name or a named port that
  the cell lacks.
- The first floor plan stood the shunt OTA under the mux in the last column
  of the top row. The mux with its precharge buffer was 252 um tall, and the
  column grew to 301 um against the pre-regulator's 224 um. The OTA then
  stood upside down beside the core (271,911 um2), and once the mux was
  compacted to 132 by 238 um that made the bottom row the wider one. The
  OTA now stands under the right end of the start-up, the row's shortest
  block, with the start-up's spines passing it on the left (249,565 um2).
- The mux's spines stand 0.8 um apart, which the script's own spacing check
  (0.9 um) refused. A via pad next to a spine needs 0.64 um, and the check
  now uses that.

55. Idle sense node on a floating bias
--------------------------------------

While no select is active the lower follower's preset holds sense_low on
nbias, and nbias first had no path of its own to VSS: with the bias off it sat
on the junctions of the off PMOS copy and of the pair's well, which follow
VDD. The mux block bench at ff_hot (`signoff sim
signoff/crossings/nanbgr_crossings.toml testmux --corner ff_hot --samples 0
--schematic`) read the VDD-to-VREF coupling at 100 kHz 14 dB above the mux
without the buffer (-94.9 against -109.0 dB), and VPTAT's 11 dB above. An NMOS
now holds nbias at VSS while enable is low, and the same run reads -109.1 dB
for VREF and -101.4 dB for VPTAT, as before.

56. Redrawing the test mux for its final schematic
--------------------------------------------------

The precharge buffer's new devices and the 4 um timer inverters first made
the mux 147 by 238 um, and each of these was mended before it signed off
again at its old size:

- The sixteen longer inverters took the upper logic row to 137.3 um and the
  lower timer row to 145.0 um, past the resistor column's right edge at
  129.7 um. The weak bias pull-up (XPBU) moved to the end of the lower logic
  row, which had room, and the last two timer ramps (XCTC, XCTD) left their
  row to stand over it, right of the capacitor array, with their plates
  dropped to the timer channel.
- XNBW at 80 um in eight fingers would have made the buffer's lower row 5 um
  taller. In sixteen fingers of 5 um it ended at 130.5 um, because the upper
  row, placed first, pushed one unit of the VREG pair 1 um right. The lower
  row is now placed first, and both end inside 129.7 um.
- activeb, the gate of XNBX, needs a spine from the buffer's channel to the
  logic channel. A column of its own would have widened the cell by 0.8 um.
  It shares the vref and idle column instead, and idle's track moved two
  places up so that the two spines keep 1 um apart in height.

57. Waiting owner latch set in a transient
------------------------------------------

In the mux block bench at ss_cold (`signoff sim
signoff/crossings/nanbgr_crossings.toml testmux --corner ss_cold --samples 0
--schematic`) the third mux's VREG latch, waiting while VREF owned the mux,
set itself 50 ns before VREF's request fell, and both gates conducted for
54 ns (swap_break_us -0.054, swap_both_max_v 3.0). The same deck with steps of
at most 20 ns kept the latch, so the simulator left a stable state at a large
step. It could, because the request device stood on top of the latch's
pull-down, which left the node below it floating near 2 V while the latch
waited. The request device now stands at the foot, that node sits at VSS, and
the same run keeps the latch.

58. Macro area over its budget
------------------------------

The architecture allows the macro 0.15 mm2 (nanbgr_macro.toml, row area).
Three floor plans were drawn by layout/nanbgr.tcl, and each missed it:

==================================================  ==============  ===========
Floor plan                                          Macro (um)      Area
==================================================  ==============  ===========
four blocks and the mux before its buffer was in    451.0 x 507.6   228,958 um2
mux with its buffer (252 um tall), OTA beside core  507.4 x 535.9   271,911 um2
mux compacted to 132 by 238 um, OTA under start-up  478.6 x 521.5   249,565 um2
==================================================  ==============  ===========

The third is the one built. The five blocks alone take 0.210 mm2 (core
107,553 um2, pre-regulator 36,718, test mux 31,414, start-up 30,641, shunt
OTA 3,259), and the channel between the rows takes 13,350 um2, so no floor
plan of these cells can meet the row. The core alone is 72 % of the budget:
its split mirror row sets its width of 428 um, and its 13 MIM units stand in
an array of their own beside the OTA. The row stays on the pending list with
its best figure until the blocks are compacted (Design review, R12): the MIM
units of the core, the mux and the pre-regulator over their devices, and the
routing channels of the start-up and the pre-regulator narrowed.
