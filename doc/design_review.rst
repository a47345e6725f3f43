Design review
=============

The findings DR1 to DR13 come from the design review of the architecture,
made before any design work. Two further cases, R1 and R2, came from
a second reading of the architecture. Each finding is listed with its failing
case, its severity, the fix built into the circuit or the reason for none, and
the bench or run that covers it. Figures are from the
schematic at the sign-off corners, unless the text says otherwise.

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
     - Not built yet. The controller comes in the third step.
     - Listed in signoff/pending (testmode_controller).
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
       nanbgr.toml substitutes the extracted core in every whole-circuit
       bench. Only dc at tt has run that way so far (VREF 1.2011 V,
       21.6 ppm/C).
     - core_tc at every corner; the other rows on the extracted core are
       listed in signoff/pending (core_extracted_rows).
