Corner crossings
================

The locked corners pair slow transistors with the cold end, the lowest input and
slow passives, and fast transistors with the hot end, the highest input and fast
passives. Each block's shortest testbench is also run once at the crossings of
those ranges that the locked corners leave out. These runs are outside CI, and
you repeat them with ``make crossings``, which rewrites this page.

The crossings are declared as corners of their own in
``crossings/bosun_rail_crossings.toml``, which includes the sign-off
configuration, so every row keeps its limit. The passive crossings keep the
transistors at the temperature and input of their own locked corner, so that
only the passives change against it.

=======================  =======  ===========  =====  =================
corner                   process  temperature  input  passives
=======================  =======  ===========  =====  =================
slow_cold_high_vin       ss       -20 C        3.6 V  res, cap, hbt wcs
fast_hot_low_vin         ff       85 C         2.4 V  res, cap, hbt bcs
slow_cold_fast_passives  ss       -20 C        2.4 V  res, cap, hbt bcs
fast_hot_slow_passives   ff       85 C         3.6 V  res, cap, hbt wcs
=======================  =======  ===========  =====  =================

Commands
--------

Run on 2026-12-26, one command for each crossing:

    signoff sim crossings/bosun_rail_crossings.toml bias_start enable_sequence divider_taps divider_pole adaptive slew_boost regulation --corner slow_cold_high_vin --samples 0 -j 2 --out build/crossings/slow_cold_high_vin

    signoff sim crossings/bosun_rail_crossings.toml bias_start enable_sequence divider_taps divider_pole adaptive slew_boost regulation --corner fast_hot_low_vin --samples 0 -j 2 --out build/crossings/fast_hot_low_vin

    signoff sim crossings/bosun_rail_crossings.toml bias_start enable_sequence divider_taps divider_pole adaptive slew_boost regulation --corner slow_cold_fast_passives --samples 0 -j 2 --out build/crossings/slow_cold_fast_passives

    signoff sim crossings/bosun_rail_crossings.toml bias_start enable_sequence divider_taps divider_pole adaptive slew_boost regulation --corner fast_hot_slow_passives --samples 0 -j 2 --out build/crossings/fast_hot_slow_passives

Figures
-------

Every figure that each testbench printed. The logic level of en and trim (vlogic)
follows the transistor corner, 1.08 V at ss and 1.32 V at ff, and vref is 0.6 V.

