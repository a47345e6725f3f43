nanbgr startup: VREF settling after a supply ramp
* ------------------------------------------------------------------------------
* startup.sp: 10 us supply ramps to 3.0 V and to the corner supply
* ------------------------------------------------------------------------------

.include $ROOT/spice/nanbgr.spice
.include $ROOT/benches/harness.spice
.param vdd=5.0 vddl=1.8 ramp=1

* Ramp with the rail ripple on top
Vramp   vramp   0     pwl(0 0 10u {3.0 + (ramp - 1)*(vdd - 3.0)})
Vsupply vsupply vramp dc 0 sin(0 50m 100k)
Vvddl   vddl    0 dc {vddl}
Vsel0   sel0    0 dc 0
Vsel1   sel1    0 dc 0
Vsel2   sel2    0 dc 0
Vsel3   sel3    0 dc 0

Xdut vdd 0 vddl tsel0 tsel1 tsel2 tsel3 vref vtest nanbgr

.control
set wr_singlescale
set wr_vecnames

foreach ramp 1 2
  alterparam ramp = $ramp
  reset
  tran 20n 120u 0 100n
  wrdata startup_{$ramp}.txt v(vref) v(xdut.xsplit.vreg) i(vsupply)
end
.endc

.end
