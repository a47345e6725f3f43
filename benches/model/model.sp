nanbgr model: Verilog-A model over temperature and its supply rejection
* ------------------------------------------------------------------------------
* model.sp: the compiled model with its fitted card
* ------------------------------------------------------------------------------

.control
pre_osdi nanbgr.osdi
.endc

.include $SIGNOFF_HEADER
.include model_card.spice

Vsupply vdd  0 dc {vdd} ac 1
Vvddl   vddl 0 dc {vddl}
Vsel0   tsel0 0 dc 0
Vsel1   tsel1 0 dc 0
Vsel2   tsel2 0 dc 0
Vsel3   tsel3 0 dc 0
Cvref   vref  0 2p
Cvtest  vtest 0 20p

Nmodel vdd 0 vddl tsel0 tsel1 tsel2 tsel3 vref vtest nanbgr_model

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
dc temp -40 125 15
wrdata model_temp.txt v(vref)
ac dec 10 1 100meg
wrdata model_ac.txt v(vref) v(vdd)
.endc

.end
