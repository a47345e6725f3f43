nanbgr testmode: VREF shift and pin voltage in each test setting, controller driven
* ------------------------------------------------------------------------------
* testmode.sp: every select through the controller, pin precharged low, then high
* ------------------------------------------------------------------------------

.include $ROOT/spice/nanbgr.spice
.include $ROOT/benches/wire_loads.spice
.include $ROOT/benches/harness.spice
.param vdd=5.0 vddl=1.8

Vsupply vsupply 0 dc {vdd} sin({vdd} 50m 100k)

* Phases of one pass, in us: off 0, wrong key 100, VREF 150, VREG 300, VBE 450,
* VPTAT 600, swap from VREF to VREG 750, long frame 900, VDDL absent with a
* frame under reset 950 to 1050. The pass with the pin precharged low runs
* first and the one precharged to VDD from 1050 us, in one transient, because
* the Icarus engine of d_cosim cannot be started a second time in one ngspice
* process.
*
* Each phase opens with the tester precharging the pin for 4 us, and its frame
* starts 1 us after the precharge switch has opened. A select lands about
* 2.9 us into its frame and is dropped by a one-bit frame 3.4 us before the
* phase ends, so each select is held 140 us. In the swap phase VREF is selected
* at 759 us, VREG takes over at 808.5 us after an all-low break of runt tck
* edges, and rst_n drops VREG at 897.5 us in the middle of a frame.
Vvddl vddl 0 pwl(0 {vddl} 950u {vddl} 951u 0 1050u 0 1051u {vddl} 2000u {vddl} 2001u 0)

* Tester
* tck runs at 10 MHz in bursts around each frame, and tdi, ten and rst_n
* change on its falling edge. The pins are PWL sources, because a d_source
* gives unknown levels once the operating point is taken by a transient.
.include $ROOT/benches/testmode_tester.spice

* Controller in Icarus, its selects driven at VDDL levels
asense [tck tdi ten rst_n] [ctck ctdi cten crst_n] sense
.model sense adc_bridge(in_low={vddl/2} in_high={vddl/2} rise_delay=0.1n fall_delay=0.1n)
acontrol [ctck ctdi cten crst_n] [csel0 csel1 csel2 csel3] controller
.model controller d_cosim simulation="ivlng" sim_args=["controller.vvp"] delay=0.5n
adrive [csel0 csel1 csel2 csel3] [sel0 sel1 sel2 sel3] drive
.model drive dac_bridge(out_low=0 out_high={vddl} t_rise=2n t_fall=2n)

* Tester precharge, closed for 4 us at each phase start
Vpre  vpre  0 pwl(0 0 1050u 0 1050.002u {vdd})
Vpctl pctl  0 pwl(0 1 5u 1 5.002u 0
+ 101u 0 101.002u 1 105u 1 105.002u 0
+ 151u 0 151.002u 1 155u 1 155.002u 0
+ 301u 0 301.002u 1 305u 1 305.002u 0
+ 451u 0 451.002u 1 455u 1 455.002u 0
+ 601u 0 601.002u 1 605u 1 605.002u 0
+ 751u 0 751.002u 1 755u 1 755.002u 0
+ 901u 0 901.002u 1 905u 1 905.002u 0
+ 951u 0 951.002u 1 955u 1 955.002u 0
+ 1049.998u 0 1050u 1) r=0
Spre  vtest vpre pctl 0 precharge
.model precharge sw vt=0.5 vh=0.1 ron=100 roff=1e13

Xdut vdd 0 vddl tsel0 tsel1 tsel2 tsel3 vref vtest ngate ngate sgate sgate nanbgr_loaded

.save v(vref) v(xdut.vreg) i(vsupply) v(vtest) v(xdut.vbe) v(xdut.vptat) v(vpre)
.save v(tsel0) v(tsel1) v(tsel2) v(tsel3) v(tck) v(rst_n) v(vdd)
.save v(xdut.xsplit.xmux.en_vref) v(xdut.xsplit.xmux.enb_vref) v(xdut.xsplit.xmux.en_vreg) v(xdut.xsplit.xmux.enb_vreg)
.save v(xdut.xsplit.xmux.en_vbe) v(xdut.xsplit.xmux.enb_vbe) v(xdut.xsplit.xmux.en_vptat) v(xdut.xsplit.xmux.enb_vptat)

