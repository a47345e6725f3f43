nanbgr core: VREF temperature coefficient with the drawn core
* ------------------------------------------------------------------------------
* core.sp: analog top level around the extracted core
* ------------------------------------------------------------------------------
* The core alone rests at zero current, and the start-up releases only on the
* pre-regulator's tap, so the neighbour blocks are simulated as schematics
* around it. The test mux stays for its gate load on vref, vbe and vptat, with
* every select low. Only nets labelled in the core's top cell are probed.

.include $ROOT/spice/nanbgr_startup.spice
.include $ROOT/spice/nanbgr_prereg.spice
.include $ROOT/spice/nanbgr_shunt_ota.spice
.include $ROOT/spice/nanbgr_testmux.spice
.include $ROOT/spice/nanbgr_level_shifter.spice
.include $ROOT/spice/nanbgr_precharge.spice
.include $ROOT/benches/harness.spice
.param vdd=5.0 vddl=1.8

Vsupply vsupply 0 dc {vdd}
Vvddl   vddl    0 dc {vddl}
Vsel0   sel0    0 dc 0
Vsel1   sel1    0 dc 0
Vsel2   sel2    0 dc 0
Vsel3   sel3    0 dc 0

* ota_out and ngate are joined here, as at the top level
Xstartup vdd  0 vreg vtap vref pgate ngate sgate dp                        nanbgr_startup
Xprereg  vdd  0 vreg pgate sgate vtap nbias                                nanbgr_prereg
Xshunt   vreg 0 vtap vref sgate nbias                                      nanbgr_shunt_ota
Xcore    vreg 0 pgate ngate ngate vref vbe vptat dp                        nanbgr_core
Xmux     vdd  0 vddl tsel0 tsel1 tsel2 tsel3 vref vreg vbe vptat vtest     nanbgr_testmux

* Wire loads outside the core (estimates)
Cw_sgate sgate 0 10f
Cw_vtap  vtap  0 10f
Cw_nbias nbias 0 10f

.control
set wr_singlescale
set wr_vecnames

option numdgt=7

* Working state
op
let vreg_op = v(vreg)
let vref_op = v(vref)
let ivdd_op = abs(i(vsupply))
echo "vreg $&vreg_op" > state.txt
echo "vref $&vref_op" >> state.txt
echo "ivdd $&ivdd_op" >> state.txt

* Temperature sweep, only from the working state
* Every point is solved from scratch through the optran transient, so the
* grid is 15 C, ends included.
if (vreg_op > 2.2) & (vreg_op < 2.6) & (vref_op > 1.1) & (vref_op < 1.3) & (ivdd_op < 60e-6)
  dc temp -40 125 15
  wrdata core_temp.txt v(vref)
end
.endc

.end
