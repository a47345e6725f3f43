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

The logic rail may come up before VDD. The startup bench ramps VDD with
VDDL already at its corner value and every select low, at every sign-off
corner. The vddl_first block bench adds the case of a select held high while
VDD is absent and then ramps, and section 10 lists it at the sign-off corners
and at every crossing.
The testmux block bench ramps VDD with VDDL at 0 V and drops and restores
VDDL with VDD up, and the testmode bench ends with VDDL absent.

1. ss_hot_3v0: ss, 3.0 V, 125 C
-------------------------------

Each figure line comes from `signoff sim signoff/crossings/nanbgr_crossings.toml BENCH --corner ss_hot_3v0 --samples 0`.

::

    dc ss_hot_3v0: vref=1.1976, vref_error_pct=0.20417, tc_ppm=21.724, line_mv=0.0037
    psrr ss_hot_3v0: psrr_100hz_db=129.9, psrr_100khz_db=72.115, psrr_1mhz_db=59.958
    loop_core ss_hot_3v0 temp=-40: pm_deg=61.945..64.139
    loop_core ss_hot_3v0 temp=125: pm_deg=62.885..64.793
    loop_vreg ss_hot_3v0 temp=-40: pm_deg=69.808..84.977
    loop_vreg ss_hot_3v0 temp=125: pm_deg=70.251..83.413
    startup ss_hot_3v0 temp=-40: settle_us=33.883, vref_peak_pct=0.44941..0.78758
    startup ss_hot_3v0 temp=125: settle_us=26.187, vref_peak_pct=0.19483..0.93681
    idle ss_hot_3v0: ivdd_ua=43.613
    ripple ss_hot_3v0: shift_10mhz_mv=0.00054165, shift_30mhz_mv=0.001078
    testmode ss_hot_3v0: pin_error_mv=0.0010232, vref_shift_mv=0.010968
    model ss_hot_3v0: vref_error_mv=0.87708, psrr_100hz_db=130.05, psrr_100khz_db=73.906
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
    psrr ff_cold_3v0: psrr_100hz_db=131.36, psrr_100khz_db=75.642, psrr_1mhz_db=61
    loop_core ff_cold_3v0 temp=-40: pm_deg=60.634..63.396
    loop_core ff_cold_3v0 temp=125: pm_deg=62.202..64.833
    loop_vreg ff_cold_3v0 temp=-40: pm_deg=68.158..85.877
    loop_vreg ff_cold_3v0 temp=125: pm_deg=68.409..84.487
    startup ff_cold_3v0 temp=-40: settle_us=34.372, vref_peak_pct=0.26766..0.54944
    startup ff_cold_3v0 temp=125: settle_us=25.549, vref_peak_pct=0.43087..0.90271
    idle ff_cold_3v0: ivdd_ua=27.728
    ripple ff_cold_3v0: shift_10mhz_mv=0.0002921, shift_30mhz_mv=0.00031203
    testmode ff_cold_3v0: pin_error_mv=0.00026334, vref_shift_mv=0.01206
    model ff_cold_3v0: vref_error_mv=0.43424, psrr_100hz_db=131.41, psrr_100khz_db=76.657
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

    dc sf_hot_3v0: vref=1.1949, vref_error_pct=0.4639, tc_ppm=23.101, line_mv=0.1043
    psrr sf_hot_3v0: psrr_100hz_db=125.78, psrr_100khz_db=72.048, psrr_1mhz_db=60.179
    loop_core sf_hot_3v0 temp=-40: pm_deg=61.017..63.444
    loop_core sf_hot_3v0 temp=125: pm_deg=61.467..65.243
    loop_vreg sf_hot_3v0 temp=-40: pm_deg=69.72..85.401
    loop_vreg sf_hot_3v0 temp=125: pm_deg=70.199..84.02
    startup sf_hot_3v0 temp=-40: settle_us=35.908, vref_peak_pct=0.29325..0.40644
    startup sf_hot_3v0 temp=125: settle_us=26.87, vref_peak_pct=0.40269..0.81672
    idle sf_hot_3v0: ivdd_ua=43.225
    ripple sf_hot_3v0: shift_10mhz_mv=0.0052781, shift_30mhz_mv=0.010026
    testmode sf_hot_3v0: pin_error_mv=0.00099533, vref_shift_mv=0.1649
    model sf_hot_3v0: vref_error_mv=0.57048, psrr_100hz_db=125.87, psrr_100khz_db=73.995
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

    dc fs_cold_5v5: vref=1.1978, vref_error_pct=0.26684, tc_ppm=26.032, line_mv=0.0081
    psrr fs_cold_5v5: psrr_100hz_db=132.8, psrr_100khz_db=75.737, psrr_1mhz_db=61.756
    loop_core fs_cold_5v5 temp=-40: pm_deg=62.028..64.225
    loop_core fs_cold_5v5 temp=125: pm_deg=64.431..66.571
    loop_vreg fs_cold_5v5 temp=-40: pm_deg=63.572..86.008
    loop_vreg fs_cold_5v5 temp=125: pm_deg=62.452..84.482
    startup fs_cold_5v5 temp=-40: settle_us=27.315..32.697, vref_peak_pct=0.29175..5.0335
    startup fs_cold_5v5 temp=125: settle_us=20.535..25.2, vref_peak_pct=0.21072..3.5998
    idle fs_cold_5v5: ivdd_ua=30.357
    ripple fs_cold_5v5: shift_10mhz_mv=5.739e-05, shift_30mhz_mv=8.243e-05
    testmode fs_cold_5v5: pin_error_mv=0.000101, vref_shift_mv=0.014532
    model fs_cold_5v5: vref_error_mv=1.5507, psrr_100hz_db=131.33, psrr_100khz_db=75.656
    prereg fs_cold_5v5: vreg=2.4004, vreg_err_mv=0.37734, ivdd_ua=25.803, ifeed_ua=20.616, ishunt_ua=6.2337, vgs_shunt=1.222, vtail=0.20956, vds_mirror=0.20535, vds_cascode=0.34404, vdsat_mirror=0.078336, vdsat_cascode=0.056902, vreg_low=2.4004, vreg_max=2.4004, vreg_min=2.4003, sat_mirror_mv=127.01, sat_cascode_mv=287.14, line_mv=0.043
    prereg_loop fs_cold_5v5: f_unity=1.96e+05, ph_unity=-93.319, gain_10hz_db=84.787, f_unity_khz=196, pm_deg=86.681, f_unity_pin=1.6866e+05, ph_unity_pin=-113.4, f_unity_pin_khz=168.66, pm_pin_deg=66.6
    prereg_psrr fs_cold_5v5: gain_100hz=-93.954, gain_100khz=-49.669, gain_1mhz=-29.537, psrr_100hz_db=93.954, psrr_100khz_db=49.669, psrr_1mhz_db=29.537, zout_100hz=77.975, zout_100khz=9125.3, zout_100hz_ohm=77.975, zout_100khz_kohm=9.1252
    prereg_tran fs_cold_5v5: vdd_max=5.5497, vdd_min=5.4497, vreg_max=2.4005, vreg_min=2.4002, vreg_avg=2.4004, vreg_early=2.4004, vreg_late=2.4004, vdd_ripple_mv=99.999, vreg_ripple_mv=0.329, vreg_mean=2.4004, vreg_drift_uv=0
    testmux fs_cold_5v5: coupling_100khz_db=-110.7, coupling_1mhz_db=-113.17, coupling_vbe_100khz_db=-129.35, coupling_vptat_100khz_db=-103.05, filter_corner_khz=15.993, filter_drop_mv=0.39, mux_off_current_na=0.44523, select_error_vref_mv=0.002, vref_shift_vref_mv=0.002, off_drift_vref_mv=0.049, leak_vref_na=0.0030987, select_error_vreg_mv=0, vref_shift_vreg_mv=0, off_drift_vreg_mv=0.022, leak_vreg_na=0.0007084, select_error_vbe_mv=0.0003, vref_shift_vbe_mv=0, off_drift_vbe_mv=0.0794, leak_vbe_na=0.0041304, select_error_vptat_mv=0.0067, vref_shift_vptat_mv=0, off_drift_vptat_mv=0.1015, leak_vptat_na=0.004477, vref_shift_off_mv=0, vref_shift_logic_off_mv=0, select_error_mv=0.0067, off_drift_mv=0.1015, logic_off_drift_mv=0.048464, logic_off_gate_max_v=1.8161e-05, ramp_pin_max_mv=0.38497 and 7 more

