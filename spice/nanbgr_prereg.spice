* ------------------------------------------------------------------------------
* nanbgr_prereg.spice: cascoded VREG feed, shunt and VREG/2 tap
* ------------------------------------------------------------------------------

.subckt nanbgr_prereg VDD VSS VREG pgate sgate vtap nbias

* ------------------------------------------------------------------------------
* Core current copy
* ------------------------------------------------------------------------------
XMcopy      nbias          pgate          VREG           VREG sky130_fd_pr__pfet_g5v0d10v5 w=15   l=20   nf=1 ad=7.5  as=7.5  pd=31  ps=31  $ half a core unit, 1 uA
XMnbias_1   nbias          nbias          VSS            VSS  sky130_fd_pr__nfet_g5v0d10v5 w=10   l=2    nf=1 ad=5    as=5    pd=21  ps=21  $ nbias unit in two halves, weak inversion
XMnbias_2   nbias          nbias          VSS            VSS  sky130_fd_pr__nfet_g5v0d10v5 w=10   l=2    nf=1 ad=5    as=5    pd=21  ps=21  $ half unit

* ------------------------------------------------------------------------------
* Feed bias in the VDD domain
* ------------------------------------------------------------------------------
* Any current that VDD drives into the mirror diode is copied 15 times into
* VREG. The diode's sink is cascoded from VREG, which keeps the cascode's drain
* voltage low at 5.5 V, where its substrate current would otherwise pass
* ripple. The feed cascode gate has its own branch for the same reason.
XMsink1_1   sink_drain     nbias          VSS            VSS  sky130_fd_pr__nfet_g5v0d10v5 w=10   l=2    nf=1 ad=5    as=5    pd=21  ps=21  $ half unit
XMsink1_2   sink_drain     nbias          VSS            VSS  sky130_fd_pr__nfet_g5v0d10v5 w=10   l=2    nf=1 ad=5    as=5    pd=21  ps=21  $ half unit
XMsink2_1   sink_drain     nbias          VSS            VSS  sky130_fd_pr__nfet_g5v0d10v5 w=10   l=2    nf=1 ad=5    as=5    pd=21  ps=21  $ half unit
XMsink2_2   sink_drain     nbias          VSS            VSS  sky130_fd_pr__nfet_g5v0d10v5 w=10   l=2    nf=1 ad=5    as=5    pd=21  ps=21  $ half unit
XMsinkc     mirror_gate    VREG           sink_drain     VSS  sky130_fd_pr__nfet_g5v0d10v5 w=4    l=2    nf=1 ad=2    as=2    pd=9   ps=9   $ small, light load on the diode
XMbias1     bias_source    mirror_gate    VDD            VDD  sky130_fd_pr__pfet_g5v0d10v5 w=20   l=2    nf=1 ad=10   as=10   pd=41  ps=41  $ feed mirror unit
XMbias2     mirror_gate    cascode_gate   bias_source    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=10   l=0.5  nf=1 ad=5    as=5    pd=21  ps=21  $ feed cascode unit

* Cascode gate, mirror VDS set by a PTAT current in poly
XMcasc      cascode_top    cascode_top    VDD            VDD  sky130_fd_pr__pfet_g5v0d10v5 w=20   l=2    nf=1 ad=10   as=10   pd=41  ps=41  $ feed mirror unit at 0.5 uA
XRcasc1     cascode_top    cascode_node1  VSS                 sky130_fd_pr__res_high_po_0p35 l=108 $ margin grows with temperature
XRcasc2     cascode_node1  cascode_node2  VSS                 sky130_fd_pr__res_high_po_0p35 l=108 $ margin unit
XRcasc3     cascode_node2  cascode_node3  VSS                 sky130_fd_pr__res_high_po_0p35 l=108 $ margin unit
XRcasc4     cascode_node3  cascode_node4  VSS                 sky130_fd_pr__res_high_po_0p35 l=108 $ margin unit
XRcasc5     cascode_node4  cascode_gate   VSS                 sky130_fd_pr__res_high_po_0p35 l=108 $ margin unit
XMsinkr     cascode_gate   nbias          VSS            VSS  sky130_fd_pr__nfet_g5v0d10v5 w=10   l=2    nf=1 ad=5    as=5    pd=21  ps=21  $ half an nbias unit, 0.5 uA

* Feed gates held to VDD
* The cascode gate hangs on half a megohm of poly and the mirror gate on a
* 1 uA diode, so neither follows VDD above 1 MHz unaided. The feed then turns
* supply ripple into ripple current in VREG.
XCcasc      cascode_gate   VDD                                sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, pole near 0.2 MHz with the poly string
XCmirror    mirror_gate    VDD                                sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, beside about 1.2 pF of feed mirror gates

