* testmux: test mux selects, precharge, break before make, off state, coupling
* ------------------------------------------------------------------------------
* testmux.sp: test mux against stand-ins for the core's nodes
* ------------------------------------------------------------------------------

.include $ROOT/spice/nanbgr_level_shifter.spice
.include $ROOT/spice/nanbgr_precharge.spice
.include $ROOT/spice/nanbgr_testmux.spice

* ------------------------------------------------------------------------------
* Rail model
* ------------------------------------------------------------------------------
Vsupply supply_source 0    dc {vdd} ac 1 sin({vdd} 0.05 100k)
Rrail   supply_source rail 10
Lrail   rail          VDD  10n

* ------------------------------------------------------------------------------
* Stand-ins for the core's nodes
* ------------------------------------------------------------------------------
Vvref_source  vref_source  0            1.2
Vsense_vref   vref_source  vref_sense   0
Rvref         vref_sense   vref         110k
Cvref         vref         0            2p

Vvreg_source  vreg_source  0            2.4
Vsense_vreg   vreg_source  vreg_sense   0
Rvreg         vreg_sense   vreg         1k

Vvbe_source   vbe_source   0            0.7
Vsense_vbe    vbe_source   vbe_sense    0
Rvbe          vbe_sense    vbe          13k

Vvptat_source vptat_source 0            0.54
Vsense_vptat  vptat_source vptat_sense  0
Rvptat        vptat_sense  vptat        270k

* ------------------------------------------------------------------------------
* Logic rail and selects
* ------------------------------------------------------------------------------
* A pass gives each node a 160 us slot, then drops VDDL and drives all four
* selects high. The first pass precharges the pin to 0 V, the second to VDD.
Vvddl VDDL 0 pwl(0 {vddl} 650u {vddl} 651u 0 710u 0 711u {vddl}
+   1370u {vddl} 1371u 0 1430u 0 1431u {vddl})

Vtsel0 tsel0_drive 0 pwl(0 0 30u 0 30.002u {vddl} 130u {vddl} 130.002u 0
+   660u 0 660.002u {vddl} 700u {vddl} 700.002u 0 750u 0 750.002u {vddl} 850u {vddl} 850.002u 0
+   1380u 0 1380.002u {vddl} 1420u {vddl} 1420.002u 0)
Vtsel1 tsel1_drive 0 pwl(0 0 190u 0 190.002u {vddl} 290u {vddl} 290.002u 0
+   660u 0 660.002u {vddl} 700u {vddl} 700.002u 0 910u 0 910.002u {vddl} 1010u {vddl} 1010.002u 0
+   1380u 0 1380.002u {vddl} 1420u {vddl} 1420.002u 0)
Vtsel2 tsel2_drive 0 pwl(0 0 350u 0 350.002u {vddl} 450u {vddl} 450.002u 0
+   660u 0 660.002u {vddl} 700u {vddl} 700.002u 0 1070u 0 1070.002u {vddl} 1170u {vddl} 1170.002u 0
+   1380u 0 1380.002u {vddl} 1420u {vddl} 1420.002u 0)
Vtsel3 tsel3_drive 0 pwl(0 0 510u 0 510.002u {vddl} 610u {vddl} 610.002u 0
+   660u 0 660.002u {vddl} 700u {vddl} 700.002u 0 1230u 0 1230.002u {vddl} 1330u {vddl} 1330.002u 0
+   1380u 0 1380.002u {vddl} 1420u {vddl} 1420.002u 0)
Rtsel0 tsel0_drive tsel0 1k
Rtsel1 tsel1_drive tsel1 1k
Rtsel2 tsel2_drive tsel2 1k
Rtsel3 tsel3_drive tsel3 1k

* ------------------------------------------------------------------------------
* Pin, tester load and precharge
* ------------------------------------------------------------------------------
* The tester holds the pin for the first 10 us of every slot, then lets go.
Cpin       vtest     0 20p
Vprecharge precharge 0 pwl(0 0 715u 0 716u {vdd})
Vhold      hold      0 pwl(0 1 10u 1 10.01u 0 160u 0 160.01u 1 170u 1 170.01u 0
+   320u 0 320.01u 1 330u 1 330.01u 0 480u 0 480.01u 1 490u 1 490.01u 0
+   640u 0 640.01u 1 650u 1 650.01u 0 720u 0 720.01u 1 730u 1 730.01u 0
+   880u 0 880.01u 1 890u 1 890.01u 0 1040u 0 1040.01u 1 1050u 1 1050.01u 0
+   1200u 0 1200.01u 1 1210u 1 1210.01u 0 1360u 0 1360.01u 1 1370u 1 1370.01u 0)
Sprecharge vtest precharge hold 0 tester_switch
.model tester_switch sw vt=0.5 vh=0.1 ron=10 roff=1e15

