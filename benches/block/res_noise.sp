nanbgr res_noise: thermal noise of one res_high_po unit
* ------------------------------------------------------------------------------
* res_noise.sp: one poly unit against sqrt(4kTR)
* ------------------------------------------------------------------------------
* One short unit of the core's resistor array. Its noise is read open-circuit,
* and its resistance from a second, equal unit with 1 V across it.

.options sparse

Vin    in    0 dc 0 ac 1
Xunit  in    out 0 sky130_fd_pr__res_high_po_0p69 l=13.1 $ the core's short unit
Vprobe probe 0 dc 1
Xcopy  probe 0   0 sky130_fd_pr__res_high_po_0p69 l=13.1 $ same unit, for its resistance

* Device temperature in kelvin, as a node voltage
Btk tk 0 v = temper + 273.15

.control
set sqrnoise
op
let ohm = 1 / abs(i(vprobe))
let thermal = 4 * 1.380649e-23 * v(tk) * ohm
set ohm_value = "$&ohm"
set thermal_value = "$&thermal"

noise v(out) vin dec 10 1 1meg
setplot noise1
let low = onoise_spectrum[0]
let high = onoise_spectrum[length(onoise_spectrum) - 1]
let resistance_kohm = $ohm_value / 1e3
let thermal_nv = sqrt($thermal_value) * 1e9
let density_1hz_nv = sqrt(low) * 1e9
let density_1mhz_nv = sqrt(high) * 1e9
let ratio = low / $thermal_value
echo "resistance_kohm = $&resistance_kohm"
echo "thermal_nv = $&thermal_nv"
echo "density_1hz_nv = $&density_1hz_nv"
echo "density_1mhz_nv = $&density_1mhz_nv"
echo "power_ratio = $&ratio"
.endc

.end
