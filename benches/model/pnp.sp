nanbgr model block: PNP unit and eight units in parallel over temperature
* ------------------------------------------------------------------------------
* pnp.sp: emitter-fed PNPs, VBE and terminal currents
* ------------------------------------------------------------------------------

.include $SIGNOFF_HEADER

* ------------------------------------------------------------------------------
* One unit at seven emitter currents
* ------------------------------------------------------------------------------
* Base and collector return through their own 0 V sources, so each current is
* read apart. The range covers Q1 per unit (0.2 uA) to Q2 (5 uA) at both ends.
Ie1 0 e1 dc 0.125u
Ie2 0 e2 dc 0.25u
Ie3 0 e3 dc 0.5u
Ie4 0 e4 dc 1u
Ie5 0 e5 dc 2u
Ie6 0 e6 dc 4u
Ie7 0 e7 dc 8u
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 0
Vc4 c4 0 0
Vc5 c5 0 0
Vc6 c6 0 0
Vc7 c7 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0
Vb5 b5 0 0
Vb6 b6 0 0
Vb7 b7 0 0
XQ1 c1 b1 e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2 c2 b2 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ3 c3 b3 e3 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ4 c4 b4 e4 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ5 c5 b5 e5 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ6 c6 b6 e6 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ7 c7 b7 e7 sky130_fd_pr__pnp_05v5_W3p40L3p40

* ------------------------------------------------------------------------------
* Eight units in parallel at 2 uA
* ------------------------------------------------------------------------------
Ie8  0 e8 dc 2u
Vc8  c8 0 0
Vb8  b8 0 0
XQ8A c8 b8 e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8B c8 b8 e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8C c8 b8 e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8D c8 b8 e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8E c8 b8 e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8F c8 b8 e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8G c8 b8 e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8H c8 b8 e8 sky130_fd_pr__pnp_05v5_W3p40L3p40

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
dc temp -40 125 5
wrdata pnp_temp.txt v(e1) v(e2) v(e3) v(e4) v(e5) v(e6) v(e7) v(e8) i(vc1) i(vc2) i(vc3) i(vc4) i(vc5) i(vc6) i(vc7) i(vc8) i(vb1) i(vb2) i(vb3) i(vb4) i(vb5) i(vb6) i(vb7) i(vb8)
.endc

.end
