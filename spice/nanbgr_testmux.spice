* ------------------------------------------------------------------------------
* nanbgr_testmux.spice: test-pin multiplexer with precharge and sequencing
* ------------------------------------------------------------------------------

.subckt nanbgr_testmux VDD VSS VDDL tsel0 tsel1 tsel2 tsel3 vref vreg vbe vptat vtest

* Filtered rail for the gate wells and the off-state PMOS drive
XRF1 VDD     filter1 VSS sky130_fd_pr__res_high_po_0p35 l=500 $ 0.5 Mohm, carries leakage only
XRF2 filter1 vddf    VSS sky130_fd_pr__res_high_po_0p35 l=500 $ 0.5 Mohm, carries leakage only
XCF1 vddf VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25            $ 10 pF in eight units, corner near 16 kHz with 1 Mohm
XCF2 vddf VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25            $ filter unit
XCF3 vddf VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25            $ filter unit
XCF4 vddf VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25            $ filter unit
XCF5 vddf VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25            $ filter unit
XCF6 vddf VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25            $ filter unit
XCF7 vddf VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25            $ filter unit
XCF8 vddf VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25            $ filter unit

* Ramp bypass
* In a fast VDD ramp vddf would trail by up to slope x 10 us, and a node above
* vddf would then turn its PMOS on and forward-bias its well. XPB shorts the
* filter while release is still low, and release rises only slowly through
* the weak stack. XPC limits the lag to one VTH once release has caught up.
XPB  vddf     release VDD      VDD sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 nf=1 ad=1    as=1    pd=5    ps=5    $ charges 10 pF at the ramp's slope
XPC  vddf     vddf    VDD      VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ diode, off in operation
XPR1 release1 VSS     VDD      VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20  nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ long L, slow release
XPR2 release2 VSS     release1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20  nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ long L, slow release
XPR3 release  VSS     release2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20  nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ long L, slow release
XCR1 release VSS sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6                                                         $ 2 pF in two units, release slower than a 10 us ramp
XCR2 release VSS sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6                                                         $ release unit

* Level shifters
* Their enb outputs (requestb) stay open, because each gate now takes its drive
* from the sequencing below.
Xshift_vref  VDD vddf VSS VDDL tsel0 request_vref  requestb_vref  nanbgr_level_shifter
Xshift_vreg  VDD vddf VSS VDDL tsel1 request_vreg  requestb_vreg  nanbgr_level_shifter
Xshift_vbe   VDD vddf VSS VDDL tsel2 request_vbe   requestb_vbe   nanbgr_level_shifter
Xshift_vptat VDD vddf VSS VDDL tsel3 request_vptat requestb_vptat nanbgr_level_shifter

* ------------------------------------------------------------------------------
* Sequencing
* ------------------------------------------------------------------------------

* Owner latches
* A request takes the mux only while it is idle and keeps it until the request
* falls, so a second request waits, whatever the controller does, until the
* first has let go and the timer has started over. XCO holds ownerb up with VDD
* in a ramp, so no gate can close before the logic has power. The request device
* stands at the foot of the pull-down, so that no node of a waiting latch floats.
* With it on top that node floated, and a block-bench transient at ss_cold set a
* waiting latch.
XPOS_vref ownerb_vref     request_vref VDD             VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XPOO_vref latch_up_vref   owner_vref   VDD             VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XPOI_vref ownerb_vref     idle         latch_up_vref   VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XNOS_vref latch_down_vref request_vref VSS             VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XNOO_vref ownerb_vref     owner_vref   latch_down_vref VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XNOI_vref ownerb_vref     idle         latch_down_vref VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XPOV_vref owner_vref      ownerb_vref  VDD             VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XNOV_vref owner_vref      ownerb_vref  VSS             VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XCO_vref VDD ownerb_vref sky130_fd_pr__cap_mim_m3_1 w=5 l=5                                                                               $ 50 fF, several times the rest of ownerb

