# nanbgr

nanbgr is a 1.200 V bandgap reference hard macro for SKY130. It is built only
from g5v0d10v5 MOS devices, pnp_05v5 bipolars and res_high_po resistors, and
runs from a 3.0 to 5.5 V rail shared with switching logic, over -40 to 125 C.

The core never sees VDD. A cascoded PMOS feed supplies an internal rail
VREG = 2 x VREF = 2.4 V, and a shunt loop holds it. The PTAT core, its OTA and
the shunt OTA run from VREG, so supply ripple reaches the core only through the
feed's output impedance and is then rejected again by the core. A test mux
puts VREF, VREG, the VBE of Q0 or the PTAT node on a tester pin.

## 1. Block diagram

```
 VDD o--+-------------------+-----------------------------------+
        |                   |                                   |
    [startup]--feeds------>[prereg: cascoded feed from pgate]  [testmux: 4 gates, 4 shifters]
        |  holds ngate      |                                   |     ^ tsel[3:0] (VDDL)
        |          VREG o---+--[shunt NMOS]<-sgate-[shunt_ota]  +--o VTEST
        |                   |     Cc VREG to sgate    (+) vtap = VREG/2
        |                   |                         (-) VREF
        +-pgate, VREF----> [core: Q0 | R2 + 8 x Q1 | R3 + Q2, R4, R5 | R_ptat]--o VREF
                             OTA(A, B) -> ota_out = ngate -> level shift -> pgate
```

## 2. Ports

The macro has these ports.

| Port        | Type          | Range             | Use                                          |
|-------------|---------------|-------------------|----------------------------------------------|
| VDD         | supply        | 3.0 to 5.5 V      | main rail                                    |
| VSS         | ground        | 0 V               | PNP collectors and all returns               |
| VDDL        | supply        | 0, 1.62 to 1.98 V | logic rail for the select inputs, may be absent |
| VREF        | analog output | 1.200 V           | 2 pF load, no DC current                     |
| VTEST       | analog output | 0 to VDD          | test pin, 20 pF tester load                  |
| tsel0..3    | digital input | VDDL levels       | one-hot: VREF, VREG, VBE of Q0, VPTAT; all low is off |

The blocks are leaf subcircuits in spice/, one a file, wired by
spice/nanbgr.spice. nanbgr_split is the same top level with both loops split
at their probe points (ota_out to ngate, sgate_ota to sgate) for the loop
benches.

| Block                | File                       | Drawn by                  | Contents                                                  |
|----------------------|----------------------------|---------------------------|-----------------------------------------------------------|
| nanbgr_core          | nanbgr_core.spice          | layout/nanbgr_core.tcl    | PNPs, R2 to R_ptat, cascoded mirrors, level shift, bias   |
| nanbgr_core_ota      | nanbgr_core_ota.spice      | inside nanbgr_core        | PMOS-input five-transistor OTA                            |
| nanbgr_prereg        | nanbgr_prereg.spice        | layout/nanbgr_prereg.tcl  | feed and its bias, shunt NMOS, VREG/2 tap, Miller Cc, decoupling |
| nanbgr_shunt_ota     | nanbgr_shunt_ota.spice     | layout/nanbgr_shunt_ota.tcl | NMOS-input five-transistor OTA                          |
| nanbgr_startup       | nanbgr_startup.spice       | layout/nanbgr_startup.tcl | holds ngate at a replica level and feeds VREG until VREF is up and the core OTA works |
| nanbgr_testmux       | nanbgr_testmux.spice       | layout/nanbgr_testmux.tcl | transmission gates, filtered well rail, owner latches, timer, gate and sense drives |
| nanbgr_level_shifter | nanbgr_level_shifter.spice | inside nanbgr_testmux     | VDDL-gated select shifter                                 |
| nanbgr_precharge     | nanbgr_precharge.spice     | inside nanbgr_testmux     | precharge buffer: bias, one follower for VREF, VBE and VPTAT and one for VREG, input presets, output switch |

## 3. Results

