nanbgr macro tc: VREF temperature coefficient of the extracted macro
* ------------------------------------------------------------------------------
* macro_tc.sp: VREF of the assembled macro over temperature
* ------------------------------------------------------------------------------
* The post step is the core bench's, which reads the sweep from
* core_temp.txt. Every select is low.

.include $ROOT/benches/harness.spice
.param vdd=5.0 vddl=1.8

Vsupply vsupply 0 dc {vdd}
Vvddl   vddl    0 dc {vddl}
Vsel0   sel0    0 dc 0
Vsel1   sel1    0 dc 0
Vsel2   sel2    0 dc 0
Vsel3   sel3    0 dc 0

Xdut vdd 0 vddl tsel0 tsel1 tsel2 tsel3 vref vtest nanbgr

.control
set wr_singlescale
set wr_vecnames

option numdgt=7

* Working state
op
let vreg_op = v(xdut.vreg)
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
