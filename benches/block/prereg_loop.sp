nanbgr prereg block bench: VREG loop phase margin by double injection
* ------------------------------------------------------------------------------
* prereg_loop.sp: VREG loop margin, closed, both pin settings
* ------------------------------------------------------------------------------

.include $ROOT/spice/nanbgr_prereg.spice
.include $ROOT/spice/nanbgr_shunt_ota.spice

* ------------------------------------------------------------------------------
* Rail model
* ------------------------------------------------------------------------------
Vsupply supply 0   dc {vdd}
Rrail   supply rail 10
Lrail   rail   VDD  10n

* ------------------------------------------------------------------------------
* Core stand-in
* ------------------------------------------------------------------------------
* The core current is PTAT, 2 uA at 27 C, and collapses below 0.1 V as a
* transistor sink would. The 15 uA load copies it, so no state of the bench
* carries a load that the core could not draw.
Vref    vref  0 dc 1.2
Cref    vref  0 2p
Vsense  VREG  core_source 0
XMcore  pgate pgate core_source VREG sky130_fd_pr__pfet_g5v0d10v5 w=30 l=20 nf=1 ad=15 as=15 pd=61 ps=61
Bcore   pgate 0 I = 2u*(temper+273.15)/300.15*tanh(v(pgate)/0.05)
Fload   VREG  0 Vsense 7.5
Cload   VREG  0 5p

* ------------------------------------------------------------------------------
* Start-up stand-in
* ------------------------------------------------------------------------------
* Feeds VREG only while it is below 2.0 V (2 pA at 2.4 V), so .op cannot
* settle in the zero-current state.
Bstart  VDD   VREG I = 20u*(1 - tanh((v(VREG) - 2.0)/0.05))/2

* ------------------------------------------------------------------------------
* Test pin on VREG
* ------------------------------------------------------------------------------
* Rpin starts open and is set to the transmission gate's 2 kohm for the pin run.
Rpin    VREG  pin 1e12
Cpin    pin   0   20p

* ------------------------------------------------------------------------------
* Blocks and loop probe at sgate
* ------------------------------------------------------------------------------
Xprereg VDD  0 VREG pgate sgate_load vtap nbias nanbgr_prereg
Xota    VREG 0 vtap vref  sgate_drive nbias nanbgr_shunt_ota
Vmeas   sgate_drive sgate_probe dc 0
Vinj    sgate_probe sgate_load  dc 0 ac 1
Iinj    0 sgate_probe dc 0 ac 0

.nodeset v(VREG)=2.4 v(vtap)=1.2 v(sgate_drive)=1.1 v(pgate)=1.1 v(nbias)=0.75
.nodeset v(xprereg.mirror_gate)={vdd-1.05} v(xprereg.cascode_gate)={vdd-1.5} v(xprereg.feed_source)={vdd-0.2}

.control
op
let vreg_v = v(VREG)
let ivdd_v = -i(Vsupply)*1e6
if (vreg_v < 2.2) or (vreg_v > 2.6) or (ivdd_v > 60)
  echo "prereg_loop: not in the working state, VREG $&vreg_v V, IVDD $&ivdd_v uA"
  quit
end

* Normal setting
ac dec 40 10 1g
let tv = -v(sgate_drive)/v(sgate_load)
alter Vinj acmag = 0
alter Iinj acmag = 1
ac dec 40 10 1g
let ti = -i(Vmeas)/i(Vinj)
let loop_gain = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_mag  = mag(loop_gain)
let loop_ph   = cph(loop_gain)*180/pi
meas ac f_unity when loop_mag=1 fall=1
meas ac ph_unity find loop_ph at=f_unity
let pm_deg     = 180 + ph_unity
let f_unity_khz = f_unity/1000
let gain_10hz_db = db(loop_mag[0])
echo "gain_10hz_db = $&gain_10hz_db"
echo "f_unity_khz = $&f_unity_khz"
echo "pm_deg = $&pm_deg"

* Pin on VREG
alter Rpin = 2k
alter Vinj acmag = 1
alter Iinj acmag = 0
ac dec 40 10 1g
let tv = -v(sgate_drive)/v(sgate_load)
alter Vinj acmag = 0
alter Iinj acmag = 1
ac dec 40 10 1g
let ti = -i(Vmeas)/i(Vinj)
let loop_gain = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let loop_mag  = mag(loop_gain)
let loop_ph   = cph(loop_gain)*180/pi
meas ac f_unity_pin when loop_mag=1 fall=1
meas ac ph_unity_pin find loop_ph at=f_unity_pin
let pm_pin_deg     = 180 + ph_unity_pin
let f_unity_pin_khz = f_unity_pin/1000
echo "f_unity_pin_khz = $&f_unity_pin_khz"
echo "pm_pin_deg = $&pm_pin_deg"
.endc

.end