The figures below come from `signoff run signoff/nanbgr.toml` in the run that
`.ci/run` made on a clean clone with an empty HOME at commit 3fcb0f1. Every
whole-circuit bench simulates all five blocks extracted from their layouts
(capacitance only), joined by the estimated wire loads of
benches/wire_loads.spice. Worst is the worst value over the corners tt
(5.0 V, 27 C), ss_cold (3.0 V, -40 C, high R and C) and ff_hot (5.5 V, 125 C,
low R and C), and over both temperature ends where a row names them. The
mismatch rows draw every device of the simulated netlists. The model rows
compare the Verilog-A model, fitted from block runs at each corner, with the
whole transistor circuit at that corner. The logic rows come from the
controller's RTL in Icarus, and the flow rows from the routed controller,
timed with the slow and fast cell libraries although the sign-off tool files
them under tt. The last ten rows are the project's own. In the Source column,
"five blocks" means the core, pre-regulator, shunt OTA, start-up and test mux
extracted.

| Row                   | Limit            | Worst       | Where                     | Source             |
|-----------------------|------------------|-------------|---------------------------|--------------------|
| vref_typical          | 1.182 to 1.218 V | 1.2011 V    | tt                        | five blocks        |
| vref_accuracy         | at most 3 %      | 0.35 %      | ff_hot                    | five blocks        |
| tc                    | at most 60 ppm/C | 21.9 ppm/C  | ff_hot                    | five blocks        |
| line_regulation       | at most 2 mV     | 0.038 mV    | ff_hot                    | five blocks        |
| vref_sigma            | at most 12 mV    | 8.09 mV     | tt, 30 samples            | five blocks        |
| tc_mismatch (stretch) | at most 80 ppm/C | 34.1 ppm/C  | tt, sample 2              | five blocks        |
| psrr_100hz            | at least 60 dB   | 116.9 dB    | ff_hot                    | five blocks        |
| psrr_100khz           | at least 35 dB   | 62.4 dB     | ss_cold                   | five blocks        |
| psrr_1mhz (stretch)   | at least 30 dB   | 49.0 dB     | ff_hot                    | five blocks        |
| startup_time          | at most 50 us    | 40.37 us    | ss_cold, -40 C            | five blocks        |
| core_phase_margin     | at least 45 deg  | 57.1 deg    | ff_hot, -40 C             | five blocks        |
| vreg_phase_margin     | at least 45 deg  | 58.1 deg    | ff_hot, 125 C             | five blocks        |
| supply_current        | at most 60 uA    | 35.9 uA     | tt, 5.0 V                 | five blocks        |
| testmode_shift        | at most 1 mV     | 0.136 mV    | ff_hot                    | five blocks        |
| model_agreement       | at most 2 mV     | 0.80 mV     | ss_cold                   | model, transistors |
| logic_bench           | 0 failures       | 0           | one run                   | controller RTL     |
| logic_reset           | 0 unknowns       | 0           | one run                   | controller RTL     |
| flow_setup_slack      | at least 0 ns    | 37.31 ns    | slow and fast, 5 % derate | routed controller  |
| flow_hold_slack       | at least 0 ns    | 0.098 ns    | slow and fast, 5 % derate | routed controller  |
| flow_route_violations | 0                | 0           | one run                   | routed controller  |
| testmode_pin          | at most 5 mV     | 0.00027 mV  | ff_hot                    | five blocks        |
| testmode_excursion    | at most 12 mV    | 5.89 mV     | ss_cold                   | five blocks        |
| testmode_overlap      | at most 0 ns     | 0 ns        | every corner              | five blocks        |
| ripple_10mhz          | at most 0.5 mV   | 0.00061 mV  | tt                        | five blocks        |
| ripple_30mhz          | at most 0.5 mV   | 0.0014 mV   | ff_hot                    | five blocks        |
| startup_overshoot     | at most 10 %     | 5.55 %      | ss_cold, 125 C            | five blocks        |
| startup_time_mismatch | at most 50 us    | 44.39 us    | ss_cold, -40 C, sample 28 | five blocks        |
| low_state_recovery    | at most 50 us    | 19.50 us    | ss_cold, -40 C            | five blocks        |
| model_psrr_100khz     | at least 35 dB   | 69.5 dB     | ss_cold                   | model              |