================  ===============  =======================  ==================  ==========
block             testbench        corner                   figure              value
================  ===============  =======================  ==================  ==========
bias              bias_start       slow_cold_high_vin       t90_us              0.02788
bias              bias_start       slow_cold_high_vin       iunit_p_ua          0.7953
bias              bias_start       slow_cold_high_vin       iunit_n_ua          0.8316
bias              bias_start       slow_cold_high_vin       ipeak_ratio         2.1
bias              bias_start       slow_cold_high_vin       iq_ua               2.381
bias              bias_start       slow_cold_high_vin       iq_off_na           -1.718e-05
bias              bias_start       slow_cold_high_vin       ready_delay_us      0.08214
enable            enable_sequence  slow_cold_high_vin       tau_us              6.097
enable            enable_sequence  slow_cold_high_vin       t90_us              16.06
enable            enable_sequence  slow_cold_high_vin       ref_error_mv        -0.06076
enable            enable_sequence  slow_cold_high_vin       hold_mv             0.0174
enable            enable_sequence  slow_cold_high_vin       arm_us              25.72
enable            enable_sequence  slow_cold_high_vin       arm_ref_pct         2.04
enable            enable_sequence  slow_cold_high_vin       iq_on_ua            0.8839
enable            enable_sequence  slow_cold_high_vin       iq_off_na           6.692e-05
feedback_divider  divider_taps     slow_cold_high_vin       ratio_error_pct     0.01201
feedback_divider  divider_taps     slow_cold_high_vin       step_min_pct        0.4822
feedback_divider  divider_taps     slow_cold_high_vin       step_max_pct        0.5196
feedback_divider  divider_taps     slow_cold_high_vin       istring_ua          20.44
feedback_divider  divider_taps     slow_cold_high_vin       ishift_max_ua       1.369
feedback_divider  divider_taps     slow_cold_high_vin       ishift_nominal_na   6.677e-05
feedback_divider  divider_pole     slow_cold_high_vin       fb_pole_mhz         391.1
feedback_divider  divider_pole     slow_cold_high_vin       fb_pole_worst_mhz   315.7
error_amp         adaptive         slow_cold_high_vin       b_full_bias         0.7913
error_amp         adaptive         slow_cold_high_vin       b_half_bias         0.8089
error_amp         adaptive         slow_cold_high_vin       b_factor            0.8089
slew_boost        slew_boost       slow_cold_high_vin       idle_out_na         8.865
slew_boost        slew_boost       slow_cold_high_vin       idle_out_signed_na  8.865
slew_boost        slew_boost       slow_cold_high_vin       idle_ua             3.771
slew_boost        slew_boost       slow_cold_high_vin       t_on_ns             13.02
slew_boost        slew_boost       slow_cold_high_vin       off_out_na          5.258e-06
whole loop        regulation       slow_cold_high_vin       error_pct           0.228
bias              bias_start       fast_hot_low_vin         t90_us              0.2469
bias              bias_start       fast_hot_low_vin         iunit_p_ua          1.322
bias              bias_start       fast_hot_low_vin         iunit_n_ua          1.373
bias              bias_start       fast_hot_low_vin         ipeak_ratio         1
bias              bias_start       fast_hot_low_vin         iq_ua               3.777
bias              bias_start       fast_hot_low_vin         iq_off_na           0.07092
bias              bias_start       fast_hot_low_vin         ready_delay_us      0.1497
enable            enable_sequence  fast_hot_low_vin         tau_us              2.391
enable            enable_sequence  fast_hot_low_vin         t90_us              7.564
enable            enable_sequence  fast_hot_low_vin         ref_error_mv        -0.01079
enable            enable_sequence  fast_hot_low_vin         hold_mv             0.01704
enable            enable_sequence  fast_hot_low_vin         arm_us              11.63
enable            enable_sequence  fast_hot_low_vin         arm_ref_pct         1.82
enable            enable_sequence  fast_hot_low_vin         iq_on_ua            1.125
enable            enable_sequence  fast_hot_low_vin         iq_off_na           0.1211
feedback_divider  divider_taps     fast_hot_low_vin         ratio_error_pct     0.01201
feedback_divider  divider_taps     fast_hot_low_vin         step_min_pct        0.4822
feedback_divider  divider_taps     fast_hot_low_vin         step_max_pct        0.5196
feedback_divider  divider_taps     fast_hot_low_vin         istring_ua          39.33
feedback_divider  divider_taps     fast_hot_low_vin         ishift_max_ua       1.935
feedback_divider  divider_taps     fast_hot_low_vin         ishift_nominal_na   0.1494
feedback_divider  divider_pole     fast_hot_low_vin         fb_pole_mhz         153.8
feedback_divider  divider_pole     fast_hot_low_vin         fb_pole_worst_mhz   143.8
error_amp         adaptive         fast_hot_low_vin         b_full_bias         0.7082
error_amp         adaptive         fast_hot_low_vin         b_half_bias         0.7817
error_amp         adaptive         fast_hot_low_vin         b_factor            0.7817
slew_boost        slew_boost       fast_hot_low_vin         idle_out_na         2.161
slew_boost        slew_boost       fast_hot_low_vin         idle_out_signed_na  -2.161
slew_boost        slew_boost       fast_hot_low_vin         idle_ua             5.78
slew_boost        slew_boost       fast_hot_low_vin         t_on_ns             14.61
slew_boost        slew_boost       fast_hot_low_vin         off_out_na          0.2867
whole loop        regulation       fast_hot_low_vin         error_pct           0.151
bias              bias_start       slow_cold_fast_passives  t90_us              0.3929
bias              bias_start       slow_cold_fast_passives  iunit_p_ua          1.002
bias              bias_start       slow_cold_fast_passives  iunit_n_ua          1.044
bias              bias_start       slow_cold_fast_passives  ipeak_ratio         1
bias              bias_start       slow_cold_fast_passives  iq_ua               2.902
bias              bias_start       slow_cold_fast_passives  iq_off_na           -1.353e-05
bias              bias_start       slow_cold_fast_passives  ready_delay_us      0.2355
enable            enable_sequence  slow_cold_fast_passives  tau_us              3.032
enable            enable_sequence  slow_cold_fast_passives  t90_us              9.083
enable            enable_sequence  slow_cold_fast_passives  ref_error_mv        -7.592e-06
enable            enable_sequence  slow_cold_fast_passives  hold_mv             0.01588
enable            enable_sequence  slow_cold_fast_passives  arm_us              15.19
enable            enable_sequence  slow_cold_fast_passives  arm_ref_pct         1.325
enable            enable_sequence  slow_cold_fast_passives  iq_on_ua            0.8828
enable            enable_sequence  slow_cold_fast_passives  iq_off_na           2.496e-05
feedback_divider  divider_taps     slow_cold_fast_passives  ratio_error_pct     0.01201
feedback_divider  divider_taps     slow_cold_fast_passives  step_min_pct        0.4822
feedback_divider  divider_taps     slow_cold_fast_passives  step_max_pct        0.5196
feedback_divider  divider_taps     slow_cold_fast_passives  istring_ua          30.88
feedback_divider  divider_taps     slow_cold_fast_passives  ishift_max_ua       1.52
feedback_divider  divider_taps     slow_cold_fast_passives  ishift_nominal_na   3.242e-05
feedback_divider  divider_pole     slow_cold_fast_passives  fb_pole_mhz         202.3
feedback_divider  divider_pole     slow_cold_fast_passives  fb_pole_worst_mhz   183.5
error_amp         adaptive         slow_cold_fast_passives  b_full_bias         0.7687
error_amp         adaptive         slow_cold_fast_passives  b_half_bias         0.7924
error_amp         adaptive         slow_cold_fast_passives  b_factor            0.7924
slew_boost        slew_boost       slow_cold_fast_passives  idle_out_na         4.196
slew_boost        slew_boost       slow_cold_fast_passives  idle_out_signed_na  4.196
slew_boost        slew_boost       slow_cold_fast_passives  idle_ua             4.61
slew_boost        slew_boost       slow_cold_fast_passives  t_on_ns             14.01
slew_boost        slew_boost       slow_cold_fast_passives  off_out_na          2.846e-06
whole loop        regulation       slow_cold_fast_passives  error_pct           0.06117
bias              bias_start       fast_hot_slow_passives   t90_us              0.02591
bias              bias_start       fast_hot_slow_passives   iunit_p_ua          1.031
bias              bias_start       fast_hot_slow_passives   iunit_n_ua          1.075
bias              bias_start       fast_hot_slow_passives   ipeak_ratio         2.056
bias              bias_start       fast_hot_slow_passives   iq_ua               3.058
bias              bias_start       fast_hot_slow_passives   iq_off_na           0.1396
bias              bias_start       fast_hot_slow_passives   ready_delay_us      0.07264
enable            enable_sequence  fast_hot_slow_passives   tau_us              4.799
enable            enable_sequence  fast_hot_slow_passives   t90_us              13.07
enable            enable_sequence  fast_hot_slow_passives   ref_error_mv        -0.02284
enable            enable_sequence  fast_hot_slow_passives   hold_mv             0.01581
enable            enable_sequence  fast_hot_slow_passives   arm_us              19.62
enable            enable_sequence  fast_hot_slow_passives   arm_ref_pct         2.546
enable            enable_sequence  fast_hot_slow_passives   iq_on_ua            1.05
enable            enable_sequence  fast_hot_slow_passives   iq_off_na           0.2443
feedback_divider  divider_taps     fast_hot_slow_passives   ratio_error_pct     0.01201
feedback_divider  divider_taps     fast_hot_slow_passives   step_min_pct        0.4822
feedback_divider  divider_taps     fast_hot_slow_passives   step_max_pct        0.5196
feedback_divider  divider_taps     fast_hot_slow_passives   istring_ua          26.03
feedback_divider  divider_taps     fast_hot_slow_passives   ishift_max_ua       1.744
feedback_divider  divider_taps     fast_hot_slow_passives   ishift_nominal_na   0.2536
feedback_divider  divider_pole     fast_hot_slow_passives   fb_pole_mhz         300.8
feedback_divider  divider_pole     fast_hot_slow_passives   fb_pole_worst_mhz   262.8
error_amp         adaptive         fast_hot_slow_passives   b_full_bias         0.7376
error_amp         adaptive         fast_hot_slow_passives   b_half_bias         0.7931
error_amp         adaptive         fast_hot_slow_passives   b_factor            0.7931
slew_boost        slew_boost       fast_hot_slow_passives   idle_out_na         6.794
slew_boost        slew_boost       fast_hot_slow_passives   idle_out_signed_na  -6.794
slew_boost        slew_boost       fast_hot_slow_passives   idle_ua             4.654
slew_boost        slew_boost       fast_hot_slow_passives   t_on_ns             13.79
slew_boost        slew_boost       fast_hot_slow_passives   off_out_na          0.272
whole loop        regulation       fast_hot_slow_passives   error_pct           0.3029
================  ===============  =======================  ==================  ==========