Xmux VDD 0 VDDL tsel0 tsel1 tsel2 tsel3 vref vreg vbe vptat vtest nanbgr_testmux

* ------------------------------------------------------------------------------
* Second mux, VDD ramp with the logic rail absent
* ------------------------------------------------------------------------------
* The selects are driven high throughout, the stand-ins rise with VDD, and the
* pin is watched over the ramp and 40 us after it.
Vramp       ramp_source ramp_ground pwl(0 0 10u 0 20u {vdd})
Vramp_gnd   ramp_ground 0 0
Rramp       ramp_source ramp_rail  10
Lramp       ramp_rail   ramp_vdd   10n
Vramp_vddl  ramp_vddl   0          0
Vramp_tsel  ramp_tsel   0          {vddl}
Rramp_tsel0 ramp_tsel   ramp_tsel0 1k
Rramp_tsel1 ramp_tsel   ramp_tsel1 1k
Rramp_tsel2 ramp_tsel   ramp_tsel2 1k
Rramp_tsel3 ramp_tsel   ramp_tsel3 1k

Vramp_vref  ramp_vref_source  0 pwl(0 0 10u 0 20u 1.2)
Rramp_vref  ramp_vref_source  ramp_vref  110k
Cramp_vref  ramp_vref         0          2p
Vramp_vreg  ramp_vreg_source  0 pwl(0 0 10u 0 20u 2.4)
Rramp_vreg  ramp_vreg_source  ramp_vreg  1k
Vramp_vbe   ramp_vbe_source   0 pwl(0 0 10u 0 20u 0.7)
Rramp_vbe   ramp_vbe_source   ramp_vbe   13k
Vramp_vptat ramp_vptat_source 0 pwl(0 0 10u 0 20u 0.54)
Rramp_vptat ramp_vptat_source ramp_vptat 270k
Cramp_pin   ramp_vtest        0          20p

Xramp ramp_vdd 0 ramp_vddl ramp_tsel0 ramp_tsel1 ramp_tsel2 ramp_tsel3
+     ramp_vref ramp_vreg ramp_vbe ramp_vptat ramp_vtest nanbgr_testmux

* ------------------------------------------------------------------------------
* Third mux, overlapping selects
* ------------------------------------------------------------------------------
* A controller fault is played here: VREG is requested 300 ns before VREF is
* dropped, longer than a shifter takes to turn off, and VBE 20 ns before VREG is
* dropped. Each new gate must wait until the old one is open and its own
* precharge has run. The mux has a supply of its own, so that the first mux's
* currents stay its own.
Vswap_supply swap_source 0        {vdd}
Rswap_rail   swap_source swap_rail 10
Lswap_rail   swap_rail   swap_vdd  10n
Vswap_tsel0 swap_tsel0_drive 0 pwl(0 0 10u 0 10.002u {vddl} 110.3u {vddl} 110.302u 0)
Vswap_tsel1 swap_tsel1_drive 0 pwl(0 0 110u 0 110.002u {vddl} 210.02u {vddl} 210.022u 0)
Vswap_tsel2 swap_tsel2_drive 0 pwl(0 0 210u 0 210.002u {vddl} 300u {vddl} 300.002u 0)
Rswap_tsel0 swap_tsel0_drive swap_tsel0 1k
Rswap_tsel1 swap_tsel1_drive swap_tsel1 1k
Rswap_tsel2 swap_tsel2_drive swap_tsel2 1k

Vswap_vref  swap_vref_source  0 1.2
Rswap_vref  swap_vref_source  swap_vref  110k
Cswap_vref  swap_vref         0          2p
Vswap_vreg  swap_vreg_source  0 2.4
Rswap_vreg  swap_vreg_source  swap_vreg  1k
Vswap_vbe   swap_vbe_source   0 0.7
Rswap_vbe   swap_vbe_source   swap_vbe   13k
Vswap_vptat swap_vptat_source 0 0.54
Rswap_vptat swap_vptat_source swap_vptat 270k
Cswap_pin   swap_vtest        0          20p

