* ------------------------------------------------------------------------------
* nanbgr_shunt_ota.spice: NMOS-input five-transistor VREG shunt OTA
* ------------------------------------------------------------------------------

.subckt nanbgr_shunt_ota VREG VSS vtap vref sgate nbias

* ------------------------------------------------------------------------------
* Tail and input pair
* ------------------------------------------------------------------------------
* vtap drives the diode side, so sgate rises with VREG.
XMtail1     tail           nbias          VSS            VSS  sky130_fd_pr__nfet_g5v0d10v5 w=20   l=2    nf=1 ad=10   as=10   pd=41   ps=41   $ nbias unit, weak inversion
XMtail2     tail           nbias          VSS            VSS  sky130_fd_pr__nfet_g5v0d10v5 w=20   l=2    nf=1 ad=10   as=10   pd=41   ps=41   $ nbias unit, weak inversion
XMinp       mirror         vtap           tail           VSS  sky130_fd_pr__nfet_g5v0d10v5 w=20   l=2    nf=1 ad=10   as=10   pd=41   ps=41   $ weak inversion, tail headroom
XMinn       sgate          vref           tail           VSS  sky130_fd_pr__nfet_g5v0d10v5 w=20   l=2    nf=1 ad=10   as=10   pd=41   ps=41   $ weak inversion, tail headroom

* ------------------------------------------------------------------------------
* Mirror load
* ------------------------------------------------------------------------------
XMload      mirror         mirror         VREG           VREG sky130_fd_pr__pfet_g5v0d10v5 w=4    l=8    nf=1 ad=2    as=2    pd=9    ps=9    $ long L, gain and match
XMout       sgate          mirror         VREG           VREG sky130_fd_pr__pfet_g5v0d10v5 w=4    l=8    nf=1 ad=2    as=2    pd=9    ps=9    $ long L, gain and match

* ------------------------------------------------------------------------------
* Wire loads (estimates)
* ------------------------------------------------------------------------------
Cw_tail           tail           VSS 3f
Cw_mirror         mirror         VSS 3f

.ends nanbgr_shunt_ota
