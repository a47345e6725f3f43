// ------------------------------------------------------------------------------
// nanbgr.va: behavioural model of the nanbgr bandgap reference
// ------------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

// One pole pair of a transfer in pole-residue form. The states are scaled by
// the pole's magnitude, so every state node carries the size of its input.
`define SECTION(xr, xi, input, w, sr, si) \
    I(xr) <+ ddt(V(xr))/(w) - (sr)*V(xr) + (si)*V(xi) - (input); \
    I(xi) <+ ddt(V(xi))/(w) - (si)*V(xr) - (sr)*V(xi);

`define OUTPUT(xr, xi, ar, ai) (2*((ar)*V(xr) - (ai)*V(xi)))

module nanbgr(VDD, VSS, VDDL, tsel0, tsel1, tsel2, tsel3, VREF, VTEST);

inout VDD, VSS, VDDL, tsel0, tsel1, tsel2, tsel3, VREF, VTEST;
electrical VDD, VSS, VDDL, tsel0, tsel1, tsel2, tsel3, VREF, VTEST;

// Rejection path states: feed admittance, VREG impedance, reference gain,
// shunt OTA input, core, idle mux
electrical fr1, fi1, fr2, fi2, fr3, fi3, fr4, fi4, fr5, fi5, fr6, fi6, fr7, fi7, fr8, fi8;
electrical zr1, zi1, zr2, zi2, zr3, zi3, zr4, zi4, zr5, zi5, zr6, zi6, zr7, zi7, zr8, zi8;
electrical cr1, ci1, cr2, ci2, cr3, ci3, cr4, ci4, cr5, ci5, cr6, ci6, cr7, ci7, cr8, ci8;
electrical mr1, mi1, mr2, mi2, mr3, mi3, mr4, mi4, mr5, mi5, mr6, mi6, mr7, mi7, mr8, mi8;
electrical nr1, ni1, nr2, ni2, nr3, ni3, nr4, ni4, nr5, ni5, nr6, ni6, nr7, ni7, nr8, ni8;
electrical gr1, gi1, gr2, gi2, gr3, gi3, gr4, gi4, gr5, gi5, gr6, gi6, gr7, gi7, gr8, gi8;
electrical qr1, qi1, qr2, qi2, qr3, qi3, qr4, qi4, qr5, qi5, qr6, qi6, qr7, qi7, qr8, qi8;
electrical feed, vreg_ripple, reference_ripple, input_current, vref_ripple, mux_current, mux_ripple;

// ------------------------------------------------------------------------------
// Parameters
// ------------------------------------------------------------------------------

// PNP unit
parameter real pnp_tref    = 300.15;
parameter real pnp_lnis    = -40.0;
parameter real pnp_xti     = 3.0;
parameter real pnp_eg      = 1.12;
parameter real pnp_n       = 1.0;
parameter real pnp_tn1     = 0.0;
parameter real pnp_tn2     = 0.0;
parameter real pnp_iva     = 0.0;
parameter real pnp_kf      = 0.0;
parameter real pnp_tkf     = 0.0;
parameter real pnp_lnbf    = 3.0;
parameter real pnp_xtb     = 0.0;
parameter real pnp_lnise   = -60.0;
parameter real pnp_ne      = 2.0;
parameter real pnp_xtise   = 0.0;
parameter real pnp_egise   = 1.12;

// Resistor units, quadratic in temperature about res_tref
parameter real res_tref    = 300.15;
parameter real short_r     = 6.6e3;
parameter real short_tc1   = 0.0;
parameter real short_tc2   = 0.0;
parameter real long_r      = 1.1e5;
parameter real long_tc1    = 0.0;
parameter real long_tc2    = 0.0;

// Core OTA input offset, quadratic in temperature
parameter real ota_vos     = 0.0;
parameter real ota_vos1    = 0.0;
parameter real ota_vos2    = 0.0;

// VREG, supply current and the operating VDD of the rejection fit
parameter real vreg_offset = 0.0;
parameter real ivdd_ratio  = 16.0;
parameter real vdd_fit     = 5.0;

