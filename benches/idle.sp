nanbgr idle: settled supply current with ripple
* ------------------------------------------------------------------------------
* idle.sp: VDD current over whole ripple periods
* ------------------------------------------------------------------------------

.include $ROOT/spice/nanbgr.spice
.include $ROOT/benches/wire_loads.spice
.include $ROOT/benches/harness.spice
.param vdd=5.0 vddl=1.8

Vsupply vsupply 0 dc {vdd} sin({vdd} 50m 100k)
Vvddl   vddl    0 dc {vddl}
Vsel0   sel0    0 dc 0
Vsel1   sel1    0 dc 0
Vsel2   sel2    0 dc 0
Vsel3   sel3    0 dc 0

Xdut vdd 0 vddl tsel0 tsel1 tsel2 tsel3 vref vtest ngate ngate sgate sgate nanbgr_loaded

.control
set wr_singlescale
set wr_vecnames

tran 50n 300u 0 200n
wrdata idle.txt v(vref) v(xdut.vreg) i(vsupply)
.endc

.end
