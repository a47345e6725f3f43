Crossings
=========

The sign-off corners leave out crossings that the specification's ranges
allow. Each bench below was run once at each crossing of
signoff/crossings/nanbgr_crossings.toml, on the whole circuit with the
extracted core, by `make crossings`. The figure lines are copied from those
runs' logs by doc/crossings_table.py, which writes this file. A row that the
sign-off configuration holds and that missed or could not be measured at a
crossing is listed after the figures of its corner, and the misses stand in
signoff/pending. Benches with a temperature range (loops and start-up) run at
both temperature ends at every crossing, as in sign-off.

1. ss_hot_3v0: ss, 3.0 V, 125 C
-------------------------------

Each figure line comes from `signoff sim signoff/crossings/nanbgr_crossings.toml BENCH --corner ss_hot_3v0 --samples 0`.

::

    dc ss_hot_3v0: vref=1.1976, vref_error_pct=0.20415, tc_ppm=21.723, line_mv=0.0038
    psrr ss_hot_3v0: psrr_100hz_db=129.89, psrr_100khz_db=72.323, psrr_1mhz_db=59.918
    loop_core ss_hot_3v0 temp=-40: pm_deg=61.874..64.146
    loop_core ss_hot_3v0 temp=125: pm_deg=62.348..64.695
    loop_vreg ss_hot_3v0 temp=-40: pm_deg=69.784..84.977
    loop_vreg ss_hot_3v0 temp=125: pm_deg=70.301..83.426
    startup ss_hot_3v0 temp=-40: settle_us=41.164, vref_peak_pct=0.26247..0.53819
    startup ss_hot_3v0 temp=125: settle_us=31.935, vref_peak_pct=0.38981..0.973
    idle ss_hot_3v0: ivdd_ua=43.762
    ripple ss_hot_3v0: shift_10mhz_mv=0.00052222, shift_30mhz_mv=0.0010598
    testmode ss_hot_3v0: pin_error_mv=0.0010254, vref_shift_mv=0.010863
    prereg ss_hot_3v0: vreg=2.4011, vreg_err_mv=1.1018, ivdd_ua=43.763, ifeed_ua=34.997, ishunt_ua=11.905, vgs_shunt=1.3175, vtail=0.37414, vds_mirror=0.31246, vds_cascode=0.23601, vdsat_mirror=0.14219, vdsat_cascode=0.11047, vreg_low=2.4011, vreg_max=2.4012, vreg_min=2.4011, sat_mirror_mv=170.26, sat_cascode_mv=125.54, line_mv=0.051
    prereg_loop ss_hot_3v0: f_unity=1.9338e+05, ph_unity=-95.362, gain_10hz_db=84.905, f_unity_khz=193.38, pm_deg=84.638, f_unity_pin=1.6341e+05, ph_unity_pin=-116.17, f_unity_pin_khz=163.41, pm_pin_deg=63.831
    prereg_psrr ss_hot_3v0: gain_100hz=-93.553, gain_100khz=-48.425, gain_1mhz=-27.234, psrr_100hz_db=93.553, psrr_100khz_db=48.425, psrr_1mhz_db=27.234, zout_100hz=108.5, zout_100khz=10315, zout_100hz_ohm=108.5, zout_100khz_kohm=10.315
    prereg_tran ss_hot_3v0: vdd_max=3.0496, vdd_min=2.9496, vreg_max=2.4013, vreg_min=2.4009, vreg_avg=2.4011, vreg_early=2.4011, vreg_late=2.4011, vdd_ripple_mv=99.999, vreg_ripple_mv=0.38, vreg_mean=2.4011, vreg_drift_uv=0
    testmux ss_hot_3v0: coupling_100khz_db=-108.76, coupling_1mhz_db=-111.25, coupling_vbe_100khz_db=-127.61, coupling_vptat_100khz_db=-101.37, filter_corner_khz=15.13, filter_drop_mv=0.658, mux_off_current_na=1.59, select_error_vref_mv=0.003, vref_shift_vref_mv=0.004, off_drift_vref_mv=0.10635, leak_vref_na=0.053632, select_error_vreg_mv=0.001, vref_shift_vreg_mv=0.006, off_drift_vreg_mv=0.10646, leak_vreg_na=0.089082, select_error_vbe_mv=0.0004, vref_shift_vbe_mv=0.006, off_drift_vbe_mv=0.10646, leak_vbe_na=0.039431, select_error_vptat_mv=0.0045, vref_shift_vptat_mv=0.006, off_drift_vptat_mv=0.10646, leak_vptat_na=0.03493, vref_shift_off_mv=0.006, vref_shift_logic_off_mv=0, select_error_mv=0.0045, off_drift_mv=0.10646, logic_off_drift_mv=0.42335, logic_off_gate_max_v=3.7349e-05, ramp_pin_max_mv=0.91676 and 7 more

