nanbgr model block: test mux on-resistance
* ------------------------------------------------------------------------------
* mux.sp: one mux per select, pin stepped from 1 to 2 mV above the node
* ------------------------------------------------------------------------------

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

Vsupply VDD  0 dc {vdd}
Vvddl   VDDL 0 dc {vddl}

* Node stand-ins at their working levels
Vvref  vref  0 dc 1.2
Vvreg  vreg  0 dc 2.4
Vvbe   vbe   0 dc 0.6
Vvptat vptat 0 dc 0.54

Vpin0 pin0 vref  dc 1m
Vpin1 pin1 vreg  dc 1m
Vpin2 pin2 vbe   dc 1m
Vpin3 pin3 vptat dc 1m

Xmux0 VDD 0 VDDL VDDL 0    0    0    vref vreg vbe vptat pin0 nanbgr_testmux
Xmux1 VDD 0 VDDL 0    VDDL 0    0    vref vreg vbe vptat pin1 nanbgr_testmux
Xmux2 VDD 0 VDDL 0    0    VDDL 0    vref vreg vbe vptat pin2 nanbgr_testmux
Xmux3 VDD 0 VDDL 0    0    0    VDDL vref vreg vbe vptat pin3 nanbgr_testmux

.control
option numdgt=9
* The step takes out the leakage that the off gates add at the pin.
op
let low0 = i(Vpin0)
let low1 = i(Vpin1)
let low2 = i(Vpin2)
let low3 = i(Vpin3)
alter Vpin0 dc = 2m
alter Vpin1 dc = 2m
alter Vpin2 dc = 2m
alter Vpin3 dc = 2m
op
let ron_vref  = 1m/(i(Vpin0) - op1.low0)
let ron_vreg  = 1m/(i(Vpin1) - op1.low1)
let ron_vbe   = 1m/(i(Vpin2) - op1.low2)
let ron_vptat = 1m/(i(Vpin3) - op1.low3)
echo "vref $&ron_vref" > mux_ron.txt
echo "vreg $&ron_vreg" >> mux_ron.txt
echo "vbe $&ron_vbe" >> mux_ron.txt
echo "vptat $&ron_vptat" >> mux_ron.txt
.endc

.end
