nanbgr datasheet
================

nanbgr is a 1.200 V bandgap reference hard macro for SKY130. It runs from a
3.0 to 5.5 V rail shared with switching logic, over -40 to 125 C, and is built
only from g5v0d10v5 MOS devices, pnp_05v5 bipolars and res_high_po resistors.

The core never sees VDD. A cascoded PMOS feed supplies an internal rail
VREG = 2 x VREF = 2.4 V, and a shunt loop holds it there. The PTAT core, its
OTA and the shunt OTA run from VREG, so supply ripple reaches the core only
through the feed's output impedance and is rejected a second time by the core.
A test mux puts VREF, VREG, the VBE of the single PNP or the PTAT node on a
tester pin.

1. Features
-----------

- 1.200 V output, 0.35 % worst error over -40 to 125 C and every corner
- 117 dB PSRR at 100 Hz and 62 dB at 100 kHz, worst corner, through a real
  supply impedance
- 3.0 to 5.5 V supply, 36 uA at 5.0 V and 27 C
- start-up within 41 us of a 10 us supply ramp at every corner and both
  temperature ends, and within 45 us in every mismatch sample at ss_cold,
  -40 C
- test mux for VREF, VREG, VBE and VPTAT that precharges the pin itself, so a
  select moves VREF by at most 6 mV at any corner, driven from 1.8 V logic
  and off while the logic rail is absent, and a serial test-mode controller
  with a 16-bit unlock key on the tester's clock
- hard macro of 478.6 by 521.5 um, pins on metal3 at three edges, with its
  LEF abstract

The figures above are the worst of the sign-off run over the corners tt,
ss_cold and ff_hot. Section 5 gives every figure with its corner, source and
run.

2. Pinout and block diagram
---------------------------

The macro has these pins.

==========  =============  =================  ==================================================
Pin         Type           Range              Use
==========  =============  =================  ==================================================
VDD         supply         3.0 to 5.5 V       main rail
VSS         ground         0 V                PNP collectors (substrate) and every return
VDDL        supply         0, 1.62 to 1.98 V  logic rail of the select inputs, may be absent
VREF        analog output  1.200 V            reference output, 2 pF load, no DC current
VTEST       analog output  0 to VDD           test pin, 20 pF tester load
tsel0       digital input  VDDL levels        selects VREF onto VTEST
tsel1       digital input  VDDL levels        selects VREG onto VTEST
tsel2       digital input  VDDL levels        selects the VBE of Q0 onto VTEST
tsel3       digital input  VDDL levels        selects VPTAT onto VTEST
==========  =============  =================  ==================================================

The selects are one-hot, and all low is off. The blocks are connected as
below.

::

   VDD o--+-------------------+-----------------------------------+
          |                   |                                   |
      [startup]--feeds------>[prereg: cascoded feed from pgate]  [testmux: 4 gates, 4 shifters]
          |  holds ngate      |                                   |     ^ tsel[3:0] (VDDL)
          |          VREG o---+--[shunt NMOS]<-sgate-[shunt_ota]  +--o VTEST
          |                   |     Cc VREG to sgate    (+) vtap = VREG/2
          |                   |                         (-) VREF
          +-pgate, VREF----> [core: Q0 | R2 + 8 x Q1 | R3 + Q2, R4, R5 | R_ptat]--o VREF
                               OTA(A, B) -> ota_out = ngate -> level shift -> pgate

The macro is 478.6 by 521.5 um (249,565 um2), with its origin at the lower
left corner. Every pin is a metal3 rectangle that reaches the macro's edge,
and the LEF abstract gives each pin and one obstruction rectangle for each
layer. The table gives each pin's edge, its centre along that edge and its
width.

=====  ======  ==========  ========
Pin    Edge    Centre      Width
=====  ======  ==========  ========
VDD    top     x 167.9 um  2.0 um
VSS    left    y 269.5 um  1.0 um
VREF   left    y 268.0 um  0.6 um
tsel0  right   y 274.0 um  0.6 um
tsel1  right   y 271.0 um  0.6 um
tsel2  right   y 265.0 um  0.6 um
tsel3  right   y 262.0 um  0.6 um
VDDL   right   y 260.7 um  0.6 um
VTEST  right   y 259.4 um  0.6 um
=====  ======  ==========  ========

VREF leaves beside VSS so that the two can be routed on as a pair. The pins
of the right edge stand at the metal3 pitch of 1.3 um where they are
closest. VDD reaches every block from the top edge and never runs under or
beside the nets that carry the reference between the blocks.

.. image:: nanbgr_layout.png

