nanbgr ripple: VREF mean under high-frequency supply ripple
* ------------------------------------------------------------------------------
* ripple.sp: VREF mean shift at 10 and 30 MHz on VDD
* ------------------------------------------------------------------------------

.include $ROOT/spice/nanbgr.spice
.include $ROOT/benches/wire_loads.spice
.include $ROOT/benches/harness.spice
.param vdd=5.0 vddl=1.8 start=4u switch=28u

* Quiet, then 10 MHz, then 30 MHz
* The second 10 MHz source starts in antiphase at the switch and cancels the
* first exactly, so one run holds all three segments.
Vsupply vquiet   0       dc {vdd}
Vrip10  vfirst   vquiet  dc 0 sin(0 50m 10meg {start})
Vstop10 vsecond  vfirst  dc 0 sin(0 50m 10meg {switch} 0 180)
Vrip30  vsupply  vsecond dc 0 sin(0 50m 30meg {switch})
Vvddl   vddl     0 dc {vddl}
Vsel0   sel0     0 dc 0
Vsel1   sel1     0 dc 0
Vsel2   sel2     0 dc 0
Vsel3   sel3     0 dc 0

Xdut vdd 0 vddl tsel0 tsel1 tsel2 tsel3 vref vtest ngate ngate sgate sgate nanbgr_loaded

.control
set wr_singlescale
set wr_vecnames

* Segment times
* VREF takes about 15 us to settle after the ripple starts (ss, -40 C), so
* each ripple segment lasts 24 us.
set start  = 4e-6
set switch = 28e-6
set stop   = 52e-6
alterparam start = $start
alterparam switch = $switch
reset

echo "quiet 0 0 $start" > segments.txt
echo "10mhz 1e7 $start $switch" >> segments.txt
echo "30mhz 3e7 $switch $stop" >> segments.txt

tran 1n $stop 0 1n
wrdata ripple.txt v(vref) v(xdut.vreg) i(vsupply)
.endc

.end
