* ------------------------------------------------------------------------------
* nanbgr_shunt_ota.spice: NMOS-input five-transistor VREG shunt OTA
* ------------------------------------------------------------------------------

.subckt nanbgr_shunt_ota VREG VSS vtap vref sgate nbias

* ------------------------------------------------------------------------------
* Tail and input pair
* ------------------------------------------------------------------------------
* vtap drives the diode side, so sgate rises with VREG. Each input is drawn as
* two halves in an ABBA row.
XMtail1     tail           nbias          VSS            VSS  sky130_fd_pr__nfet_g5v0d10v5 w=20   l=2    nf=1 ad=10   as=10   pd=41   ps=41   $ nbias unit, weak inversion
XMtail2     tail           nbias          VSS            VSS  sky130_fd_pr__nfet_g5v0d10v5 w=20   l=2    nf=1 ad=10   as=10   pd=41   ps=41   $ nbias unit, weak inversion
XMinp_a     mirror         vtap           tail           VSS  sky130_fd_pr__nfet_g5v0d10v5 w=10   l=2    nf=1 ad=5    as=5    pd=21   ps=21   $ weak inversion, tail headroom
XMinp_b     mirror         vtap           tail           VSS  sky130_fd_pr__nfet_g5v0d10v5 w=10   l=2    nf=1 ad=5    as=5    pd=21   ps=21   $ second half, outer end
XMinn_a     sgate          vref           tail           VSS  sky130_fd_pr__nfet_g5v0d10v5 w=10   l=2    nf=1 ad=5    as=5    pd=21   ps=21   $ matched to XMinp_a
XMinn_b     sgate          vref           tail           VSS  sky130_fd_pr__nfet_g5v0d10v5 w=10   l=2    nf=1 ad=5    as=5    pd=21   ps=21   $ matched to XMinp_b

* ------------------------------------------------------------------------------
* Mirror load
* ------------------------------------------------------------------------------
* Each side is drawn as two halves in an ABBA row.
XMload_a    mirror         mirror         VREG           VREG sky130_fd_pr__pfet_g5v0d10v5 w=2    l=8    nf=1 ad=1    as=1    pd=5    ps=5    $ long L, gain and match
XMload_b    mirror         mirror         VREG           VREG sky130_fd_pr__pfet_g5v0d10v5 w=2    l=8    nf=1 ad=1    as=1    pd=5    ps=5    $ second half, outer end
XMout_a     sgate          mirror         VREG           VREG sky130_fd_pr__pfet_g5v0d10v5 w=2    l=8    nf=1 ad=1    as=1    pd=5    ps=5    $ matched to XMload_a
XMout_b     sgate          mirror         VREG           VREG sky130_fd_pr__pfet_g5v0d10v5 w=2    l=8    nf=1 ad=1    as=1    pd=5    ps=5    $ matched to XMload_b

.ends nanbgr_shunt_ota