* ------------------------------------------------------------------------------
* Feed, 15 units
* ------------------------------------------------------------------------------
* The feed units run at 0.75 to 0.9 of the bias unit at -40 C, and with 13
* units some mismatch samples left the shunt with no current and VREG below
* 2 VREF. With 15 units no sample of 300 settles below 2 VREF at -40 or -25 C.
XMfeed1_1   feed_source    mirror_gate    VDD            VDD  sky130_fd_pr__pfet_g5v0d10v5 w=20   l=2    nf=1 ad=10   as=10   pd=41  ps=41  $ Vdsat 0.14 V at 125 C
XMfeed1_2   feed_source    mirror_gate    VDD            VDD  sky130_fd_pr__pfet_g5v0d10v5 w=20   l=2    nf=1 ad=10   as=10   pd=41  ps=41  $ mirror unit
XMfeed1_3   feed_source    mirror_gate    VDD            VDD  sky130_fd_pr__pfet_g5v0d10v5 w=20   l=2    nf=1 ad=10   as=10   pd=41  ps=41  $ mirror unit
XMfeed1_4   feed_source    mirror_gate    VDD            VDD  sky130_fd_pr__pfet_g5v0d10v5 w=20   l=2    nf=1 ad=10   as=10   pd=41  ps=41  $ mirror unit
XMfeed1_5   feed_source    mirror_gate    VDD            VDD  sky130_fd_pr__pfet_g5v0d10v5 w=20   l=2    nf=1 ad=10   as=10   pd=41  ps=41  $ mirror unit
XMfeed1_6   feed_source    mirror_gate    VDD            VDD  sky130_fd_pr__pfet_g5v0d10v5 w=20   l=2    nf=1 ad=10   as=10   pd=41  ps=41  $ mirror unit
XMfeed1_7   feed_source    mirror_gate    VDD            VDD  sky130_fd_pr__pfet_g5v0d10v5 w=20   l=2    nf=1 ad=10   as=10   pd=41  ps=41  $ mirror unit
XMfeed1_8   feed_source    mirror_gate    VDD            VDD  sky130_fd_pr__pfet_g5v0d10v5 w=20   l=2    nf=1 ad=10   as=10   pd=41  ps=41  $ mirror unit
XMfeed1_9   feed_source    mirror_gate    VDD            VDD  sky130_fd_pr__pfet_g5v0d10v5 w=20   l=2    nf=1 ad=10   as=10   pd=41  ps=41  $ mirror unit
XMfeed1_10  feed_source    mirror_gate    VDD            VDD  sky130_fd_pr__pfet_g5v0d10v5 w=20   l=2    nf=1 ad=10   as=10   pd=41  ps=41  $ mirror unit
XMfeed1_11  feed_source    mirror_gate    VDD            VDD  sky130_fd_pr__pfet_g5v0d10v5 w=20   l=2    nf=1 ad=10   as=10   pd=41  ps=41  $ mirror unit
XMfeed1_12  feed_source    mirror_gate    VDD            VDD  sky130_fd_pr__pfet_g5v0d10v5 w=20   l=2    nf=1 ad=10   as=10   pd=41  ps=41  $ mirror unit
XMfeed1_13  feed_source    mirror_gate    VDD            VDD  sky130_fd_pr__pfet_g5v0d10v5 w=20   l=2    nf=1 ad=10   as=10   pd=41  ps=41  $ mirror unit
XMfeed1_14  feed_source    mirror_gate    VDD            VDD  sky130_fd_pr__pfet_g5v0d10v5 w=20   l=2    nf=1 ad=10   as=10   pd=41  ps=41  $ mirror unit
XMfeed1_15  feed_source    mirror_gate    VDD            VDD  sky130_fd_pr__pfet_g5v0d10v5 w=20   l=2    nf=1 ad=10   as=10   pd=41  ps=41  $ mirror unit

