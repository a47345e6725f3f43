* ------------------------------------------------------------------------------
* nanbgr_core.spice: PTAT core with level-shifted mirror drive
* ------------------------------------------------------------------------------

.subckt nanbgr_core VREG VSS pgate ngate ota_out vref vbe vptat

* ------------------------------------------------------------------------------
* Mirror units and cascodes
* ------------------------------------------------------------------------------
* Units are 600 um2 at 0.3 V overdrive for matching; cascode wells sit on
* their own sources so they see no body effect at ss, -40 C.

XMA  sa  pgate VREG VREG sky130_fd_pr__pfet_g5v0d10v5 w=30 l=20 nf=1 ad=15 as=15 pd=61 ps=61 $ branch A unit
XMB  sb  pgate VREG VREG sky130_fd_pr__pfet_g5v0d10v5 w=30 l=20 nf=1 ad=15 as=15 pd=61 ps=61 $ branch B unit
XMC1 sc1 pgate VREG VREG sky130_fd_pr__pfet_g5v0d10v5 w=30 l=20 nf=1 ad=15 as=15 pd=61 ps=61 $ branch C, first of two
XMC2 sc2 pgate VREG VREG sky130_fd_pr__pfet_g5v0d10v5 w=30 l=20 nf=1 ad=15 as=15 pd=61 ps=61 $ branch C, second of two
XMD  sd  pgate VREG VREG sky130_fd_pr__pfet_g5v0d10v5 w=30 l=20 nf=1 ad=15 as=15 pd=61 ps=61 $ branch D unit
XME  nbias pgate VREG VREG sky130_fd_pr__pfet_g5v0d10v5 w=30 l=20 nf=1 ad=15 as=15 pd=61 ps=61 $ bias branch, no cascode: pcas hangs on it

XMAC  vbe  pcas sa  sa  sky130_fd_pr__pfet_g5v0d10v5 w=30 l=4 nf=1 ad=15 as=15 pd=61 ps=61 $ short cascode, low VSG
XMBC  nb_top pcas sb sb sky130_fd_pr__pfet_g5v0d10v5 w=30 l=4 nf=1 ad=15 as=15 pd=61 ps=61 $ matched to XMAC
XMC1C vbg  pcas sc1 sc1 sky130_fd_pr__pfet_g5v0d10v5 w=30 l=4 nf=1 ad=15 as=15 pd=61 ps=61 $ matched to XMAC
XMC2C vbg  pcas sc2 sc2 sky130_fd_pr__pfet_g5v0d10v5 w=30 l=4 nf=1 ad=15 as=15 pd=61 ps=61 $ matched to XMAC
XMDC  vptat pcas sd sd  sky130_fd_pr__pfet_g5v0d10v5 w=30 l=4 nf=1 ad=15 as=15 pd=61 ps=61 $ matched to XMAC

* ------------------------------------------------------------------------------
* Level shift from the OTA to the mirror gate
* ------------------------------------------------------------------------------
* pgate is a diode node, so it follows VREG and the core current stays
* regulated for any VREG up to VDD.

XMPD  pgate pgate VREG VREG sky130_fd_pr__pfet_g5v0d10v5 w=30 l=20 nf=1 ad=15 as=15 pd=61 ps=61 $ mirror input, one unit
XMLS1 pgate ngate ls1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 nf=1 ad=5 as=5 pd=21 ps=21 $ same density as the OTA load
XMLS2 ls1   ngate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 nf=1 ad=5 as=5 pd=21 ps=21 $ lower half of XMLS1
XMLS3 pgate ngate ls3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 nf=1 ad=5 as=5 pd=21 ps=21 $ second finger, 2 uA in all
XMLS4 ls3   ngate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 nf=1 ad=5 as=5 pd=21 ps=21 $ lower half of XMLS3

* pgate follows fast VREG steps through XCPG, so the mirror and the feed copy
* taken from pgate do not jump with VREG.
XCPG pgate VREG sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF, against the 10 pF of unit gates

* Dominant pole of the core loop
XCNG ngate VSS sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 13 pF: crossover near 50 kHz, well below the pgate pole

* ------------------------------------------------------------------------------
* Bias: cascode gate and OTA tail
* ------------------------------------------------------------------------------

XMNB  nbias nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 nf=1 ad=2 as=2 pd=9 ps=9 $ takes the 2 uA bias branch
XMNC  pcas  nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=1 as=1 pd=5 ps=5 $ half width, 1 uA
XMNP  pbias nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=1 as=1 pd=5 ps=5 $ half width, 1 uA
XMPC  pcas  pcas VREG VREG sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 nf=1 ad=2 as=2 pd=9 ps=9 $ VSG near VTH + 2 Vov of a unit
XMPB  pbias pbias VREG VREG sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 nf=1 ad=50 as=50 pd=201 ps=201 $ same device as the OTA tail units

