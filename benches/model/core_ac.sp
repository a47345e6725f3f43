nanbgr model block: core rejection of VREG and its response to injected current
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
Xcore VREG 0 pgate ngate ngate vref vbe vptat dp nanbgr_core

* Injection into the nodes that the test mux touches
Iinject_vref  0 vref  dc 0 ac 0
Iinject_vbe   0 vbe   dc 0 ac 0
Iinject_vptat 0 vptat dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
op
let vref_op = v(vref)
let vsg_op  = v(VREG) - v(pgate)
let vbe_op  = v(vbe)
let vptat_op = v(vptat)
echo "vref $&vref_op" > core_state.txt
echo "vsg $&vsg_op" >> core_state.txt
echo ".param level_vref = $&vref_op" > core_levels.spice
echo ".param level_vbe = $&vbe_op" >> core_levels.spice
echo ".param level_vptat = $&vptat_op" >> core_levels.spice

* VREG to VREF
ac dec 10 1 1g
wrdata core_ac.txt v(vref)

* VREF per ampere into each node
alter Vreg acmag = 0
alter Iinject_vref acmag = 1
ac dec 10 1 1g
wrdata core_inject_vref.txt v(vref)
alter Iinject_vref acmag = 0
alter Iinject_vbe acmag = 1
ac dec 10 1 1g
wrdata core_inject_vbe.txt v(vref)
alter Iinject_vbe acmag = 0
alter Iinject_vptat acmag = 1
ac dec 10 1 1g
wrdata core_inject_vptat.txt v(vref)
.endc

.end
