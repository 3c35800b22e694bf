# Crossings

Written by `tools/crossings_report.py` from the logs of `make crossings` (schematic, `benches/crossings.toml`); edit that script or rerun, not this file.

Runs: make crossings of 2026-12-21 on commit 60e59e8 (circuits as committed there) with benches/crossings.toml. Every figure comes from the schematic on transistors.

| Bench | Crossing | Row | Figure | Verdict |
|---|---|---|---|---|
| bias_startup | ff_hot_low | bias_startup | 0 us (at most 10) ramp_us=1; 2 values from 0 to 0 | met |
| bias_startup | ff_passives_worst | bias_startup | 0 us (at most 10) ramp_us=1; 2 values from 0 to 0 | met |
| bias_startup | ss_passives_best | bias_startup | 0 us (at most 10) ramp_us=1; 2 values from 0 to 0 | met |
| bootstrap_track | ff_hot_low | (no row) | tsample=9.9022e-07, vin_end=0.59956, o0_end=0.59948, o15_end=0.59948, gate_end=1.5429, gate_off=8.2953e-05, o0_off=0.56492, o0_late=0.56492, cap_max=1.08, top_max=1.0469, switch_max=0.95124, cascode_max=1.0304, gate_max=1.781, isupply=-6.6271e-07, vsupply_level=1.08, track_error_mv=0.0712, vgs_on_v=0.9433, gate_off_mv=0.082953, droop_mv=0.0051, stress_v=1.08, gate_max_v=1.781, power_uw=0.71572 | printed |
| bootstrap_track | ff_passives_worst | (no row) | tsample=9.9027e-07, vin_end=0.5996, o0_end=0.59956, o15_end=0.59956, gate_end=1.7658, gate_off=4.784e-05, o0_off=0.55547, o0_late=0.55547, cap_max=1.32, top_max=1.2823, switch_max=1.1744, cascode_max=1.1357, gate_max=2.009, isupply=-8.097e-07, vsupply_level=1.32, track_error_mv=0.0456, vgs_on_v=1.1662, gate_off_mv=0.04784, droop_mv=0.0014, stress_v=1.32, gate_max_v=2.009, power_uw=1.0688 | printed |
| bootstrap_track | ss_passives_best | (no row) | tsample=9.9022e-07, vin_end=0.59959, o0_end=0.59951, o15_end=0.59951, gate_end=1.5402, gate_off=8.2011e-05, o0_off=0.56689, o0_late=0.56689, cap_max=1.0801, top_max=1.0511, switch_max=0.94754, cascode_max=1.1166, gate_max=1.7794, isupply=-5.7317e-07, vsupply_level=1.08, track_error_mv=0.0798, vgs_on_v=0.94056, gate_off_mv=0.082012, droop_mv=0.002, stress_v=1.1166, gate_max_v=1.7794, power_uw=0.61902 | printed |
| clockgen_phases | ff_hot_low | strobe_delay_min | 17.94 ns (at least 10) | met |
| clockgen_phases | ff_hot_low | strobe_delay_max | 17.9678 ns (at most 25) | met |
| clockgen_phases | ff_passives_worst | strobe_delay_min | 16.6656 ns (at least 10) | met |
| clockgen_phases | ff_passives_worst | strobe_delay_max | 16.6866 ns (at most 25) | met |
| clockgen_phases | ss_passives_best | strobe_delay_min | 15.0865 ns (at least 10) | met |
| clockgen_phases | ss_passives_best | strobe_delay_max | 15.1314 ns (at most 25) | met |
| comparator_array | ff_hot_low | comparator_array_threshold | 2.183891 mV (at most 3) target=0; 2 values from 0.43401 to 2.1839 | met |
| comparator_array | ff_hot_low | comparator_array_taps | 0.1347 mV (at most 1) target=1; 2 values from 0.0991 to 0.1347 | met |
| comparator_array | ff_passives_worst | | crossing run failed: exit 1 | failed |
| comparator_array | ff_passives_worst | comparator_array_threshold | 1 of 2 runs gave no value: at ff_passives_worst target=1, ngspice: doAnalyses: TRAN:  Timestep too small; time = 9.73131e-07, timestep = 2.5e-21: trouble with node "vrefp", tran simulation(s) aborted and 1 more; see build/crossings/comparator_array-ff_passives_worst/spec/comparator_array/ff_passives_worst_target_1/run.log | not measured |
| comparator_array | ff_passives_worst | comparator_array_taps | 1 of 2 runs gave no value: at ff_passives_worst target=1, ngspice: doAnalyses: TRAN:  Timestep too small; time = 9.73131e-07, timestep = 2.5e-21: trouble with node "vrefp", tran simulation(s) aborted and 1 more; see build/crossings/comparator_array-ff_passives_worst/spec/comparator_array/ff_passives_worst_target_1/run.log | not measured |
| comparator_array | ss_passives_best | comparator_array_threshold | 1.933502 mV (at most 3) target=0; 2 values from 0.55856 to 1.9335 | met |
| comparator_array | ss_passives_best | comparator_array_taps | 0.2804 mV (at most 1) target=1; 2 values from 0.251 to 0.2804 | met |
| comparator_offset | ff_hot_low | comparator_decision | 1.844246 ns (at most 3) | met |
| comparator_offset | ff_hot_low | comparator_decision_inner | 1.844809 ns (at most 3) | met |
| comparator_offset | ff_passives_worst | comparator_decision | 1.09652 ns (at most 3) | met |
| comparator_offset | ff_passives_worst | comparator_decision_inner | 1.088554 ns (at most 3) | met |
| comparator_offset | ss_passives_best | comparator_decision | 2.884547 ns (at most 3) | met |
| comparator_offset | ss_passives_best | comparator_decision_inner | 2.906486 ns (at most 3) | met |
| dac_switches_settle | ff_hot_low | (no row) | pha_rise=3.0529e-07, pha_fall=5.4523e-07, phs_fall=3.0022e-07, bp0_final=0.85, bn0_final=0.35, bp15_final=0.85, vrefp_final=0.85, vrefn_final=0.35, bpd_final=0.85, bnd_final=0.35, settled_bp0=3.1782e-07, settled_bn0=3.1682e-07, settled_bp15=3.1782e-07, settled_bpd=3.1783e-07, bp0_start=0.41952, bp0_t10=3.0553e-07, bp0_t90=3.0815e-07, bpd_phs=0.6, vcm_phs=0.6, settle_ns=12.546, settle_bp0_ns=12.531, settle_bn0_ns=11.533, settle_bpd_ns=12.546, rise_ns=2.6215, ref_error_mv=0.0001, dither_error_mv=0.0001, dither_n_error_mv=0.0005, vcm_error_mv=0.0002 | printed |
| dac_switches_settle | ff_passives_worst | (no row) | pha_rise=3.0524e-07, pha_fall=5.4528e-07, phs_fall=3.0027e-07, bp0_final=0.85, bn0_final=0.35, bp15_final=0.85, vrefp_final=0.85, vrefn_final=0.35, bpd_final=0.85, bnd_final=0.35, settled_bp0=3.1974e-07, settled_bn0=3.1482e-07, settled_bp15=3.1974e-07, settled_bpd=3.1974e-07, bp0_start=0.40844, bp0_t10=3.0553e-07, bp0_t90=3.085e-07, bpd_phs=0.6, vcm_phs=0.6, settle_ns=14.507, settle_bp0_ns=14.499, settle_bn0_ns=9.5814, settle_bpd_ns=14.507, rise_ns=2.9747, ref_error_mv=0.0001, dither_error_mv=0.0001, dither_n_error_mv=0, vcm_error_mv=0 | printed |
| dac_switches_settle | ss_passives_best | (no row) | pha_rise=3.0529e-07, pha_fall=5.4523e-07, phs_fall=3.0022e-07, bp0_final=0.85, bn0_final=0.35, bp15_final=0.85, vrefp_final=0.85, vrefn_final=0.35, bpd_final=0.85, bnd_final=0.35, settled_bp0=3.2001e-07, settled_bn0=3.1988e-07, settled_bp15=3.2001e-07, settled_bpd=3.197e-07, bp0_start=0.42003, bp0_t10=3.0565e-07, bp0_t90=3.0963e-07, bpd_phs=0.6, vcm_phs=0.6, settle_ns=14.728, settle_bp0_ns=14.728, settle_bn0_ns=14.593, settle_bpd_ns=14.417, rise_ns=3.9796, ref_error_mv=0.0001, dither_error_mv=0.0002, dither_n_error_mv=0.0005, vcm_error_mv=0.0004 | printed |
| mdac1_settling | ff_hot_low | settling_error | 0.0268875 mV (at most 0.24) | met |
| mdac1_settling | ff_passives_worst | settling_error | 0.0023875 mV (at most 0.24) | met |
| mdac1_settling | ss_passives_best | settling_error | 0.0007875 mV (at most 0.24) | met |
| ota_loop | ff_hot_low | stability_stage1 | 77.2465 deg (at least 60) | met |
| ota_loop | ff_hot_low | stability_stage1_cm | 108.877 deg (at least 45) | met |
| ota_loop | ff_hot_low | stability_stage2 | 85.2879 deg (at least 60) | met |
| ota_loop | ff_hot_low | stability_stage2_cm | 108.521 deg (at least 45) | met |
| ota_loop | ff_passives_worst | stability_stage1 | 72.3191 deg (at least 60) | met |
| ota_loop | ff_passives_worst | stability_stage1_cm | 100.4 deg (at least 45) | met |
| ota_loop | ff_passives_worst | stability_stage2 | 81.4249 deg (at least 60) | met |
| ota_loop | ff_passives_worst | stability_stage2_cm | 99.3364 deg (at least 45) | met |
| ota_loop | ss_passives_best | stability_stage1 | 74.3662 deg (at least 60) | met |
| ota_loop | ss_passives_best | stability_stage1_cm | 91.1844 deg (at least 45) | met |
| ota_loop | ss_passives_best | stability_stage2 | 82.8395 deg (at least 60) | met |
| ota_loop | ss_passives_best | stability_stage2_cm | 92.3172 deg (at least 45) | met |
