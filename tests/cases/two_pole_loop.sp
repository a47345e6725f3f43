two-pole loop probed by double injection
* ------------------------------------------------------------------------------
* two_pole_loop.sp: ideal two-pole loop for the phase-margin measure
* ------------------------------------------------------------------------------

.param va=1 ia=0
.param gm1=1m r1=1meg c1=100p
.param gm2=20u r2=100k c2=1p
.param rin=100k cin=0.5p

* ------------------------------------------------------------------------------
* Loop
* ------------------------------------------------------------------------------

* inverting first stage
G1    a 0 l 0 {gm1}
R1    a 0 {r1}
C1    a 0 {c1}

* driver with finite output resistance
G2    0 d a 0 {gm2}
R2    d 0 {r2}
C2    d 0 {c2}

* load with finite input resistance
Rin   l 0 {rin}
Cin   l 0 {cin}

* probe at the break point
Vmeas d j dc 0
Vinj  j l dc 0 ac {va}
Iinj  0 j dc 0 ac {ia}

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* normal setting, dominant pole at 1.59 kHz
ac dec 50 1 1g
wrdata loop_normal_v.txt v(d) v(l)
alterparam va=0
alterparam ia=1
reset
ac dec 50 1 1g
wrdata loop_normal_i.txt i(vmeas) i(vinj)

* pin setting, dominant pole moved to 5.31 kHz
alterparam va=1
alterparam ia=0
alterparam c1=30p
reset
ac dec 50 1 1g
wrdata loop_pin_v.txt v(d) v(l)
alterparam va=0
alterparam ia=1
reset
ac dec 50 1 1g
wrdata loop_pin_i.txt i(vmeas) i(vinj)

echo vreg 2.4 > state.txt
echo vref 1.2 >> state.txt
echo ivdd 3e-05 >> state.txt
.endc

.end
