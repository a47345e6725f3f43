nanbgr noise: output noise density at VREF
* ------------------------------------------------------------------------------
* noise.sp: VREF noise from 0.1 Hz to 1 MHz
* ------------------------------------------------------------------------------

.include $ROOT/spice/nanbgr.spice
.include $ROOT/benches/wire_loads.spice
.include $ROOT/benches/harness.spice
.param vdd=5.0 vddl=1.8

* KLU gives wrong .noise results, so the Sparse solver is set for the deck
.options sparse

Vsupply vsupply 0 dc {vdd} ac 1
Vvddl   vddl    0 dc {vddl}
Vsel0   sel0    0 dc 0
Vsel1   sel1    0 dc 0
Vsel2   sel2    0 dc 0
Vsel3   sel3    0 dc 0

Xdut vdd 0 vddl tsel0 tsel1 tsel2 tsel3 vref vtest ngate ngate sgate sgate nanbgr_loaded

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

* Density and every device's term, in V^2/Hz
* Squared units keep a negative term's sign, where the root of one is nan. A
* fully-on nfet_g5v0d10v5 switch has such a term, and the post rejects a run
* in which those terms lower the total.
set sqrnoise
noise v(vref) vsupply dec 20 0.1 1meg 1
setplot noise1
wrdata noise.txt all
.endc

.end
