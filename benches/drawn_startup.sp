nanbgr drawn_startup: VREF settling after supply ramps with the drawn start-up
* ------------------------------------------------------------------------------
* drawn_startup.sp: startup's ramps and dip around the extracted start-up
* ------------------------------------------------------------------------------
* The analog top level with every block but the start-up as its schematic.
* Only top-level nets are probed.

.include $ROOT/spice/nanbgr.spice
.include $ROOT/benches/wire_loads.spice
.include $ROOT/spice/nanbgr_prereg.spice
.include $ROOT/spice/nanbgr_shunt_ota.spice
.include $ROOT/spice/nanbgr_core.spice
.include $ROOT/spice/nanbgr_core_ota.spice
.include $ROOT/spice/nanbgr_testmux.spice
.include $ROOT/spice/nanbgr_level_shifter.spice
.include $ROOT/spice/nanbgr_precharge.spice
.include $ROOT/benches/harness.spice
.param vdd=5.0 vddl=1.8

Xdut vdd 0 vddl tsel0 tsel1 tsel2 tsel3 vref vtest ngate ngate sgate sgate nanbgr_loaded

.include $ROOT/benches/startup_ramps.spice

.end