Every sign-off row was met at this crossing.

5. ss_cold_5v5: ss, 5.5 V, -40 C, VDDL 1.62 V
---------------------------------------------

Each figure line comes from `signoff sim signoff/crossings/nanbgr_crossings.toml BENCH --corner ss_cold_5v5 --samples 0`.

::

    dc ss_cold_5v5: vref=1.1975, vref_error_pct=0.20376, tc_ppm=21.703, line_mv=0.0084
    psrr ss_cold_5v5: psrr_100hz_db=131.27, psrr_100khz_db=76.771, psrr_1mhz_db=62.145
    loop_core ss_cold_5v5 temp=-40: pm_deg=62.489..64.977
    loop_core ss_cold_5v5 temp=125: pm_deg=62.697..64.917
    loop_vreg ss_cold_5v5 temp=-40: pm_deg=63.221..85.492
    loop_vreg ss_cold_5v5 temp=125: pm_deg=62.207..83.905
    startup ss_cold_5v5 temp=-40: settle_us=28.631..33.883, vref_peak_pct=0.44941..4.0431
    startup ss_cold_5v5 temp=125: settle_us=20.863..26.187, vref_peak_pct=0.19483..5.0825
    idle ss_cold_5v5: ivdd_ua=30.418
    ripple ss_cold_5v5: shift_10mhz_mv=0.00016552, shift_30mhz_mv=0.00038403
    testmode ss_cold_5v5: pin_error_mv=9.2581e-05, vref_shift_mv=0.012304
    model ss_cold_5v5: vref_error_mv=0.87608, psrr_100hz_db=131.39, psrr_100khz_db=76.884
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
    psrr ss_cold_low_rc: psrr_100hz_db=132.92, psrr_100khz_db=78.829, psrr_1mhz_db=59.78
    loop_core ss_cold_low_rc temp=-40: pm_deg=59.984..62.535
    loop_core ss_cold_low_rc temp=125: pm_deg=61.656..63.165
    loop_vreg ss_cold_low_rc temp=-40: pm_deg=68.964..83.035
    loop_vreg ss_cold_low_rc temp=125: pm_deg=69.971..81.407
    startup ss_cold_low_rc temp=-40: settle_us=29.112, vref_peak_pct=0.091474..0.99763
    startup ss_cold_low_rc temp=125: settle_us=22.766, vref_peak_pct=0.20919..1.9583
    idle ss_cold_low_rc: ivdd_ua=32.883
    ripple ss_cold_low_rc: shift_10mhz_mv=0.0002726, shift_30mhz_mv=8.9685e-05
    testmode ss_cold_low_rc: pin_error_mv=0.00038487, vref_shift_mv=0.013706
    model ss_cold_low_rc: vref_error_mv=0.96235, psrr_100hz_db=132.82, psrr_100khz_db=76.578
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

    dc ff_hot_high_rc: vref=1.1965, vref_error_pct=0.28855, tc_ppm=22.349, line_mv=0.0526
    psrr ff_hot_high_rc: psrr_100hz_db=120.82, psrr_100khz_db=68.799, psrr_1mhz_db=62.502
    loop_core ff_hot_high_rc temp=-40: pm_deg=62.881..65.601
    loop_core ff_hot_high_rc temp=125: pm_deg=65.824..65.874
    loop_vreg ff_hot_high_rc temp=-40: pm_deg=66.898..87.883
    loop_vreg ff_hot_high_rc temp=125: pm_deg=65.467..86.499
    startup ff_hot_high_rc temp=-40: settle_us=35.481..40.31, vref_peak_pct=0.1916..1.1106
    startup ff_hot_high_rc temp=125: settle_us=25.804..29.373, vref_peak_pct=0.30836..0.60761
    idle ff_hot_high_rc: ivdd_ua=39.286
    ripple ff_hot_high_rc: shift_10mhz_mv=0.0015861, shift_30mhz_mv=0.0031559
    testmode ff_hot_high_rc: pin_error_mv=0.0003097, vref_shift_mv=0.085718
    model ff_hot_high_rc: vref_error_mv=0.39363, psrr_100hz_db=120.97, psrr_100khz_db=71.192
    prereg ff_hot_high_rc: vreg=2.4006, vreg_err_mv=0.5912, ivdd_ua=44.377, ifeed_ua=35.483, ishunt_ua=12.788, vgs_shunt=1.2837, vtail=0.41197, vds_mirror=0.40131, vds_cascode=0.1477, vdsat_mirror=0.13947, vdsat_cascode=0.10997, vreg_low=2.4006, vreg_max=2.4006, vreg_min=2.4005, sat_mirror_mv=261.84, sat_cascode_mv=37.729, line_mv=0.087
    prereg_loop ff_hot_high_rc: f_unity=1.7919e+05, ph_unity=-88.925, gain_10hz_db=84.41, f_unity_khz=179.19, pm_deg=91.075, f_unity_pin=1.5432e+05, ph_unity_pin=-109.03, f_unity_pin_khz=154.32, pm_pin_deg=70.973
    prereg_psrr ff_hot_high_rc: gain_100hz=-87.933, gain_100khz=-46.476, gain_1mhz=-30.007, psrr_100hz_db=87.933, psrr_100khz_db=46.476, psrr_1mhz_db=30.007, zout_100hz=107.42, zout_100khz=10301, zout_100hz_ohm=107.42, zout_100khz_kohm=10.301
    prereg_tran ff_hot_high_rc: vdd_max=5.5496, vdd_min=5.4496, vreg_max=2.4008, vreg_min=2.4003, vreg_avg=2.4006, vreg_early=2.4006, vreg_late=2.4006, vdd_ripple_mv=99.999, vreg_ripple_mv=0.475, vreg_mean=2.4006, vreg_drift_uv=0
    testmux ff_hot_high_rc: coupling_100khz_db=-113.4, coupling_1mhz_db=-114.3, coupling_vbe_100khz_db=-132.05, coupling_vptat_100khz_db=-105.76, filter_corner_khz=11.062, filter_drop_mv=10.896, mux_off_current_na=19.339, select_error_vref_mv=0.001, vref_shift_vref_mv=0.039, off_drift_vref_mv=0.74562, leak_vref_na=0.36122, select_error_vreg_mv=0, vref_shift_vreg_mv=0.04, off_drift_vreg_mv=0.74572, leak_vreg_na=0.62522, select_error_vbe_mv=0.0001, vref_shift_vbe_mv=0.04, off_drift_vbe_mv=0.74576, leak_vbe_na=0.25755, select_error_vptat_mv=0.0009, vref_shift_vptat_mv=0.04, off_drift_vptat_mv=0.74576, leak_vptat_na=0.2249, vref_shift_off_mv=0.04, vref_shift_logic_off_mv=0.002, select_error_mv=0.001, off_drift_mv=0.74576, logic_off_drift_mv=2.9322, logic_off_gate_max_v=2.9499e-05, ramp_pin_max_mv=3.715 and 7 more

