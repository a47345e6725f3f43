* ------------------------------------------------------------------------------
* nanbgr_precharge.spice: precharge buffer of the test pin
* ------------------------------------------------------------------------------

.subckt nanbgr_precharge VDD VDDF VSS enable enableb upper lower_vbe lower_vptat sense senseb
+ drive_on drive_onb sense_low sense_high vtest pbias

* Bias
XPB  pbias pbias  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2    l=2   nf=1 ad=1    as=1    pd=5    ps=5    $ 5.7 uA at tt, 1.8 uA at ss_cold
XRB1 pbias bias1 VSS sky130_fd_pr__res_high_po_0p35 l=500                                                $ 1 Mohm in two units
XRB2 bias1 bias2 VSS sky130_fd_pr__res_high_po_0p35 l=500                                                $ second unit
XNBE bias2 enable VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ switch, far below 1 Mohm
XPBU pbias enable VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4   nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ weak, only holds every mirror off
XPBN nbias pbias  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2    l=2   nf=1 ad=1    as=1    pd=5    ps=5    $ copy of XPB
XNBD nbias nbias  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2  l=1   nf=1 ad=0.6  as=0.6  pd=3.4  ps=3.4  $ 1.05 to 1.23 V over the corners, near VREF

* Idle ground for the lower input
* While no select is active the preset holds sense_low on nbias, and nbias
* would otherwise float on the junctions of the off mirrors, so that VDD ripple
* reached VREF through the off sense switch (14 dB more coupling at ff_hot).
XNBX nbias enableb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum, holds a quiet node

* Lower preset for VBE and VPTAT
* A wide diode in weak inversion pulls nbias down to about one threshold, 0.62
* to 0.80 V over the corners, between VBE and VPTAT, so that the sense switch
* does not carry VREF's level onto node A of the core or onto VPTAT.
XNBW nbias   nbias       lowered VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=1 ad=40 as=40 pd=161 ps=161 $ weak inversion at the bias current
XNBV lowered lower_vbe   VSS     VSS sky130_fd_pr__nfet_g5v0d10v5 w=4  l=0.5 nf=1 ad=2  as=2  pd=9   ps=9   $ switch, far below the diode
XNBP lowered lower_vptat VSS     VSS sky130_fd_pr__nfet_g5v0d10v5 w=4  l=0.5 nf=1 ad=2  as=2  pd=9   ps=9   $ switch, far below the diode

* Input presets
* Before the sense switch closes, the lower follower copies nbias onto the pin
* and the upper one pbias, so the sense switch meets a node near its own level.
XNPL sense_low  senseb nbias VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum, gate charge onto the buffer only
XPPH sense_high sense  pbias VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum

* Lower follower, VPTAT to VREF
* The input pair's well is tied to the tail above XPLU, not to the sources. In
* a VREG select the pin holds drive near 2.4 V while the sources float, and a
* well on the sources would be forward biased from drive and leak through XPL1,
* 76 mV of error at ff_hot. Above XPLU the well is pulled to VDD then.
XPLT tail_low1  pbias      VDD       VDD       sky130_fd_pr__pfet_g5v0d10v5 w=6    l=2   nf=1 ad=3    as=3    pd=13   ps=13   $ three times XPB, slews the pin in 4.5 us at tt
XPLU tail_low   upper      tail_low1 VDD       sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 nf=1 ad=1    as=1    pd=5    ps=5    $ off for a VREG select
XPL1 mirror_low sense_low  tail_low  tail_low1 sky130_fd_pr__pfet_g5v0d10v5 w=8    l=2   nf=1 ad=4    as=4    pd=17   ps=17   $ 16 um2, 3-sigma offset near 13 mV
XPL2 drive      drive      tail_low  tail_low1 sky130_fd_pr__pfet_g5v0d10v5 w=8    l=2   nf=1 ad=4    as=4    pd=17   ps=17   $ matched to XPL1
XNL3 mirror_low mirror_low VSS       VSS       sky130_fd_pr__nfet_g5v0d10v5 w=8    l=2   nf=1 ad=4    as=4    pd=17   ps=17   $ wide, saturated down to 0.25 V
XNL4 drive      mirror_low VSS       VSS       sky130_fd_pr__nfet_g5v0d10v5 w=8    l=2   nf=1 ad=4    as=4    pd=17   ps=17   $ matched to XNL3
XNLD mirror_low upper      VSS       VSS       sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ holds XNL4 off for a VREG select

* Upper follower, VREG
XNHT tail_high1  nbias       VSS        VSS sky130_fd_pr__nfet_g5v0d10v5 w=2    l=1   nf=1 ad=1    as=1    pd=5    ps=5    $ 1.7 times XNBD, VREG is never far from pbias
XNHU tail_high   upper       tail_high1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5 nf=1 ad=1    as=1    pd=5    ps=5    $ on for a VREG select only
XNH1 mirror_high sense_high  tail_high  VSS sky130_fd_pr__nfet_g5v0d10v5 w=4    l=2   nf=1 ad=2    as=2    pd=9    ps=9    $ VREG moves little, so offset matters more than gate charge
XNH2 drive       drive       tail_high  VSS sky130_fd_pr__nfet_g5v0d10v5 w=4    l=2   nf=1 ad=2    as=2    pd=9    ps=9    $ matched to XNH1
XPH3 mirror_high mirror_high VDD        VDD sky130_fd_pr__pfet_g5v0d10v5 w=8    l=4   nf=1 ad=4    as=4    pd=17   ps=17   $ long against the drain swing, wide for VREG at 3.0 V
XPH4 drive       mirror_high VDD        VDD sky130_fd_pr__pfet_g5v0d10v5 w=8    l=4   nf=1 ad=4    as=4    pd=17   ps=17   $ matched to XPH3
XPHU mirror_high upper       VDD        VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ holds XPH4 off unless VREG is selected

* Output switch to the pin
XNO vtest drive_on  drive VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3 $ far below the follower's output resistance
XPO vtest drive_onb drive VDDF sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3 $ well and off state on the filtered rail, as the gates

.ends nanbgr_precharge
