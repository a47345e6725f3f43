nanbgr mismatch: VREF sensitivity to each matched device
* ------------------------------------------------------------------------------
* mismatch.sp: VREF sigma by matched group, from sensitivities
* ------------------------------------------------------------------------------
* Each device is offset by a small step, one at a time, and the VREF change is
* scaled to the kit's one-sigma mismatch of that device: VTH for MOS
* (12 mV um pfet, 8.2 mV um nfet, over sqrt(W L)), sheet resistance for
* res_high_po (2.06 % um) and IS for the W3p40L3p40 unit (0.216 %). Units of
* one resistor share a sensitivity, so one unit is stepped and scaled by the
* square root of their count. Head resistance and PNP beta mismatch are left
* out.

.include $ROOT/spice/nanbgr.spice
.include $ROOT/benches/wire_loads.spice
.include $ROOT/benches/harness.spice
.param vdd=5.0 vddl=1.8

Vsupply vsupply 0 dc {vdd}
Vvddl   vddl    0 dc {vddl}
Vsel0   sel0    0 dc 0
Vsel1   sel1    0 dc 0
Vsel2   sel2    0 dc 0
Vsel3   sel3    0 dc 0

Xdut vdd 0 vddl tsel0 tsel1 tsel2 tsel3 vref vtest ngate ngate sgate sgate nanbgr_loaded

.control
* The first operating point is plot op1, the reference of every step
op
let vref_op = v(vref)
echo "vref = $&vref_op"
set total = 0

* MOS groups: prefix, device, sigma of VTH
set pfet = msky130_fd_pr__pfet_g5v0d10v5
set nfet = msky130_fd_pr__nfet_g5v0d10v5

set group = 0
foreach dev xm1a xm1b xm2a xm2b
  alter @m.xdut.xsplit.xcore.xota.{$dev}.{$pfet}[delvto] = 1m
  op
  let c = (v(vref) - op1.v(vref)) / 1m * 12m / sqrt(80 * 10)
  let g = $group + c * c
  set group = $&g
  alter @m.xdut.xsplit.xcore.xota.{$dev}.{$pfet}[delvto] = 0
end
let g = sqrt($group) * 1e3
echo "ota_pair_mv = $&g"
let t = $total + $group
set total = $&t

set group = 0
foreach dev xm3a xm3b xm4a xm4b
  alter @m.xdut.xsplit.xcore.xota.{$dev}.{$nfet}[delvto] = 1m
  op
  let c = (v(vref) - op1.v(vref)) / 1m * 8.2m / sqrt(10 * 20)
  let g = $group + c * c
  set group = $&g
  alter @m.xdut.xsplit.xcore.xota.{$dev}.{$nfet}[delvto] = 0
end
let g = sqrt($group) * 1e3
echo "ota_load_mv = $&g"
let t = $total + $group
set total = $&t

set group = 0
foreach dev xmt1 xmt2
  alter @m.xdut.xsplit.xcore.xota.{$dev}.{$pfet}[delvto] = 1m
  op
  let c = (v(vref) - op1.v(vref)) / 1m * 12m / sqrt(100 * 4)
  let g = $group + c * c
  set group = $&g
  alter @m.xdut.xsplit.xcore.xota.{$dev}.{$pfet}[delvto] = 0
end
let g = sqrt($group) * 1e3
echo "ota_tail_mv = $&g"
let t = $total + $group
set total = $&t

set group = 0
foreach dev xma_1 xma_2 xmb_1 xmb_2 xmc1_1 xmc1_2 xmc2_1 xmc2_2 xmd_1 xmd_2 xme_1 xme_2 xmpd_1 xmpd_2
  alter @m.xdut.xsplit.xcore.{$dev}.{$pfet}[delvto] = 1m
  op
  let c = (v(vref) - op1.v(vref)) / 1m * 12m / sqrt(15 * 20)
  let g = $group + c * c
  set group = $&g
  alter @m.xdut.xsplit.xcore.{$dev}.{$pfet}[delvto] = 0
end
let g = sqrt($group) * 1e3
echo "mirror_mv = $&g"
let t = $total + $group
set total = $&t

set group = 0
foreach dev xmac_1 xmac_2 xmbc_1 xmbc_2 xmc1c_1 xmc1c_2 xmc2c_1 xmc2c_2 xmdc_1 xmdc_2
  alter @m.xdut.xsplit.xcore.{$dev}.{$pfet}[delvto] = 1m
  op
  let c = (v(vref) - op1.v(vref)) / 1m * 12m / sqrt(15 * 4)
  let g = $group + c * c
  set group = $&g
  alter @m.xdut.xsplit.xcore.{$dev}.{$pfet}[delvto] = 0
end
let g = sqrt($group) * 1e3
echo "cascode_mv = $&g"
let t = $total + $group
set total = $&t

set group = 0
foreach dev xmls1 xmls2 xmls3 xmls4
  alter @m.xdut.xsplit.xcore.{$dev}.{$nfet}[delvto] = 1m
  op
  let c = (v(vref) - op1.v(vref)) / 1m * 8.2m / sqrt(10 * 20)
  let g = $group + c * c
  set group = $&g
  alter @m.xdut.xsplit.xcore.{$dev}.{$nfet}[delvto] = 0
end
let g = sqrt($group) * 1e3
echo "level_shift_mv = $&g"
let t = $total + $group
set total = $&t