Every sign-off row was met at this crossing.

8. tt_cold_high_rc: tt, 3.0 V, -40 C, high R and C
--------------------------------------------------

Each figure line comes from `signoff sim signoff/crossings/nanbgr_crossings.toml BENCH --corner tt_cold_high_rc --samples 0`.

::

    dc tt_cold_high_rc: vref=1.1974, vref_error_pct=0.2254, tc_ppm=22.022, line_mv=0.0096
    psrr tt_cold_high_rc: psrr_100hz_db=130.91, psrr_100khz_db=73.536, psrr_1mhz_db=62.211
    loop_core tt_cold_high_rc temp=-40: pm_deg=63.02..65.444
    loop_core tt_cold_high_rc temp=125: pm_deg=64.909..66.162
    loop_vreg tt_cold_high_rc temp=-40: pm_deg=70.411..86.897
    loop_vreg tt_cold_high_rc temp=125: pm_deg=70.343..85.478
    startup tt_cold_high_rc temp=-40: settle_us=39.932, vref_peak_pct=0.11192..0.45505
    startup tt_cold_high_rc temp=125: settle_us=29.608, vref_peak_pct=0.22549..0.34645
    idle tt_cold_high_rc: ivdd_ua=24.782
    ripple tt_cold_high_rc: shift_10mhz_mv=0.00072894, shift_30mhz_mv=0.001074
    testmode tt_cold_high_rc: pin_error_mv=0.00035325, vref_shift_mv=0.016648
    model tt_cold_high_rc: vref_error_mv=0.61214, psrr_100hz_db=130.44, psrr_100khz_db=75.631
    prereg tt_cold_high_rc: vreg=2.4005, vreg_err_mv=0.50506, ivdd_ua=25.617, ifeed_ua=20.457, ishunt_ua=6.2843, vgs_shunt=1.1718, vtail=0.25067, vds_mirror=0.22148, vds_cascode=0.32776, vdsat_mirror=0.079192, vdsat_cascode=0.057829, vreg_low=2.4005, vreg_max=2.4005, vreg_min=2.4005, sat_mirror_mv=142.29, sat_cascode_mv=269.93, line_mv=0.027
    prereg_loop tt_cold_high_rc: f_unity=1.788e+05, ph_unity=-89.979, gain_10hz_db=84.852, f_unity_khz=178.8, pm_deg=90.021, f_unity_pin=1.5616e+05, ph_unity_pin=-109.15, f_unity_pin_khz=156.16, pm_pin_deg=70.847
    prereg_psrr tt_cold_high_rc: gain_100hz=-100.31, gain_100khz=-50.094, gain_1mhz=-29.358, psrr_100hz_db=100.31, psrr_100khz_db=50.094, psrr_1mhz_db=29.358, zout_100hz=79.468, zout_100khz=9669, zout_100hz_ohm=79.468, zout_100khz_kohm=9.669
    prereg_tran tt_cold_high_rc: vdd_max=3.0497, vdd_min=2.9497, vreg_max=2.4007, vreg_min=2.4003, vreg_avg=2.4005, vreg_early=2.4005, vreg_late=2.4005, vdd_ripple_mv=100, vreg_ripple_mv=0.314, vreg_mean=2.4005, vreg_drift_uv=0
    testmux tt_cold_high_rc: coupling_100khz_db=-110.78, coupling_1mhz_db=-112.25, coupling_vbe_100khz_db=-129.6, coupling_vptat_100khz_db=-103.35, filter_corner_khz=12.549, filter_drop_mv=0.36, mux_off_current_na=0.34654, select_error_vref_mv=0, vref_shift_vref_mv=0, off_drift_vref_mv=0.016, leak_vref_na=0.0005979, select_error_vreg_mv=0, vref_shift_vreg_mv=0, off_drift_vreg_mv=0.0064111, leak_vreg_na=0.0018085, select_error_vbe_mv=0.0001, vref_shift_vbe_mv=0, off_drift_vbe_mv=0.029, leak_vbe_na=0.0016068, select_error_vptat_mv=0.003, vref_shift_vptat_mv=0, off_drift_vptat_mv=0.044, leak_vptat_na=0.0019256, vref_shift_off_mv=0, vref_shift_logic_off_mv=0, select_error_mv=0.003, off_drift_mv=0.044, logic_off_drift_mv=0.024501, logic_off_gate_max_v=2.0032e-05, ramp_pin_max_mv=0.24067 and 7 more

