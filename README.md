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

| Block                | File                               | Contents                                            |
|----------------------|------------------------------------|-----------------------------------------------------|
| nanbgr_core          | nanbgr_core.spice                  | PNPs, R2 to R_ptat, cascoded mirrors, level shift, bias |
| nanbgr_core_ota      | nanbgr_core_ota.spice              | PMOS-input five-transistor OTA                      |
| nanbgr_prereg        | nanbgr_prereg.spice                | feed and its bias, shunt NMOS, VREG/2 tap, Miller Cc, decoupling |
| nanbgr_shunt_ota     | nanbgr_shunt_ota.spice             | NMOS-input five-transistor OTA                      |
| nanbgr_startup       | nanbgr_startup.spice               | holds ngate at a replica level and feeds VREG until VREF is up |
| nanbgr_testmux       | nanbgr_testmux.spice               | transmission gates, filtered well rail              |
| nanbgr_level_shifter | nanbgr_level_shifter.spice         | VDDL-gated select shifter                           |

## 3. Results

The figures below come from `signoff run signoff/nanbgr.toml` in the run that
`.ci/run` made on a clean clone at commit 29aa171, which ended SIGNOFF PASS
for both configurations. The whole of `.ci/run` took 13 min 20 s on 8 cores.
Every whole-circuit bench simulates the extracted core (nanbgr_core with its
OTA, from layout/nanbgr_core.tcl, capacitance extracted) with the other
blocks as schematics, which carry estimated wire loads and junction areas.
Worst is the worst value over the corners tt (5.0 V, 27 C), ss_cold (3.0 V,
-40 C, high R and C) and ff_hot (5.5 V, 125 C, low R and C), and over both
temperature ends where a row names them. The mismatch rows draw the
schematic's devices, which the extracted netlist holds with the extraction's
capacitors. The model rows compare the Verilog-A model, fitted from block
runs at each corner, with the whole transistor circuit at that corner. The
logic rows come from the controller's RTL in Icarus, and the flow rows from
the routed controller. The last seven rows are the project's own.

| Row                   | Limit            | Worst       | Where                     | Source             |
|-----------------------|------------------|-------------|---------------------------|--------------------|
| vref_typical          | 1.182 to 1.218 V | 1.2011 V    | tt                        | extracted core     |
| vref_accuracy         | at most 3 %      | 0.35 %      | ff_hot                    | extracted core     |
| tc                    | at most 60 ppm/C | 21.9 ppm/C  | ff_hot                    | extracted core     |
| line_regulation       | at most 2 mV     | 0.039 mV    | ff_hot                    | extracted core     |
| vref_sigma            | at most 12 mV    | 5.98 mV     | tt, 30 samples            | extracted core     |
| tc_mismatch (stretch) | at most 80 ppm/C | 36.0 ppm/C  | tt, sample 7              | extracted core     |
| psrr_100hz            | at least 60 dB   | 123.4 dB    | ff_hot                    | extracted core     |
| psrr_100khz           | at least 35 dB   | 73.0 dB     | ff_hot                    | extracted core     |
| psrr_1mhz (stretch)   | at least 30 dB   | 60.0 dB     | ff_hot                    | extracted core     |
| startup_time          | at most 50 us    | 39.46 us    | ss_cold, -40 C            | extracted core     |
| core_phase_margin     | at least 45 deg  | 58.9 deg    | ff_hot, -40 C             | extracted core     |
| vreg_phase_margin     | at least 45 deg  | 59.3 deg    | ff_hot, 125 C             | extracted core     |
| supply_current        | at most 60 uA    | 36.0 uA     | tt, 5.0 V                 | extracted core     |
| testmode_shift        | at most 1 mV     | 0.064 mV    | ff_hot                    | extracted core     |
| model_agreement       | at most 2 mV     | 0.83 mV     | ss_cold                   | model, transistors |
| logic_bench           | 0 failures       | 0           | one run                   | controller RTL     |
| logic_reset           | 0 unknowns       | 0           | one run                   | controller RTL     |
| flow_setup_slack      | at least 0 ns    | 37.31 ns    | slow and fast, 5 % derate | routed controller  |
| flow_hold_slack       | at least 0 ns    | 0.098 ns    | slow and fast, 5 % derate | routed controller  |
| flow_route_violations | 0                | 0           | one run                   | routed controller  |
| testmode_pin          | at most 5 mV     | 0.00045 mV  | ss_cold                   | extracted core     |
| ripple_10mhz          | at most 0.5 mV   | 0.0011 mV   | ff_hot                    | extracted core     |
| ripple_30mhz          | at most 0.5 mV   | 0.0022 mV   | ff_hot                    | extracted core     |
| startup_overshoot     | at most 10 %     | 1.28 %      | ff_hot, 125 C             | extracted core     |
| startup_time_mismatch | at most 50 us    | 45.81 us    | ss_cold, -40 C, sample 16 | extracted core     |
| model_psrr_100khz     | at least 35 dB   | 73.5 dB     | ff_hot                    | model              |