* ------------------------------------------------------------------------------
* PNPs and resistors
* ------------------------------------------------------------------------------

XQ0  VSS VSS vbe sky130_fd_pr__pnp_05v5_W3p40L3p40 $ single unit, centre of the 3x3
XQ1A VSS VSS e1  sky130_fd_pr__pnp_05v5_W3p40L3p40 $ eight units around Q0
XQ1B VSS VSS e1  sky130_fd_pr__pnp_05v5_W3p40L3p40 $ eight units around Q0
XQ1C VSS VSS e1  sky130_fd_pr__pnp_05v5_W3p40L3p40 $ eight units around Q0
XQ1D VSS VSS e1  sky130_fd_pr__pnp_05v5_W3p40L3p40 $ eight units around Q0
XQ1E VSS VSS e1  sky130_fd_pr__pnp_05v5_W3p40L3p40 $ eight units around Q0
XQ1F VSS VSS e1  sky130_fd_pr__pnp_05v5_W3p40L3p40 $ eight units around Q0
XQ1G VSS VSS e1  sky130_fd_pr__pnp_05v5_W3p40L3p40 $ eight units around Q0
XQ1H VSS VSS e1  sky130_fd_pr__pnp_05v5_W3p40L3p40 $ eight units around Q0
XQ2  VSS VSS e2  sky130_fd_pr__pnp_05v5_W3p40L3p40 $ output PNP, 4 uA

XR2A nb_top r2m  VSS sky130_fd_pr__res_high_po w=1 l=40 $ R2, unit 1 of 2
XR2B r2m    e1   VSS sky130_fd_pr__res_high_po w=1 l=40 $ R2, unit 2 of 2

XR3A vbg r3a VSS sky130_fd_pr__res_high_po w=1 l=40 $ R3 unit
XR3B r3a r3b VSS sky130_fd_pr__res_high_po w=1 l=40 $ R3 unit
XR3C r3b r3c VSS sky130_fd_pr__res_high_po w=1 l=40 $ R3 unit
XR3D r3c r3d VSS sky130_fd_pr__res_high_po w=1 l=40 $ R3 unit
XR3E r3d r3e VSS sky130_fd_pr__res_high_po w=1 l=40 $ R3 unit
XR3F r3e r3f VSS sky130_fd_pr__res_high_po w=1 l=40 $ R3 unit
XR3G r3f r3g VSS sky130_fd_pr__res_high_po w=1 l=40 $ R3 unit
XR3H r3g r3h VSS sky130_fd_pr__res_high_po w=1 l=40 $ R3 unit
XR3T r3h e2  VSS sky130_fd_pr__res_high_po w=1 l=60 $ R3 remainder, sets the TC

XR4  vbg vref VSS sky130_fd_pr__res_high_po w=1 l=8 $ trim segment
XR5A vref r5a VSS sky130_fd_pr__res_high_po w=0.35 l=640 $ R5, about 40 (R3 + R4) in all
XR5B r5a  r5b VSS sky130_fd_pr__res_high_po w=0.35 l=640 $ R5 unit
XR5C r5b  r5c VSS sky130_fd_pr__res_high_po w=0.35 l=640 $ R5 unit
XR5D r5c  r5d VSS sky130_fd_pr__res_high_po w=0.35 l=640 $ R5 unit
XR5E r5d  r5e VSS sky130_fd_pr__res_high_po w=0.35 l=640 $ R5 unit
XR5F r5e  r5f VSS sky130_fd_pr__res_high_po w=0.35 l=640 $ R5 unit
XR5G r5f  r5g VSS sky130_fd_pr__res_high_po w=0.35 l=640 $ R5 unit
XR5H r5g  VSS VSS sky130_fd_pr__res_high_po w=0.35 l=640 $ R5 unit