// Test mux on-resistances
parameter real ron_vref    = 5e3;
parameter real ron_vreg    = 5e3;
parameter real ron_vbe     = 5e3;
parameter real ron_vptat   = 5e3;
parameter real roff        = 1e12;

// Feed admittance in uS: direct term, then pole magnitude, pole and residue
// per pair, the last two scaled by the magnitude
parameter real feed_d = 0.0;
parameter real feed_w1 = 1.0, feed_sr1 = -1.0, feed_si1 = 0.0, feed_ar1 = 0.0, feed_ai1 = 0.0;
parameter real feed_w2 = 1.0, feed_sr2 = -1.0, feed_si2 = 0.0, feed_ar2 = 0.0, feed_ai2 = 0.0;
parameter real feed_w3 = 1.0, feed_sr3 = -1.0, feed_si3 = 0.0, feed_ar3 = 0.0, feed_ai3 = 0.0;
parameter real feed_w4 = 1.0, feed_sr4 = -1.0, feed_si4 = 0.0, feed_ar4 = 0.0, feed_ai4 = 0.0;
parameter real feed_w5 = 1.0, feed_sr5 = -1.0, feed_si5 = 0.0, feed_ar5 = 0.0, feed_ai5 = 0.0;
parameter real feed_w6 = 1.0, feed_sr6 = -1.0, feed_si6 = 0.0, feed_ar6 = 0.0, feed_ai6 = 0.0;
parameter real feed_w7 = 1.0, feed_sr7 = -1.0, feed_si7 = 0.0, feed_ar7 = 0.0, feed_ai7 = 0.0;
parameter real feed_w8 = 1.0, feed_sr8 = -1.0, feed_si8 = 0.0, feed_ar8 = 0.0, feed_ai8 = 0.0;

// VREG impedance of the shunt loop in Mohm
parameter real zout_d = 0.0;
parameter real zout_w1 = 1.0, zout_sr1 = -1.0, zout_si1 = 0.0, zout_ar1 = 0.0, zout_ai1 = 0.0;
parameter real zout_w2 = 1.0, zout_sr2 = -1.0, zout_si2 = 0.0, zout_ar2 = 0.0, zout_ai2 = 0.0;
parameter real zout_w3 = 1.0, zout_sr3 = -1.0, zout_si3 = 0.0, zout_ar3 = 0.0, zout_ai3 = 0.0;
parameter real zout_w4 = 1.0, zout_sr4 = -1.0, zout_si4 = 0.0, zout_ar4 = 0.0, zout_ai4 = 0.0;
parameter real zout_w5 = 1.0, zout_sr5 = -1.0, zout_si5 = 0.0, zout_ar5 = 0.0, zout_ai5 = 0.0;
parameter real zout_w6 = 1.0, zout_sr6 = -1.0, zout_si6 = 0.0, zout_ar6 = 0.0, zout_ai6 = 0.0;
parameter real zout_w7 = 1.0, zout_sr7 = -1.0, zout_si7 = 0.0, zout_ar7 = 0.0, zout_ai7 = 0.0;
parameter real zout_w8 = 1.0, zout_sr8 = -1.0, zout_si8 = 0.0, zout_ar8 = 0.0, zout_ai8 = 0.0;

// Shunt loop: VREF at the OTA's reference input to VREG
parameter real reference_d = 0.0;
parameter real reference_w1 = 1.0, reference_sr1 = -1.0, reference_si1 = 0.0, reference_ar1 = 0.0, reference_ai1 = 0.0;
parameter real reference_w2 = 1.0, reference_sr2 = -1.0, reference_si2 = 0.0, reference_ar2 = 0.0, reference_ai2 = 0.0;
parameter real reference_w3 = 1.0, reference_sr3 = -1.0, reference_si3 = 0.0, reference_ar3 = 0.0, reference_ai3 = 0.0;
parameter real reference_w4 = 1.0, reference_sr4 = -1.0, reference_si4 = 0.0, reference_ar4 = 0.0, reference_ai4 = 0.0;
parameter real reference_w5 = 1.0, reference_sr5 = -1.0, reference_si5 = 0.0, reference_ar5 = 0.0, reference_ai5 = 0.0;
parameter real reference_w6 = 1.0, reference_sr6 = -1.0, reference_si6 = 0.0, reference_ar6 = 0.0, reference_ai6 = 0.0;
parameter real reference_w7 = 1.0, reference_sr7 = -1.0, reference_si7 = 0.0, reference_ar7 = 0.0, reference_ai7 = 0.0;
parameter real reference_w8 = 1.0, reference_sr8 = -1.0, reference_si8 = 0.0, reference_ar8 = 0.0, reference_ai8 = 0.0;

