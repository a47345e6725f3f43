nanbgr low_state: VREF recovery from the low state
* ------------------------------------------------------------------------------
* low_state.sp: VREF settling from the low state set at time zero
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

* ngate is reached through the split top level, joined to ota_out here
Xdut vdd 0 vddl tsel0 tsel1 tsel2 tsel3 vref vtest ngate ngate sgate sgate nanbgr_loaded

* Low state
* The levels met after a VBE select from a pin at 0 V (sf, 3.0 V, -40 C, high
* R and C): VREF near 0.85 V and ngate floating near 0.92 V with the core at a
* fifth of its current. The shunt loop then sets VREG = 2 VREF near 1.7 V, where
* the core OTA's input pair is cut off. Both nodes are held through switches
* while the operating point is found and let go 1 us into the transient. The
* post takes the recovery time from that release.
Vhold_vref  hold_vref  0 dc 0.85
Vhold_ngate hold_ngate 0 dc 0.92
Vrelease    release    0 pwl(0 1 1u 1 1.01u 0)
Svref  vref  hold_vref  release 0 held
Sngate ngate hold_ngate release 0 held
.model held sw vt=0.5 vh=0.1 ron=10 roff=1e13

.control
set wr_singlescale
set wr_vecnames

tran 20n 120u 0 100n
wrdata low_state.txt v(vref) v(xdut.vreg) i(vsupply)
.endc

.end
