Design review
=============

The findings DR1 to DR13 come from the design review of the architecture,
made before any design work, and DR14 to DR18 from the review of the plan for
the drawn core and the model. The cases R1 to R11 came from later readings of
the architecture, the netlists and the first cut's waveforms, and R12 from
the areas of the drawn blocks. Each finding is listed with its failing
case, its severity, the fix built into the circuit or the reason for none, and
the bench or run that covers it. Figures are from the
schematic at the sign-off corners, unless the text says otherwise.

The start-up of R3, R8 and R9 and the 15-unit feed change the architecture
(the start-up has a VREF port, releases on VREF and takes its hold again
while VREG is out of regulation). They had a review of their own, given only
the requirements, the architecture and the changed netlists, and its
findings SR1 to SR4 follow them.

The review of the signed-off design and of the plan beyond it (architecture,
section 7) gave DR19 to DR26. Every one is built except DR23, which belongs
to the step that adds the trim and is listed with the fix that the plan
gives.

The review of the trim and power-down plan (architecture, sections 7.6 and
7.7) gave DR27 to DR32. DR30 and DR31 belong to the power-down and the rest
to the trim. None is built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - DR1
     - A five-transistor shunt OTA leaves sgate as a second high-impedance
       node, so a VREG loop with only a load capacitor has near 0 degrees of
       margin.
     - high
     - 6 pF Miller capacitor from VREG to sgate with a 40 kohm nulling
       resistor, tap in 0.35 um units with 0.2 pF across its upper half, and
       the start-up holds sgate at VSS while engaged.
     - loop_vreg at every corner and both temperature ends, normal and with
       the pin on VREG; startup.
   * - DR2
     - A divider gain of 10 and a formula without branch C's 2 I give VREF of
       1.10 to 1.31 V and up to 230 ppm/C.
     - high
     - VREF = VBG0 R5 / (R3 + R4 + R5). Simulation put the open-circuit zero-TC
       voltage near 1.23 V, so R5 is about 40 (R3 + R4), 5 Mohm, not 65.
     - dc at every corner (vref_typical, vref_accuracy, tc).
   * - DR3
     - Small pair and PNP units give 14 to 17 mV of VREF sigma against 12 mV.
     - high
     - 800 um2 input pair, 400 um2 long-L NMOS load, 600 um2 mirror units at
       0.3 V overdrive, W3p40L3p40 PNP units, every matched unit its own
       instance.
     - dc with 30 mismatch samples (vref_sigma).
   * - DR4
     - At ff, 125 C the core OTA's output ceiling is below the pgate that the
       mirror needs, so A and B are not held equal.
     - high
     - The OTA drives the mirror through the NMOS level-shift stage, so its
       output sits at one VGS. Mirrors at 0.3 V overdrive. Tail from its own
       100/4 devices.
     - dc at ff_hot (tc, vref_accuracy); loop_core at 125 C.
   * - DR5
     - At ff, 125 C the shunt OTA cannot pull sgate below the VGS of a wide
       shunt NMOS, so VREG sags.
     - high
     - Shunt NMOS at W/L = 1 (4/4).
     - dc line sweep and psrr at ff_hot.
   * - DR6
     - At 3.0 V and 125 C the feed stack uses 0.53 of 0.55 V, and the cascode
       leaves saturation in the ripple trough.
     - medium
     - Feed sized at 125 C (mirror Vdsat 0.14 V, cascode 0.11 V) with a
       cascode gate biased by a PTAT IR drop.
     - Block bench prereg at the crossing ss, 3.0 V, 125 C (run once, 126 mV
       of saturation margin at 2.95 V); line_regulation at ff_hot. The
       whole-circuit crossing run is listed in signoff/pending.
   * - DR7
     - Loops opened at high-impedance nodes lose their load and can pass
       while unstable.
     - medium
     - Both loops are measured closed by double injection at their split
       points (ota_out to ngate, shunt OTA to sgate).
     - loop_core, loop_vreg; pytest cases on an analytic two-pole loop and on
       an ngspice two-pole loop with finite impedances at the break.
   * - DR8
     - With VDDL absent, cross-coupled shifters power up at random and can
       join VREF and VREG.
     - high
     - Single-ended shifters whose pull-down is in series with a device gated
       by VDDL. They power up off and stay off without VDDL.
     - testmode phase with VDDL at 0 (inside vref_shift_mv); block bench
       testmux with VDD ramped while VDDL is 0.
   * - DR9
     - At ss, -40 C, 5.5 V, VDDL 1.62 V the pull-down cannot flip a latch
       sized for ss_cold.
     - medium
     - No latch. The pull-down works against a weak current-limited load and
       switches from 1.03 V at that crossing.
     - Block bench testmux at ss, 5.5 V, -40 C, VDDL 1.62 V (run once).
   * - DR10
     - Sources in place of the controller let a controller that joins two
       nodes, or mishandles a frame, pass every analog row.
     - medium
     - The testmode bench runs the controller's RTL in Icarus through
       d_cosim, with bridges at the VDDL levels and the harness's 1 kohm
       select resistors. The tester (PWL sources, tck at 10 MHz, 2 ns edges)
       sends a valid frame to each node, a wrong key, rst_n in mid-frame, a
       32-bit frame and a frame while rst_n is low. The controller drops tsel
       at every frame end and applies the new select four tck later.
     - testmode at every corner (testmode_shift, testmode_pin); no select
       came on in the wrong-key, reset, long-frame or reset-held phases, and
       no two selects were high together in a run at tt that recorded them.
       logic bench (logic_bench, logic_reset) with its planted fault
       testctl_key_15_bits.
   * - DR11
     - The OTA's output ceiling caps pgate, so above VREG of 2.8 V the core
       loses regulation and VREG latches near VDD.
     - high
     - Level-shift NMOS into a diode-connected PMOS, so pgate follows VREG
       for any VREG up to VDD. VREG overshoots to near VDD in a 10 us ramp to
       5.5 V and recovers.
     - startup ramps to 3.0 V and to the corner VDD at both temperature ends;
       testmode with the pin precharged to 0 V and to VDD.
   * - DR12
     - The same netlist's operating point lands in the dead, working or
       latched state, so a bench can report another state's figures.
     - medium
     - Every bench checks VREG, VREF and the VDD current and prints no figure
       outside the working state. The operating point is taken from a
       power-up transient (ngspice optran), because gmin stepping stopped on
       false solutions with the start-up in place.
     - Every bench; pytest cases refuse a latched and a dead operating point.
   * - DR13
     - The off mux couples VDD ripple into VREF, VBE and VPTAT, costing up to
       23 dB of PSRR at 100 kHz.
     - medium
     - Minimum 0.42/0.5 gates whose wells and off-state drive come from an
       RC-filtered VDD (1 Mohm, 10 pF, 16 kHz).
     - psrr at every corner with the mux in place; block bench testmux
       (coupling into VREF -110 dB at 100 kHz).
   * - R1
     - testmode prints vref_shift_mv even when the mux never connects a
       node, or connects the wrong one.
     - medium
     - The testmode post prints the figure only when VTEST settles within
       5 mV of the selected node in every select, from both precharges, and
       stays within 100 mV of its precharge when off or without VDDL.
     - testmode at every corner; pytest cases with a shifted phase.
   * - R2
     - PSRR and TC are never judged on the extracted core, although the
       specification binds them as extracted figures.
     - high
     - The drawn core has its own configuration of kind analog, and
       nanbgr.toml gives nanbgr_core its layout key, so every whole-circuit
       bench runs on the extracted core with the other blocks as schematics.
     - core_tc at every corner; every row of nanbgr.toml (psrr_100hz,
       psrr_100khz, tc and the rest) at every corner on the extracted core.
   * - R3
     - VREF rises far above its value while VDD ramps: 4.47 V in a 10 us ramp
       to 5.5 V (ff_hot, -40 C), 2.65 V in the ramp to 3.0 V at -40 C,
       2.72 V in a 1 us ramp and 1.88 V in a 1 ms ramp. The start-up charged
       ngate from VDD until the core current showed, and held sgate low
       while VREG followed VDD.
     - high
     - The start-up holds ngate at the gate voltage of a replica of the
       level-shift device fed with a PTAT current, releases only once VREF
       is also up, and lets go of ngate 8 to 14 us after sgate and the VREG
       feed (Design failures, entries 15 to 21).
     - startup prints vref_peak_pct for 10 us ramps to 3.0 V and to VDD and
       for 1 us and 1 ms ramps to 3.0 V; own row startup_overshoot (at most
       10 %) at every corner and both temperature ends.
   * - R4
     - R2, R3, R4 and R_ptat were 1 um wide, a width at which the kit draws
       no res_high_po.
     - medium
     - Every core resistor is made of 0.69 um units in one orientation,
       chosen from the trade of width, branch C's current, area and sigma in
       Core notes, section 2.
     - lvs of nanbgr_core.toml; dc at every corner.
   * - R5
     - vref_sigma read 10.3 mV of 12 on the fixed 30 samples, which sit on
       the high side of the 6.8 mV that 300 samples gave. The hand budget
       (5.6 mV) did not say where to spend area.
     - medium
     - A budget from simulated sensitivities (Core notes, section 3) put
       the OTA input pair first. It is now a cross-quad of 1600 um2 a side.
       The fixed 30 samples read 6.1 mV and 300 samples 5.9 mV (schematic),
       and the final run 6.4 mV on the extracted core.
     - dc with 30 mismatch samples (vref_sigma); `make mismatch` outside CI
       for the 300 samples and the sensitivity table.
   * - R6
     - 100 mV of VDD ripple at 10 and 30 MHz reached VREG (36 to 53 mV) and
       moved the mean of VREF by up to 1.1 and 3.2 mV (ss_cold). The rail is
       shared with logic that switches there.
     - medium
     - The feed's mirror and cascode gates are held to VDD by 1.8 pF each,
       and VREG has 3.6 pF to VSS (Design failures, entries 13 and 14).
     - ripple bench at every corner; own rows ripple_10mhz and ripple_30mhz
       (at most 0.5 mV).
   * - R7
     - A home-made corner runner repeated the corner set-up of sign-off and
       paid the kit's slow library call on every run.
     - low
     - Removed. Crossings and block benches run through `signoff sim` on
       signoff/crossings/nanbgr_crossings.toml, outside CI's glob.
     - `make crossings`, recorded in Crossings.
   * - R8
     - Over 300 mismatch samples at tt, 6 of the first cut's (VREF 1.44 V)
       and 2 of the new start-up's (VREG 1.97 V, VREF 1.16 V) power up at
       -40 C in a false state with the start-up half engaged. Sample 26 of
       the fixed 30 is one of them, so tc_mismatch reads 205 ppm/C there.
     - high
     - The start-up's VREG detector is drawn as the shunt OTA's input
       device, so the shunt OTA cannot clamp vtap below its threshold while
       sgate is held, and the feed has 15 units, so VREG reaches 2 VREF at
       the cold end (Design failures, entries 24 and 25). Over the same 300
       samples VREG reads 2.355 to 2.435 V at -40 and -25 C (schematic). The
       same half-engaged state then held VREG at 2.14 V after a VREG select
       at the fs, 5.5 V, -40 C crossing, so en's pull-up now has hysteresis
       and en settles only high or low (entry 26).
     - benches/block/cold_op.sp over 300 samples (`signoff sim
       signoff/crossings/nanbgr_crossings.toml cold_op --corner tt
       --samples 300 --schematic`); tc_mismatch (stretch) in CI.
   * - R9
     - A dip of VDD from 3.0 to 1.5 V for 10 us left the start-up released
       while VREG had no headroom, the core OTA wound ngate up, and VREF
       overshot by 21 % at ff_hot, 125 C when VDD returned.
     - high
     - The start-up takes its ngate hold again whenever sgate falls to VSS,
       which happens exactly when VREG is below 2 VREF, and lets go 8 to
       14 us after VREG is back (Design failures, entry 22).
     - startup prints vref_peak_pct for the dip as well (startup_overshoot,
       at most 10 %, every corner and both temperature ends).
   * - R10
     - The architecture's port table gives nanbgr_startup fewer ports than
       it has (VDD VSS VREG vtap vref pgate ngate sgate). It releases on VREF
       as well, because VREF comes up several microseconds after the core
       current copy flows.
     - low
     - The architecture is not edited by the project. README section 2 and
       spice/nanbgr.spice give the ports as built.
     - Every whole-circuit bench simulates the start-up with these ports.
   * - R11
     - The macro draws 36.0 uA at tt, against the 31 uA of the
       architecture's current budget, because of the 15 feed units and the
       start-up's pull-ups.
     - low
     - None. The specification's limit is 60 uA, and the architecture's
       budget is not edited by the project.
     - idle (supply_current, 36.0 uA at tt); supply current against
       temperature in the datasheet, at most 51.5 uA (ff_hot, 125 C).
   * - DR14
     - Once nanbgr_core has its layout key, a patch to its schematic changes
       nothing that the whole-circuit benches simulate, and a patch to the
       layout script changes nothing unless the layout is rebuilt.
     - high
     - The Q1 slip is now a patch to layout/nanbgr_core.tcl (one Q1
       emitter left off its wire) with build = "make layout" in
       nanbgr_core.toml. The circuit fault is in the pre-regulator, which
       stays schematic: the VREG loop's nulling resistor returned to VSS.
     - faults of both configurations: lvs refuses the layout fault, and
       vreg_phase_margin reads 2.3 degrees under the circuit fault (tt).
   * - DR15
     - The kit's MIM generator stops at 30 by 30 um, and LVS holds merged
       capacitors to their unit size, so a 45 and an 80 um square MIM
       cannot match a drawn array.
     - medium
     - XCPG is four 22.5 um units and XCNG nine 26.67 um units in the
       schematic, top plate first. The pre-regulator's Miller capacitor is
       four 27.5 um units for the same reason.
     - lvs of nanbgr_core.toml.
   * - DR16
     - A bench of the core alone has a stable zero-current state and no
       VDD, and the start-up releases only on the pre-regulator's tap.
     - medium
     - benches/core.sp is the analog top level without the mux's selects:
       start-up, pre-regulator, shunt OTA and mux as schematics around the
       extracted core, VDD through the rail model, probes only on nets
       labelled in the core's top cell.
     - core_tc at every corner.
   * - DR17
     - A model that reads the closed core's own VBE or currents turns the
       VREF formula into Kirchhoff's law on the same circuit, so
       model_agreement would be empty.
     - medium
     - The model bench fits every parameter from block runs at the bench's
       corner: one PNP unit and eight in parallel fed by current sources
       over temperature (saturation current, ideality, beta against current
       and temperature, so the base current of Q0 and of the Q1 units is
       carried), the short and long resistor units over temperature, the
       core OTA alone for its offset, the pre-regulator alone for the feed
       admittance and VREG impedance, the core alone for its AC transfer,
       and the mux alone. The model solves the branch currents itself and
       reads no node of the closed core.
     - model at every corner (model_agreement); Verilog-A model, section 4,
       gives the block decks and the figures.
   * - DR18
     - With the optran line in every simulation, each of the dc bench's 86
       sweep points ran its own power-up transient, about 3 minutes a run
       and 33 runs a CI run.
     - medium
     - ngspice solves every temperature point of a .dc sweep from scratch,
       and a Newton start from the previous point failed on the first
       point (tried, run log in Core notes, section 5), so the grids are
       15 C and 0.25 V, ends included: 24 points. The figures moved by at
       most 0.09 ppm/C and 0.1 uV at tt.
     - The budget per bench in Core notes, section 5; CI's run time.
   * - SR1
     - startup_time at a crossing that the corners left out: sf with high R
       and C at 3.0 V, -40 C read 51.68 us, tt there 49.43 us and ff with
       high R and C at -40 C 49.96 us. The hold delay (half the PTAT current
       into two MIM units) and the replica level that keeps VREF 5 to 9 %
       low during it are worst in the cold with high R and C.
     - high
     - One delay capacitor unit and a replica at 1.1 times the PTAT
       current (Design failures, entry 40). The nominal worst is now
       42.09 us at sf with high R and C, -40 C, with the feed of SR3.
     - startup at every corner and at the crossings tt_cold_high_rc and
       sf_cold_high_rc, added to the crossings configuration
       (Crossings).
   * - SR2
     - startup_time under mismatch: 10 of the fixed 30 samples at ss_cold,
       -40 C took longer than 50 us (worst 53.69 us), and 13 of 30 at ff with
       high R and C, -40 C (worst 54.90 us). No startup row drew samples.
     - high
     - The fixes of SR1 and SR3. The 30 samples at ss_cold, -40 C read
       27.0 to 45.8 us in the sign-off run of .ci/run at commit 29aa171.
     - Own row startup_time_mismatch (30 samples at ss_cold, -40 C).
   * - SR3
     - Double release at power-up: en releases at 22 to 25 us, VREG falls to
       about 1.5 V, and en engages again for 3 to 6 us before the second
       release. It puts en back in its linear region and spreads the
       start-up time over mismatch.
     - medium
     - XMF, the start-up's VREG feed, is gated by the hold instead of en,
       so VREG is fed until the hold ends and en releases once
       (Design failures, entry 41). en now spends 0.04 us half way, against
       3.85 us, and the start-up time gains up to 1 us.
     - startup at every corner and crossing; startup_time_mismatch.
   * - SR4
     - The netlist comment and Design failures gave the hold delay as 8 to
       14 us, against 14.6 to 17.8 us measured at -40 C.
     - low
     - The netlist now gives the delay of the one-unit hold, about 8.3 us at
       ss_cold, -40 C, from a run that records hold and en.
     - None beyond the start-up rows; the figure is a comment.
   * - R12
     - The four drawn blocks alone take 0.178 mm2 (core 107,553 um2,
       pre-regulator 36,718 um2, start-up 30,641 um2, shunt OTA 3,259 um2 in
       the clean-clone run at commit 9d4b12f), against the 0.15 mm2 that
       the architecture allows the whole macro. The split mirror row made
       the core 346 um wide, and the MIM array no longer lies over it.
     - medium
     - Not fixed. The assembled macro is 478.6 by 521.5 um (249,565 um2),
       the best of three floor plans (Design failures, entry 58), and with
       the test mux the five blocks take 0.210 mm2. The blocks
       must be made smaller, for example MIM units over the resistor and PNP
       arrays and a denser start-up.
     - Own row area of signoff/nanbgr_macro.toml, on the pending list.
   * - R13
     - The datasheet's tt noise lay 21 to 30 % below ss_cold and ff_hot;
       the bench's state lines miss the .noise operating point.
     - low
     - tt noise withdrawn (datasheet, section 7).
     - noise bench, three corners, commit bf9e32a.
   * - DR19
     - testmode at sf, 3.0 V, -40 C with high R and C: after a VBE select
       from a pin at 0 V the start-up released while node A still charged
       the pin, the shunt set VREG = 2 VREF near 1.7 V, the core OTA's
       input pair cut off and ngate floated, so VREF stayed near 0.85 V
       until the next select. Every level that the detector senses passed
       that state.
     - high
     - A copy of the OTA's load current (dp, a new port of the core and its
       OTA) against a copy of the mirror current from pgate, 7.5 to 1,
       buffered on VREG and switching an NMOS at the foot of the detector
       stack (Design failures, entry 44).
     - Own row low_state_recovery (benches/low_state.sp) at every corner
       and both temperature ends; testmode at every crossing of
       `make crossings`; startup and startup_time_mismatch.
   * - DR20
     - Core layout: A and B single 30/20 units with centroids 43 um apart
       and under different MIM cover; the OTA's cross-quad without dummies.
     - medium
     - Every mirror device in two halves in one row mirrored about its
       centre, cascodes in the same order, MIMs in their own array off the
       rows, dummies on every side of the input quad and of the load (Core
       notes, section 6).
     - `make centroids` and its pytest case read the built layout: every
       matched group 0.000 um in x and y; core_tc and vref_sigma.
   * - DR21
     - A test select shares the pin's 20 pF with its node: VREF to 4.02 V or
       0.16 V, VREG to 0.8 V or 5.44 V, VREF back within 1 mV only up to
       45 us after the select (ss_cold).
     - high (product)
     - A precharge buffer in the mux (spice/nanbgr_precharge.spice) drives
       the pin to the selected node before the node's gate closes. A
       select takes the mux through an owner latch only while it is idle,
       and a timer from the mux's own delays presets the buffer, closes the
       sense switch, lets the buffer go and then closes the gate, so the
       sequence and the break before make hold whatever tck does (Design
       failures, entries 49 to 52 and 57).
     - Own rows testmode_excursion (at most 12 mV) and testmode_overlap
       (0 ns of two gates conducting together) in benches/testmode.sp at
       every corner, with a swap whose break carries four runt tck edges
       and rst_n dropped while VREG is selected; testmux_excursion of
       signoff/nanbgr_testmux.toml with the drawn mux.
   * - DR22
     - The precharge buffer's own input (25 to 40 fF) on VREF's 2.2 pF
       would put about 30 mV on VREF at turn-on; a sense switch left at
       another node's level shares about 25 mV.
     - high
     - The buffer is biased and drives the pin to a preset level before
       the sense switch (0.42/0.5) touches the node: near VREF for VREF
       and VREG, about one NMOS threshold for VBE and VPTAT. Each input
       device sits in a well of its own source, the buffer lets go of the
       pin before the gate closes, and an NMOS holds the idle bias node at
       VSS, which keeps the off sense switch from coupling VDD into VREF
       (Design failures, entries 51 and 55). The buffer's random offset,
       about 13 mV at 3 sigma for the lower pair by a hand estimate from
       the kit's matching, is left on the pin when the gate closes and
       moves VREF by about 0.9 times that. No bench samples it.
     - testmode_excursion at every corner, both precharges. Mismatch of
       the buffer is not simulated.
   * - DR23
     - A trim on R4 in series can only lower VREF, and a series switch's
       on-resistance passes supply and gate ripple into VREF.
     - high
     - Not built yet. The plan: VREF from a tap of the R4 + R5 divider
       through switches that carry no DC current, code latched in the VDD
       domain.
     - Planned: the trim search bench and its row.
   * - DR24
     - The new detector condition active during the hold: a sample whose
       replica holds VREF 10 % low sets VREG near 2.16 V, the OTA lacks
       headroom, en rises and the hold never ends.
     - high
     - The condition is bypassed by an NMOS on holdb while the hold sets
       ngate (Design failures, entry 44).
     - startup at both temperature ends with the 1 ms ramp;
       startup_time_mismatch, 30 samples at ss_cold, -40 C.
   * - DR25
     - Once the pre-regulator has its layout key, the two circuit faults
       that patch spice/nanbgr_prereg.spice change nothing that a bench
       simulates.
     - high
     - Each circuit fault is one patch to the schematic and to the layout
       script, with build = "make layout", so lvs passes on the copy and
       the named row fails.
     - The faults group of signoff/nanbgr.toml.
   * - DR26
     - nanbgr_split holds nine ideal wire-load capacitors, which the
       macro's LVS refuses.
     - medium
     - Built. spice/nanbgr.spice holds no ideal element. The top level's
       wire-load estimates stand in benches/wire_loads.spice, which only the
       decks of signoff/nanbgr.toml include, and the macro's benches
       simulate its extraction, which holds the real wiring.
     - lvs of signoff/nanbgr_macro.toml.
   * - DR27
     - The upward reach of a trim tapped from today's output string: vbg,
       its top, is loaded by R4 + R5 (about 5.2 Mohm) through R3, so it
       sits at 1.2026 V against VREF 1.2011 V (tt, 27 C), and no tap
       reaches more than 0.13 % above VREF.
     - high
     - Not built yet. The plan: a lighter string near 20 Mohm, which put
       vbg 2.0 to 2.2 % above 1.200 V at 27 C over ff, tt and ss in a
       schematic run with each R5 unit 3.85 times longer; default code 16.
     - Planned: the trim's reach row and the trimmed-spread row.
   * - DR28
     - Five bits from code 16 give 16 steps down and 15 up, so steps of
       0.1 % leave code 31 at 1.5 % and the 1.6 % reach fails at every
       corner.
     - high
     - Not built yet. The plan: steps of 0.11 % (1.32 mV), code 0 at
       1.76 % down and code 31 at 1.65 % up.
     - Planned: the reach and step rows at every corner.
   * - DR29
     - Tree switches gated from VREG have no overdrive at 1.2 V at ss,
       -40 C, so VREF settles in 8 to 15 us behind the tap and the
       start-up time fails; in power-down VREF would float.
     - high
     - Not built yet. The plan: NMOS gates from an RC-filtered copy of
       VDD, PMOS wells on the tap side, the gates' coupling budgeted
       against psrr_100khz at code 0.
     - Planned: startup_time and psrr_100khz at codes 0 and 31.
   * - DR30
     - Power-up with pd already high, or pd raised inside the hold: the
       start-up's own VREG feed stays on and 30 to 50 uA flow into the
       VREG clamp at 5.5 V, 125 C, against the 1 uA row.
     - high
     - Not built yet. The plan: pd forces the start-up into its released
       state as well as disarming it.
     - Planned with the power-down: its current row entered from a
       power-up with pd high and by pd raised inside the hold.
   * - DR31
     - The pd shifter must read on without VDDL, so it conducts for the
       whole power-down, and the mux's shifter load (1.4 uA at 5 V) would
       exceed the 1 uA row.
     - medium
     - Not built yet. The plan: a load of a few tens of nA with the
       capacitor to VDD kept, the select shifters cut at their pull-down
       foot while down.
     - Planned with the power-down: its current row and its wake-up row.
   * - DR32
     - A trim code reset by the start-up's hold is lost at every dip: a
       part trimmed to code 3 wakes from a 10 us dip at code 16, 15.6 mV
       high.
     - medium
     - Not built yet. The plan: the latch powers up at code 16 by its own
       asymmetry and nothing else resets it.
     - Planned: the startup bench's dip at codes 0 and 31.