Every sign-off row was met at this crossing.

2. ff_cold_3v0: ff, 3.0 V, -40 C
--------------------------------

Each figure line comes from `signoff sim signoff/crossings/nanbgr_crossings.toml BENCH --corner ff_cold_3v0 --samples 0`.

::

    dc ff_cold_3v0: vref=1.1962, vref_error_pct=0.32233, tc_ppm=21.997, line_mv=0.0072
    psrr ff_cold_3v0: psrr_100hz_db=131.35, psrr_100khz_db=76.024, psrr_1mhz_db=61.033
    loop_core ff_cold_3v0 temp=-40: pm_deg=60.766..63.261
    loop_core ff_cold_3v0 temp=125: pm_deg=63.02..64.107
    loop_vreg ff_cold_3v0 temp=-40: pm_deg=68.169..85.876
    loop_vreg ff_cold_3v0 temp=125: pm_deg=68.402..84.519
    startup ff_cold_3v0 temp=-40: settle_us=41.881, vref_peak_pct=0.42658..0.58704
    startup ff_cold_3v0 temp=125: settle_us=31.341, vref_peak_pct=0.60288..0.83705
    idle ff_cold_3v0: ivdd_ua=28.013
    ripple ff_cold_3v0: shift_10mhz_mv=0.00028757, shift_30mhz_mv=0.00031642
    testmode ff_cold_3v0: pin_error_mv=0.00025518, vref_shift_mv=0.0089105
    prereg ff_cold_3v0: vreg=2.4003, vreg_err_mv=0.27256, ivdd_ua=25.659, ifeed_ua=20.52, ishunt_ua=6.1671, vgs_shunt=1.144, vtail=0.26924, vds_mirror=0.21796, vds_cascode=0.33152, vdsat_mirror=0.078617, vdsat_cascode=0.056792, vreg_low=2.4003, vreg_max=2.4003, vreg_min=2.4003, sat_mirror_mv=139.34, sat_cascode_mv=274.72, line_mv=0.028
    prereg_loop ff_cold_3v0: f_unity=2.0011e+05, ph_unity=-92.877, gain_10hz_db=85.56, f_unity_khz=200.11, pm_deg=87.123, f_unity_pin=1.7166e+05, ph_unity_pin=-113.11, f_unity_pin_khz=171.66, pm_pin_deg=66.889
    prereg_psrr ff_cold_3v0: gain_100hz=-99.41, gain_100khz=-50.744, gain_1mhz=-28.558, psrr_100hz_db=99.41, psrr_100khz_db=50.744, psrr_1mhz_db=28.558, zout_100hz=81.192, zout_100khz=8902.6, zout_100hz_ohm=81.192, zout_100khz_kohm=8.9026
    prereg_tran ff_cold_3v0: vdd_max=3.0497, vdd_min=2.9497, vreg_max=2.4004, vreg_min=2.4001, vreg_avg=2.4003, vreg_early=2.4003, vreg_late=2.4003, vdd_ripple_mv=99.999, vreg_ripple_mv=0.291, vreg_mean=2.4003, vreg_drift_uv=0
    testmux ff_cold_3v0: coupling_100khz_db=-109.38, coupling_1mhz_db=-111.79, coupling_vbe_100khz_db=-128.19, coupling_vptat_100khz_db=-101.94, filter_corner_khz=15.454, filter_drop_mv=0.188, mux_off_current_na=0.209, select_error_vref_mv=0, vref_shift_vref_mv=0, off_drift_vref_mv=0.017, leak_vref_na=0.00059805, select_error_vreg_mv=0, vref_shift_vreg_mv=0, off_drift_vreg_mv=0.0065468, leak_vreg_na=0.0018844, select_error_vbe_mv=0.0001, vref_shift_vbe_mv=0, off_drift_vbe_mv=0.0315, leak_vbe_na=0.0016035, select_error_vptat_mv=0.003, vref_shift_vptat_mv=0, off_drift_vptat_mv=0.0466, leak_vptat_na=0.0019224, vref_shift_off_mv=0, vref_shift_logic_off_mv=0, select_error_mv=0.003, off_drift_mv=0.0466, logic_off_drift_mv=0.024861, logic_off_gate_max_v=2.1615e-05, ramp_pin_max_mv=0.23192 and 7 more

