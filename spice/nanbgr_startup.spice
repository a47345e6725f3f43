* ------------------------------------------------------------------------------
* nanbgr_startup.spice: start-up that releases once the core conducts
* ------------------------------------------------------------------------------

.subckt nanbgr_startup VDD VSS VREG vtap pgate ngate sgate

* ------------------------------------------------------------------------------
* Detector
* ------------------------------------------------------------------------------
* en is pulled up from VDD by a weak stack and pulled down only when a copy of
* the core current flows and VREG/2 is above an NMOS threshold. The start-up
* drives ngate, never pgate, so the copy is the core's own current.

XMW1 en   VSS w1  VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ weak pull-up, sets the threshold
XMW2 w1   VSS w2  VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ second of three in series
XMW3 w2   VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ third of three in series

XMS  sn   pgate VREG VREG sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 nf=1 ad=7.5 as=7.5 pd=31 ps=31 $ half a mirror unit, 1 uA copy
XMNS sn   sn   VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=1 as=1 pd=5 ps=5 $ diode for the copy
XMDV en   vtap dd  VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=1 ad=4 as=4 pd=17 ps=17 $ conducts once VREG passes 2 VTH
XMD  dd   sn   VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 nf=1 ad=4 as=4 pd=17 ps=17 $ 4x the diode, beats the pull-up

* Inverter
XMIP enb  en   VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum, no load but gates
XMIN enb  en   VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum, no load but gates

* ------------------------------------------------------------------------------
* Actions while engaged
* ------------------------------------------------------------------------------
* VREG is fed from VDD until the bias taken from pgate carries the feed.

XMINJ ngate enb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ charges ngate, 2 to 15 uA
XMF   VREG  enb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.5 as=0.5 pd=3 ps=3 $ feeds VREG, 10 uA at 3.0 V
XMSG  sgate en  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3 $ holds the shunt off

* ------------------------------------------------------------------------------
* Wire loads (estimates)
* ------------------------------------------------------------------------------
Cw_en  en  VSS 5f
Cw_enb enb VSS 3f
Cw_w1  w1  VSS 1f
Cw_w2  w2  VSS 1f
Cw_sn  sn  VSS 3f
Cw_dd  dd  VSS 1f

.ends nanbgr_startup
