nanbgr drawn_shunt_ota: VREG shunt loop gain with the drawn shunt OTA
* ------------------------------------------------------------------------------
* drawn_shunt_ota.sp: VREG loop around the extracted shunt OTA
* ------------------------------------------------------------------------------
* The analog top level, with the VREG loop split between the shunt OTA's
* output (sgate_ota) and the shunt gate (sgate), as in loop_vreg. Every other
* block is its schematic. Only ports of the shunt OTA and top-level nets are
* probed.

.include $ROOT/spice/nanbgr_startup.spice
.include $ROOT/spice/nanbgr_prereg.spice
.include $ROOT/spice/nanbgr_core.spice
.include $ROOT/spice/nanbgr_core_ota.spice
.include $ROOT/spice/nanbgr_testmux.spice
.include $ROOT/spice/nanbgr_level_shifter.spice
.include $ROOT/spice/nanbgr_precharge.spice
.include $ROOT/benches/harness.spice
.param vdd=5.0 vddl=1.8 va=1 ia=0 pin=0

Vsupply vsupply 0 dc {vdd}
Vvddl   vddl    0 dc {vddl}
Vsel0   sel0    0 dc 0
Vsel1   sel1    0 dc {pin*vddl}
Vsel2   sel2    0 dc 0
Vsel3   sel3    0 dc 0

* ota_out and ngate are joined, as at the top level
Xstartup vdd  0 vreg vtap vref pgate ngate sgate dp                        nanbgr_startup
Xprereg  vdd  0 vreg pgate sgate vtap nbias                                nanbgr_prereg
Xshunt   vreg 0 vtap vref sgate_ota nbias                                  nanbgr_shunt_ota
Xcore    vreg 0 pgate ngate ngate vref vbe vptat dp                        nanbgr_core
Xmux     vdd  0 vddl tsel0 tsel1 tsel2 tsel3 vref vreg vbe vptat vtest     nanbgr_testmux

* Top-level wire loads (estimates)
Cw_vreg  vreg  0 20f
Cw_vref  vref  0 15f
Cw_pgate pgate 0 15f
Cw_sgate sgate 0 10f
Cw_vtap  vtap  0 10f
Cw_nbias nbias 0 10f
Cw_vbe   vbe   0 15f
Cw_vptat vptat 0 15f
Cw_vtest vtest 0 20f

* Injection at the split
Vmeas sgate_ota join  dc 0
Vinj  join      sgate dc 0 ac {va}
Iinj  0         join  dc 0 ac {ia}

.control
set wr_singlescale
set wr_vecnames

* Working state
op
let vreg_op = v(vreg)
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
  wrdata loop_{$setting}_v.txt v(sgate_ota) v(sgate)
  alterparam va = 0
  alterparam ia = 1
  reset
  ac dec 20 1 100meg
  wrdata loop_{$setting}_i.txt i(vmeas) i(vinj)
end
.endc

.end