Every sign-off row was met at this crossing.

3. sf_hot_3v0: sf, 3.0 V, 125 C
-------------------------------

Each figure line comes from `signoff sim signoff/crossings/nanbgr_crossings.toml BENCH --corner sf_hot_3v0 --samples 0`.

::

    dc sf_hot_3v0: vref=1.1949, vref_error_pct=0.4639, tc_ppm=23.101, line_mv=0.1041
    psrr sf_hot_3v0: psrr_100hz_db=125.77, psrr_100khz_db=72.291, psrr_1mhz_db=60.143
    loop_core sf_hot_3v0 temp=-40: pm_deg=60.763..63.35
    loop_core sf_hot_3v0 temp=125: pm_deg=62.969..63.888
    loop_vreg sf_hot_3v0 temp=-40: pm_deg=69.722..85.399
    loop_vreg sf_hot_3v0 temp=125: pm_deg=70.237..84.056
    startup sf_hot_3v0 temp=-40: settle_us=43.158, vref_peak_pct=0.42544..0.61479
    startup sf_hot_3v0 temp=125: settle_us=34.877, vref_peak_pct=0.58565..0.83383
    idle sf_hot_3v0: ivdd_ua=43.382
    ripple sf_hot_3v0: shift_10mhz_mv=0.0052528, shift_30mhz_mv=0.0099631
    testmode sf_hot_3v0: pin_error_mv=0.0009955, vref_shift_mv=0.14573
    prereg sf_hot_3v0: vreg=2.4011, vreg_err_mv=1.0735, ivdd_ua=43.993, ifeed_ua=35.182, ishunt_ua=12.157, vgs_shunt=1.2418, vtail=0.43512, vds_mirror=0.32886, vds_cascode=0.21963, vdsat_mirror=0.14261, vdsat_cascode=0.1102, vreg_low=2.4011, vreg_max=2.4011, vreg_min=2.4011, sat_mirror_mv=186.25, sat_cascode_mv=109.44, line_mv=0.046
    prereg_loop sf_hot_3v0: f_unity=1.9703e+05, ph_unity=-94.329, gain_10hz_db=85.052, f_unity_khz=197.03, pm_deg=85.671, f_unity_pin=1.6639e+05, ph_unity_pin=-115.19, f_unity_pin_khz=166.39, pm_pin_deg=64.806
    prereg_psrr sf_hot_3v0: gain_100hz=-92.945, gain_100khz=-48.678, gain_1mhz=-27.379, psrr_100hz_db=92.945, psrr_100khz_db=48.678, psrr_1mhz_db=27.379, zout_100hz=114.89, zout_100khz=9911.9, zout_100hz_ohm=114.89, zout_100khz_kohm=9.9119
    prereg_tran sf_hot_3v0: vdd_max=3.0496, vdd_min=2.9496, vreg_max=2.4013, vreg_min=2.4009, vreg_avg=2.4011, vreg_early=2.4011, vreg_late=2.4011, vdd_ripple_mv=100, vreg_ripple_mv=0.37, vreg_mean=2.4011, vreg_drift_uv=0
    testmux sf_hot_3v0: coupling_100khz_db=-108.78, coupling_1mhz_db=-111.15, coupling_vbe_100khz_db=-127.63, coupling_vptat_100khz_db=-101.39, filter_corner_khz=14.603, filter_drop_mv=8.379, mux_off_current_na=17.512, select_error_vref_mv=0.003, vref_shift_vref_mv=0.097, off_drift_vref_mv=1.8437, leak_vref_na=0.90132, select_error_vreg_mv=0.001, vref_shift_vreg_mv=0.099, off_drift_vreg_mv=1.8438, leak_vreg_na=1.5303, select_error_vbe_mv=0.0004, vref_shift_vbe_mv=0.099, off_drift_vbe_mv=1.8439, leak_vbe_na=0.65196, select_error_vptat_mv=0.0044, vref_shift_vptat_mv=0.099, off_drift_vptat_mv=1.8439, leak_vptat_na=0.57305, vref_shift_off_mv=0.099, vref_shift_logic_off_mv=0.009, select_error_mv=0.0044, off_drift_mv=1.8439, logic_off_drift_mv=7.0686, logic_off_gate_max_v=3.6676e-05, ramp_pin_max_mv=8.4504 and 7 more

