nanbgr macro psrr: supply rejection of the extracted macro
* ------------------------------------------------------------------------------
* macro_psrr.sp: VREF of the assembled macro against an AC supply source
* ------------------------------------------------------------------------------
* The macro's extraction holds the wiring between the blocks, so no estimated
* wire load is added. VDD carries AC 1 through the rail model, and every
* select is low.

.include $ROOT/benches/harness.spice
.param vdd=5.0 vddl=1.8

Vsupply vsupply 0 dc {vdd} ac 1
Vvddl   vddl    0 dc {vddl}
Vsel0   sel0    0 dc 0
Vsel1   sel1    0 dc 0
Vsel2   sel2    0 dc 0
Vsel3   sel3    0 dc 0

Xdut vdd 0 vddl tsel0 tsel1 tsel2 tsel3 vref vtest nanbgr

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

ac dec 20 1 10meg
wrdata psrr_ac.txt v(vref) v(vsupply)
.endc

.end
