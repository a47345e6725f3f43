nanbgr drawn_testmux: VREF excursion at every select with the drawn test mux
* ------------------------------------------------------------------------------
* drawn_testmux.sp: each select from a pin precharged low, then high
* ------------------------------------------------------------------------------
* The analog top level with every block but the test mux as its schematic.
* Only top-level nets are probed.

.include $ROOT/spice/nanbgr.spice
.include $ROOT/benches/wire_loads.spice
.include $ROOT/spice/nanbgr_startup.spice
.include $ROOT/spice/nanbgr_prereg.spice
.include $ROOT/spice/nanbgr_shunt_ota.spice
.include $ROOT/spice/nanbgr_core.spice
.include $ROOT/spice/nanbgr_core_ota.spice
.include $ROOT/benches/harness.spice
.param vdd=5.0 vddl=1.8

Vsupply vsupply 0 dc {vdd} sin({vdd} 50m 100k)
Vvddl   vddl    0 dc {vddl}

* Phases of 160 us from 20 us on: VREF, VREG, VBE and VPTAT from a pin
* precharged to 0 V, then the same from a pin precharged to VDD. In each
* phase the tester holds the pin from 1 to 5 us, the select rises at 20 us
* and falls at 150 us, and the pin floats for the last 10 us.
Vsel0 sel0 0 pwl(0 0 40u 0 40.002u {vddl} 170u {vddl} 170.002u 0
+   680u 0 680.002u {vddl} 810u {vddl} 810.002u 0)
Vsel1 sel1 0 pwl(0 0 200u 0 200.002u {vddl} 330u {vddl} 330.002u 0
+   840u 0 840.002u {vddl} 970u {vddl} 970.002u 0)
Vsel2 sel2 0 pwl(0 0 360u 0 360.002u {vddl} 490u {vddl} 490.002u 0
+   1000u 0 1000.002u {vddl} 1130u {vddl} 1130.002u 0)
Vsel3 sel3 0 pwl(0 0 520u 0 520.002u {vddl} 650u {vddl} 650.002u 0
+   1160u 0 1160.002u {vddl} 1290u {vddl} 1290.002u 0)

* Tester precharge
Vpre  vpre 0 pwl(0 0 660u 0 660.002u {vdd})
Vpctl pctl 0 pwl(0 0
+   21u 0 21.002u 1 25u 1 25.002u 0   181u 0 181.002u 1 185u 1 185.002u 0
+   341u 0 341.002u 1 345u 1 345.002u 0   501u 0 501.002u 1 505u 1 505.002u 0
+   661u 0 661.002u 1 665u 1 665.002u 0   821u 0 821.002u 1 825u 1 825.002u 0
+   981u 0 981.002u 1 985u 1 985.002u 0   1141u 0 1141.002u 1 1145u 1 1145.002u 0)
Spre  vtest vpre pctl 0 precharge
.model precharge sw vt=0.5 vh=0.1 ron=100 roff=1e13

Xdut vdd 0 vddl tsel0 tsel1 tsel2 tsel3 vref vtest ngate ngate sgate sgate nanbgr_loaded

.save v(vref) v(xdut.vreg) v(vtest) v(xdut.vbe) v(xdut.vptat)

.control
set wr_singlescale
set wr_vecnames

tran 20n 1300u 0 200n

* Working state, over the first ripple period
meas tran state_vreg avg v(xdut.vreg) from=0 to=10u > /dev/null
meas tran state_vref avg v(vref)      from=0 to=10u > /dev/null
let working = state_vreg ge 2.2 and state_vreg le 2.6 and state_vref ge 1.1 and state_vref le 1.3
echo "vreg $&state_vreg" > state.txt
echo "vref $&state_vref" >> state.txt

* Each phase: VREF's mean over the ripple period before the select, its
* extremes from the select edge to 10 us before the select falls and over the
* ripple period after it falls, and the pin's settled gap to the node over the
* last ripple period of the select
let excursion = 0
let gap = 0
let phase = 0
foreach level low high
  foreach node vref xdut.vreg xdut.vbe xdut.vptat
    let edge = 40u + 160u * phase
    let before = edge - 10u
    let settled = edge + 120u
    let fall = edge + 130u
    let after = fall + 10u
    set tag = "$&phase"
    meas tran ref_{$tag}   avg v(vref)  from=$&before  to=$&edge    > /dev/null
    meas tran top_{$tag}   max v(vref)  from=$&edge    to=$&settled > /dev/null
    meas tran bot_{$tag}   min v(vref)  from=$&edge    to=$&settled > /dev/null
    meas tran ftop_{$tag}  max v(vref)  from=$&fall    to=$&after   > /dev/null
    meas tran fbot_{$tag}  min v(vref)  from=$&fall    to=$&after   > /dev/null
    meas tran pin_{$tag}   avg v(vtest) from=$&settled to=$&fall    > /dev/null
    meas tran node_{$tag}  avg v($node) from=$&settled to=$&fall    > /dev/null
    let top = top_{$tag} gt ftop_{$tag} ? top_{$tag} : ftop_{$tag}
    let bot = bot_{$tag} lt fbot_{$tag} ? bot_{$tag} : fbot_{$tag}
    let rise = top - ref_{$tag}
    let drop = ref_{$tag} - bot
    let swing = 1e3 * (rise gt drop ? rise : drop)
    let miss = 1e3 * abs(pin_{$tag} - node_{$tag})
    let excursion = swing gt excursion ? swing : excursion
    let gap = miss gt gap ? miss : gap
    echo "$level $node $&swing $&miss" >> phases.txt
    let phase = phase + 1
  end
end

* A mux that never reaches a node leaves VREF alone, so the excursion counts
* only where every select brought the pin within 5 mV of its node.
if working and gap le 5
  echo "excursion_mv = $&excursion"
  echo "pin_gap_mv = $&gap"
end
.endc

.end