Every sign-off row was met at this crossing.

4. fs_cold_5v5: fs, 5.5 V, -40 C
--------------------------------

Each figure line comes from `signoff sim signoff/crossings/nanbgr_crossings.toml BENCH --corner fs_cold_5v5 --samples 0`.

::

    dc fs_cold_5v5: vref=1.1978, vref_error_pct=0.26684, tc_ppm=26.032, line_mv=0.008
    psrr fs_cold_5v5: psrr_100hz_db=131.1, psrr_100khz_db=77.677, psrr_1mhz_db=61.609
    loop_core fs_cold_5v5 temp=-40: pm_deg=61.823..64.365
    loop_core fs_cold_5v5 temp=125: pm_deg=64.044..66.986
    loop_vreg fs_cold_5v5 temp=-40: pm_deg=63.599..85.899
    loop_vreg fs_cold_5v5 temp=125: pm_deg=62.435..84.478
    startup fs_cold_5v5 temp=-40: settle_us=38.008..40.415, vref_peak_pct=0.25782..1.7201
    startup fs_cold_5v5 temp=125: settle_us=29.334..30.881, vref_peak_pct=0.23081..2.2731
    idle fs_cold_5v5: ivdd_ua=31.482
    ripple fs_cold_5v5: shift_10mhz_mv=3.9187e-05, shift_30mhz_mv=0.00010576
    testmode fs_cold_5v5: pin_error_mv=0.00018477, vref_shift_mv=8.2045
    prereg fs_cold_5v5: vreg=2.4004, vreg_err_mv=0.37734, ivdd_ua=25.803, ifeed_ua=20.616, ishunt_ua=6.2337, vgs_shunt=1.222, vtail=0.20956, vds_mirror=0.20535, vds_cascode=0.34404, vdsat_mirror=0.078336, vdsat_cascode=0.056902, vreg_low=2.4004, vreg_max=2.4004, vreg_min=2.4003, sat_mirror_mv=127.01, sat_cascode_mv=287.14, line_mv=0.043
    prereg_loop fs_cold_5v5: f_unity=1.96e+05, ph_unity=-93.319, gain_10hz_db=84.787, f_unity_khz=196, pm_deg=86.681, f_unity_pin=1.6866e+05, ph_unity_pin=-113.4, f_unity_pin_khz=168.66, pm_pin_deg=66.6
    prereg_psrr fs_cold_5v5: gain_100hz=-93.954, gain_100khz=-49.669, gain_1mhz=-29.537, psrr_100hz_db=93.954, psrr_100khz_db=49.669, psrr_1mhz_db=29.537, zout_100hz=77.975, zout_100khz=9125.3, zout_100hz_ohm=77.975, zout_100khz_kohm=9.1252
    prereg_tran fs_cold_5v5: vdd_max=5.5497, vdd_min=5.4497, vreg_max=2.4005, vreg_min=2.4002, vreg_avg=2.4004, vreg_early=2.4004, vreg_late=2.4004, vdd_ripple_mv=99.999, vreg_ripple_mv=0.329, vreg_mean=2.4004, vreg_drift_uv=0
    testmux fs_cold_5v5: coupling_100khz_db=-110.7, coupling_1mhz_db=-113.17, coupling_vbe_100khz_db=-129.35, coupling_vptat_100khz_db=-103.05, filter_corner_khz=15.993, filter_drop_mv=0.39, mux_off_current_na=0.44523, select_error_vref_mv=0.002, vref_shift_vref_mv=0.002, off_drift_vref_mv=0.049, leak_vref_na=0.0030987, select_error_vreg_mv=0, vref_shift_vreg_mv=0, off_drift_vreg_mv=0.022, leak_vreg_na=0.0007084, select_error_vbe_mv=0.0003, vref_shift_vbe_mv=0, off_drift_vbe_mv=0.0794, leak_vbe_na=0.0041304, select_error_vptat_mv=0.0067, vref_shift_vptat_mv=0, off_drift_vptat_mv=0.1015, leak_vptat_na=0.004477, vref_shift_off_mv=0, vref_shift_logic_off_mv=0, select_error_mv=0.0067, off_drift_mv=0.1015, logic_off_drift_mv=0.048464, logic_off_gate_max_v=1.8161e-05, ramp_pin_max_mv=0.38497 and 7 more