XPOS_vreg ownerb_vreg     request_vreg VDD             VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XPOO_vreg latch_up_vreg   owner_vreg   VDD             VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XPOI_vreg ownerb_vreg     idle         latch_up_vreg   VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XNOS_vreg latch_down_vreg request_vreg VSS             VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XNOO_vreg ownerb_vreg     owner_vreg   latch_down_vreg VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XNOI_vreg ownerb_vreg     idle         latch_down_vreg VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XPOV_vreg owner_vreg      ownerb_vreg  VDD             VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XNOV_vreg owner_vreg      ownerb_vreg  VSS             VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XCO_vreg VDD ownerb_vreg sky130_fd_pr__cap_mim_m3_1 w=5 l=5                                                                               $ 50 fF, several times the rest of ownerb

XPOS_vbe ownerb_vbe     request_vbe VDD            VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XPOO_vbe latch_up_vbe   owner_vbe   VDD            VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XPOI_vbe ownerb_vbe     idle        latch_up_vbe   VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XNOS_vbe latch_down_vbe request_vbe VSS            VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XNOO_vbe ownerb_vbe     owner_vbe   latch_down_vbe VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XNOI_vbe ownerb_vbe     idle        latch_down_vbe VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XPOV_vbe owner_vbe      ownerb_vbe  VDD            VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XNOV_vbe owner_vbe      ownerb_vbe  VSS            VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XCO_vbe VDD ownerb_vbe sky130_fd_pr__cap_mim_m3_1 w=5 l=5                                                                             $ 50 fF, several times the rest of ownerb

XPOS_vptat ownerb_vptat     request_vptat VDD              VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XPOO_vptat latch_up_vptat   owner_vptat   VDD              VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XPOI_vptat ownerb_vptat     idle          latch_up_vptat   VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XNOS_vptat latch_down_vptat request_vptat VSS              VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XNOO_vptat ownerb_vptat     owner_vptat   latch_down_vptat VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XNOI_vptat ownerb_vptat     idle          latch_down_vptat VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XPOV_vptat owner_vptat      ownerb_vptat  VDD              VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XNOV_vptat owner_vptat      ownerb_vptat  VSS              VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XCO_vptat VDD ownerb_vptat sky130_fd_pr__cap_mim_m3_1 w=5 l=5                                                                                 $ 50 fF, several times the rest of ownerb

* Any owner, and idle
* idle waits until the first ramp has fallen below one NMOS threshold and sense
* and close have fallen, so the next owner always starts from a full precharge
* and never meets a close or a sense left over from the last one.
XPAC1 active  ownerb_vref  VDD     VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XPAC2 active  ownerb_vreg  VDD     VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XPAC3 active  ownerb_vbe   VDD     VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XPAC4 active  ownerb_vptat VDD     VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XNAC1 active  ownerb_vref  active1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.42 as=0.42 pd=2.84 ps=2.84 $ four in series
XNAC2 active1 ownerb_vreg  active2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.42 as=0.42 pd=2.84 ps=2.84 $ four in series
XNAC3 active2 ownerb_vbe   active3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.42 as=0.42 pd=2.84 ps=2.84 $ four in series
XNAC4 active3 ownerb_vptat VSS     VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.42 as=0.42 pd=2.84 ps=2.84 $ four in series
XPAB  activeb active       VDD     VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XNAB  activeb active       VSS     VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XPID1 idle1   active       VDD     VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.42 as=0.42 pd=2.84 ps=2.84 $ four in series
XPID2 idle2   sense        idle1   VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.42 as=0.42 pd=2.84 ps=2.84 $ four in series
XPID3 idle3   close        idle2   VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.42 as=0.42 pd=2.84 ps=2.84 $ four in series
XPID4 idle    ramp_sense   idle3   VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.42 as=0.42 pd=2.84 ps=2.84 $ four in series
XNID1 idle    active       VSS     VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XNID2 idle    sense        VSS     VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XNID3 idle    close        VSS     VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XNID4 idle    ramp_sense   VSS     VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.42 as=0.42 pd=2.84 ps=2.84 $ strong, trips near one VTH

* Timer
* Each ramp charges from a copy of the buffer's bias and is emptied at once when
* the stage before it falls. The ramps end, in turn, the preset (sense), the
* buffer's drive of the pin (hold), the gate's wait (close) and the sense
* window (done). Long inverters limit the current while their inputs ramp.
XPTS ramp_sense pbias      VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8   nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ 0.22 uA at tt, 0.12 uA at ss_cold
XNTS ramp_sense activeb    VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ empties the ramp in nanoseconds
XCTS ramp_sense VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                                          $ 1 pF, preset about 10 us at tt
XPS1 senseb     ramp_sense VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4   nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ long, little current on the ramp
XNS1 senseb     ramp_sense VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4   nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ long, little current on the ramp
XPS2 sense      senseb     VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4   nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ long, its input still slow
XNS2 sense      senseb     VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4   nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ long, its input still slow