Against the run at commit 9d4b12f, with the mux as a schematic and without
its precharge buffer, testmode_shift rose from 0.064 to 0.136 mV and
psrr_100hz fell from 123.2 to 116.9 dB at ff_hot, and psrr_100khz moved from
62.1 to 62.4 dB. model_agreement moved from 0.78 to 0.80 mV, and testmode_pin
and the two ripple rows, each thousands of times below its limit, moved by up
to a factor of two. Every other row moved by less than 2 %.

The planted faults were each caught in that run: one Miller capacitor unit of
four (vreg_phase_margin) and the Miller units wired to VDD instead of VREG
(model_psrr_100khz), each a patch to both the pre-regulator's schematic and
its layout script, rebuilt with `make layout`; the key compared on 15 bits
(logic_bench); in signoff/nanbgr_core.toml, one Q1 emitter left open (lvs);
in signoff/nanbgr_startup.toml, XMDR's source wired to VSS past the
detector's foot switches (lvs); and in signoff/nanbgr_macro.toml, the shunt
OTA's inputs joined crosswise in the macro's wiring (lvs).

The waveforms of that run show excursions that no row holds. While the
start-up is engaged it holds the shunt off and feeds VREG from VDD, so VREG
follows VDD until the release: it peaks at 3.00 V at ss_cold and at 5.46 V
at ff_hot (-40 C), within the rating of the g5v0d10v5 devices that it feeds. VREF peaks 5.5 % above its
final value after the 10 us dip of VDD to 1.5 V (ss_cold, 125 C), and below
the 3.0 V rail VREF is not held. Over every phase of the testmode bench
(each select and deselect from both precharges, the swap with runt tck edges
and rst_n while VREG is selected) VREF stays within 1.1990 to 1.2038 V at tt,
1.1922 to 1.1997 V at ss_cold and 1.1927 to 1.1995 V at ff_hot, and VREG
within 2.3993 to 2.4122 V, 2.3911 to 2.3977 V and 2.3875 to 2.4079 V. VTEST
stays within 0 V and VDD. For a VREG select the buffer first drives the pin
to its upper preset, one PMOS threshold below VDD (4.2 V at ff_hot from a pin
at 0 V), for about 6 us before it follows VREG.

## 4. Layout

Every block is drawn by a short Magic script in layout/ from the kit's
device generators. `make layout` runs every script in a folder of its own
under build/layout and writes each block's GDS there, and then
layout/nanbgr.tcl assembles the macro from the blocks' cells (see the end of
this section). The drawing procedures that every script uses (shapes and via
stacks, a kit device placed, the strips of a MOS unit, a port at the edge and
the cell written out) live once in layout/draw.tcl, which each script
sources.

The table gives each drawn block's area and extracted wiring capacitance, from
the clean-clone run at commit 9d4b12f for the first four and from
`signoff run signoff/nanbgr_testmux.toml -j 2` at commit 04499ff for the test
mux. Together the five blocks take 0.210 mm2, more than the 0.15 mm2 that the
architecture allows the whole macro, so the core, the pre-regulator and the
start-up must be made smaller (Design review, R12).

| Block            | Area       | Wiring   | Matching drawn                                                    |
|------------------|------------|----------|-------------------------------------------------------------------|
| nanbgr_core      | 107,553 um2 | 4897 fF | PNP 3x3 common-centroid, interleaved resistor row, mirror halves in one mirrored row, OTA cross-quad with dummies |
| nanbgr_prereg    | 36,718 um2 | 1804 fF  | feed, cascode and bias units in one row about the bias unit, nbias units symmetric with dummies, tap interleaved with dummies |
| nanbgr_shunt_ota | 3,259 um2  | 156 fF   | input pair and mirror as ABBA rows with dummies                    |
| nanbgr_startup   | 30,641 um2 | 1423 fF  | PTAT bias common-centroid, replica beside the devices it copies onto ngate, detector halves drawn as the shunt OTA's input |
| nanbgr_testmux   | 31,414 um2 | 3476 fF  | four shifters alike, eight gates alike in one row, buffer input pairs ABBA with dummies, resistor units in one column with dummies, MIM array |

