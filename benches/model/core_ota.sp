nanbgr model block: core OTA offset and gain over temperature
* ------------------------------------------------------------------------------
* core_ota.sp: nanbgr_core_ota alone, two copies 1 uV apart
* ------------------------------------------------------------------------------

.include $SIGNOFF_HEADER
.include $ROOT/spice/nanbgr_core_ota.spice

* ------------------------------------------------------------------------------
* Supply, tail bias and input level
* ------------------------------------------------------------------------------
* The tail diode and the PNP carry the core's currents at 27 C, 1 uA and
* 2 uA, so the pair sits at the core's own input level.
Vreg  vreg 0 dc 2.4
XMPB  pbias pbias vreg vreg sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 nf=1 ad=50 as=50 pd=201 ps=201
Ibias pbias 0 dc 1u
Ipnp  0 inp dc 2u
XQ    0 0 inp sky130_fd_pr__pnp_05v5_W3p40L3p40

* ------------------------------------------------------------------------------
* Two copies, inputs equal and 1 uV apart
* ------------------------------------------------------------------------------
* Open loop, the output of a balanced pair sits at its load diode's level, as
* the level-shift NMOS in the core holds it. 1 uV moves it by about 10 mV.
Vstep inn_step inp dc 1u
Cout0 out0 0 1p
Cout1 out1 0 1p
XOTA0 vreg 0 inp inp      out0 pbias dp0 nanbgr_core_ota
XOTA1 vreg 0 inp inn_step out1 pbias dp1 nanbgr_core_ota

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
dc temp -40 125 5
let gap0 = v(out0) - v(dp0)
let gap1 = v(out1) - v(dp1)
let gain = (gap0 - gap1)/1u
let offset = gap0/gain
wrdata ota_temp.txt offset gain
.endc

.end
