nanbgr model block: supply path of the idle test mux
* ------------------------------------------------------------------------------
* mux_ac.sp: idle mux, AC current into each node it touches
* ------------------------------------------------------------------------------

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/harness.spice
.include core_levels.spice

* Supply through the rail model, selects low
Vsupply vsupply 0 dc {vdd} ac 1
Vvddl   vddl    0 dc {vddl}
Vsel0   sel0    0 dc 0
Vsel1   sel1    0 dc 0
Vsel2   sel2    0 dc 0
Vsel3   sel3    0 dc 0

* Nodes held at the levels of the core run
* Every node's own source impedance, at most about 270 kohm at VPTAT, is far
* below that of the off switches, so a source that holds it reads the current
* that the mux injects.
Vhold_vref  vref  0 dc {level_vref}
Vhold_vreg  vreg  0 dc 2.4
Vhold_vbe   vbe   0 dc {level_vbe}
Vhold_vptat vptat 0 dc {level_vptat}

Xmux vdd 0 vddl tsel0 tsel1 tsel2 tsel3 vref vreg vbe vptat vtest nanbgr_testmux

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
op
ac dec 10 1 1g
wrdata mux_ac.txt i(Vhold_vref) i(Vhold_vreg) i(Vhold_vbe) i(Vhold_vptat) v(vdd)
.endc

.end
