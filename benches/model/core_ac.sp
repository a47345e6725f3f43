nanbgr model block: core rejection of VREG
* ------------------------------------------------------------------------------
* core_ac.sp: the core alone on a held VREG
* ------------------------------------------------------------------------------

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

Vreg VREG 0 dc 2.4 ac 1

* Start-up stand-in
* Pulls 1 uA from pgate until VREF is above 1 V. Released at 0.6 V, the core
* alone settled near VREF = 0.67 V with a tenth of its branch current.
Bkick pgate 0 I = 0.5u*(1 - tanh((v(vref) - 0.9)/0.03))

* VREF is left unloaded: the model puts the divider's own resistance behind
* this transfer, and the load is the user's.
Xcore VREG 0 pgate ngate ngate vref vbe vptat nanbgr_core

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
op
let vref_op = v(vref)
let vsg_op  = v(VREG) - v(pgate)
echo "vref $&vref_op" > core_state.txt
echo "vsg $&vsg_op" >> core_state.txt
ac dec 10 1 1g
wrdata core_ac.txt v(vref)
.endc

.end
