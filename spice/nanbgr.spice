* ------------------------------------------------------------------------------
* nanbgr.spice: top level of the bandgap reference
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Blocks with both loops split at their probe points
* ------------------------------------------------------------------------------
* ota_out drives ngate in the core loop, and sgate_ota drives sgate in the
* VREG loop. The loop benches join each pair through their injection sources.
* The nets between blocks are ports too, so that a bench can load them with
* the wiring's capacitance.

.subckt nanbgr_split VDD VSS VDDL tsel0 tsel1 tsel2 tsel3 VREF VTEST ota_out ngate sgate_ota sgate
+ VREG pgate vtap nbias vbe vptat dp

Xstartup VDD VSS VREG vtap VREF pgate ngate sgate dp             nanbgr_startup
Xprereg  VDD VSS VREG pgate sgate vtap nbias                     nanbgr_prereg
Xshunt   VREG VSS vtap VREF sgate_ota nbias                      nanbgr_shunt_ota
Xcore    VREG VSS pgate ngate ota_out VREF vbe vptat dp          nanbgr_core
Xmux     VDD VSS VDDL tsel0 tsel1 tsel2 tsel3 VREF VREG vbe vptat VTEST nanbgr_testmux

.ends nanbgr_split

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------

.subckt nanbgr VDD VSS VDDL tsel0 tsel1 tsel2 tsel3 VREF VTEST
Xsplit VDD VSS VDDL tsel0 tsel1 tsel2 tsel3 VREF VTEST ngate ngate sgate sgate
+ VREG pgate vtap nbias vbe vptat dp nanbgr_split
.ends nanbgr
