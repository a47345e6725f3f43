* ------------------------------------------------------------------------------
* nanbgr_testmux.spice: test-pin multiplexer with level shifters
* ------------------------------------------------------------------------------

.subckt nanbgr_testmux VDD VSS VDDL tsel0 tsel1 tsel2 tsel3 vref vreg vbe vptat vtest

* Filtered rail for the gate wells and the off-state PMOS drive
XRF1 VDD      filter1 VSS sky130_fd_pr__res_high_po w=0.35 l=500 $ 0.5 Mohm, carries leakage only
XRF2 filter1  vddf    VSS sky130_fd_pr__res_high_po w=0.35 l=500 $ 0.5 Mohm, carries leakage only
XCF1 vddf     VSS     sky130_fd_pr__cap_mim_m3_1 w=50 l=50       $ 5 pF, corner near 16 kHz with 1 Mohm
XCF2 vddf     VSS     sky130_fd_pr__cap_mim_m3_1 w=50 l=50       $ 5 pF, corner near 16 kHz with 1 Mohm

* Ramp bypass
* In a fast VDD ramp vddf would trail by up to slope x 10 us, and a node above
* vddf would then turn its PMOS on and forward-bias its well. XPB shorts the
* filter while release is still low, and release rises only slowly through
* the weak stack. XPC limits the lag to one VTH once release has caught up.
XPB  vddf     release VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 nf=1 ad=1    as=1    pd=5    ps=5    $ charges 10 pF at the ramp's slope
XPC  vddf     vddf    VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ diode, off in operation
XPR1 release1 VSS     VDD      VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ long L, slow release
XPR2 release2 VSS     release1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ long L, slow release
XPR3 release  VSS     release2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ long L, slow release
XCR  release  VSS     sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF, release slower than a 10 us ramp

* Level shifters
Xshift_vref  VDD vddf VSS VDDL tsel0 en_vref  enb_vref  nanbgr_level_shifter
Xshift_vreg  VDD vddf VSS VDDL tsel1 en_vreg  enb_vreg  nanbgr_level_shifter
Xshift_vbe   VDD vddf VSS VDDL tsel2 en_vbe   enb_vbe   nanbgr_level_shifter
Xshift_vptat VDD vddf VSS VDDL tsel3 en_vptat enb_vptat nanbgr_level_shifter

* Transmission gates
XNG_vref  vtest en_vref   vref  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum, least overlap
XPG_vref  vtest enb_vref  vref  vddf sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum, least overlap
XNG_vreg  vtest en_vreg   vreg  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum, PMOS carries VREG at 3.0 V
XPG_vreg  vtest enb_vreg  vreg  vddf sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum, 26 kohm at 2.4 V, ss_cold
XNG_vbe   vtest en_vbe    vbe   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum, least overlap
XPG_vbe   vtest enb_vbe   vbe   vddf sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum, least overlap
XNG_vptat vtest en_vptat  vptat VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum, least overlap
XPG_vptat vtest enb_vptat vptat vddf sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum, least overlap

* ------------------------------------------------------------------------------
* Wire loads (estimates)
* ------------------------------------------------------------------------------
Cw_filter1   filter1   VSS 5f
Cw_vddf      vddf      VSS 20f
Cw_release1  release1  VSS 2f
Cw_release2  release2  VSS 2f
Cw_release   release   VSS 3f
Cw_en_vref   en_vref   VSS 3f
Cw_enb_vref  enb_vref  VSS 3f
Cw_en_vreg   en_vreg   VSS 3f
Cw_enb_vreg  enb_vreg  VSS 3f
Cw_en_vbe    en_vbe    VSS 3f
Cw_enb_vbe   enb_vbe   VSS 3f
Cw_en_vptat  en_vptat  VSS 3f
Cw_enb_vptat enb_vptat VSS 3f

.ends nanbgr_testmux
