nanbgr prereg block bench: VREG ripple in a transient
* ------------------------------------------------------------------------------
* prereg_tran.sp: VREG ripple under 100 kHz supply ripple
* ------------------------------------------------------------------------------

.include $ROOT/spice/nanbgr_prereg.spice
.include $ROOT/spice/nanbgr_shunt_ota.spice

* ------------------------------------------------------------------------------
* Rail model
* ------------------------------------------------------------------------------
Vsupply supply 0   dc {vdd} sin({vdd} 0.05 100k)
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

.nodeset v(VREG)=2.4 v(vtap)=1.2 v(sgate)=1.1 v(pgate)=1.1 v(nbias)=0.75
.nodeset v(xprereg.mirror_gate)={vdd-1.05} v(xprereg.cascode_gate)={vdd-1.5} v(xprereg.feed_source)={vdd-0.2}

.control
op
let vreg_v = v(VREG)
let ivdd_v = -i(Vsupply)*1e6
if (vreg_v < 2.2) or (vreg_v > 2.6) or (ivdd_v > 60)
  echo "prereg_tran: not in the working state, VREG $&vreg_v V, IVDD $&ivdd_v uA"
  quit
end

* Ripple, last 10 periods
save VREG VDD
tran 20n 200u
meas tran vdd_max  max v(VDD)  from=100u to=200u
meas tran vdd_min  min v(VDD)  from=100u to=200u
meas tran vreg_max max v(VREG) from=100u to=200u
meas tran vreg_min min v(VREG) from=100u to=200u
meas tran vreg_avg avg v(VREG) from=100u to=200u
meas tran vreg_early avg v(VREG) from=100u to=150u
meas tran vreg_late  avg v(VREG) from=150u to=200u
let vdd_ripple_mv  = (vdd_max - vdd_min)*1000
let vreg_ripple_mv = (vreg_max - vreg_min)*1000
let vreg_drift_uv  = (vreg_late - vreg_early)*1e6
let vreg_mean      = vreg_avg
echo "vdd_ripple_mv = $&vdd_ripple_mv"
echo "vreg_ripple_mv = $&vreg_ripple_mv"
echo "vreg_mean = $&vreg_mean"
echo "vreg_drift_uv = $&vreg_drift_uv"
.endc

.end