// Shunt loop: VREG to the OTA's input current into VREF, in uA
parameter real shunt_input_d = 0.0;
parameter real shunt_input_w1 = 1.0, shunt_input_sr1 = -1.0, shunt_input_si1 = 0.0, shunt_input_ar1 = 0.0, shunt_input_ai1 = 0.0;
parameter real shunt_input_w2 = 1.0, shunt_input_sr2 = -1.0, shunt_input_si2 = 0.0, shunt_input_ar2 = 0.0, shunt_input_ai2 = 0.0;
parameter real shunt_input_w3 = 1.0, shunt_input_sr3 = -1.0, shunt_input_si3 = 0.0, shunt_input_ar3 = 0.0, shunt_input_ai3 = 0.0;
parameter real shunt_input_w4 = 1.0, shunt_input_sr4 = -1.0, shunt_input_si4 = 0.0, shunt_input_ar4 = 0.0, shunt_input_ai4 = 0.0;
parameter real shunt_input_w5 = 1.0, shunt_input_sr5 = -1.0, shunt_input_si5 = 0.0, shunt_input_ar5 = 0.0, shunt_input_ai5 = 0.0;
parameter real shunt_input_w6 = 1.0, shunt_input_sr6 = -1.0, shunt_input_si6 = 0.0, shunt_input_ar6 = 0.0, shunt_input_ai6 = 0.0;
parameter real shunt_input_w7 = 1.0, shunt_input_sr7 = -1.0, shunt_input_si7 = 0.0, shunt_input_ar7 = 0.0, shunt_input_ai7 = 0.0;
parameter real shunt_input_w8 = 1.0, shunt_input_sr8 = -1.0, shunt_input_si8 = 0.0, shunt_input_ar8 = 0.0, shunt_input_ai8 = 0.0;

// Core transfer from VREG to VREF
parameter real core_d = 0.0;
parameter real core_w1 = 1.0, core_sr1 = -1.0, core_si1 = 0.0, core_ar1 = 0.0, core_ai1 = 0.0;
parameter real core_w2 = 1.0, core_sr2 = -1.0, core_si2 = 0.0, core_ar2 = 0.0, core_ai2 = 0.0;
parameter real core_w3 = 1.0, core_sr3 = -1.0, core_si3 = 0.0, core_ar3 = 0.0, core_ai3 = 0.0;
parameter real core_w4 = 1.0, core_sr4 = -1.0, core_si4 = 0.0, core_ar4 = 0.0, core_ai4 = 0.0;
parameter real core_w5 = 1.0, core_sr5 = -1.0, core_si5 = 0.0, core_ar5 = 0.0, core_ai5 = 0.0;
parameter real core_w6 = 1.0, core_sr6 = -1.0, core_si6 = 0.0, core_ar6 = 0.0, core_ai6 = 0.0;
parameter real core_w7 = 1.0, core_sr7 = -1.0, core_si7 = 0.0, core_ar7 = 0.0, core_ai7 = 0.0;
parameter real core_w8 = 1.0, core_sr8 = -1.0, core_si8 = 0.0, core_ar8 = 0.0, core_ai8 = 0.0;