The five blocks alone take 0.210 mm2, more than the 0.15 mm2 that the
architecture allows the macro, so the macro's area waits on their
compaction. The table gives each block's area.

=================  ===========
Block              Area
=================  ===========
nanbgr_core        107,553 um2
nanbgr_prereg      36,718 um2
nanbgr_testmux     31,414 um2
nanbgr_startup     30,641 um2
nanbgr_shunt_ota   3,259 um2
=================  ===========

The whole macro, extracted from its assembled layout with the wiring between
the blocks, is simulated by the configuration signoff/nanbgr_macro.toml. The
table gives its rows from the sign-off run of .ci/run on a clean clone at
commit 3fcb0f1.

===========  ================  ===========  ===========  ===========
Row          Limit             tt           ss_cold      ff_hot
===========  ================  ===========  ===========  ===========
psrr_100hz   at least 60 dB    127.0 dB     124.6 dB     117.1 dB
psrr_100khz  at least 35 dB    62.6 dB      61.2 dB      64.4 dB
tc           at most 60 ppm/C  21.6 ppm/C   21.6 ppm/C   21.9 ppm/C
===========  ================  ===========  ===========  ===========

3. Operating conditions
-----------------------

Every figure of this datasheet holds under these conditions.

=====================  ===================================================
Condition              Range
=====================  ===================================================
VDD                    3.0 to 5.5 V, through 10 ohm and 10 nH
VDD ripple             50 mV amplitude at 100 kHz in every transient
VDDL                   0 V, or 1.62 to 1.98 V
Temperature            -40 to 125 C
VREF load              2 pF, no DC current
VTEST load             20 pF
Select drive           through 1 kohm from the VDDL logic
=====================  ===================================================

The corners of the sign-off runs are tt (5.0 V, 27 C), ss_cold (3.0 V,
-40 C, high R and C) and ff_hot (5.5 V, 125 C, low R and C). Rows that name
both temperature ends are run at -40 and 125 C at each corner.

4. Function
-----------

VREF rises with the supply ramp once the start-up has brought the core and
VREG up, then the start-up lets go. The output is unbuffered and must see no
DC load. The test mux is off in normal operation and its selects must be held
low, or VDDL left at 0 V, which keeps every select off.

5. Electrical characteristics
-----------------------------

The tables below are written by doc/datasheet.py from a sign-off run and from
the noise and supply-current runs of ``make datasheet``. Each row gives its
source. The whole-circuit benches simulate every block extracted from its
layout (capacitance only), joined by estimated wire loads
(benches/wire_loads.spice). The PSRR and TC of the whole extracted macro,
its wiring between the blocks included, are given in section 2.

.. include:: datasheet_figures.rst

6. Typical curves
-----------------

VREF against temperature comes from the dc bench of the sign-off run, at each
corner's own supply.

.. image:: datasheet/vref_temperature.png

PSRR is VREF against an AC source in series with the rail model (psrr
bench), transistors at each corner, with the Verilog-A model's curve at tt
(model bench).

.. image:: datasheet/psrr.png

The start-up curve is the 10 us ramp to 3.0 V of the startup bench at each
corner and both temperature ends. While the start-up is engaged it holds the
shunt off and feeds VREG from VDD, so VREG follows VDD until the release.

.. image:: datasheet/startup.png

Supply current rises with temperature at every corner. The row
supply_current holds only at tt and 5.0 V.

.. image:: datasheet/supply_current.png

The noise density at VREF is given at ss_cold and ff_hot (section 7).

.. image:: datasheet/noise.png

7. Noise
--------

The noise figures come from a .noise analysis of the whole macro at its
operating point (noise bench), from 0.1 Hz to 1 MHz, on the Sparse solver,
because KLU gives wrong .noise results. Below 1 kHz the flicker noise of the
PNPs dominates, so the 0.1 to 10 Hz figure is set by the PNP array and not by
the resistors. In the device terms of the ss_cold and ff_hot noise runs of
make datasheet the PNPs make 98 % of the noise power at 0.1 Hz and 79 to 84 %
at 1 kHz. No row of the specification bounds noise.

The tt figures and curve are withdrawn. The tt noise run of make datasheet at
commit bf9e32a, every block extracted, found the working state at its op
command (VREG 2.403 V, VREF 1.201 V, 35.9 uA), yet its 0.1 to 10 Hz figure lay
27 to 30 % and its 1 kHz density 21 to 22 % below those of ss_cold and ff_hot.
The .noise analysis takes an operating point of its own, which the state lines
do not read, and at every corner both points come from ngspice's transient
operating point. The same deck, run again with ngspice's default relative
tolerance in place of 1e-4, returned VREG 3.39 V, VREF 1.164 V and 84 uA at
its op command, and 99 % of its noise power at 0.1 Hz came from the start-up,
so the bench's operating point at tt is not repeatable.