The planted faults were each caught in that run: one Miller capacitor unit of
four (vreg_phase_margin), the Miller units wired to VDD instead of VREG
(model_psrr_100khz), the key compared on 15 bits (logic_bench), and, in
signoff/nanbgr_core.toml, one Q1 emitter left open (lvs).

The waveforms of that run show two excursions that no row holds. While the
start-up is engaged it holds the shunt off and feeds VREG from VDD, so VREG
follows VDD until the release: it peaks at 2.9 to 3.0 V in the ramps to
3.0 V and at 5.46 V in the 10 us ramp to 5.5 V (ff_hot, -40 C), within the
rating of the g5v0d10v5 devices that it feeds. VREF peaks at most 1.3 %
above its final value at the corners and 6.3 % in the worst of the 30
mismatch samples at ss_cold (sample 3, 1.272 V over 1.196 V). Below the 3.0 V rail VREF
is not held: in the 1 ms ramp it reaches 1.1 V with VDD at 1.6 to 2.3 V and
can fall back to 0.57 V (ff_hot, 125 C) before VDD passes 2.4 V, and in the
10 us dip to 1.5 V it falls to 0.96 V. From VDD = 3.0 V on it is settled in
every ramp. In the testmode bench a select shares the pin's 20 pF
with the selected node: from a pin at 5.5 V, VREF rises to 4.02 V and VREG
to 4.27 V (ff_hot), and from a pin at 0 V, VREF falls to 0.16 V while the
start-up takes over and VREG rises to 5.44 V (ff_hot). A VREG select from
a pin at 0 V pulls VREG to 0.83 V and the start-up then carries it to 3.2 V
(tt). Each recovers
within the 146 us select phase. Section 8 of the datasheet
tells the tester to precharge the pin near the node it selects. At one
crossing (sf, 3.0 V, -40 C with high R and C) a VBE select from a pin at
0 V left the core in a low state until the next select. It is open in
signoff/pending (Design failures, entry 42).

## 4. Core layout

nanbgr_core, with its OTA, is drawn by layout/nanbgr_core.tcl from the kit's
Magic device generators (`make layout` writes it to build/layout). The cell is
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

signoff/nanbgr_core.toml judges the drawn core alone: DRC, LVS, extraction,
and the row core_tc from benches/core.sp, which is the analog top level with
the extracted core. Its planted fault leaves one Q1 emitter unconnected, which
LVS must refuse. The run of `signoff run signoff/nanbgr_core.toml` on the
redrawn core ended SIGNOFF PASS with these figures, the same as before the
redraw.

| Row     | Limit            | tt          | ss_cold     | ff_hot      | Source    |
|---------|------------------|-------------|-------------|-------------|-----------|
| core_tc | at most 60 ppm/C | 21.69 ppm/C | 21.70 ppm/C | 21.88 ppm/C | extracted |

## 5. Crossings

The crossings that the sign-off corners leave out are corners of
signoff/crossings/nanbgr_crossings.toml, which includes nanbgr.toml and lies
outside CI's glob: ss at 125 C and ff at -40 C at 3.0 V, sf at 125 C at 3.0 V,
fs at -40 C at 5.5 V, the select shifter's crossing (ss, -40 C, 5.5 V, VDDL
1.62 V), passives against transistors (ss, -40 C with low R and C, ff,
125 C with high R and C), and the start-up's slowest cases (tt and sf at
-40 C and 3.0 V with high R and C). `make crossings` runs every top-level
bench and every block bench once at each of them, and the VDDL-first bench at
the sign-off corners too. doc/crossings.rst records every figure with the
command that made it, misses included. One is open: at sf, -40 C with high R
and C, a VBE select from a pin at 0 V leaves the core in a low state, which
signoff/pending lists (Design failures, entry 42).

## 6. Use

The project needs ngspice 45 with its d_cosim libraries for Icarus (the
testmode bench runs the controller's RTL), Icarus Verilog, Magic with the
SKY130 kit under $PDK_ROOT,
Python 3 with numpy, pytest and matplotlib, and the sign-off tool `signoff`. On a fresh
machine, from a clone:

    make layout     # the drawn core, which every configuration reads
    make results    # every sign-off bench once at tt, then the results table
    make test       # the measurement code's tests

`make results` runs each bench once, without mismatch samples, and took
about 5 minutes on 8 cores. `make signoff` runs `signoff run
signoff/nanbgr.toml`, which runs every bench at every corner, the mismatch
samples and the planted fault, and `signoff run signoff/nanbgr_core.toml`
judges the drawn core. Only a run whose last line is SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which holds every row not yet met and every part not yet
built.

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
- doc/datasheet.rst: the datasheet, for the integrator.
- doc/crossings.rst: the figures at the crossings.
- doc/testctl.rst: the test-mode controller's protocol, timing, reset and flow figures.