// Idle test mux: VDD to its current into VREF, in pA
parameter real mux_vref_d = 0.0;
parameter real mux_vref_w1 = 1.0, mux_vref_sr1 = -1.0, mux_vref_si1 = 0.0, mux_vref_ar1 = 0.0, mux_vref_ai1 = 0.0;
parameter real mux_vref_w2 = 1.0, mux_vref_sr2 = -1.0, mux_vref_si2 = 0.0, mux_vref_ar2 = 0.0, mux_vref_ai2 = 0.0;
parameter real mux_vref_w3 = 1.0, mux_vref_sr3 = -1.0, mux_vref_si3 = 0.0, mux_vref_ar3 = 0.0, mux_vref_ai3 = 0.0;
parameter real mux_vref_w4 = 1.0, mux_vref_sr4 = -1.0, mux_vref_si4 = 0.0, mux_vref_ar4 = 0.0, mux_vref_ai4 = 0.0;
parameter real mux_vref_w5 = 1.0, mux_vref_sr5 = -1.0, mux_vref_si5 = 0.0, mux_vref_ar5 = 0.0, mux_vref_ai5 = 0.0;
parameter real mux_vref_w6 = 1.0, mux_vref_sr6 = -1.0, mux_vref_si6 = 0.0, mux_vref_ar6 = 0.0, mux_vref_ai6 = 0.0;
parameter real mux_vref_w7 = 1.0, mux_vref_sr7 = -1.0, mux_vref_si7 = 0.0, mux_vref_ar7 = 0.0, mux_vref_ai7 = 0.0;
parameter real mux_vref_w8 = 1.0, mux_vref_sr8 = -1.0, mux_vref_si8 = 0.0, mux_vref_ar8 = 0.0, mux_vref_ai8 = 0.0;

// Idle test mux: VDD to VREF through its current into VBE and VPTAT, in uV
parameter real mux_core_d = 0.0;
parameter real mux_core_w1 = 1.0, mux_core_sr1 = -1.0, mux_core_si1 = 0.0, mux_core_ar1 = 0.0, mux_core_ai1 = 0.0;
parameter real mux_core_w2 = 1.0, mux_core_sr2 = -1.0, mux_core_si2 = 0.0, mux_core_ar2 = 0.0, mux_core_ai2 = 0.0;
parameter real mux_core_w3 = 1.0, mux_core_sr3 = -1.0, mux_core_si3 = 0.0, mux_core_ar3 = 0.0, mux_core_ai3 = 0.0;
parameter real mux_core_w4 = 1.0, mux_core_sr4 = -1.0, mux_core_si4 = 0.0, mux_core_ar4 = 0.0, mux_core_ai4 = 0.0;
parameter real mux_core_w5 = 1.0, mux_core_sr5 = -1.0, mux_core_si5 = 0.0, mux_core_ar5 = 0.0, mux_core_ai5 = 0.0;
parameter real mux_core_w6 = 1.0, mux_core_sr6 = -1.0, mux_core_si6 = 0.0, mux_core_ar6 = 0.0, mux_core_ai6 = 0.0;
parameter real mux_core_w7 = 1.0, mux_core_sr7 = -1.0, mux_core_si7 = 0.0, mux_core_ar7 = 0.0, mux_core_ai7 = 0.0;
parameter real mux_core_w8 = 1.0, mux_core_sr8 = -1.0, mux_core_si8 = 0.0, mux_core_ar8 = 0.0, mux_core_ai8 = 0.0;

// ------------------------------------------------------------------------------
// PNP unit: VBE and base current at a collector current
// ------------------------------------------------------------------------------

analog function real pnp_vbe;
    input ic, temp;
    real ic, temp, dt, vt, n, lnis, vbe;
    integer k;
    begin
        dt   = temp - pnp_tref;
        vt   = `P_K*temp/`P_Q;
        n    = pnp_n*(1 + pnp_tn1*dt*1e-3 + pnp_tn2*dt*dt*1e-6);
        lnis = pnp_lnis + pnp_xti*ln(temp/pnp_tref) + pnp_eg/(n*vt)*(temp/pnp_tref - 1);
        vbe  = 0.7;
        for (k = 0; k < 8; k = k + 1)
            vbe = n*vt*(ln(ic) - lnis - ln(1 - vbe*pnp_iva) + ln(1 + pnp_kf*1e3*(1 + pnp_tkf*dt*1e-3)*ic));
        pnp_vbe = vbe;
    end
endfunction