Each drawn block has a configuration of its own that judges DRC, LVS and
extraction and one row on the block, from a bench that is the analog top
level with only that block extracted. All five ended SIGNOFF PASS, with
these worst figures over the three corners.

| Configuration                   | Row                     | Limit           | Worst      | Where           |
|---------------------------------|-------------------------|-----------------|------------|-----------------|
| signoff/nanbgr_core.toml        | core_tc                 | at most 60 ppm/C | 21.9 ppm/C | ff_hot         |
| signoff/nanbgr_prereg.toml      | prereg_psrr_100khz      | at least 35 dB  | 70.5 dB    | ss_cold         |
| signoff/nanbgr_shunt_ota.toml   | shunt_ota_phase_margin  | at least 45 deg | 61.3 deg   | ff_hot, 125 C   |
| signoff/nanbgr_startup.toml     | startup_block_time      | at most 50 us   | 40.0 us    | ss_cold, -40 C  |
| signoff/nanbgr_testmux.toml     | testmux_excursion       | at most 12 mV   | 6.95 mV    | ss_cold         |

nanbgr_core, with its OTA, is drawn by layout/nanbgr_core.tcl. The cell is
428 by 251 um (107,550 um2). R5, 48 long units with a dummy at each end, stands
as a column on the right and sets the height. The short resistor units of R2,
R3, R4 and R_ptat are interleaved in one mirrored row at the bottom, and the
5 x 5 PNP array, with Q0 in the centre of the eight Q1 units, and the bias
devices stand beside it. The OTA is placed above them in its own guard ring. Its
input pair is a cross-quad of four-finger units with a one-finger dummy at both
ends of each row and a dummy strip above and below, the tail units and the
pbias diode are drawn in five fingers, and the NMOS load is one
common-centroid row with a dummy at both ends and a strip above and below.
Every mirror device (A, B, C1, C2, D, the bias copy E and the diode PD) is
split into two 15/20 halves, placed in one row mirrored about its centre,
C1 D E PD C2 A B B A C2 PD E D C1, with a dummy at each end, so the centroids
of all seven coincide. The cascode halves stand in a second row above their
mirror halves, with dummies above PD and E and at both ends. The 13 MIM units
stand in their own array right of the OTA, off the mirror rows.
`make centroids` prints the centroid offsets of the matched groups from the
drawn cell (doc/core.rst, section 6): every one is 0.000 um.

![nanbgr_core layout](doc/nanbgr_core_layout.png)

The pre-regulator (layout/nanbgr_prereg.tcl) stands its 15 feed units, the
feed bias unit and the cascode bias unit in one row in a well on VDD, the
bias units at the centre and a dummy at each end, with the cascodes in a
second row in the same order. XMcopy has its own well on VREG. The VREG/2
tap, the cascode-gate string and the nulling resistor are columns of
0.35 um units with dummies, the tap's upper and lower units interleaved.
The shunt OTA (layout/nanbgr_shunt_ota.tcl) is two rows, the input halves
and the mirror halves each in ABBA order between dummies. The start-up
(layout/nanbgr_startup.tcl) draws the beta multiplier's eight units around
its single one, the replica beside the follower and sink that it copies onto
ngate, and the detector's VTAP device as two halves shaped as the shunt
OTA's input. In the pre-regulator and the start-up the pgate track has VREG,
not VDD, beside it (Design failures, entry 46).

![nanbgr_prereg layout](doc/nanbgr_prereg_layout.png)
![nanbgr_shunt_ota layout](doc/nanbgr_shunt_ota_layout.png)
![nanbgr_startup layout](doc/nanbgr_startup_layout.png)