Xswap swap_vdd 0 VDDL swap_tsel0 swap_tsel1 swap_tsel2 0 swap_vref swap_vreg swap_vbe swap_vptat swap_vtest nanbgr_testmux

.control
* ------------------------------------------------------------------------------
* Coupling from VDD into VREF, every gate off
* ------------------------------------------------------------------------------
ac dec 20 1k 10meg
meas ac coupling_100k   find vdb(vref)  at=100k > /dev/null
meas ac coupling_1meg   find vdb(vref)  at=1meg > /dev/null
meas ac vbe_100k        find vdb(vbe)   at=100k > /dev/null
meas ac vptat_100k      find vdb(vptat) at=100k > /dev/null
let filter_db = vdb(xmux.vddf) - vdb(VDD)
meas ac filter_corner when filter_db=-3 > /dev/null
let filter_corner_khz = filter_corner/1000
echo "coupling_100khz_db = $&coupling_100k"
echo "coupling_1mhz_db = $&coupling_1meg"
echo "coupling_vbe_100khz_db = $&vbe_100k"
echo "coupling_vptat_100khz_db = $&vptat_100k"
echo "filter_corner_khz = $&filter_corner_khz"

* ------------------------------------------------------------------------------
* Transient
* ------------------------------------------------------------------------------
save v(vtest) v(precharge) v(VDD) v(xmux.vddf) v(VDDL) v(vref) v(vreg) v(vbe) v(vptat) i(vsupply)
+    v(vref_source) v(vreg_source) v(vbe_source) v(vptat_source)
+    i(vsense_vref) i(vsense_vreg) i(vsense_vbe) i(vsense_vptat)
+    v(xmux.en_vref) v(xmux.en_vreg) v(xmux.en_vbe) v(xmux.en_vptat)
+    v(ramp_vtest) v(xramp.en_vref) v(xramp.en_vreg) v(xramp.en_vbe) v(xramp.en_vptat)
+    v(xswap.en_vref) v(xswap.en_vreg) v(xswap.en_vbe) v(xswap.en_vptat) v(swap_vref) v(swap_vtest)
tran 20n 1440u 0 100n

* References, the first off window of each pass
* Every window is the last 20 us (two ripple periods) of its phase.
meas tran reference_low    avg v(vref)      from=10u  to=30u  > /dev/null
meas tran reference_high   avg v(vref)      from=730u to=750u > /dev/null
meas tran pin_level_low    avg v(precharge) from=10u  to=30u  > /dev/null
meas tran pin_level_high   avg v(precharge) from=730u to=750u > /dev/null
meas tran supply_level     avg v(VDD)       from=10u  to=30u  > /dev/null
meas tran rail_level       avg v(VDD)       from=170u to=190u > /dev/null
meas tran filtered_level   avg v(xmux.vddf) from=170u to=190u > /dev/null
meas tran idle_current     avg i(vsupply)   from=170u to=190u > /dev/null
let gate_half     = supply_level/2
let filter_drop   = 1000*(rail_level - filtered_level)
let idle_na       = 1e9*abs(idle_current)
echo "filter_drop_mv = $&filter_drop"
echo "mux_off_current_na = $&idle_na"

let select_worst    = 0
let drift_worst     = 0
let shift_worst     = 0
let shift_off       = 0
let leak_worst      = 0
let current_worst   = 0
let close_worst     = 0
let close_first     = 1000
let turn_off_worst  = 0
let precharge_worst = 0
let kick_worst      = 0

