nanbgr prereg: supply rejection with the drawn pre-regulator
* ------------------------------------------------------------------------------
* drawn_prereg.sp: analog top level around the extracted pre-regulator
* ------------------------------------------------------------------------------
* The pre-regulator alone has no VREF to hold VREG against, so the other
* blocks are simulated as schematics around it, wired as in the top level.
* The test mux stays for its load on VREF and VREG and its share of the
* rejection, with every select low. VDD carries AC 1 through the rail model.

.include $ROOT/spice/nanbgr_startup.spice
.include $ROOT/spice/nanbgr_shunt_ota.spice
.include $ROOT/spice/nanbgr_core.spice
.include $ROOT/spice/nanbgr_core_ota.spice
.include $ROOT/spice/nanbgr_testmux.spice
.include $ROOT/spice/nanbgr_level_shifter.spice
.include $ROOT/spice/nanbgr_precharge.spice
.include $ROOT/benches/harness.spice
.param vdd=5.0 vddl=1.8

Vsupply vsupply 0 dc {vdd} ac 1
Vvddl   vddl    0 dc {vddl}
Vsel0   sel0    0 dc 0
Vsel1   sel1    0 dc 0
Vsel2   sel2    0 dc 0
Vsel3   sel3    0 dc 0

* ota_out and ngate are joined here, and the start-up's dp is the core's
Xstartup vdd  0 vreg vtap vref pgate ngate sgate dp                        nanbgr_startup
Xprereg  vdd  0 vreg pgate sgate vtap nbias                                nanbgr_prereg
Xshunt   vreg 0 vtap vref sgate nbias                                      nanbgr_shunt_ota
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

ac dec 20 1 10meg
wrdata psrr_ac.txt v(vref) v(vsupply)
.endc

.end
