nanbgr testmode: VREF shift and pin voltage in each test setting
* ------------------------------------------------------------------------------
* testmode.sp: every select from a pin precharged low, then high
* ------------------------------------------------------------------------------

.include $ROOT/spice/nanbgr.spice
.include $ROOT/benches/harness.spice
.param vdd=5.0 vddl=1.8 pre=0

Vsupply vsupply 0 dc {vdd} sin({vdd} 50m 100k)

* Phases of 150 us: off, VREF, VREG, VBE, VPTAT, off, VDDL absent.
* Each phase opens with the tester precharging the pin for 4 us, and a
* select follows 1 us after the precharge switch has opened. A pin
* precharged to 0 V pulls the VBE node down, and the core takes about 65 us
* at ss, -40 C to recover, so each select is held 144 us.
Vvddl vddl 0 pwl(0 {vddl} 900u {vddl} 901u 0)
Vsel0 sel0 0 pwl(0 0 156u 0 156.002u {vddl} 300u {vddl} 300.002u 0)
Vsel1 sel1 0 pwl(0 0 306u 0 306.002u {vddl} 450u {vddl} 450.002u 0)
Vsel2 sel2 0 pwl(0 0 456u 0 456.002u {vddl} 600u {vddl} 600.002u 0)
Vsel3 sel3 0 pwl(0 0 606u 0 606.002u {vddl} 750u {vddl} 750.002u 0)

* Tester precharge
Vpre  vpre  0 dc {pre*vdd}
Vpctl pctl  0 pulse(1 0 5u 2n 2n 146u 150u)
Spre  vtest vpre pctl 0 precharge
.model precharge sw vt=0.5 vh=0.1 ron=100 roff=1e13

Xdut vdd 0 vddl tsel0 tsel1 tsel2 tsel3 vref vtest nanbgr

.control
set wr_singlescale
set wr_vecnames

foreach level 0 1
  set pass = low
  if $level = 1
    set pass = high
  end
  alterparam pre = $level
  reset
  tran 50n 1050u 0 200n
  wrdata testmode_{$pass}.txt v(vref) v(xdut.xsplit.vreg) i(vsupply) v(vtest) v(xdut.xsplit.vbe) v(xdut.xsplit.vptat)
  let precharge_v = v(vpre)[0]
  echo "$pass off   0   150  none  $&precharge_v" >> phases.txt
  echo "$pass vref  150 300  vref  $&precharge_v" >> phases.txt
  echo "$pass vreg  300 450  vreg  $&precharge_v" >> phases.txt
  echo "$pass vbe   450 600  vbe   $&precharge_v" >> phases.txt
  echo "$pass vptat 600 750  vptat $&precharge_v" >> phases.txt
  echo "$pass off2  750 900  none  $&precharge_v" >> phases.txt
  echo "$pass vddl0 900 1050 none  $&precharge_v" >> phases.txt
end
.endc

.end