The test mux (layout/nanbgr_testmux.tcl) is 132 by 238 um. Its rows face
their channels in pairs. From the bottom stand the node channel, the eight
transmission gates in one row with each node's sense switch beside its gates
and the buffer's output switch at the end, each node's gate and sense drive
above its own gates, the precharge buffer, the sequencing logic with the
timer and the ramp bypass, and the four shifters one above another, each with
its node's owner latch. The four shifters are identical and oriented alike.
Both input pairs of the buffer are split in halves and drawn ABBA with a
dummy at each end. The filter and bias resistors are 0.35 um units of
83.33 um in one column with a dummy at each end, and the eight filter units,
the two release units and the first two timer ramps form one array of equal
pitch over the shifters, every bottom plate on VSS. The last two timer ramps
stand over the lower timer row, right of the array. The node tracks lie at
the foot of the node channel with VSS between them and the buffer's inputs
and the pin. No rail or select track runs in that channel, and no other
track crosses a node spine. Its bench (benches/drawn_testmux.sp) selects each
node from a pin precharged to 0 V and then to VDD, with only the mux
extracted. In the run at commit 04499ff VREF moved by at most 2.08 mV at tt,
6.95 mV at ss_cold and 3.67 mV at ff_hot, and every select brought the pin
within 0.001 mV of its node.

![nanbgr_testmux layout](doc/nanbgr_testmux_layout.png)

The planted fault of nanbgr_core.toml leaves one Q1 emitter unconnected, and
that of nanbgr_startup.toml wires XMDR's source to VSS. LVS refuses both.

The macro, nanbgr, is assembled by layout/nanbgr.tcl. The script reads each
block's outline and port labels from its cell, so a block that is redrawn
smaller still assembles, and joins the ports as spice/nanbgr.spice joins
them. The core stands upside down in the bottom row, and the pre-regulator,
the start-up and the test mux stand in the top row, the pre-regulator and the
mux mirrored. The shunt OTA stands under the right end of the start-up, the
shortest block of that row. Every block's ports then face one channel
between the rows, where each port's metal2 spine runs on to a metal3 track
of its net.

The channel has 16 track levels. pgate, ngate, VREF and vtap each run
between a VSS and a VREG track, and the VSS and VREG tracks, 1 um wide, run
the channel's whole length as straps and shields. No VDD metal lies below
the channel's first level. The VDD ports of the pre-regulator and the
start-up face each other across a gap of the top row, and that of the mux
lies at the right edge. A 2 um riser from each takes VDD to a strap along
the top edge. The selects share levels with tracks that end before the mux.
The script stops with an error if a sensitive track has another neighbour,
if a VDD stub would cross another net's spine, if a spine would cross a
block, or if two spines come too close for their via pads.

The macro is 478.6 by 521.5 um (249,565 um2), with its pins on metal3 at
three edges: VDD at the top, VSS and VREF side by side at the left, and the
selects, VDDL and VTEST at the right. `make layout` also writes its LEF
abstract, build/layout/nanbgr/nanbgr.lef, with the pins and one obstruction
rectangle for each layer. The area is far over the architecture's 0.15 mm2,
because the five blocks alone take 0.210 mm2. The 27.9 um channel takes
13,350 um2, and most of the rest lies beside the core and beside the shunt
OTA. The area row stays on the pending list until the blocks are compacted
(Design review, R12).

![nanbgr layout](doc/nanbgr_layout.png)

signoff/nanbgr_macro.toml judges the macro's DRC, LVS, extraction and LEF,
and rows of its own: psrr_100hz, psrr_100khz and tc at the specification's
limits on the whole extracted macro, and the area at the architecture's
budget. Its benches (benches/macro_psrr.sp and benches/macro_tc.sp) add no
wire load, because the extraction holds the wiring between the blocks. The
table gives the figures of the clean-clone run of `.ci/run` at commit
3fcb0f1, which ended SIGNOFF OPEN for this configuration with only the area
row failed (signoff/pending) and its planted fault caught.