XRP1 vptat rp1 VSS sky130_fd_pr__res_high_po w=1 l=40 $ R_ptat unit, 10 R2 in 20
XRP2 rp1 rp2 VSS sky130_fd_pr__res_high_po w=1 l=40 $ R_ptat unit
XRP3 rp2 rp3 VSS sky130_fd_pr__res_high_po w=1 l=40 $ R_ptat unit
XRP4 rp3 rp4 VSS sky130_fd_pr__res_high_po w=1 l=40 $ R_ptat unit
XRP5 rp4 rp5 VSS sky130_fd_pr__res_high_po w=1 l=40 $ R_ptat unit
XRP6 rp5 rp6 VSS sky130_fd_pr__res_high_po w=1 l=40 $ R_ptat unit
XRP7 rp6 rp7 VSS sky130_fd_pr__res_high_po w=1 l=40 $ R_ptat unit
XRP8 rp7 rp8 VSS sky130_fd_pr__res_high_po w=1 l=40 $ R_ptat unit
XRP9 rp8 rp9 VSS sky130_fd_pr__res_high_po w=1 l=40 $ R_ptat unit
XRPA rp9 rpa VSS sky130_fd_pr__res_high_po w=1 l=40 $ R_ptat unit
XRPB rpa rpb VSS sky130_fd_pr__res_high_po w=1 l=40 $ R_ptat unit
XRPC rpb rpc VSS sky130_fd_pr__res_high_po w=1 l=40 $ R_ptat unit
XRPD rpc rpd VSS sky130_fd_pr__res_high_po w=1 l=40 $ R_ptat unit
XRPE rpd rpe VSS sky130_fd_pr__res_high_po w=1 l=40 $ R_ptat unit
XRPF rpe rpf VSS sky130_fd_pr__res_high_po w=1 l=40 $ R_ptat unit
XRPG rpf rpg VSS sky130_fd_pr__res_high_po w=1 l=40 $ R_ptat unit
XRPH rpg rph VSS sky130_fd_pr__res_high_po w=1 l=40 $ R_ptat unit
XRPI rph rpi VSS sky130_fd_pr__res_high_po w=1 l=40 $ R_ptat unit
XRPJ rpi rpj VSS sky130_fd_pr__res_high_po w=1 l=40 $ R_ptat unit
XRPK rpj VSS VSS sky130_fd_pr__res_high_po w=1 l=40 $ R_ptat unit

* ------------------------------------------------------------------------------
* Core OTA
* ------------------------------------------------------------------------------

XOTA VREG VSS vbe nb_top ota_out pbias nanbgr_core_ota

* ------------------------------------------------------------------------------
* Wire loads (estimates)
* ------------------------------------------------------------------------------
Cw_sa     sa     VSS 2f
Cw_sb     sb     VSS 2f
Cw_sc1    sc1    VSS 2f
Cw_sc2    sc2    VSS 2f
Cw_sd     sd     VSS 2f
Cw_nb_top nb_top VSS 5f
Cw_e1     e1     VSS 10f
Cw_e2     e2     VSS 3f
Cw_vbg    vbg    VSS 5f
Cw_r2m    r2m    VSS 1f
Cw_pcas   pcas   VSS 10f
Cw_pbias  pbias  VSS 5f
Cw_nbias  nbias  VSS 5f
Cw_ls1    ls1    VSS 1f
Cw_ls3    ls3    VSS 1f
Cw_r3a    r3a    VSS 1f
Cw_r3b    r3b    VSS 1f
Cw_r3c    r3c    VSS 1f
Cw_r3d    r3d    VSS 1f
Cw_r3e    r3e    VSS 1f
Cw_r3f    r3f    VSS 1f
Cw_r3g    r3g    VSS 1f
Cw_r3h    r3h    VSS 1f
Cw_r5a    r5a    VSS 1f
Cw_r5b    r5b    VSS 1f
Cw_r5c    r5c    VSS 1f
Cw_r5d    r5d    VSS 1f
Cw_r5e    r5e    VSS 1f
Cw_r5f    r5f    VSS 1f
Cw_r5g    r5g    VSS 1f
Cw_rp1    rp1    VSS 1f
Cw_rp2    rp2    VSS 1f
Cw_rp3    rp3    VSS 1f
Cw_rp4    rp4    VSS 1f
Cw_rp5    rp5    VSS 1f
Cw_rp6    rp6    VSS 1f
Cw_rp7    rp7    VSS 1f
Cw_rp8    rp8    VSS 1f
Cw_rp9    rp9    VSS 1f
Cw_rpa    rpa    VSS 1f
Cw_rpb    rpb    VSS 1f
Cw_rpc    rpc    VSS 1f
Cw_rpd    rpd    VSS 1f
Cw_rpe    rpe    VSS 1f
Cw_rpf    rpf    VSS 1f
Cw_rpg    rpg    VSS 1f
Cw_rph    rph    VSS 1f
Cw_rpi    rpi    VSS 1f
Cw_rpj    rpj    VSS 1f

.ends nanbgr_core