The res_high_po resistors contribute their thermal noise, sqrt(4kTR), and no
flicker noise. The res_noise bench of the crossings configuration checks this
on one short unit of the core (0.69 by 13.1 um): it read 10.535 nV/rtHz on
6.6955 kohm at tt, equal to sqrt(4kTR) at 27 C, flat from 1 Hz to 1 MHz, and
the same ratio of 1 at ss_cold (7.2978 kohm) and ff_hot (6.1422 kohm).

The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise. The start-up
and the select shifters hold such switches, so the noise bench writes every
device's term in squared units, and its measurement fails a run in which the
negative terms take more than 100 ppm of the total at any frequency. In the
runs of section 5 they take less than 0.2 ppm. The 10 to 30 MHz switching of
the logic that shares VDD is not noise in this sense. It is covered by the
PSRR curve and the rows ripple_10mhz and ripple_30mhz.

8. Test mode
------------

8.1 Selects and settling
~~~~~~~~~~~~~~~~~~~~~~~~

The mux precharges the pin itself, so a select leaves VREF, VREG and the
other nodes where they are, whatever the pin held before. A select is made
in the VDD domain, in this order, by the mux's own delays:

1. The select's request takes the mux through an owner latch, only while no
   other select owns it, and keeps it until the request falls. A second
   request waits until the first has let go and the timer has started over,
   so no two gates conduct together, whatever tck does.
2. The precharge buffer is biased and drives the pin to a preset level near
   the node (near VREF for VREF and VREG, about one NMOS threshold for VBE
   and VPTAT).
3. The sense switch joins the buffer's input to the node, and the buffer
   drives the pin to the node's level. VREF, VBE and VPTAT are followed by a
   PMOS-input buffer and VREG by an NMOS-input one.
4. The buffer lets go of the pin, and the node's transmission gate closes.
   The sense switch opens 1 us later.

The buffer draws nothing while no select is active. The table gives the
timer's delay and the mux's current, from the mux block bench on the
schematic (``signoff sim signoff/crossings/nanbgr_crossings.toml testmux
--corner C --samples 0 --schematic``) and, for the peak, from the testmode
bench.

==================================  =========  =========  =========
Figure                              tt         ss_cold    ff_hot
==================================  =========  =========  =========
Gate closes after the select edge   19.7 us    27.6 us    13.6 us
Pin less node when the gate closes  3.8 mV     3.2 mV     8.8 mV
Mux current while a select is held  30 uA      7 uA       51 uA
Mux current, peak over 1 us         50 uA      11 uA      87 uA
Mux current, no select              1.2 nA     0.7 nA     46 nA
==================================  =========  =========  =========

The testmode bench selects every node through the controller from a pin
precharged by the tester to 0 V and to VDD, swaps VREF for VREG with four
runt tck edges inside the controller's break, and drops rst_n while VREG is
selected. The row testmode_excursion holds VREF's largest deviation from its
settled value, from each select and deselect edge until VTEST has settled,
within 12 mV. The row testmode_overlap holds the time for which two gates
conduct together (en above 0.5 V, or enb more than 0.5 V below VDD) at 0 ns.
The figures of the clean-clone sign-off run are in section 5.

The buffer's offset is left on the pin when the gate closes, and the pin's
20 pF then share it with the node. Its systematic part is in the runs above.
Its random part, about 13 mV at 3 sigma for the PMOS-input pair by an
estimate from the kit's matching, moves VREF by about 0.9 times that for a
few microseconds after the gate closes. No bench samples it, so a part at
3 sigma may reach the 12 mV of the row.

The tester needs no precharge. It measures VTEST after the settling time of
the test-mode table of section 5, which counts from the select edge and
includes the timer's delay. The pin must never be joined to a low impedance
while a node is selected, because the node would then follow the pin.

.. image:: datasheet/testmode.png

8.2 Controller protocol and key
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The selects are driven by the test-mode controller, which is unlocked by a
serial key on the tester's clock. Its protocol, timing, key handling and reset
are given in the document *Test-mode controller*.

8.3 Model
~~~~~~~~~

A Verilog-A model of the macro carries VREF over temperature and PSRR against
frequency and ripple. Its equations, parameters and agreement with the
transistors are given in the document *Verilog-A model*.