XPTH ramp_hold pbias     VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8   nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ as XPTS
XNTH ramp_hold senseb    VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ empties the ramp in nanoseconds
XCTH ramp_hold VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                                         $ 1 pF, pin settles on the node for 10 us at tt
XPH1 holdb     ramp_hold VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4   nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ long, little current on the ramp
XNH1 holdb     ramp_hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4   nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ long, little current on the ramp
XPH2 hold      holdb     VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4   nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ long, its input still slow
XNH2 hold      holdb     VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4   nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ long, its input still slow

XPTC ramp_close pbias      VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8   nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ as XPTS
XNTC ramp_close holdb      VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ empties the ramp in nanoseconds
XCTC ramp_close VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7                                                            $ 0.1 pF, 1 us from letting go to closing
XPC1 closeb     ramp_close VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4   nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ long, little current on the ramp
XNC1 closeb     ramp_close VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4   nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ long, little current on the ramp
XPC2 close      closeb     VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4   nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ long, its input still slow
XNC2 close      closeb     VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4   nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ long, its input still slow

XPTD ramp_done pbias     VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8   nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ as XPTS
XNTD ramp_done closeb    VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ empties the ramp in nanoseconds
XCTD ramp_done VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7                                                           $ 0.1 pF, sense switch open 1 us after the gate has closed
XPD1 doneb     ramp_done VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4   nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ long, little current on the ramp
XND1 doneb     ramp_done VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4   nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ long, little current on the ramp
XPD2 done      doneb     VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4   nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ long, its input still slow
XND2 done      doneb     VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4   nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ long, its input still slow

* Sense window, from the end of the preset until after the gate has closed
XPSW1 sensingb sense    VDD      VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XPSW2 sensingb doneb    VDD      VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XNSW1 sensingb sense    sensing1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XNSW2 sensing1 doneb    VSS      VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XPSWB sensing  sensingb VDD      VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XNSWB sensing  sensingb VSS      VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic

* Buffer output switch, on until the buffer lets go
XPDO1 drive_on1 activeb  VDD       VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XPDO2 drive_on  hold     drive_on1 VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XNDO1 drive_on  activeb  VSS       VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XNDO2 drive_on  hold     VSS       VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XPDB  drive_onb drive_on vddf      vddf sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum, drives one small gate
XNDB  drive_onb drive_on VSS       VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum, drives one small gate
XCDB VDD drive_onb sky130_fd_pr__cap_mim_m3_1 w=4 l=4                                                                  $ 32 fF, carries drive_onb up in a ramp

* Precharge buffer
Xbuffer VDD vddf VSS active activeb owner_vreg owner_vbe owner_vptat sense senseb drive_on drive_onb
+       sense_low sense_high vtest pbias nanbgr_precharge

* ------------------------------------------------------------------------------
* Sense switches
* ------------------------------------------------------------------------------
* VREF, VBE and VPTAT are sensed through an NMOS whose off state is at VSS, and
* VREG through a PMOS, which passes 2.6 V at VDD = 3.0 V.
XPSE1_vref sense_vref1 sensingb    VDD         VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XPSE2_vref sense_vref  ownerb_vref sense_vref1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XNSE1_vref sense_vref  sensingb    VSS         VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XNSE2_vref sense_vref  ownerb_vref VSS         VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XNS_vref   sense_low   sense_vref  vref        VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum, about 1 fF on VREF

XPSE1_vbe sense_vbe1 sensingb   VDD        VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XPSE2_vbe sense_vbe  ownerb_vbe sense_vbe1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XNSE1_vbe sense_vbe  sensingb   VSS        VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XNSE2_vbe sense_vbe  ownerb_vbe VSS        VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XNS_vbe   sense_low  sense_vbe  vbe        VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum, about 1 fF on VBE

