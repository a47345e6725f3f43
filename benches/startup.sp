nanbgr startup: VREF settling and overshoot after supply ramps
* ------------------------------------------------------------------------------
* startup.sp: supply ramps of 10 us, 1 us and 1 ms, and a VDD dip
* ------------------------------------------------------------------------------

.include $ROOT/spice/nanbgr.spice
.include $ROOT/benches/wire_loads.spice
.include $ROOT/benches/harness.spice
.param vdd=5.0 vddl=1.8

Xdut vdd 0 vddl tsel0 tsel1 tsel2 tsel3 vref vtest ngate ngate sgate sgate nanbgr_loaded

.include $ROOT/benches/startup_ramps.spice

.end