| Row         | Limit               | tt          | ss_cold    | ff_hot     |
|-------------|---------------------|-------------|------------|------------|
| psrr_100hz  | at least 60 dB      | 127.0 dB    | 124.6 dB   | 117.1 dB   |
| psrr_100khz | at least 35 dB      | 62.6 dB     | 61.2 dB    | 64.4 dB    |
| tc          | at most 60 ppm/C    | 21.6 ppm/C  | 21.6 ppm/C | 21.9 ppm/C |
| area        | at most 150,000 um2 | 249,565 um2 |            |            |

The configuration's rows took 132 s in that run. Run alone at each corner
with `signoff sim`, the psrr bench took 35 to 38 s and the tc bench 103 to
117 s, each with about 16 s of extraction, on a machine shared with other
simulations.

The macro's own wiring adds 0.13 fF between VDD and pgate, 0.17 fF between
VDD and vtap, 0.07 fF between VDD and VREF and 0.02 fF between VDD and ngate
to the coupling inside the blocks. The psrr deck of the run at commit
e231025 at ss_cold, rerun with these four capacitors cut back to the blocks'
own, read 61.55 dB at 100 kHz against 61.47 dB. Rerun with all of one net's extracted
capacitance to VDD removed, it read 63.6 dB for pgate (1.24 fF), 58.6 dB for
ngate (1.58 fF), 61.1 dB for VREF (0.51 fF) and 61.4 dB for vtap (0.91 fF),
so the pgate coupling inside the start-up and the pre-regulator costs about
2 dB, and that of ngate partly cancels it. The planted fault joins the shunt
OTA's inputs crosswise in the script's wiring table, and LVS refuses it.

## 5. Crossings

The crossings that the sign-off corners leave out are corners of
signoff/crossings/nanbgr_crossings.toml, which includes nanbgr.toml and lies
outside CI's glob: ss at 125 C and ff at -40 C at 3.0 V, sf at 125 C at 3.0 V,
fs at -40 C at 5.5 V, the select shifter's crossing (ss, -40 C, 5.5 V, VDDL
1.62 V), passives against transistors (ss, -40 C with low R and C, ff,
125 C with high R and C), and the start-up's slowest cases (tt and sf at
-40 C and 3.0 V with high R and C). `make crossings` runs every top-level
bench and every block bench once at each of them, and the VDDL-first bench at
the sign-off corners too. doc/crossings.rst records every figure of that
run, made with only the core drawn, with the command that made it, misses
included. Its one miss, a low state after a VBE select from a pin at 0 V at
sf, -40 C with high R and C, is mended by the start-up's new condition.
The testmode bench alone was then run again at every crossing, and both
test-mode rows were met at each (Design failures, entry 44). The other
benches were not run at the crossings with the four blocks drawn. The block
benches probe devices by their schematic names, which extraction renumbers,
so `make block` and `make crossings` run them on the schematics.