analog function real pnp_ib;
    input ic, vbe, temp;
    real ic, vbe, temp, vt;
    begin
        vt     = `P_K*temp/`P_Q;
        pnp_ib = ic/exp(pnp_lnbf)/pow(temp/pnp_tref, pnp_xtb)
               + exp(pnp_lnise)*pow(temp/pnp_tref, pnp_xtise)
                 *exp(pnp_egise/(pnp_ne*vt)*(temp/pnp_tref - 1) + vbe/(pnp_ne*vt));
    end
endfunction

// VBE of one unit fed at its emitter: the base current leaves the collector short
analog function real emitter_vbe;
    input ie, temp;
    real ie, temp, ic, vbe;
    integer k;
    begin
        ic = 0.9*ie;
        for (k = 0; k < 6; k = k + 1) begin
            vbe = pnp_vbe(ic, temp);
            ic  = ie - pnp_ib(ic, vbe, temp);
        end
        emitter_vbe = pnp_vbe(ic, temp);
    end
endfunction

// ------------------------------------------------------------------------------
// Core
// ------------------------------------------------------------------------------

real temp, dt, vt, r_short, r_long, r2, r3, r4, r5, r_ptat, vos;
real current, vbe0, vbe1, ie2, vbe2, re2, vref_dc, vreg_dc, vptat_dc, rout;
real u, swing, select0, select1, select2, select3, threshold;
integer k;