let slot = 0
foreach node vref vreg vbe vptat
  let error_node   = 0
  let shift_node   = 0
  let leak_node    = 0
  let drift_node   = 0
  let current_node = 0

  let pass = 0
  foreach level low high
    set tag = {$node}_{$level}
    let start     = pass*720e-6 + slot*160e-6
    let reference = reference_$level
    let pinned    = pin_level_$level

    * Off, pin left at the precharge
    let from = start + 10e-6
    let to   = start + 30e-6
    meas tran off_pin_$tag  avg v(vtest)        from=$&from to=$&to > /dev/null
    meas tran off_idd_$tag  avg i(vsupply)      from=$&from to=$&to > /dev/null
    meas tran off_leak_$tag avg i(vsense_$node) from=$&from to=$&to > /dev/null
    meas tran off_vref_$tag avg v(vref)         from=$&from to=$&to > /dev/null
    let drift = 1000*abs(off_pin_$tag - pinned)
    let leak  = 1e9*abs(off_leak_$tag)
    let shift = 1000*abs(off_vref_$tag - reference)
    if shift > shift_off
      let shift_off = shift
    end
    if drift > drift_node
      let drift_node = drift
    end
    if leak > leak_node
      let leak_node = leak
    end

    * Selected, pin against the node's own source
    let from = start + 110e-6
    let to   = start + 130e-6
    meas tran sel_pin_$tag    avg v(vtest)          from=$&from to=$&to > /dev/null
    meas tran sel_source_$tag avg v({$node}_source) from=$&from to=$&to > /dev/null
    meas tran sel_vref_$tag   avg v(vref)           from=$&from to=$&to > /dev/null
    meas tran sel_idd_$tag    avg i(vsupply)        from=$&from to=$&to > /dev/null
    let error   = 1000*abs(sel_pin_$tag - sel_source_$tag)
    let shift   = 1000*abs(sel_vref_$tag - reference)
    let current = 1e6*(abs(sel_idd_$tag) - abs(off_idd_$tag))
    if error > error_node
      let error_node = error
    end
    if shift > shift_node
      let shift_node = shift
    end
    if current > current_node
      let current_node = current
    end

    * Gate closing after the precharge, and the pin against the node then
    let edge = start + 30e-6
    meas tran close_time_$tag when v(xmux.en_$node)=$&gate_half rise=1 td=$&edge > /dev/null
    let delay = 1e6*(close_time_$tag - edge)
    if delay > close_worst
      let close_worst = delay
    end
    if delay < close_first
      let close_first = delay
    end
    let before = close_time_$tag - 20e-9
    meas tran close_pin_$tag  find v(vtest)  at=$&before > /dev/null
    meas tran close_node_$tag find v($node) at=$&before > /dev/null
    let gap = 1000*abs(close_pin_$tag - close_node_$tag)
    if gap > precharge_worst
      let precharge_worst = gap
    end

    * Largest move of the VREF stand-in from the select edge on
    let to = start + 130e-6
    meas tran kick_max_$tag max v(vref) from=$&edge to=$&to > /dev/null
    meas tran kick_min_$tag min v(vref) from=$&edge to=$&to > /dev/null
    let kick = 1000*max(kick_max_$tag - reference, reference - kick_min_$tag)
    if kick > kick_worst
      let kick_worst = kick
    end

    let edge = start + 130e-6
    meas tran off_time_$tag when v(xmux.en_$node)=$&gate_half fall=1 td=$&edge > /dev/null
    let delay = 1e9*(off_time_$tag - edge)
    if delay > turn_off_worst
      let turn_off_worst = delay
    end

    * Off again, pin left at the node
    let from = start + 140e-6
    let to   = start + 160e-6
    meas tran hold_pin_$tag  avg v(vtest) from=$&from to=$&to > /dev/null
    meas tran hold_vref_$tag avg v(vref)  from=$&from to=$&to > /dev/null
    let drift = 1000*abs(hold_pin_$tag - sel_pin_$tag)
    let shift = 1000*abs(hold_vref_$tag - reference)
    if drift > drift_node
      let drift_node = drift
    end
    if shift > shift_off
      let shift_off = shift
    end

    let pass = pass + 1
  end

  echo "select_error_{$node}_mv = $&error_node"
  echo "vref_shift_{$node}_mv = $&shift_node"
  echo "off_drift_{$node}_mv = $&drift_node"
  echo "leak_{$node}_na = $&leak_node"
  if error_node > select_worst
    let select_worst = error_node
  end
  if shift_node > shift_worst
    let shift_worst = shift_node
  end
  if drift_node > drift_worst
    let drift_worst = drift_node
  end
  if leak_node > leak_worst
    let leak_worst = leak_node
  end
  if current_node > current_worst
    let current_worst = current_node
  end
  let slot = slot + 1
end

