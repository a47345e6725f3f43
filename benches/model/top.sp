nanbgr model: transistor VREF over temperature
* ------------------------------------------------------------------------------
* top.sp: the whole macro, temperature grid of the dc bench
* ------------------------------------------------------------------------------

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/nanbgr.spice
.include $ROOT/benches/wire_loads.spice
.include $ROOT/benches/harness.spice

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
option numdgt=9

* Working state, then the sweep only from it
op
let vreg_op = v(xdut.vreg)
let vref_op = v(vref)
let ivdd_op = abs(i(vsupply))
echo "vreg $&vreg_op" > state.txt
echo "vref $&vref_op" >> state.txt
echo "ivdd $&ivdd_op" >> state.txt
if (vreg_op > 2.2) & (vreg_op < 2.6) & (vref_op > 1.1) & (vref_op < 1.3) & (ivdd_op < 60e-6)
  dc temp -40 125 15
  wrdata top_temp.txt v(vref)
end
.endc

.end
