nanbgr prereg block bench: VREG supply rejection and output impedance
* ------------------------------------------------------------------------------
* prereg_psrr.sp: VREG rejection of VDD, output impedance
* ------------------------------------------------------------------------------

.include $ROOT/spice/nanbgr_prereg.spice
.include $ROOT/spice/nanbgr_shunt_ota.spice

* ------------------------------------------------------------------------------
* Rail model
* ------------------------------------------------------------------------------
Vsupply supply 0   dc {vdd} ac 1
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
* Blocks
* ------------------------------------------------------------------------------
Xprereg VDD  0 VREG pgate sgate vtap nbias nanbgr_prereg
Xota    VREG 0 vtap vref  sgate nbias nanbgr_shunt_ota
Iprobe  0    VREG dc 0 ac 0

.nodeset v(VREG)=2.4 v(vtap)=1.2 v(sgate)=1.1 v(pgate)=1.1 v(nbias)=0.75
.nodeset v(xprereg.mirror_gate)={vdd-1.05} v(xprereg.cascode_gate)={vdd-1.5} v(xprereg.feed_source)={vdd-0.2}

.control
op
let vreg_v = v(VREG)
let ivdd_v = -i(Vsupply)*1e6
if (vreg_v < 2.2) or (vreg_v > 2.6) or (ivdd_v > 60)
  echo "prereg_psrr: not in the working state, VREG $&vreg_v V, IVDD $&ivdd_v uA"
  quit
end

* Rejection from the ideal source
ac dec 20 10 100meg
let gain_db = db(v(VREG))
meas ac gain_100hz  find gain_db at=100
meas ac gain_100khz find gain_db at=100k
meas ac gain_1mhz   find gain_db at=1meg
let psrr_100hz_db  = -gain_100hz
let psrr_100khz_db = -gain_100khz
let psrr_1mhz_db   = -gain_1mhz
echo "psrr_100hz_db = $&psrr_100hz_db"
echo "psrr_100khz_db = $&psrr_100khz_db"
echo "psrr_1mhz_db = $&psrr_1mhz_db"

* Output impedance, loop closed
alter Vsupply acmag = 0
alter Iprobe acmag = 1
ac dec 20 10 100meg
let zout = mag(v(VREG))
meas ac zout_100hz  find zout at=100
meas ac zout_100khz find zout at=100k
let zout_100hz_ohm   = zout_100hz
let zout_100khz_kohm = zout_100khz/1000
echo "zout_100hz_ohm = $&zout_100hz_ohm"
echo "zout_100khz_kohm = $&zout_100khz_kohm"
.endc

.end