XMfeed2_1   VREG           cascode_gate   feed_source    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=10   l=0.5  nf=1 ad=5    as=5    pd=21  ps=21  $ Vdsat 0.11 V at 125 C
XMfeed2_2   VREG           cascode_gate   feed_source    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=10   l=0.5  nf=1 ad=5    as=5    pd=21  ps=21  $ cascode unit
XMfeed2_3   VREG           cascode_gate   feed_source    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=10   l=0.5  nf=1 ad=5    as=5    pd=21  ps=21  $ cascode unit
XMfeed2_4   VREG           cascode_gate   feed_source    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=10   l=0.5  nf=1 ad=5    as=5    pd=21  ps=21  $ cascode unit
XMfeed2_5   VREG           cascode_gate   feed_source    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=10   l=0.5  nf=1 ad=5    as=5    pd=21  ps=21  $ cascode unit
XMfeed2_6   VREG           cascode_gate   feed_source    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=10   l=0.5  nf=1 ad=5    as=5    pd=21  ps=21  $ cascode unit
XMfeed2_7   VREG           cascode_gate   feed_source    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=10   l=0.5  nf=1 ad=5    as=5    pd=21  ps=21  $ cascode unit
XMfeed2_8   VREG           cascode_gate   feed_source    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=10   l=0.5  nf=1 ad=5    as=5    pd=21  ps=21  $ cascode unit
XMfeed2_9   VREG           cascode_gate   feed_source    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=10   l=0.5  nf=1 ad=5    as=5    pd=21  ps=21  $ cascode unit
XMfeed2_10  VREG           cascode_gate   feed_source    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=10   l=0.5  nf=1 ad=5    as=5    pd=21  ps=21  $ cascode unit
XMfeed2_11  VREG           cascode_gate   feed_source    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=10   l=0.5  nf=1 ad=5    as=5    pd=21  ps=21  $ cascode unit
XMfeed2_12  VREG           cascode_gate   feed_source    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=10   l=0.5  nf=1 ad=5    as=5    pd=21  ps=21  $ cascode unit
XMfeed2_13  VREG           cascode_gate   feed_source    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=10   l=0.5  nf=1 ad=5    as=5    pd=21  ps=21  $ cascode unit
XMfeed2_14  VREG           cascode_gate   feed_source    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=10   l=0.5  nf=1 ad=5    as=5    pd=21  ps=21  $ cascode unit
XMfeed2_15  VREG           cascode_gate   feed_source    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=10   l=0.5  nf=1 ad=5    as=5    pd=21  ps=21  $ cascode unit

* ------------------------------------------------------------------------------
* Shunt and Miller compensation
* ------------------------------------------------------------------------------
XMshunt     VREG           sgate          VSS            VSS  sky130_fd_pr__nfet_g5v0d10v5 w=4    l=4    nf=1 ad=2    as=2    pd=9   ps=9   $ W/L 1, VGS above 0.8 V at ff_hot
XCmiller1   VREG           miller                             sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5 $ 6 pF in four units, sgate dominant
XCmiller2   VREG           miller                             sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5 $ Miller unit
XCmiller3   VREG           miller                             sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5 $ Miller unit
XCmiller4   VREG           miller                             sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5 $ Miller unit
XRnull      miller         sgate          VSS                 sky130_fd_pr__res_high_po_0p35 l=40 $ near 1/gm of the shunt

* ------------------------------------------------------------------------------
* VREG decoupling
* ------------------------------------------------------------------------------
* Above the shunt loop's bandwidth VREG is a divider between the feed
* cascodes' drains in the VDD well and its own 0.4 pF, and the core rectifies
* what reaches it. The units are kept small for the VREG loop's phase margin.
XCdec1      VREG           VSS                                sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 3.6 pF in two units, VREG ripple near 2 % of VDD above 10 MHz
XCdec2      VREG           VSS                                sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ decoupling unit

* ------------------------------------------------------------------------------
* VREG/2 tap
* ------------------------------------------------------------------------------
XRup1       VREG           tap_upper1     VSS                 sky130_fd_pr__res_high_po_0p35 l=100 $ tap unit
XRup2       tap_upper1     tap_upper2     VSS                 sky130_fd_pr__res_high_po_0p35 l=100 $ tap unit
XRup3       tap_upper2     tap_upper3     VSS                 sky130_fd_pr__res_high_po_0p35 l=100 $ tap unit
XRup4       tap_upper3     tap_upper4     VSS                 sky130_fd_pr__res_high_po_0p35 l=100 $ tap unit
XRup5       tap_upper4     tap_upper5     VSS                 sky130_fd_pr__res_high_po_0p35 l=100 $ tap unit
XRup6       tap_upper5     vtap           VSS                 sky130_fd_pr__res_high_po_0p35 l=100 $ tap unit
XRdown1     vtap           tap_lower1     VSS                 sky130_fd_pr__res_high_po_0p35 l=100 $ tap unit
XRdown2     tap_lower1     tap_lower2     VSS                 sky130_fd_pr__res_high_po_0p35 l=100 $ tap unit
XRdown3     tap_lower2     tap_lower3     VSS                 sky130_fd_pr__res_high_po_0p35 l=100 $ tap unit
XRdown4     tap_lower3     tap_lower4     VSS                 sky130_fd_pr__res_high_po_0p35 l=100 $ tap unit
XRdown5     tap_lower4     tap_lower5     VSS                 sky130_fd_pr__res_high_po_0p35 l=100 $ tap unit
XRdown6     tap_lower5     VSS            VSS                 sky130_fd_pr__res_high_po_0p35 l=100 $ tap unit
XCbridge    VREG           vtap                               sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, cancels the tap pole

.ends nanbgr_prereg