XPSE1_vptat sense_vptat1 sensingb     VDD          VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XPSE2_vptat sense_vptat  ownerb_vptat sense_vptat1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XNSE1_vptat sense_vptat  sensingb     VSS          VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XNSE2_vptat sense_vptat  ownerb_vptat VSS          VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XNS_vptat   sense_low    sense_vptat  vptat        VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum, about 1 fF on VPTAT

XPSE1_vreg sense_vregb sensing     VDD         VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XPSE2_vreg sense_vregb owner_vreg  VDD         VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XNSE1_vreg sense_vregb sensing     sense_vreg1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XNSE2_vreg sense_vreg1 owner_vreg  VSS         VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XPS_vreg   sense_high  sense_vregb vreg        VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum, VREG's own loop holds the rest

* ------------------------------------------------------------------------------
* Gate drive
* ------------------------------------------------------------------------------
* Each gate closes at close, for its owner only. enb comes from the filtered
* rail, and XCE carries it up with VDD in a ramp.
XPGE1_vref gate_vref1 closeb      VDD        VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XPGE2_vref en_vref    ownerb_vref gate_vref1 VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XNGE1_vref en_vref    closeb      VSS        VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XNGE2_vref en_vref    ownerb_vref VSS        VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XPGB_vref  enb_vref   en_vref     vddf       vddf sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum, drives one small gate
XNGB_vref  enb_vref   en_vref     VSS        VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum, drives one small gate
XCE_vref VDD enb_vref sky130_fd_pr__cap_mim_m3_1 w=4 l=4                                                                         $ 32 fF, several times the rest of enb

XPGE1_vreg gate_vreg1 closeb      VDD        VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XPGE2_vreg en_vreg    ownerb_vreg gate_vreg1 VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XNGE1_vreg en_vreg    closeb      VSS        VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XNGE2_vreg en_vreg    ownerb_vreg VSS        VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XPGB_vreg  enb_vreg   en_vreg     vddf       vddf sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum, drives one small gate
XNGB_vreg  enb_vreg   en_vreg     VSS        VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum, drives one small gate
XCE_vreg VDD enb_vreg sky130_fd_pr__cap_mim_m3_1 w=4 l=4                                                                         $ 32 fF, several times the rest of enb

XPGE1_vbe gate_vbe1 closeb     VDD       VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XPGE2_vbe en_vbe    ownerb_vbe gate_vbe1 VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XNGE1_vbe en_vbe    closeb     VSS       VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XNGE2_vbe en_vbe    ownerb_vbe VSS       VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XPGB_vbe  enb_vbe   en_vbe     vddf      vddf sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum, drives one small gate
XNGB_vbe  enb_vbe   en_vbe     VSS       VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum, drives one small gate
XCE_vbe VDD enb_vbe sky130_fd_pr__cap_mim_m3_1 w=4 l=4                                                                       $ 32 fF, several times the rest of enb

XPGE1_vptat gate_vptat1 closeb       VDD         VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XPGE2_vptat en_vptat    ownerb_vptat gate_vptat1 VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XNGE1_vptat en_vptat    closeb       VSS         VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XNGE2_vptat en_vptat    ownerb_vptat VSS         VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
XPGB_vptat  enb_vptat   en_vptat     vddf        vddf sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum, drives one small gate
XNGB_vptat  enb_vptat   en_vptat     VSS         VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum, drives one small gate
XCE_vptat VDD enb_vptat sky130_fd_pr__cap_mim_m3_1 w=4 l=4                                                                           $ 32 fF, several times the rest of enb

* Transmission gates
XNG_vref  vtest en_vref   vref  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum, least overlap
XPG_vref  vtest enb_vref  vref  vddf sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum, least overlap
XNG_vreg  vtest en_vreg   vreg  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum, PMOS carries VREG at 3.0 V
XPG_vreg  vtest enb_vreg  vreg  vddf sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum, 26 kohm at 2.4 V, ss_cold
XNG_vbe   vtest en_vbe    vbe   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum, least overlap
XPG_vbe   vtest enb_vbe   vbe   vddf sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum, least overlap
XNG_vptat vtest en_vptat  vptat VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum, least overlap
XPG_vptat vtest enb_vptat vptat vddf sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum, least overlap

.ends nanbgr_testmux
