nanbgr dc: VREF, temperature coefficient and line regulation
* ------------------------------------------------------------------------------
* dc.sp: VREF over temperature and supply
* ------------------------------------------------------------------------------

.include $ROOT/spice/nanbgr.spice
.include $ROOT/benches/wire_loads.spice
.include $ROOT/benches/harness.spice
.param vdd=5.0 vddl=1.8

Vsupply vsupply 0 dc {vdd}
Vvddl   vddl    0 dc {vddl}
Vsel0   sel0    0 dc 0
Vsel1   sel1    0 dc 0
Vsel2   sel2    0 dc 0
Vsel3   sel3    0 dc 0

Xdut vdd 0 vddl tsel0 tsel1 tsel2 tsel3 vref vtest ngate ngate sgate sgate nanbgr_loaded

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

* Sweeps, only from the working state
* ngspice solves every sweep point from scratch, through the power-up
* transient of the optran line, so the grid is kept coarse: 15 C steps and
* 0.25 V steps, ends included.
if (vreg_op > 2.2) & (vreg_op < 2.6) & (vref_op > 1.1) & (vref_op < 1.3) & (ivdd_op < 60e-6)
  dc temp -40 125 15
  wrdata dc_temp.txt v(vref)
  dc vsupply 3.0 5.5 0.25
  wrdata dc_line.txt v(vref)
end
.endc

.end