Missed or not measured at this crossing:

- row testmode_shift, missed on the schematic: 8.20453 mV (at most 1) at fs_cold_5v5

5. ss_cold_5v5: ss, 5.5 V, -40 C, VDDL 1.62 V
---------------------------------------------

Each figure line comes from `signoff sim signoff/crossings/nanbgr_crossings.toml BENCH --corner ss_cold_5v5 --samples 0`.

::

    dc ss_cold_5v5: vref=1.1975, vref_error_pct=0.20376, tc_ppm=21.703, line_mv=0.0082
    psrr ss_cold_5v5: psrr_100hz_db=131.26, psrr_100khz_db=78.012, psrr_1mhz_db=62.111
    loop_core ss_cold_5v5 temp=-40: pm_deg=61.849..64.34
    loop_core ss_cold_5v5 temp=125: pm_deg=64.814..64.883
    loop_vreg ss_cold_5v5 temp=-40: pm_deg=63.201..85.444
    loop_vreg ss_cold_5v5 temp=125: pm_deg=62.166..83.923
    startup ss_cold_5v5 temp=-40: settle_us=39.474..41.164, vref_peak_pct=0.26247..1.2715
    startup ss_cold_5v5 temp=125: settle_us=30.157..31.935, vref_peak_pct=0.25173..0.973
    idle ss_cold_5v5: ivdd_ua=31.391
    ripple ss_cold_5v5: shift_10mhz_mv=0.00017818, shift_30mhz_mv=0.00035575
    testmode ss_cold_5v5: pin_error_mv=6.9108e-05, vref_shift_mv=0.0033198
    prereg ss_cold_5v5: vreg=2.4007, vreg_err_mv=0.71372, ivdd_ua=25.721, ifeed_ua=20.589, ishunt_ua=6.1277, vgs_shunt=1.193, vtail=0.23215, vds_mirror=0.1809, vds_cascode=0.36815, vdsat_mirror=0.080038, vdsat_cascode=0.058061, vreg_low=2.4007, vreg_max=2.4007, vreg_min=2.4007, sat_mirror_mv=100.87, sat_cascode_mv=310.09, line_mv=0.042
    prereg_loop ss_cold_5v5: f_unity=1.9595e+05, ph_unity=-94.304, gain_10hz_db=84.907, f_unity_khz=195.95, pm_deg=85.696, f_unity_pin=1.6829e+05, ph_unity_pin=-114.37, f_unity_pin_khz=168.29, pm_pin_deg=65.629
    prereg_psrr ss_cold_5v5: gain_100hz=-96.532, gain_100khz=-50.765, gain_1mhz=-29.428, psrr_100hz_db=96.532, psrr_100khz_db=50.765, psrr_1mhz_db=29.428, zout_100hz=79.552, zout_100khz=9251.6, zout_100hz_ohm=79.552, zout_100khz_kohm=9.2516
    prereg_tran ss_cold_5v5: vdd_max=5.5497, vdd_min=5.4497, vreg_max=2.4009, vreg_min=2.4006, vreg_avg=2.4007, vreg_early=2.4007, vreg_late=2.4007, vdd_ripple_mv=99.999, vreg_ripple_mv=0.29, vreg_mean=2.4007, vreg_drift_uv=0
    testmux ss_cold_5v5: coupling_100khz_db=-109.53, coupling_1mhz_db=-112.1, coupling_vbe_100khz_db=-128.19, coupling_vptat_100khz_db=-101.9, filter_corner_khz=16.531, filter_drop_mv=0.317, mux_off_current_na=0.38027, select_error_vref_mv=0.002, vref_shift_vref_mv=0.002, off_drift_vref_mv=0.05, leak_vref_na=0.0030978, select_error_vreg_mv=0, vref_shift_vreg_mv=0, off_drift_vreg_mv=0.025, leak_vreg_na=0.0007049, select_error_vbe_mv=0.0003, vref_shift_vbe_mv=0, off_drift_vbe_mv=0.0798, leak_vbe_na=0.0041292, select_error_vptat_mv=0.0067, vref_shift_vptat_mv=0, off_drift_vptat_mv=0.1033, leak_vptat_na=0.0044775, vref_shift_off_mv=0, vref_shift_logic_off_mv=0, select_error_mv=0.0067, off_drift_mv=0.1033, logic_off_drift_mv=0.048899, logic_off_gate_max_v=1.4524e-05, ramp_pin_max_mv=0.42353 and 7 more