With the precharge buffer in and every block drawn, the testmode bench was
run at two crossings only, the select shifter's (ss_cold_5v5) and the
start-up's slowest (sf_cold_high_rc), with `signoff sim
signoff/crossings/nanbgr_crossings.toml testmode --corner C --samples 0` at
commit b3e6d1e. Every test-mode row was met at both: vref_excursion_mv read
2.72 and 8.63 mV (limit 12), gate_overlap_ns 0, vref_shift_mv 0.0059 and
0.0039 mV, and pin_error_mv below 0.001 mV. The other crossings were not run
with the new mux.

## 6. Views and use

The macro is delivered in these views.

| View                 | File                                             | Made by                          |
|----------------------|--------------------------------------------------|----------------------------------|
| SPICE netlist        | spice/nanbgr.spice and one file for each leaf    | hand-written                     |
| GDS                  | build/layout/nanbgr/nanbgr.gds                   | `make layout`, from layout/*.tcl |
| LEF abstract         | build/layout/nanbgr/nanbgr.lef                   | `make layout`                    |
| Verilog-A model      | model/nanbgr.va, with a card fitted at a corner  | the model bench (see below)      |
| Test-mode controller | rtl/nanbgr_testctl.sv                            | hand-written SystemVerilog       |

The project needs ngspice 45 with its d_cosim libraries for Icarus (the
testmode bench runs the controller's RTL), Icarus Verilog, Magic with the
SKY130 kit under $PDK_ROOT, Python 3 with numpy, pytest and matplotlib, and
the sign-off tool `signoff`. On a fresh machine, from a clone, two commands
do the main job and run the tests:

    make results    # every block and the macro drawn, every sign-off bench once at tt, the results table
    make test       # the measurement code's tests

`make results` runs its ten benches side by side in one `signoff sim`,
without mismatch samples. On a clean clone with an empty HOME and 8 cores,
at commit b3e6d1e, `make results` took 5 min 21 s and `make test` took
32 s. The whole of `.ci/run` on a clean clone at commit 3fcb0f1 took
45 min 9 s (264 CPU minutes), of which the sign-off of nanbgr.toml took
1697 s for its rows and 474 s for its three planted faults, part of it
beside other simulations. That is over the 30 minutes that CI aims at. The
same run took 20 min 42 s at commit ebb764d, before the mux was drawn and
simulated extracted and before the mux and macro configurations existed.

`make signoff` runs `signoff run signoff/nanbgr.toml`, which runs every
bench at every corner, the mismatch samples and the planted faults.
`signoff run signoff/nanbgr_core.toml` (likewise nanbgr_prereg,
nanbgr_shunt_ota, nanbgr_startup and nanbgr_testmux) judges one drawn block,
and `signoff run signoff/nanbgr_macro.toml` the assembled macro. `make
centroids` prints the centroid offset of each matched group of the drawn
core. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in signoff/pending, which holds
every row not yet met and every part not yet built.

`make datasheet RUN=<sign-off run folder>` runs the noise bench at tt,
ss_cold and ff_hot and the idle bench at each of them at -40, 27 and 125 C
into build/datasheet, then doc/datasheet.py writes the datasheet's curves
(doc/datasheet/) and its figure tables (doc/datasheet_figures.rst) from the
sign-off run and those runs. RUN defaults to build/signoff/nanbgr, which
`make signoff` writes. The script needs the model bench's PSRR curve in the
sign-off run.

The Verilog-A model (model/nanbgr.va, doc/model.rst) takes its parameters
from the model bench at one corner. `signoff sim signoff/nanbgr.toml model
--corner tt --samples 0 --out build/model_tt` leaves the compiled model
(nanbgr.osdi) and its fitted card (model_card.spice, model nanbgr_model) in
build/model_tt/spec/model/tt. A deck loads the first with `pre_osdi` in its
.control block, includes the second, and places the macro as
`Nref VDD VSS VDDL tsel0 tsel1 tsel2 tsel3 VREF VTEST nanbgr_model`.
`make spectrum` runs it under a switching-logic supply.

The test-mode controller (rtl/nanbgr_testctl.sv) has two benches of its own,
and the flow needs Yosys and the OpenROAD flow under $FLOW_HOME:

    make logic      # the self-checking testbench and the reset test
    make flow       # the flow for sky130hd, timed at the slow and fast corners

Block benches live in benches/block and run outside sign-off, one corner at a
time, through the crossings configuration:

    make block BENCH=prereg CORNER=ss_hot_3v0
    make crossings
    make mismatch   # 300 mismatch samples of dc and the sensitivity table

## 7. Documents

- doc/design_review.rst: the review findings, their fixes and the runs that cover them.
- doc/failures.rst: the design failures met so far, with cause and fix.
- doc/core.rst: operating point, resistor array, mismatch budget, loop compensation and run time of the core.
- doc/datasheet.rst: the datasheet, for the integrator, with the macro's size and pins.
- doc/crossings.rst: the figures at the crossings.
- doc/testctl.rst: the test-mode controller's protocol, timing, reset and flow figures.