Every sign-off row was met at this crossing.

9. sf_cold_high_rc: sf, 3.0 V, -40 C, high R and C
--------------------------------------------------

Each figure line comes from `signoff sim signoff/crossings/nanbgr_crossings.toml BENCH --corner sf_cold_high_rc --samples 0`.

::

    dc sf_cold_high_rc: vref=1.1949, vref_error_pct=0.4229, tc_ppm=22.992, line_mv=0.0075
    psrr sf_cold_high_rc: psrr_100hz_db=131.28, psrr_100khz_db=73.597, psrr_1mhz_db=62.581
    loop_core sf_cold_high_rc temp=-40: pm_deg=62.537..65.234
    loop_core sf_cold_high_rc temp=125: pm_deg=63.627..67.026
    loop_vreg sf_cold_high_rc temp=-40: pm_deg=71.097..86.956
    loop_vreg sf_cold_high_rc temp=125: pm_deg=71.417..85.589
    startup sf_cold_high_rc temp=-40: settle_us=42.091, vref_peak_pct=0.21582..0.43109
    startup sf_cold_high_rc temp=125: settle_us=30.821, vref_peak_pct=0.29756..0.71451
    idle sf_cold_high_rc: ivdd_ua=24.822
    ripple sf_cold_high_rc: shift_10mhz_mv=0.0002102, shift_30mhz_mv=8.2199e-05
    testmode sf_cold_high_rc: no line 'name = number' was printed
    model sf_cold_high_rc: vref_error_mv=0.48972, psrr_100hz_db=130.35, psrr_100khz_db=75.599
    prereg sf_cold_high_rc: vreg=2.4007, vreg_err_mv=0.65521, ivdd_ua=25.67, ifeed_ua=20.513, ishunt_ua=6.3369, vgs_shunt=1.1218, vtail=0.29207, vds_mirror=0.21575, vds_cascode=0.33334, vdsat_mirror=0.080174, vdsat_cascode=0.058368, vreg_low=2.4007, vreg_max=2.4007, vreg_min=2.4007, sat_mirror_mv=135.57, sat_cascode_mv=274.97, line_mv=0.024
    prereg_loop sf_cold_high_rc: f_unity=1.8076e+05, ph_unity=-89.936, gain_10hz_db=84.927, f_unity_khz=180.76, pm_deg=90.064, f_unity_pin=1.5759e+05, ph_unity_pin=-109.13, f_unity_pin_khz=157.59, pm_pin_deg=70.875
    prereg_psrr sf_cold_high_rc: gain_100hz=-99.847, gain_100khz=-50.101, gain_1mhz=-29.363, psrr_100hz_db=99.847, psrr_100khz_db=50.101, psrr_1mhz_db=29.363, zout_100hz=81.7, zout_100khz=9523.6, zout_100hz_ohm=81.7, zout_100khz_kohm=9.5236
    prereg_tran sf_cold_high_rc: vdd_max=3.0497, vdd_min=2.9497, vreg_max=2.4008, vreg_min=2.4005, vreg_avg=2.4007, vreg_early=2.4007, vreg_late=2.4007, vdd_ripple_mv=99.999, vreg_ripple_mv=0.313, vreg_mean=2.4007, vreg_drift_uv=0
    testmux sf_cold_high_rc: coupling_100khz_db=-110.22, coupling_1mhz_db=-111.68, coupling_vbe_100khz_db=-129.04, coupling_vptat_100khz_db=-102.8, filter_corner_khz=12.549, filter_drop_mv=0.37, mux_off_current_na=0.35589, select_error_vref_mv=0, vref_shift_vref_mv=0, off_drift_vref_mv=0.019, leak_vref_na=0.00059759, select_error_vreg_mv=0, vref_shift_vreg_mv=0, off_drift_vreg_mv=0.0069342, leak_vreg_na=0.0022618, select_error_vbe_mv=0.0001, vref_shift_vbe_mv=0, off_drift_vbe_mv=0.0327, leak_vbe_na=0.0016074, select_error_vptat_mv=0.003, vref_shift_vptat_mv=0, off_drift_vptat_mv=0.0486, leak_vptat_na=0.001926, vref_shift_off_mv=0, vref_shift_logic_off_mv=0, select_error_mv=0.003, off_drift_mv=0.0486, logic_off_drift_mv=0.026511, logic_off_gate_max_v=2.0634e-05, ramp_pin_max_mv=0.25659 and 7 more

