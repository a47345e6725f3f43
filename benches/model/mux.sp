nanbgr model block: test mux on-resistance
* ------------------------------------------------------------------------------
* mux.sp: one mux per select, pin 1 mV above the node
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

Vpin0 pin0 vref  dc 1m ac 1
Vpin1 pin1 vreg  dc 1m ac 1
Vpin2 pin2 vbe   dc 1m ac 1
Vpin3 pin3 vptat dc 1m ac 1

Xmux0 VDD 0 VDDL VDDL 0    0    0    vref vreg vbe vptat pin0 nanbgr_testmux
Xmux1 VDD 0 VDDL 0    VDDL 0    0    vref vreg vbe vptat pin1 nanbgr_testmux
Xmux2 VDD 0 VDDL 0    0    VDDL 0    vref vreg vbe vptat pin2 nanbgr_testmux
Xmux3 VDD 0 VDDL 0    0    0    VDDL vref vreg vbe vptat pin3 nanbgr_testmux

.control
option numdgt=9
* The slope comes from a small-signal run at 1 Hz. Two operating points 1 mV
* apart differed by more than the switch's current at ff, 125 C, where the
* off gates leak.
op
ac lin 1 1 1
let ron_vref  = 1/real(i(Vpin0))
let ron_vreg  = 1/real(i(Vpin1))
let ron_vbe   = 1/real(i(Vpin2))
let ron_vptat = 1/real(i(Vpin3))
echo "vref $&ron_vref" > mux_ron.txt
echo "vreg $&ron_vreg" >> mux_ron.txt
echo "vbe $&ron_vbe" >> mux_ron.txt
echo "vptat $&ron_vptat" >> mux_ron.txt
.endc

.end
