* ------------------------------------------------------------------------------
* nanbgr_core_ota.spice: PMOS-input OTA that balances the PNP branches
* ------------------------------------------------------------------------------

.subckt nanbgr_core_ota VREG VSS inp inn out pbias dp

* Tail
XMT1 tail pbias VREG VREG sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 nf=1 ad=50 as=50 pd=201 ps=201 $ wide: Vdsat near 0.1 V at ss, -40 C
XMT2 tail pbias VREG VREG sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 nf=1 ad=50 as=50 pd=201 ps=201 $ second unit, 2x the pbias diode

* Input pair, cross-quad of four 800 um2 units
XM1A dp  inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=80 l=10 nf=1 ad=40 as=40 pd=161 ps=161 $ 1600 um2 a side: the pair leads the VREF sigma
XM1B dp  inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=80 l=10 nf=1 ad=40 as=40 pd=161 ps=161 $ second XM1 unit, diagonal
XM2A out inn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=80 l=10 nf=1 ad=40 as=40 pd=161 ps=161 $ matched to XM1A
XM2B out inn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=80 l=10 nf=1 ad=40 as=40 pd=161 ps=161 $ matched to XM1B

* Load: each side two 20 um devices in series, 400 um2 and gm_n/gm_p under 0.3
XM3A dp dp dps VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 nf=1 ad=5 as=5 pd=21 ps=21 $ upper half of the diode
XM3B dps dp VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 nf=1 ad=5 as=5 pd=21 ps=21 $ lower half of the diode
XM4A out dp ops VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 nf=1 ad=5 as=5 pd=21 ps=21 $ matched to XM3A
XM4B ops dp VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 nf=1 ad=5 as=5 pd=21 ps=21 $ matched to XM3B

.ends nanbgr_core_ota