Every sign-off row was met at this crossing.

6. ss_cold_low_rc: ss, 3.0 V, -40 C, low R and C
------------------------------------------------

Each figure line comes from `signoff sim signoff/crossings/nanbgr_crossings.toml BENCH --corner ss_cold_low_rc --samples 0`.

::

    dc ss_cold_low_rc: vref=1.1971, vref_error_pct=0.23887, tc_ppm=22.218, line_mv=0.0079
    psrr ss_cold_low_rc: psrr_100hz_db=132.89, psrr_100khz_db=79.206, psrr_1mhz_db=59.799
    loop_core ss_cold_low_rc temp=-40: pm_deg=59.761..62.172
    loop_core ss_cold_low_rc temp=125: pm_deg=60.253..63.306
    loop_vreg ss_cold_low_rc temp=-40: pm_deg=68.97..83.03
    loop_vreg ss_cold_low_rc temp=125: pm_deg=69.956..81.41
    startup ss_cold_low_rc temp=-40: settle_us=34.6, vref_peak_pct=0.30379..0.87413
    startup ss_cold_low_rc temp=125: settle_us=27.185, vref_peak_pct=0.49276..2.467
    idle ss_cold_low_rc: ivdd_ua=33.106
    ripple ss_cold_low_rc: shift_10mhz_mv=0.00027187, shift_30mhz_mv=0.00011426
    testmode ss_cold_low_rc: pin_error_mv=0.00036717, vref_shift_mv=0.010209
    prereg ss_cold_low_rc: vreg=2.4007, vreg_err_mv=0.66262, ivdd_ua=25.452, ifeed_ua=20.361, ishunt_ua=5.4986, vgs_shunt=1.177, vtail=0.23214, vds_mirror=0.15815, vds_cascode=0.39094, vdsat_mirror=0.080222, vdsat_cascode=0.057647, vreg_low=2.4007, vreg_max=2.4007, vreg_min=2.4007, sat_mirror_mv=77.927, sat_cascode_mv=333.29, line_mv=0.033
    prereg_loop ss_cold_low_rc: f_unity=2.1656e+05, ph_unity=-98.988, gain_10hz_db=84.125, f_unity_khz=216.56, pm_deg=81.012, f_unity_pin=1.8138e+05, ph_unity_pin=-120.06, f_unity_pin_khz=181.38, pm_pin_deg=59.941
    prereg_psrr ss_cold_low_rc: gain_100hz=-95.548, gain_100khz=-49.553, gain_1mhz=-26.836, psrr_100hz_db=95.547, psrr_100khz_db=49.553, psrr_1mhz_db=26.836, zout_100hz=84.292, zout_100khz=8940.6, zout_100hz_ohm=84.292, zout_100khz_kohm=8.9406
    prereg_tran ss_cold_low_rc: vdd_max=3.0497, vdd_min=2.9497, vreg_max=2.4008, vreg_min=2.4005, vreg_avg=2.4007, vreg_early=2.4007, vreg_late=2.4007, vdd_ripple_mv=99.999, vreg_ripple_mv=0.334, vreg_mean=2.4007, vreg_drift_uv=0
    testmux ss_cold_low_rc: coupling_100khz_db=-105.81, coupling_1mhz_db=-109.17, coupling_vbe_100khz_db=-124.64, coupling_vptat_100khz_db=-98.397, filter_corner_khz=21.877, filter_drop_mv=0.057, mux_off_current_na=0.094893, select_error_vref_mv=0, vref_shift_vref_mv=0, off_drift_vref_mv=0.014, leak_vref_na=0.00059808, select_error_vreg_mv=0, vref_shift_vreg_mv=0, off_drift_vreg_mv=0.0066622, leak_vreg_na=0.0018018, select_error_vbe_mv=0.0001, vref_shift_vbe_mv=0, off_drift_vbe_mv=0.026, leak_vbe_na=0.0016009, select_error_vptat_mv=0.003, vref_shift_vptat_mv=0, off_drift_vptat_mv=0.0413, leak_vptat_na=0.00192, vref_shift_off_mv=0, vref_shift_logic_off_mv=0, select_error_mv=0.003, off_drift_mv=0.0413, logic_off_drift_mv=0.024689, logic_off_gate_max_v=2.246e-05, ramp_pin_max_mv=0.24704 and 7 more

