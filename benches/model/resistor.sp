nanbgr model block: core resistor units over temperature
* ------------------------------------------------------------------------------
* resistor.sp: short and long res_high_po_0p69 units
* ------------------------------------------------------------------------------

.include $SIGNOFF_HEADER

* Each unit carries its current in the core: the short unit that of R2, the
* long unit that of R5.
Ishort 0 short dc 2u
Ilong  0 long  dc 0.23u
XRshort short 0 0 sky130_fd_pr__res_high_po_0p69 l=13.1
XRlong  long  0 0 sky130_fd_pr__res_high_po_0p69 l=231.7

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
dc temp -40 125 5
let r_short = v(short)/2u
let r_long  = v(long)/0.23u
wrdata resistor_temp.txt r_short r_long
.endc

.end
