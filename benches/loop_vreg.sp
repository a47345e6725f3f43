nanbgr loop_vreg: VREG shunt loop gain by double injection
* ------------------------------------------------------------------------------
* loop_vreg.sp: VREG loop, split between the shunt OTA and sgate
* ------------------------------------------------------------------------------

.include $ROOT/spice/nanbgr.spice
.include $ROOT/benches/wire_loads.spice
.include $ROOT/benches/harness.spice
.param vdd=5.0 vddl=1.8 va=1 ia=0 pin=0

Vsupply vsupply 0 dc {vdd}
Vvddl   vddl    0 dc {vddl}
Vsel0   sel0    0 dc 0
Vsel1   sel1    0 dc {pin*vddl}
Vsel2   sel2    0 dc 0
Vsel3   sel3    0 dc 0

Xdut vdd 0 vddl tsel0 tsel1 tsel2 tsel3 vref vtest ngate ngate d l nanbgr_loaded

* Injection at the split
Vmeas d j dc 0
Vinj  j l dc 0 ac {va}
Iinj  0 j dc 0 ac {ia}

.control
set wr_singlescale
set wr_vecnames

* Working state
op
let vreg_op = v(xdut.vreg)
let vref_op = v(vref)
let ivdd_op = abs(i(vsupply))
echo "vreg $&vreg_op" > state.txt
echo "vref $&vref_op" >> state.txt
echo "ivdd $&ivdd_op" >> state.txt

* Normal setting, then the pin on VREG
foreach pin 0 1
  set setting = normal
  if $pin = 1
    set setting = pin
  end
  alterparam pin = $pin
  alterparam va = 1
  alterparam ia = 0
  reset
  ac dec 20 1 100meg
  wrdata loop_{$setting}_v.txt v(d) v(l)
  alterparam va = 0
  alterparam ia = 1
  reset
  ac dec 20 1 100meg
  wrdata loop_{$setting}_i.txt i(vmeas) i(vinj)
end
.endc

.end