analog begin
    temp = $temperature;
    dt   = temp - res_tref;
    vt   = `P_K*temp/`P_Q;

    // Resistors from their units
    r_short = short_r*(1 + short_tc1*dt*1e-3 + short_tc2*dt*dt*1e-6);
    r_long  = long_r*(1 + long_tc1*dt*1e-3 + long_tc2*dt*dt*1e-6);
    r2      = 4*r_short;
    r3      = 19*r_short;
    r4      = r_short;
    r5      = 48*r_long;
    r_ptat  = 40*r_short;
    vos     = ota_vos + ota_vos1*dt*1e-3 + ota_vos2*dt*dt*1e-6;

    // Branch current: the OTA holds VBE(Q0) = I R2 + VBE(Q1) + offset
    current = vt*ln(8)/r2;
    for (k = 0; k < 6; k = k + 1) begin
        vbe0    = emitter_vbe(current, temp);
        vbe1    = emitter_vbe(current/8, temp);
        current = (vbe0 - vbe1 + vos)/r2;
    end
    vbe0 = emitter_vbe(current, temp);

    // Branch C: 2 I shared by Q2 through R3 and by R4 + R5
    ie2 = 2*current;
    for (k = 0; k < 6; k = k + 1) begin
        vbe2 = emitter_vbe(ie2, temp);
        ie2  = (2*current - vbe2/(r4 + r5))/(1 + r3/(r4 + r5));
    end
    vbe2     = emitter_vbe(ie2, temp);
    vref_dc  = (vbe2 + ie2*r3)*r5/(r4 + r5);
    vptat_dc = current*r_ptat;
    vreg_dc  = 2*vref_dc + vreg_offset;
    re2      = (emitter_vbe(1.001*ie2, temp) - vbe2)/(1e-3*ie2);
    rout     = r5*(r3 + r4 + re2)/(r3 + r4 + re2 + r5);

    // Feed admittance: VDD to the feed's current into VREG, in uA
    u = V(VDD, VSS) - vdd_fit;
    `SECTION(fr1, fi1, u, feed_w1, feed_sr1, feed_si1)
    `SECTION(fr2, fi2, u, feed_w2, feed_sr2, feed_si2)
    `SECTION(fr3, fi3, u, feed_w3, feed_sr3, feed_si3)
    `SECTION(fr4, fi4, u, feed_w4, feed_sr4, feed_si4)
    `SECTION(fr5, fi5, u, feed_w5, feed_sr5, feed_si5)
    `SECTION(fr6, fi6, u, feed_w6, feed_sr6, feed_si6)
    `SECTION(fr7, fi7, u, feed_w7, feed_sr7, feed_si7)
    `SECTION(fr8, fi8, u, feed_w8, feed_sr8, feed_si8)
    V(feed) <+ feed_d*u
               + `OUTPUT(fr1, fi1, feed_ar1, feed_ai1) + `OUTPUT(fr2, fi2, feed_ar2, feed_ai2)
               + `OUTPUT(fr3, fi3, feed_ar3, feed_ai3) + `OUTPUT(fr4, fi4, feed_ar4, feed_ai4)
               + `OUTPUT(fr5, fi5, feed_ar5, feed_ai5) + `OUTPUT(fr6, fi6, feed_ar6, feed_ai6)
               + `OUTPUT(fr7, fi7, feed_ar7, feed_ai7) + `OUTPUT(fr8, fi8, feed_ar8, feed_ai8);

    // Shunt loop: feed current to VREG
    `SECTION(zr1, zi1, V(feed), zout_w1, zout_sr1, zout_si1)
    `SECTION(zr2, zi2, V(feed), zout_w2, zout_sr2, zout_si2)
    `SECTION(zr3, zi3, V(feed), zout_w3, zout_sr3, zout_si3)
    `SECTION(zr4, zi4, V(feed), zout_w4, zout_sr4, zout_si4)
    `SECTION(zr5, zi5, V(feed), zout_w5, zout_sr5, zout_si5)
    `SECTION(zr6, zi6, V(feed), zout_w6, zout_sr6, zout_si6)
    `SECTION(zr7, zi7, V(feed), zout_w7, zout_sr7, zout_si7)
    `SECTION(zr8, zi8, V(feed), zout_w8, zout_sr8, zout_si8)
    V(vreg_ripple) <+ zout_d*V(feed) + V(reference_ripple)
                      + `OUTPUT(zr1, zi1, zout_ar1, zout_ai1) + `OUTPUT(zr2, zi2, zout_ar2, zout_ai2)
                      + `OUTPUT(zr3, zi3, zout_ar3, zout_ai3) + `OUTPUT(zr4, zi4, zout_ar4, zout_ai4)
                      + `OUTPUT(zr5, zi5, zout_ar5, zout_ai5) + `OUTPUT(zr6, zi6, zout_ar6, zout_ai6)
                      + `OUTPUT(zr7, zi7, zout_ar7, zout_ai7) + `OUTPUT(zr8, zi8, zout_ar8, zout_ai8);

    // Shunt loop: VREF ripple at the pin, as the OTA sees it, to VREG
    swing = V(VREF, VSS) - vref_dc;
    `SECTION(gr1, gi1, swing, reference_w1, reference_sr1, reference_si1)
    `SECTION(gr2, gi2, swing, reference_w2, reference_sr2, reference_si2)
    `SECTION(gr3, gi3, swing, reference_w3, reference_sr3, reference_si3)
    `SECTION(gr4, gi4, swing, reference_w4, reference_sr4, reference_si4)
    `SECTION(gr5, gi5, swing, reference_w5, reference_sr5, reference_si5)
    `SECTION(gr6, gi6, swing, reference_w6, reference_sr6, reference_si6)
    `SECTION(gr7, gi7, swing, reference_w7, reference_sr7, reference_si7)
    `SECTION(gr8, gi8, swing, reference_w8, reference_sr8, reference_si8)
    V(reference_ripple) <+ reference_d*swing
                           + `OUTPUT(gr1, gi1, reference_ar1, reference_ai1) + `OUTPUT(gr2, gi2, reference_ar2, reference_ai2)
                           + `OUTPUT(gr3, gi3, reference_ar3, reference_ai3) + `OUTPUT(gr4, gi4, reference_ar4, reference_ai4)
                           + `OUTPUT(gr5, gi5, reference_ar5, reference_ai5) + `OUTPUT(gr6, gi6, reference_ar6, reference_ai6)
                           + `OUTPUT(gr7, gi7, reference_ar7, reference_ai7) + `OUTPUT(gr8, gi8, reference_ar8, reference_ai8);

    // Shunt loop: VREG to the OTA's input current into VREF
    `SECTION(qr1, qi1, V(vreg_ripple), shunt_input_w1, shunt_input_sr1, shunt_input_si1)
    `SECTION(qr2, qi2, V(vreg_ripple), shunt_input_w2, shunt_input_sr2, shunt_input_si2)
    `SECTION(qr3, qi3, V(vreg_ripple), shunt_input_w3, shunt_input_sr3, shunt_input_si3)
    `SECTION(qr4, qi4, V(vreg_ripple), shunt_input_w4, shunt_input_sr4, shunt_input_si4)
    `SECTION(qr5, qi5, V(vreg_ripple), shunt_input_w5, shunt_input_sr5, shunt_input_si5)
    `SECTION(qr6, qi6, V(vreg_ripple), shunt_input_w6, shunt_input_sr6, shunt_input_si6)
    `SECTION(qr7, qi7, V(vreg_ripple), shunt_input_w7, shunt_input_sr7, shunt_input_si7)
    `SECTION(qr8, qi8, V(vreg_ripple), shunt_input_w8, shunt_input_sr8, shunt_input_si8)
    V(input_current) <+ shunt_input_d*V(vreg_ripple)
                        + `OUTPUT(qr1, qi1, shunt_input_ar1, shunt_input_ai1) + `OUTPUT(qr2, qi2, shunt_input_ar2, shunt_input_ai2)
                        + `OUTPUT(qr3, qi3, shunt_input_ar3, shunt_input_ai3) + `OUTPUT(qr4, qi4, shunt_input_ar4, shunt_input_ai4)
                        + `OUTPUT(qr5, qi5, shunt_input_ar5, shunt_input_ai5) + `OUTPUT(qr6, qi6, shunt_input_ar6, shunt_input_ai6)
                        + `OUTPUT(qr7, qi7, shunt_input_ar7, shunt_input_ai7) + `OUTPUT(qr8, qi8, shunt_input_ar8, shunt_input_ai8);

    // Core: VREG to VREF
    `SECTION(cr1, ci1, V(vreg_ripple), core_w1, core_sr1, core_si1)
    `SECTION(cr2, ci2, V(vreg_ripple), core_w2, core_sr2, core_si2)
    `SECTION(cr3, ci3, V(vreg_ripple), core_w3, core_sr3, core_si3)
    `SECTION(cr4, ci4, V(vreg_ripple), core_w4, core_sr4, core_si4)
    `SECTION(cr5, ci5, V(vreg_ripple), core_w5, core_sr5, core_si5)
    `SECTION(cr6, ci6, V(vreg_ripple), core_w6, core_sr6, core_si6)
    `SECTION(cr7, ci7, V(vreg_ripple), core_w7, core_sr7, core_si7)
    `SECTION(cr8, ci8, V(vreg_ripple), core_w8, core_sr8, core_si8)
    V(vref_ripple) <+ core_d*V(vreg_ripple)
                      + `OUTPUT(cr1, ci1, core_ar1, core_ai1) + `OUTPUT(cr2, ci2, core_ar2, core_ai2)
                      + `OUTPUT(cr3, ci3, core_ar3, core_ai3) + `OUTPUT(cr4, ci4, core_ar4, core_ai4)
                      + `OUTPUT(cr5, ci5, core_ar5, core_ai5) + `OUTPUT(cr6, ci6, core_ar6, core_ai6)
                      + `OUTPUT(cr7, ci7, core_ar7, core_ai7) + `OUTPUT(cr8, ci8, core_ar8, core_ai8);

    // Idle test mux
    // Below a few kHz ngspice's gmin across the off switches' junctions to
    // their filtered well carries this path, and the transistor benches read it.
    `SECTION(mr1, mi1, u, mux_vref_w1, mux_vref_sr1, mux_vref_si1)
    `SECTION(mr2, mi2, u, mux_vref_w2, mux_vref_sr2, mux_vref_si2)
    `SECTION(mr3, mi3, u, mux_vref_w3, mux_vref_sr3, mux_vref_si3)
    `SECTION(mr4, mi4, u, mux_vref_w4, mux_vref_sr4, mux_vref_si4)
    `SECTION(mr5, mi5, u, mux_vref_w5, mux_vref_sr5, mux_vref_si5)
    `SECTION(mr6, mi6, u, mux_vref_w6, mux_vref_sr6, mux_vref_si6)
    `SECTION(mr7, mi7, u, mux_vref_w7, mux_vref_sr7, mux_vref_si7)
    `SECTION(mr8, mi8, u, mux_vref_w8, mux_vref_sr8, mux_vref_si8)
    V(mux_current) <+ mux_vref_d*u
                      + `OUTPUT(mr1, mi1, mux_vref_ar1, mux_vref_ai1) + `OUTPUT(mr2, mi2, mux_vref_ar2, mux_vref_ai2)
                      + `OUTPUT(mr3, mi3, mux_vref_ar3, mux_vref_ai3) + `OUTPUT(mr4, mi4, mux_vref_ar4, mux_vref_ai4)
                      + `OUTPUT(mr5, mi5, mux_vref_ar5, mux_vref_ai5) + `OUTPUT(mr6, mi6, mux_vref_ar6, mux_vref_ai6)
                      + `OUTPUT(mr7, mi7, mux_vref_ar7, mux_vref_ai7) + `OUTPUT(mr8, mi8, mux_vref_ar8, mux_vref_ai8);

    `SECTION(nr1, ni1, u, mux_core_w1, mux_core_sr1, mux_core_si1)
    `SECTION(nr2, ni2, u, mux_core_w2, mux_core_sr2, mux_core_si2)
    `SECTION(nr3, ni3, u, mux_core_w3, mux_core_sr3, mux_core_si3)
    `SECTION(nr4, ni4, u, mux_core_w4, mux_core_sr4, mux_core_si4)
    `SECTION(nr5, ni5, u, mux_core_w5, mux_core_sr5, mux_core_si5)
    `SECTION(nr6, ni6, u, mux_core_w6, mux_core_sr6, mux_core_si6)
    `SECTION(nr7, ni7, u, mux_core_w7, mux_core_sr7, mux_core_si7)
    `SECTION(nr8, ni8, u, mux_core_w8, mux_core_sr8, mux_core_si8)
    V(mux_ripple) <+ mux_core_d*u
                     + `OUTPUT(nr1, ni1, mux_core_ar1, mux_core_ai1) + `OUTPUT(nr2, ni2, mux_core_ar2, mux_core_ai2)
                     + `OUTPUT(nr3, ni3, mux_core_ar3, mux_core_ai3) + `OUTPUT(nr4, ni4, mux_core_ar4, mux_core_ai4)
                     + `OUTPUT(nr5, ni5, mux_core_ar5, mux_core_ai5) + `OUTPUT(nr6, ni6, mux_core_ar6, mux_core_ai6)
                     + `OUTPUT(nr7, ni7, mux_core_ar7, mux_core_ai7) + `OUTPUT(nr8, ni8, mux_core_ar8, mux_core_ai8);

    // Output through the divider's own resistance, fed by the OTA's and the mux's currents
    I(VREF, VSS) <+ (V(VREF, VSS) - vref_dc - V(vref_ripple) - 1e-6*V(mux_ripple))/rout
                    - 1e-6*V(input_current) - 1e-12*V(mux_current);

    // Supply current of the feed and its bias branches
    I(VDD, VSS) <+ ivdd_ratio*current;

    // Test mux
    threshold = V(VDDL, VSS)/2;
    select0 = (1 + tanh((V(tsel0, VSS) - threshold)/0.05))/2;
    select1 = (1 + tanh((V(tsel1, VSS) - threshold)/0.05))/2;
    select2 = (1 + tanh((V(tsel2, VSS) - threshold)/0.05))/2;
    select3 = (1 + tanh((V(tsel3, VSS) - threshold)/0.05))/2;
    I(VTEST, VREF) <+ select0*V(VTEST, VREF)/ron_vref;
    I(VTEST, VSS)  <+ V(VTEST, VSS)/roff
                   + select1*(V(VTEST, VSS) - vreg_dc - V(vreg_ripple))/ron_vreg
                   + select2*(V(VTEST, VSS) - vbe0)/ron_vbe
                   + select3*(V(VTEST, VSS) - vptat_dc)/ron_vptat;
end

endmodule