.control
set wr_singlescale
set wr_vecnames

* Controller compiled into the run folder
* ngspice lower-cases the d_cosim arguments, so the file gets a plain name.
shell rm -f controller.vvp
shell iverilog -g2012 -o controller.vvp $ROOT/benches/testmode_controller.sv $ROOT/rtl/nanbgr_testctl.sv

tran 50n 2100u 0 200n

* Split at 1050 us into the two passes
let split = 1050u
let first = floor(length(time) * (1 - mean(time gt split)) + 0.5) - 1
let last = length(time) - 1
let precharge_low = v(vpre)[0]
let precharge_high = v(vpre)[last]
set first = "$&first"
set last = "$&last"
set split = "$&split"
set plot_run = $curplot

foreach level 0 1
  set pass = low
  set range = "0, $first"
  set offset = 0
  set precharge = "$&precharge_low"
  if $level = 1
    set pass = high
    set range = "$first, $last"
    set offset = $split
    set precharge = "$&precharge_high"
  end
  setplot new
  let time  = {$plot_run}.time[$range] - $offset
  let vref  = {$plot_run}.v(vref)[$range]
  let vreg  = {$plot_run}.v(xdut.vreg)[$range]
  let isup  = {$plot_run}.i(vsupply)[$range]
  let vtest = {$plot_run}.v(vtest)[$range]
  let vbe   = {$plot_run}.v(xdut.vbe)[$range]
  let vptat = {$plot_run}.v(xdut.vptat)[$range]
  let tsel0 = {$plot_run}.v(tsel0)[$range]
  let tsel1 = {$plot_run}.v(tsel1)[$range]
  let tsel2 = {$plot_run}.v(tsel2)[$range]
  let tsel3 = {$plot_run}.v(tsel3)[$range]
  let vdd       = {$plot_run}.v(vdd)[$range]
  let en_vref   = {$plot_run}.v(xdut.xsplit.xmux.en_vref)[$range]
  let enb_vref  = {$plot_run}.v(xdut.xsplit.xmux.enb_vref)[$range]
  let en_vreg   = {$plot_run}.v(xdut.xsplit.xmux.en_vreg)[$range]
  let enb_vreg  = {$plot_run}.v(xdut.xsplit.xmux.enb_vreg)[$range]
  let en_vbe    = {$plot_run}.v(xdut.xsplit.xmux.en_vbe)[$range]
  let enb_vbe   = {$plot_run}.v(xdut.xsplit.xmux.enb_vbe)[$range]
  let en_vptat  = {$plot_run}.v(xdut.xsplit.xmux.en_vptat)[$range]
  let enb_vptat = {$plot_run}.v(xdut.xsplit.xmux.enb_vptat)[$range]
  setscale time
  wrdata testmode_{$pass}.txt vref vreg isup vtest vbe vptat tsel0 tsel1 tsel2 tsel3
  wrdata testmode_gates_{$pass}.txt vdd en_vref enb_vref en_vreg enb_vreg en_vbe enb_vbe en_vptat enb_vptat
  echo "$pass off      0   100  none  $precharge" >> phases.txt
  echo "$pass wrongkey 100 150  none  $precharge" >> phases.txt
  echo "$pass vref     150 296  vref  $precharge" >> phases.txt
  echo "$pass vreg     300 446  vreg  $precharge" >> phases.txt
  echo "$pass vbe      450 596  vbe   $precharge" >> phases.txt
  echo "$pass vptat    600 746  vptat $precharge" >> phases.txt
  echo "$pass swap     750 896  vreg  $precharge" >> phases.txt
  echo "$pass long     900 950  none  $precharge" >> phases.txt
  echo "$pass vddl0    950 1050 none  $precharge" >> phases.txt
  setplot $plot_run
end
.endc

.end
