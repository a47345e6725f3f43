* ------------------------------------------------------------------------------
* wire_loads.spice: top level with estimated wiring between the blocks
* ------------------------------------------------------------------------------
* The leaf blocks are simulated from their own extractions, which hold none
* of the wiring that joins them. These estimates stand in for it. LVS refuses
* ideal capacitors, so they stay out of spice/nanbgr.spice, and a bench of the
* assembled macro, whose extraction holds the real wiring, leaves them out.

.subckt nanbgr_loaded VDD VSS VDDL tsel0 tsel1 tsel2 tsel3 VREF VTEST ota_out ngate sgate_ota sgate

Xsplit VDD VSS VDDL tsel0 tsel1 tsel2 tsel3 VREF VTEST ota_out ngate sgate_ota sgate
+ VREG pgate vtap nbias vbe vptat dp nanbgr_split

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

.ends nanbgr_loaded
