* ------------------------------------------------------------------------------
* startup_ramps.spice: supply ramps, VDD dip and the five start-up transients
* ------------------------------------------------------------------------------
* The deck sets vdd and vddl and instantiates nanbgr as Xdut.

.param rise=10e-6 high=0 dip=0 tdip=2e-3

* Ramp with the rail ripple on top, to 3.0 V or, with high = 1, to the corner VDD
* With dip = 1, VDD falls to 1.5 V at tdip for 10 us, with 1 us edges
Vramp   vramp   0     pwl(0 0 {rise} {3.0 + high*(vdd - 3.0)}
+                         {tdip}          {3.0 + high*(vdd - 3.0)}
+                         {tdip + 1e-6}   {3.0 + high*(vdd - 3.0) - dip*1.5}
+                         {tdip + 11e-6}  {3.0 + high*(vdd - 3.0) - dip*1.5}
+                         {tdip + 12e-6}  {3.0 + high*(vdd - 3.0)})
Vsupply vsupply vramp dc 0 sin(0 50m 100k)
Vvddl   vddl    0 dc {vddl}
Vsel0   sel0    0 dc 0
Vsel1   sel1    0 dc 0
Vsel2   sel2    0 dc 0
Vsel3   sel3    0 dc 0

.control
set wr_singlescale
set wr_vecnames

* 10 us to 3.0 V
alterparam rise = 10e-6
alterparam high = 0
reset
tran 20n 120u 0 100n
wrdata startup_1.txt v(vref) v(xdut.vreg) i(vsupply)

* 10 us to the corner VDD
alterparam high = 1
reset
tran 20n 120u 0 100n
wrdata startup_2.txt v(vref) v(xdut.vreg) i(vsupply)

* 1 us to 3.0 V
alterparam rise = 1e-6
alterparam high = 0
reset
tran 20n 111u 0 100n
wrdata startup_3.txt v(vref) v(xdut.vreg) i(vsupply)

* 1 ms to 3.0 V
* The step is capped at 0.5 us, a twentieth of the ripple period, which keeps
* this run between 7 and 13 s.
alterparam rise = 1e-3
reset
tran 1u 1.12m 0 0.5u
wrdata startup_4.txt v(vref) v(xdut.vreg) i(vsupply)

* Dip to 1.5 V at 80 us, from 3.0 V
alterparam rise = 10e-6
alterparam dip = 1
alterparam tdip = 80e-6
reset
tran 20n 200u 0 100n
wrdata startup_5.txt v(vref) v(xdut.vreg) i(vsupply)
.endc
