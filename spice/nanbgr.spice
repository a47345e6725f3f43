* ------------------------------------------------------------------------------
* nanbgr.spice: top level of the bandgap reference
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Blocks with both loops split at their probe points
* ------------------------------------------------------------------------------
* ota_out drives ngate in the core loop, and sgate_ota drives sgate in the
* VREG loop. The loop benches join each pair through their injection sources.

.subckt nanbgr_split VDD VSS VDDL tsel0 tsel1 tsel2 tsel3 VREF VTEST ota_out ngate sgate_ota sgate

Xstartup VDD VSS VREG vtap VREF pgate ngate sgate dp             nanbgr_startup
Xprereg  VDD VSS VREG pgate sgate vtap nbias                     nanbgr_prereg
Xshunt   VREG VSS vtap VREF sgate_ota nbias                      nanbgr_shunt_ota
Xcore    VREG VSS pgate ngate ota_out VREF vbe vptat dp          nanbgr_core
Xmux     VDD VSS VDDL tsel0 tsel1 tsel2 tsel3 VREF VREG vbe vptat VTEST nanbgr_testmux

* Wire loads (estimates)
Cw_vreg  VREG  VSS 20f
Cw_vref  VREF  VSS 15f
Cw_pgate pgate VSS 15f
Cw_sgate sgate VSS 10f
Cw_vtap  vtap  VSS 10f
Cw_nbias nbias VSS 10f
Cw_vbe   vbe   VSS 15f
Cw_vptat vptat VSS 15f
Cw_vtest VTEST VSS 20f

.ends nanbgr_split

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------

.subckt nanbgr VDD VSS VDDL tsel0 tsel1 tsel2 tsel3 VREF VTEST
Xsplit VDD VSS VDDL tsel0 tsel1 tsel2 tsel3 VREF VTEST ngate ngate sgate sgate nanbgr_split
.ends nanbgr