Missed or not measured at this crossing:

- row testmode_shift, not measured: 1 of 1 runs gave no value: at sf_cold_high_rc, no line 'vref_shift_mv = number' was printed (only: none); see build/crossings/testmode.sf_cold_high_rc/spec/testmode/sf_cold_high_rc/run.log
- row testmode_pin, not measured: 1 of 1 runs gave no value: at sf_cold_high_rc, no line 'pin_error_mv = number' was printed (only: none); see build/crossings/testmode.sf_cold_high_rc/spec/testmode/sf_cold_high_rc/run.log

10. Logic rail before VDD
-------------------------

VDDL stands at its corner value for 20 us with VDD at 0 V, then VDD ramps to
3.0 V in 10 us. The table gives, for each select held through the ramp, the
current drawn from VDDL before the ramp, VREF's settling time into 1 % of
its final value from the start of the ramp, and the peaks of VREF and VREG.
The figures are read from the log (run.log) of
`signoff sim signoff/crossings/nanbgr_crossings.toml vddl_first --corner CORNER --samples 0`,
whole circuit with the extracted core.

A select held through the ramp shares the 20 pF pin with VREF, which slows
the start-up. startup_time is specified with every select low, so these
figures are for the tester, which should make a select only after VDD is up.

The figures at the sign-off corners and at every crossing are these.

