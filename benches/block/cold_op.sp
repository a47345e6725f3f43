nanbgr cold_op: power-up operating point at the cold end
* ------------------------------------------------------------------------------
* cold_op.sp: working state after power-up at -40 C and -25 C
* ------------------------------------------------------------------------------
* Run over mismatch samples, this finds the samples whose power-up settles in
* a false state at the cold end, which the dc bench's temperature sweep meets.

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
foreach celsius -40 -25
  option temp = $celsius
  op
  let vref_cold = v(vref)
  let vreg_cold = v(xdut.vreg)
  echo "vref_cold = $&vref_cold"
  echo "vreg_cold = $&vreg_cold"
end
.endc

.end
