* ------------------------------------------------------------------------------
* nanbgr_level_shifter.spice: ratioed VDDL-to-VDD select shifter
* ------------------------------------------------------------------------------

.subckt nanbgr_level_shifter VDD VDDF VSS VDDL in en enb

* Weak load
* The load is always on, so x sits at VDD and the select is off whenever the
* pull-down is off. Three long devices in series limit the test-mode current.
* The load is still off in a fast VDD ramp, so XCU carries x up with VDD
* until the load conducts.
XPL1 load1 VSS VDD   VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20  nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ long L, 1.4 uA at 5 V
XPL2 load2 VSS load1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20  nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ long L, 1.4 uA at 5 V
XPL3 x     VSS load2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20  nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ long L, 1.4 uA at 5 V
XCU  VDD   x     sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, several times the rest of x

* Pull-down gated by the logic rail
* The lower device takes its gate from VDDL, so no select can pull x down
* while the logic rail is absent, whatever level in carries.
XNI  x     in   foot  VSS sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5 nf=1 ad=1    as=1    pd=5    ps=5    $ switches from 1.03 V at ss, -40 C, 5.5 V
XNE  foot  VDDL VSS   VSS sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5 nf=1 ad=1    as=1    pd=5    ps=5    $ same as XNI

* NMOS gate drive
* The weak PMOS puts the trip point near one VTH, so the weak load need lift x
* only about 1 V to turn the gate off.
XP1  en    x    VDD   VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2   nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ weak, low trip point
XN1  en    x    VSS   VSS sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.5  as=0.5  pd=3    ps=3    $ strong, low trip point

* PMOS gate drive from the filtered rail
* Below one VTH of VDD neither XP2 nor the filtered rail can hold enb up, so
* XCB carries enb up with VDD. Once XP2 conducts it swamps the ripple on XCB.
XP2  enb   en   VDDF  VDDF sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum, drives one small gate
XN2  enb   en   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum, drives one small gate
XCB  VDD   enb  sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 32 fF, several times the rest of enb

.ends nanbgr_level_shifter
