nanbgr vddl_first: VDD ramps while VDDL is up and a select is held
* ------------------------------------------------------------------------------
* vddl_first.sp: logic rail present before VDD, with and without a select
* ------------------------------------------------------------------------------

.include $ROOT/spice/nanbgr.spice
.include $ROOT/benches/wire_loads.spice
.include $ROOT/benches/harness.spice
.param vdd=5.0 vddl=1.8 sel=0 node=0

* VDD stays at 0 V for 20 us with VDDL up, then ramps to 3.0 V in 10 us.
* With sel = 1 the select of the node (0 VREF, 1 VREG) is high from the start,
* as when the controller holds a select through a loss of VDD.
Vramp   vramp   0 pwl(0 0 20u 0 30u 3.0)
Vsupply vsupply vramp dc 0 sin(0 50m 100k)
Vvddl   vddl    0 dc {vddl}
Vsel0   sel0    0 dc {sel*(1 - node)*vddl}
Vsel1   sel1    0 dc {sel*node*vddl}
Vsel2   sel2    0 dc 0
Vsel3   sel3    0 dc 0

Xdut vdd 0 vddl tsel0 tsel1 tsel2 tsel3 vref vtest ngate ngate sgate sgate nanbgr_loaded

.control
set wr_singlescale
set wr_vecnames

foreach setting 0 1 2
  if $setting = 0
    alterparam sel = 0
    set name = none
  end
  if $setting = 1
    alterparam sel = 1
    alterparam node = 0
    set name = vref
  end
  if $setting = 2
    alterparam sel = 1
    alterparam node = 1
    set name = vreg
  end
  reset
  tran 20n 160u 0 100n
  wrdata vddl_first_{$name}.txt v(vref) v(xdut.vreg) v(vtest) i(vsupply) i(vvddl)

  meas tran ivddl_before avg i(vvddl) from=2u to=19u
  meas tran ivdd_before avg i(vsupply) from=2u to=19u
  meas tran vref_before max v(vref) from=2u to=19u
  meas tran vtest_before max v(vtest) from=2u to=19u
  meas tran vref_peak max v(vref) from=20u to=160u
  meas tran vreg_peak max v(xdut.vreg) from=20u to=160u
  meas tran vref_final avg v(vref) from=140u to=160u
  meas tran vtest_final avg v(vtest) from=140u to=160u
  let settle_level = 0.99*vref_final
  meas tran vref_entry when v(vref)=$&settle_level cross=last from=20u to=160u
  let settle_us = 1e6*(vref_entry - 20e-6)
  let ivddl_ua = -1e6*ivddl_before
  let ivdd_ua = -1e6*ivdd_before
  echo "ivddl_before_ua_$name = $&ivddl_ua"
  echo "ivdd_before_ua_$name = $&ivdd_ua"
  echo "vref_before_v_$name = $&vref_before"
  echo "vtest_before_v_$name = $&vtest_before"
  echo "vref_peak_v_$name = $&vref_peak"
  echo "vreg_peak_v_$name = $&vreg_peak"
  echo "vref_final_v_$name = $&vref_final"
  echo "settle_us_$name = $&settle_us"
  echo "vtest_final_v_$name = $&vtest_final"
end
.endc

.end