* Bias devices, each with its own area
set group = 0
alter @m.xdut.xsplit.xcore.xmpc.{$pfet}[delvto] = 1m
op
let c = (v(vref) - op1.v(vref)) / 1m * 12m / sqrt(4 * 20)
let g = $group + c * c
set group = $&g
alter @m.xdut.xsplit.xcore.xmpc.{$pfet}[delvto] = 0
alter @m.xdut.xsplit.xcore.xmpb.{$pfet}[delvto] = 1m
op
let c = (v(vref) - op1.v(vref)) / 1m * 12m / sqrt(100 * 4)
let g = $group + c * c
set group = $&g
alter @m.xdut.xsplit.xcore.xmpb.{$pfet}[delvto] = 0
foreach dev xmnb xmnc xmnp
  alter @m.xdut.xsplit.xcore.{$dev}.{$nfet}[delvto] = 1m
  op
  let c = (v(vref) - op1.v(vref)) / 1m * 8.2m / sqrt(2 * 8)
  let g = $group + c * c
  set group = $&g
  alter @m.xdut.xsplit.xcore.{$dev}.{$nfet}[delvto] = 0
end
let g = sqrt($group) * 1e3
echo "bias_mv = $&g"
let t = $total + $group
set total = $&t

* Resistors: body of one unit a resistor, 1 % step
* The body length is given in um, because the kit's scale applies to alter too.
let length = @r.xdut.xsplit.xcore.xr2_1.x0.rbody[l] * 1e6
set length = $&length
alter @r.xdut.xsplit.xcore.xr2_1.x0.rbody[l] = $length * 1.01
op
let g = abs(v(vref) - op1.v(vref)) / 0.01 * 0.0206 / sqrt(0.69 * 13.1) * sqrt(4)
let t = $total + g * g
let g = g * 1e3
echo "r2_mv = $&g"
set total = $&t
alter @r.xdut.xsplit.xcore.xr2_1.x0.rbody[l] = $length

let length = @r.xdut.xsplit.xcore.xr3_1.x0.rbody[l] * 1e6
set length = $&length
alter @r.xdut.xsplit.xcore.xr3_1.x0.rbody[l] = $length * 1.01
op
let g = abs(v(vref) - op1.v(vref)) / 0.01 * 0.0206 / sqrt(0.69 * 13.1) * sqrt(19)
let t = $total + g * g
let g = g * 1e3
echo "r3_mv = $&g"
set total = $&t
alter @r.xdut.xsplit.xcore.xr3_1.x0.rbody[l] = $length

let length = @r.xdut.xsplit.xcore.xr4.x0.rbody[l] * 1e6
set length = $&length
alter @r.xdut.xsplit.xcore.xr4.x0.rbody[l] = $length * 1.01
op
let g = abs(v(vref) - op1.v(vref)) / 0.01 * 0.0206 / sqrt(0.69 * 13.1) * sqrt(1)
let t = $total + g * g
let g = g * 1e3
echo "r4_mv = $&g"
set total = $&t
alter @r.xdut.xsplit.xcore.xr4.x0.rbody[l] = $length

let length = @r.xdut.xsplit.xcore.xr5_1.x0.rbody[l] * 1e6
set length = $&length
alter @r.xdut.xsplit.xcore.xr5_1.x0.rbody[l] = $length * 1.01
op
let g = abs(v(vref) - op1.v(vref)) / 0.01 * 0.0206 / sqrt(0.69 * 231.7) * sqrt(48)
let t = $total + g * g
let g = g * 1e3
echo "r5_mv = $&g"
set total = $&t
alter @r.xdut.xsplit.xcore.xr5_1.x0.rbody[l] = $length

* PNPs: IS of one unit, 1 % step
alter @q.xdut.xsplit.xcore.xq0.qsky130_fd_pr__pnp_05v5_w3p40l3p40[area] = 1.01
op
let g = abs(v(vref) - op1.v(vref)) / 0.01 * 0.00216 * sqrt(1)
let t = $total + g * g
let g = g * 1e3
echo "q0_mv = $&g"
set total = $&t
alter @q.xdut.xsplit.xcore.xq0.qsky130_fd_pr__pnp_05v5_w3p40l3p40[area] = 1

alter @q.xdut.xsplit.xcore.xq1a.qsky130_fd_pr__pnp_05v5_w3p40l3p40[area] = 1.01
op
let g = abs(v(vref) - op1.v(vref)) / 0.01 * 0.00216 * sqrt(8)
let t = $total + g * g
let g = g * 1e3
echo "q1_mv = $&g"
set total = $&t
alter @q.xdut.xsplit.xcore.xq1a.qsky130_fd_pr__pnp_05v5_w3p40l3p40[area] = 1

alter @q.xdut.xsplit.xcore.xq2.qsky130_fd_pr__pnp_05v5_w3p40l3p40[area] = 1.01
op
let g = abs(v(vref) - op1.v(vref)) / 0.01 * 0.00216 * sqrt(1)
let t = $total + g * g
let g = g * 1e3
echo "q2_mv = $&g"
set total = $&t
alter @q.xdut.xsplit.xcore.xq2.qsky130_fd_pr__pnp_05v5_w3p40l3p40[area] = 1

let g = sqrt($total) * 1e3
echo "total_mv = $&g"
.endc

.end
