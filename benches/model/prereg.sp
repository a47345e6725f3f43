nanbgr model block: VREG feed admittance, output impedance, shunt OTA input and supply current
* ------------------------------------------------------------------------------
* prereg.sp: pre-regulator and shunt OTA alone, two copies
* ------------------------------------------------------------------------------

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------
* No rail model: the figures are the macro's own, from its VDD pin.
Vsupply VDD 0 dc {vdd} ac 1
Vdd1    VDD vdd1 0

* ------------------------------------------------------------------------------
* Regulating copy
* ------------------------------------------------------------------------------
* The core stand-in is that of the pre-regulator block benches: a PTAT
* current, 2 uA at 27 C, copied 7.5 times as the core's own load.
Vref    vref  0 dc 1.2 ac 0
Cref    vref  0 2p
Vsense  VREG  core_source 0
XMcore  pgate pgate core_source VREG sky130_fd_pr__pfet_g5v0d10v5 w=30 l=20 nf=1 ad=15 as=15 pd=61 ps=61
Bcore   pgate 0 I = 2u*(temper+273.15)/300.15*tanh(v(pgate)/0.05)
Fload   VREG  0 Vsense 7.5
Cload   VREG  0 5p
Bstart  vdd1  VREG I = 20u*(1 - tanh((v(VREG) - 2.0)/0.05))/2
Iprobe  0     VREG dc 0 ac 0

Xprereg vdd1 0 VREG pgate sgate vtap nbias nanbgr_prereg
Xota    VREG 0 vtap vref  sgate nbias nanbgr_shunt_ota

* ------------------------------------------------------------------------------
* Held copy
* ------------------------------------------------------------------------------
* VREG is held at 2.4 V, so the AC current into Vhold is the feed's
* short-circuit current from VDD. Its OTA has a VREF source of its own, so the
* current into Vref is that of the regulating copy alone.
Vhold    hold  0 dc 2.4
Vsense2  hold  core_source2 0
XMcore2  pgate2 pgate2 core_source2 hold sky130_fd_pr__pfet_g5v0d10v5 w=30 l=20 nf=1 ad=15 as=15 pd=61 ps=61
Bcore2   pgate2 0 I = 2u*(temper+273.15)/300.15*tanh(v(pgate2)/0.05)

Xprereg2 VDD  0 hold pgate2 sgate2 vtap2 nbias2 nanbgr_prereg
Vref2    vref2 0 dc 1.2
Xota2    hold 0 vtap2 vref2 sgate2 nbias2 nanbgr_shunt_ota

.nodeset v(VREG)=2.4 v(vtap)=1.2 v(sgate)=1.1 v(pgate)=1.1 v(nbias)=0.75

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* Working state
op
let vreg_op    = v(VREG)
echo "vreg $&vreg_op" > prereg_state.txt
echo "vref 1.2" >> prereg_state.txt

* Feed admittance from VDD, VREG output impedance and the OTA's input current
* per volt of VREG, then VREG per volt of VREF
ac dec 10 1 1g
let yfeed = i(Vhold)
wrdata prereg_feed.txt yfeed
alter Vsupply acmag = 0
alter Iprobe acmag = 1
ac dec 10 1 1g
wrdata prereg_zout.txt v(VREG)
let yinput = i(Vref)/v(VREG)
wrdata prereg_input.txt yinput
alter Iprobe acmag = 0
alter Vref acmag = 1
ac dec 10 1 1g
wrdata prereg_reference.txt v(VREG)

* Supply current, settled
* The operating point comes from a power-up transient whose source currents
* still hold capacitor charging, so the current is averaged over a transient.
save i(Vdd1)
tran 1u 400u
meas tran ivdd_mean avg i(Vdd1) from=300u to=400u
echo "ivdd $&ivdd_mean" >> prereg_state.txt
.endc

.end