Rows
----

The limit and verdict of each row on these testbenches, as signoff prints them.
Rows run with mismatch samples are left out here (``--samples 0``), so the
adaptive factor and slew_boost's idle current are printed without their rows.

==================  =======================  ============  ============  ====================
row                 corner                   value         limit         verdict
==================  =======================  ============  ============  ====================
regulation_typical  slow_cold_high_vin       0.228 %       at most 1.5   met on the schematic
regulation          slow_cold_high_vin       0.228 %       at most 1.5   met on the schematic
bias_startup        slow_cold_high_vin       0.02788 us    at most 5     met on the schematic
soft_start_hold     slow_cold_high_vin       0.0174027 mV  at most 10    met on the schematic
trim_ratio          slow_cold_high_vin       0.0120075 %   at most 0.05  met on the schematic
fb_pole             slow_cold_high_vin       315.731 MHz   at least 50   met on the schematic
regulation_typical  fast_hot_low_vin         0.151 %       at most 1.5   met on the schematic
regulation          fast_hot_low_vin         0.151 %       at most 1.5   met on the schematic
bias_startup        fast_hot_low_vin         0.246885 us   at most 5     met on the schematic
soft_start_hold     fast_hot_low_vin         0.0170362 mV  at most 10    met on the schematic
trim_ratio          fast_hot_low_vin         0.0120075 %   at most 0.05  met on the schematic
fb_pole             fast_hot_low_vin         143.773 MHz   at least 50   met on the schematic
regulation_typical  slow_cold_fast_passives  0.0611667 %   at most 1.5   met on the schematic
regulation          slow_cold_fast_passives  0.0611667 %   at most 1.5   met on the schematic
bias_startup        slow_cold_fast_passives  0.392947 us   at most 5     met on the schematic
soft_start_hold     slow_cold_fast_passives  0.0158846 mV  at most 10    met on the schematic
trim_ratio          slow_cold_fast_passives  0.0120075 %   at most 0.05  met on the schematic
fb_pole             slow_cold_fast_passives  183.472 MHz   at least 50   met on the schematic
regulation_typical  fast_hot_slow_passives   0.302917 %    at most 1.5   met on the schematic
regulation          fast_hot_slow_passives   0.302917 %    at most 1.5   met on the schematic
bias_startup        fast_hot_slow_passives   0.025906 us   at most 5     met on the schematic
soft_start_hold     fast_hot_slow_passives   0.0158064 mV  at most 10    met on the schematic
trim_ratio          fast_hot_slow_passives   0.0120075 %   at most 0.05  met on the schematic
fb_pole             fast_hot_slow_passives   262.811 MHz   at least 50   met on the schematic
==================  =======================  ============  ============  ====================

Findings
--------

Every block ran at every crossing and every row held.
