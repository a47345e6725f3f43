nanbgr prereg block bench: operating point, headroom and line regulation
* ------------------------------------------------------------------------------
* prereg.sp: VREG operating point, feed headroom and line
* ------------------------------------------------------------------------------

.include $ROOT/spice/nanbgr_prereg.spice
.include $ROOT/spice/nanbgr_shunt_ota.spice

* ------------------------------------------------------------------------------
* Rail model
* ------------------------------------------------------------------------------
Vsupply supply 0   dc {vdd} pwl(0 {vdd} 50u {vdd} 550u 2.95 650u 2.95 1.65m 5.5)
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
let vreg_v   = v(VREG)
let ivdd_v   = -i(Vsupply)*1e6
if (vreg_v < 2.2) or (vreg_v > 2.6) or (ivdd_v > 60)
  echo "prereg: not in the working state, VREG $&vreg_v V, IVDD $&ivdd_v uA"
  quit
end

* Operating point
let vreg        = vreg_v
let vreg_err_mv = (v(VREG) - 2*v(vref))*1000
let ivdd_ua     = ivdd_v
let ishunt_ua   = @m.xprereg.xmshunt.msky130_fd_pr__nfet_g5v0d10v5[id]*1e6
let ifeed_ua    = 13*@m.xprereg.xmfeed1_1.msky130_fd_pr__pfet_g5v0d10v5[id]*1e6
let vgs_shunt   = v(sgate)
let vtail       = v(xota.tail)
echo "vreg = $&vreg"
echo "vreg_err_mv = $&vreg_err_mv"
echo "ivdd_ua = $&ivdd_ua"
echo "ifeed_ua = $&ifeed_ua"
echo "ishunt_ua = $&ishunt_ua"
echo "vgs_shunt = $&vgs_shunt"
echo "vtail = $&vtail"

* Feed headroom and line regulation
* A dc sweep falls into the zero-current state between points, so VDD is
* ramped instead, down from its corner value to 2.95 V (3.0 V at the ripple
* trough), held, and up to 5.5 V over 1 ms, slow against the loop.
save VREG VDD xprereg.feed_source
save @m.xprereg.xmfeed1_1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
save @m.xprereg.xmfeed2_1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
tran 2u 1.65m
let vds_mirror_t  = v(VDD) - v(xprereg.feed_source)
let vds_cascode_t = v(xprereg.feed_source) - v(VREG)
let vdsat_mirror_t  = abs(@m.xprereg.xmfeed1_1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let vdsat_cascode_t = abs(@m.xprereg.xmfeed2_1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
meas tran vds_mirror    find vds_mirror_t    at=640u
meas tran vds_cascode   find vds_cascode_t   at=640u
meas tran vdsat_mirror  find vdsat_mirror_t  at=640u
meas tran vdsat_cascode find vdsat_cascode_t at=640u
meas tran vreg_low      find v(VREG)         at=640u
meas tran vreg_max      max  v(VREG) from=550u to=1.65m
meas tran vreg_min      min  v(VREG) from=550u to=1.65m
if (vreg_min < 2.2) or (vreg_max > 2.6)
  echo "prereg: the VDD ramp left the working state, VREG $&vreg_min to $&vreg_max V"
  quit
end
let sat_mirror_mv  = (vds_mirror - vdsat_mirror)*1000
let sat_cascode_mv = (vds_cascode - vdsat_cascode)*1000
let line_mv        = (vreg_max - vreg_min)*1000
echo "sat_mirror_mv = $&sat_mirror_mv"
echo "sat_cascode_mv = $&sat_cascode_mv"
echo "line_mv = $&line_mv"
.endc

.end