================ ============= =========== ============ ============== =============
Corner           Select        IVDDL (uA)  Settle (us)  VREF peak (V)  VREG peak (V)
================ ============= =========== ============ ============== =============
tt               no select     4.8e-11     29.78        1.2039         2.938
tt               VREF selected -1e-10      37.81        1.2011         2.979
tt               VREG selected -1.1e-10    29.59        1.2038         2.891
ss_cold          no select     1.2e-11     39.45        1.1985         2.921
ss_cold          VREF selected -9.2e-11    48.71        1.1980         2.993
ss_cold          VREG selected -9.2e-11    39.55        1.1984         2.912
ff_hot           no select     1.7e-10     22.15        1.2024         2.878
ff_hot           VREF selected 2.4e-12     29.14        1.1960         2.934
ff_hot           VREG selected -7.2e-12    22.67        1.2026         2.677
ss_hot_3v0       no select     6.5e-11     26.19        1.2000         2.836
ss_hot_3v0       VREF selected -1.5e-10    33.55        1.1976         2.896
ss_hot_3v0       VREG selected -2.3e-10    26.95        1.2000         2.736
ff_cold_3v0      no select     7.9e-11     34.37        1.1995         2.995
ff_cold_3v0      VREF selected -1e-10      44.76        1.1962         3.006
ff_cold_3v0      VREG selected -3.8e-11    34.47        1.1993         2.979
sf_hot_3v0       no select     4.1e-10     26.87        1.1997         2.796
sf_hot_3v0       VREF selected -4.1e-12    33.89        1.1950         2.910
sf_hot_3v0       VREG selected 1.3e-11     27.78        1.2000         2.675
fs_cold_5v5      no select     1.3e-12     32.68        1.2071         3.020
fs_cold_5v5      VREF selected -1.2e-10    42.83        1.1978         3.024
fs_cold_5v5      VREG selected -1.2e-10    32.76        1.2029         3.004
ss_cold_5v5      no select     8e-12       33.79        1.2070         2.996
ss_cold_5v5      VREF selected -1.6e-10    42.67        1.1975         3.002
ss_cold_5v5      VREG selected -1.5e-10    33.80        1.1982         2.975
ss_cold_low_rc   no select     1.7e-11     29.14        1.1982         3.000
ss_cold_low_rc   VREF selected -7.2e-11    36.71        1.1971         3.010
ss_cold_low_rc   VREG selected -1.5e-10    28.78        1.2082         2.960
ff_hot_high_rc   no select     1.7e-10     29.38        1.2002         2.832
ff_hot_high_rc   VREF selected -1e-10      38.18        1.1966         2.919
ff_hot_high_rc   VREG selected -8.2e-11    29.49        1.2002         2.738
tt_cold_high_rc  no select     2.1e-11     39.93        1.1987         2.922
tt_cold_high_rc  VREF selected -6.2e-11    50.23        1.1974         2.995
tt_cold_high_rc  VREG selected -1.4e-10    40.04        1.1986         2.914
sf_cold_high_rc  no select     4.3e-11     42.08        1.1975         2.948
sf_cold_high_rc  VREF selected -1.2e-10    52.29        1.1949         2.995
sf_cold_high_rc  VREG selected -1.1e-10    42.18        1.1974         2.941
================ ============= =========== ============ ============== =============