* Logic rail at 0 V with every select driven high
meas tran vddl_pin_low   avg v(vtest) from=680u  to=700u  > /dev/null
meas tran vddl_pin_high  avg v(vtest) from=1400u to=1420u > /dev/null
meas tran vddl_vref_low  avg v(vref)  from=680u  to=700u  > /dev/null
meas tran vddl_vref_high avg v(vref)  from=1400u to=1420u > /dev/null
let vddl_drift = 1000*max(abs(vddl_pin_low - pin_level_low), abs(vddl_pin_high - pin_level_high))
let vddl_shift = 1000*max(abs(vddl_vref_low - reference_low), abs(vddl_vref_high - reference_high))
let vddl_gate = 0
foreach node vref vreg vbe vptat
  meas tran vddl_en_low_$node  max v(xmux.en_$node) from=660u  to=700u  > /dev/null
  meas tran vddl_en_high_$node max v(xmux.en_$node) from=1380u to=1420u > /dev/null
  let vddl_gate = max(vddl_gate, max(vddl_en_low_$node, vddl_en_high_$node))
end
echo "vref_shift_off_mv = $&shift_off"
echo "vref_shift_logic_off_mv = $&vddl_shift"
let shift_worst = max(shift_worst, max(shift_off, vddl_shift))

* VDD ramp with the logic rail absent
meas tran ramp_pin max v(ramp_vtest) from=0 to=60u > /dev/null
let ramp_gate = 0
foreach node vref vreg vbe vptat
  meas tran ramp_en_$node max v(xramp.en_$node) from=0 to=60u > /dev/null
  if ramp_en_$node > ramp_gate
    let ramp_gate = ramp_en_$node
  end
end
let ramp_pin_mv = 1000*ramp_pin

* Overlapping selects: the next gate closes only after the last one has opened
let swap_half = supply_level/2
meas tran swap_vref_open  when v(xswap.en_vref)=$&swap_half  fall=1 > /dev/null
meas tran swap_vreg_close when v(xswap.en_vreg)=$&swap_half  rise=1 > /dev/null
meas tran swap_vreg_open  when v(xswap.en_vreg)=$&swap_half  fall=1 > /dev/null
meas tran swap_vbe_close  when v(xswap.en_vbe)=$&swap_half   rise=1 > /dev/null
let swap_break = 1e6*min(swap_vreg_close - swap_vref_open, swap_vbe_close - swap_vreg_open)
let both_vref_vreg = min(v(xswap.en_vref), v(xswap.en_vreg))
let both_vreg_vbe  = min(v(xswap.en_vreg), v(xswap.en_vbe))
meas tran swap_both_a max both_vref_vreg from=0 to=300u > /dev/null
meas tran swap_both_b max both_vreg_vbe  from=0 to=300u > /dev/null
let swap_both = max(swap_both_a, swap_both_b)

* ------------------------------------------------------------------------------
* Summary
* ------------------------------------------------------------------------------
let failures = 0
if select_worst > 5
  let failures = failures + 1
end
if drift_worst > 10
  let failures = failures + 1
end
if vddl_drift > 10
  let failures = failures + 1
end
if vddl_gate > 0.5
  let failures = failures + 1
end
if ramp_pin_mv > 50
  let failures = failures + 1
end
if ramp_gate > 0.5
  let failures = failures + 1
end
if precharge_worst > 20
  let failures = failures + 1
end
if close_first < 5
  let failures = failures + 1
end
if current_worst > 100
  let failures = failures + 1
end
if swap_break < 1
  let failures = failures + 1
end
if swap_both > 0.5
  let failures = failures + 1
end
echo "select_error_mv = $&select_worst"
echo "off_drift_mv = $&drift_worst"
echo "logic_off_drift_mv = $&vddl_drift"
echo "logic_off_gate_max_v = $&vddl_gate"
echo "ramp_pin_max_mv = $&ramp_pin_mv"
echo "ramp_gate_max_v = $&ramp_gate"
echo "vref_shift_mv = $&shift_worst"
echo "leak_max_na = $&leak_worst"
echo "select_current_ua = $&current_worst"
echo "close_delay_us = $&close_worst"
echo "close_delay_min_us = $&close_first"
echo "turn_off_ns = $&turn_off_worst"
echo "precharge_error_mv = $&precharge_worst"
echo "vref_kick_mv = $&kick_worst"
echo "swap_break_us = $&swap_break"
echo "swap_both_max_v = $&swap_both"
echo "failures = $&failures"
.endc
.end