Every sign-off row was met at this crossing.

7. ff_hot_high_rc: ff, 5.5 V, 125 C, high R and C
-------------------------------------------------

Each figure line comes from `signoff sim signoff/crossings/nanbgr_crossings.toml BENCH --corner ff_hot_high_rc --samples 0`.

::

    dc ff_hot_high_rc: vref=1.1965, vref_error_pct=0.28855, tc_ppm=22.349, line_mv=0.0525
    psrr ff_hot_high_rc: psrr_100hz_db=120.77, psrr_100khz_db=69.583, psrr_1mhz_db=62.534
    loop_core ff_hot_high_rc temp=-40: the post of bench loop_core exited with 1: measure loop_core: build/crossings/loop_core.ff_hot_high_rc/spec/loop_core/ff_hot_high_rc_temp_-40/loop_pin_v.txt with loop_pin_i.txt: no crossing: |T| = 0.0334382 is below 1 at the first point, 1 Hz; see build/crossings/loop_core.ff_hot_high_rc/spec/loop_core/ff_hot_high_rc_temp_-40/post.log
    loop_core ff_hot_high_rc temp=125: pm_deg=63.475..65.936
    loop_vreg ff_hot_high_rc temp=-40: pm_deg=66.843..87.695
    loop_vreg ff_hot_high_rc temp=125: pm_deg=65.516..86.525
    startup ff_hot_high_rc temp=-40: settle_us=47.838..49.946, vref_peak_pct=0.21767..0.57281
    startup ff_hot_high_rc temp=125: settle_us=35.19..36.608, vref_peak_pct=0.33702..0.59913
    idle ff_hot_high_rc: ivdd_ua=40.026
    ripple ff_hot_high_rc: shift_10mhz_mv=0.0015869, shift_30mhz_mv=0.0031579
    testmode ff_hot_high_rc: pin_error_mv=0.0002913, vref_shift_mv=0.08081
    prereg ff_hot_high_rc: vreg=2.4006, vreg_err_mv=0.5912, ivdd_ua=44.377, ifeed_ua=35.483, ishunt_ua=12.788, vgs_shunt=1.2837, vtail=0.41197, vds_mirror=0.40131, vds_cascode=0.1477, vdsat_mirror=0.13947, vdsat_cascode=0.10997, vreg_low=2.4006, vreg_max=2.4006, vreg_min=2.4005, sat_mirror_mv=261.84, sat_cascode_mv=37.729, line_mv=0.087
    prereg_loop ff_hot_high_rc: f_unity=1.7919e+05, ph_unity=-88.925, gain_10hz_db=84.41, f_unity_khz=179.19, pm_deg=91.075, f_unity_pin=1.5432e+05, ph_unity_pin=-109.03, f_unity_pin_khz=154.32, pm_pin_deg=70.973
    prereg_psrr ff_hot_high_rc: gain_100hz=-87.933, gain_100khz=-46.476, gain_1mhz=-30.007, psrr_100hz_db=87.933, psrr_100khz_db=46.476, psrr_1mhz_db=30.007, zout_100hz=107.42, zout_100khz=10301, zout_100hz_ohm=107.42, zout_100khz_kohm=10.301
    prereg_tran ff_hot_high_rc: vdd_max=5.5496, vdd_min=5.4496, vreg_max=2.4008, vreg_min=2.4003, vreg_avg=2.4006, vreg_early=2.4006, vreg_late=2.4006, vdd_ripple_mv=99.999, vreg_ripple_mv=0.475, vreg_mean=2.4006, vreg_drift_uv=0
    testmux ff_hot_high_rc: coupling_100khz_db=-113.4, coupling_1mhz_db=-114.3, coupling_vbe_100khz_db=-132.05, coupling_vptat_100khz_db=-105.76, filter_corner_khz=11.062, filter_drop_mv=10.896, mux_off_current_na=19.339, select_error_vref_mv=0.001, vref_shift_vref_mv=0.039, off_drift_vref_mv=0.74562, leak_vref_na=0.36122, select_error_vreg_mv=0, vref_shift_vreg_mv=0.04, off_drift_vreg_mv=0.74572, leak_vreg_na=0.62522, select_error_vbe_mv=0.0001, vref_shift_vbe_mv=0.04, off_drift_vbe_mv=0.74576, leak_vbe_na=0.25755, select_error_vptat_mv=0.0009, vref_shift_vptat_mv=0.04, off_drift_vptat_mv=0.74576, leak_vptat_na=0.2249, vref_shift_off_mv=0.04, vref_shift_logic_off_mv=0.002, select_error_mv=0.001, off_drift_mv=0.74576, logic_off_drift_mv=2.9322, logic_off_gate_max_v=2.9499e-05, ramp_pin_max_mv=3.715 and 7 more

Missed or not measured at this crossing:

- row core_phase_margin, not measured: 1 of 2 runs gave no value: at ff_hot_high_rc temp=-40, the post of bench loop_core exited with 1: measure loop_core: build/crossings/loop_core.ff_hot_high_rc/spec/loop_core/ff_hot_high_rc_temp_-40/loop_pin_v.txt with loop_pin_i.txt: no crossing: |T| = 0.0334382 is below 1 at the first point, 1 Hz; see build/crossings/loop_core.ff_hot_high_rc/spec/loop_core/ff_hot_high_rc_temp_-40/post.log
