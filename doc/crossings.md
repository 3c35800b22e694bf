# Crossings

Written by `tools/crossings_report.py` from the logs of `make crossings` (`benches/crossings.toml`); edit that script or rerun, not this file.

Runs: make crossings of 2026-12-22 on commit 45fc0bb. Benches that hold the stage-1 core simulate its extraction, and every other cell its schematic on transistors. The source column names the extracted cells of each run.

| Bench | Crossing | Row | Figure | Source | Verdict |
|---|---|---|---|---|---|
| bias_startup | ff_hot_low | bias_startup | 0 us (at most 10) ramp_us=1; 2 values from 0 to 0 | schematic | met |
| bias_startup | ff_passives_worst | bias_startup | 0 us (at most 10) ramp_us=1; 2 values from 0 to 0 | schematic | met |
| bias_startup | ss_passives_best | bias_startup | 0 us (at most 10) ramp_us=1; 2 values from 0 to 0 | schematic | met |
| bootstrap_track | ff_hot_low | (no row) | tsample=9.9022e-07, vin_end=0.59956, o0_end=0.59948, o15_end=0.59948, gate_end=1.5429, gate_off=8.2953e-05, o0_off=0.56492, o0_late=0.56492, cap_max=1.08, top_max=1.0469, switch_max=0.95124, cascode_max=1.0304, gate_max=1.781, isupply=-6.6271e-07, vsupply_level=1.08, track_error_mv=0.0712, vgs_on_v=0.9433, gate_off_mv=0.082953, droop_mv=0.0051, stress_v=1.08, gate_max_v=1.781, power_uw=0.71572 | | printed |
| bootstrap_track | ff_passives_worst | (no row) | tsample=9.9027e-07, vin_end=0.5996, o0_end=0.59956, o15_end=0.59956, gate_end=1.7658, gate_off=4.784e-05, o0_off=0.55547, o0_late=0.55547, cap_max=1.32, top_max=1.2823, switch_max=1.1744, cascode_max=1.1357, gate_max=2.009, isupply=-8.097e-07, vsupply_level=1.32, track_error_mv=0.0456, vgs_on_v=1.1662, gate_off_mv=0.04784, droop_mv=0.0014, stress_v=1.32, gate_max_v=2.009, power_uw=1.0688 | | printed |
| bootstrap_track | ss_passives_best | (no row) | tsample=9.9022e-07, vin_end=0.59959, o0_end=0.59951, o15_end=0.59951, gate_end=1.5402, gate_off=8.2011e-05, o0_off=0.56689, o0_late=0.56689, cap_max=1.0801, top_max=1.0511, switch_max=0.94754, cascode_max=1.1166, gate_max=1.7794, isupply=-5.7317e-07, vsupply_level=1.08, track_error_mv=0.0798, vgs_on_v=0.94056, gate_off_mv=0.082012, droop_mv=0.002, stress_v=1.1166, gate_max_v=1.7794, power_uw=0.61902 | | printed |
| clockgen_phases | ff_hot_low | strobe_delay_min | 17.94 ns (at least 10) | schematic | met |
| clockgen_phases | ff_hot_low | strobe_delay_max | 17.9678 ns (at most 25) | schematic | met |
| clockgen_phases | ff_passives_worst | strobe_delay_min | 16.6656 ns (at least 10) | schematic | met |
| clockgen_phases | ff_passives_worst | strobe_delay_max | 16.6866 ns (at most 25) | schematic | met |
| clockgen_phases | ss_passives_best | strobe_delay_min | 15.0865 ns (at least 10) | schematic | met |
| clockgen_phases | ss_passives_best | strobe_delay_max | 15.1314 ns (at most 25) | schematic | met |
| comparator_array | ff_hot_low | comparator_array_threshold | 2.24801 mV (at most 3) target=0; 2 values from 0.24824 to 2.248 | schematic | met |
| comparator_array | ff_hot_low | comparator_array_taps | 0.5607 mV (at most 1) target=1; 2 values from 0.3996 to 0.5607 | schematic | met |
| comparator_array | ff_passives_worst | comparator_array_threshold | 0.2479652 mV (at most 3) target=0; 2 values from 0.24795 to 0.24797 | schematic | met |
| comparator_array | ff_passives_worst | comparator_array_taps | 0.7537 mV (at most 1) target=1; 2 values from 0.738 to 0.7537 | schematic | met |
| comparator_array | ss_passives_best | comparator_array_threshold | 1.747868 mV (at most 3) target=0; 2 values from 0.74793 to 1.7479 | schematic | met |
| comparator_array | ss_passives_best | comparator_array_taps | 0.6809 mV (at most 1) target=1; 2 values from 0.4961 to 0.6809 | schematic | met |
| comparator_array_hold | ff_hot_low | comparator_array_hold_threshold | 1.904916 mV (at most 3) target=0; 2 values from 0.35541 to 1.9049 | extraction of mdac1_core | met |
| comparator_array_hold | ff_hot_low | comparator_array_hold_taps | 0.6495 mV (at most 1) target=1; 2 values from 0.6057 to 0.6495 | extraction of mdac1_core | met |
| comparator_array_hold | ff_passives_worst | comparator_array_hold_threshold | 0.2561 mV (at most 3) target=0; 2 values from 0.06689 to 0.2561 | extraction of mdac1_core | met |
| comparator_array_hold | ff_passives_worst | comparator_array_hold_taps | 0.7134 mV (at most 1) target=0; 2 values from 0.7086 to 0.7134 | extraction of mdac1_core | met |
| comparator_array_hold | ss_passives_best | comparator_array_hold_threshold | 1.9634 mV (at most 3) target=0; 2 values from 0.40103 to 1.9634 | extraction of mdac1_core | met |
| comparator_array_hold | ss_passives_best | comparator_array_hold_taps | 0.1461 mV (at most 1) target=1; 2 values from 0.1129 to 0.1461 | extraction of mdac1_core | met |
| comparator_offset | ff_hot_low | comparator_decision | 1.845225 ns (at most 3) | schematic | met |
| comparator_offset | ff_hot_low | comparator_decision_inner | 1.847367 ns (at most 3) | schematic | met |
| comparator_offset | ff_passives_worst | comparator_decision | 1.091025 ns (at most 3) | schematic | met |
| comparator_offset | ff_passives_worst | comparator_decision_inner | 1.084302 ns (at most 3) | schematic | met |
| comparator_offset | ss_passives_best | comparator_decision | 2.885986 ns (at most 3) | schematic | met |
| comparator_offset | ss_passives_best | comparator_decision_inner | 2.908665 ns (at most 3) | schematic | met |
| dac_switches_settle | ff_hot_low | (no row) | pha_rise=3.0528e-07, pha_fall=5.4522e-07, phs_fall=3.0022e-07, strobe_fall=3.2022e-07, connect_rise=3.2511e-07, connect_fall=5.4577e-07, bp0_final=0.85, bn0_final=0.35, bp15_final=0.85, vrefp_final=0.85, vrefn_final=0.35, bpd_final=0.85, bnd_final=0.35, settled_bp0=3.3695e-07, settled_bn0=3.3627e-07, settled_bp15=3.3695e-07, settled_bpd=3.3701e-07, bp0_start=0.41796, bn0_start=0.71342, bp0_t10=3.2524e-07, bp0_t90=3.2787e-07, bp0_float=0.41796, bn0_float=0.71341, bp0_low=0.41628, bn0_high=0.71354, bpd_phs=0.6, vcm_phs=0.6, connect_delay_ns=4.89, open_delay_ns=0.5436, settle_ns=11.901 and 10 more | | printed |
| dac_switches_settle | ff_passives_worst | (no row) | pha_rise=3.0523e-07, pha_fall=5.4527e-07, phs_fall=3.0027e-07, strobe_fall=3.2027e-07, connect_rise=3.2566e-07, connect_fall=5.4566e-07, bp0_final=0.85, bn0_final=0.35, bp15_final=0.85, vrefp_final=0.85, vrefn_final=0.35, bpd_final=0.85, bnd_final=0.35, settled_bp0=3.3976e-07, settled_bn0=3.351e-07, settled_bp15=3.3976e-07, settled_bpd=3.3991e-07, bp0_start=0.40829, bn0_start=0.70319, bp0_t10=3.2584e-07, bp0_t90=3.288e-07, bp0_float=0.40828, bn0_float=0.70318, bp0_low=0.40604, bn0_high=0.70331, bpd_phs=0.6, vcm_phs=0.6, connect_delay_ns=5.3893, open_delay_ns=0.3859, settle_ns=14.244 and 10 more | | printed |
| dac_switches_settle | ss_passives_best | (no row) | pha_rise=3.0528e-07, pha_fall=5.4522e-07, phs_fall=3.0022e-07, strobe_fall=3.2022e-07, connect_rise=3.2504e-07, connect_fall=5.46e-07, bp0_final=0.85, bn0_final=0.35, bp15_final=0.85, vrefp_final=0.85, vrefn_final=0.35, bpd_final=0.85, bnd_final=0.35, settled_bp0=3.3828e-07, settled_bn0=3.3826e-07, settled_bp15=3.3828e-07, settled_bpd=3.3565e-07, bp0_start=0.41979, bn0_start=0.71569, bp0_t10=3.2525e-07, bp0_t90=3.2922e-07, bp0_float=0.41978, bn0_float=0.71568, bp0_low=0.41748, bn0_high=0.7158, bpd_phs=0.6, vcm_phs=0.6, connect_delay_ns=4.8152, open_delay_ns=0.7777, settle_ns=13.241 and 10 more | | printed |
| mdac1_settling | ff_hot_low | | crossing run failed: exit 1 | | failed |
| mdac1_settling | ff_hot_low | settling_error | 0.253112 mV (at most 0.24) | extraction of mdac1_core | missed |
| mdac1_settling | ff_passives_worst | settling_error | 0.004025 mV (at most 0.24) | extraction of mdac1_core | met |
| mdac1_settling | ss_passives_best | settling_error | 0.012825 mV (at most 0.24) | extraction of mdac1_core | met |
| ota_loop | ff_hot_low | stability_stage1 | 73.9998 deg (at least 60) | extraction of mdac1_core | met |
| ota_loop | ff_hot_low | stability_stage1_cm | 107.952 deg (at least 45) | extraction of mdac1_core | met |
| ota_loop | ff_hot_low | stability_stage2 | 85.3842 deg (at least 60) | extraction of mdac1_core | met |
| ota_loop | ff_hot_low | stability_stage2_cm | 109.004 deg (at least 45) | extraction of mdac1_core | met |
| ota_loop | ff_passives_worst | stability_stage1 | 69.8506 deg (at least 60) | extraction of mdac1_core | met |
| ota_loop | ff_passives_worst | stability_stage1_cm | 99.7638 deg (at least 45) | extraction of mdac1_core | met |
| ota_loop | ff_passives_worst | stability_stage2 | 82.497 deg (at least 60) | extraction of mdac1_core | met |
| ota_loop | ff_passives_worst | stability_stage2_cm | 100.009 deg (at least 45) | extraction of mdac1_core | met |
| ota_loop | ss_passives_best | stability_stage1 | 69.0688 deg (at least 60) | extraction of mdac1_core | met |
| ota_loop | ss_passives_best | stability_stage1_cm | 83.3646 deg (at least 45) | extraction of mdac1_core | met |
| ota_loop | ss_passives_best | stability_stage2 | 81.7435 deg (at least 60) | extraction of mdac1_core | met |
| ota_loop | ss_passives_best | stability_stage2_cm | 88.425 deg (at least 45) | extraction of mdac1_core | met |
| sampling_skew | ff_hot_low | sampling_skew | 0.267358 ns (at most 0.5) | extraction of mdac1_core | met |
| sampling_skew | ff_passives_worst | sampling_skew | 0.145036 ns (at most 0.5) | extraction of mdac1_core | met |
| sampling_skew | ss_passives_best | sampling_skew | 0.181253 ns (at most 0.5) | extraction of mdac1_core | met |

This line is not written by `tools/crossings_report.py`, and a rerun of `make crossings` replaces it. The ff_hot_low `settling_error` row above is of commit 45fc0bb, before the first-stage sense capacitors grew from 50 fF to 100 fF, and the present design gives 0.0911 mV there (`signoff sim benches/crossings.toml mdac1_settling --corner ff_hot_low` of 2026-12-22, extracted core, `doc/notes/ota-cmfb-leakage.md`).
