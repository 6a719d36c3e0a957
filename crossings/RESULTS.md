# Crossing runs

These figures were made by `make crossings` on commit 945893d. It runs `signoff sim crossings/crossings.toml BENCH --corner CORNER` once for each bench and corner below. The drawn cells (sutel_rom, sutel_latch) were simulated from their extracted layouts, and every other block as its schematic with estimated wire loads. The Runs table gives the netlists that signoff named for each run. The limits and the verdicts are those that signoff printed for the rows of the sign-off configuration and of the crossing configuration. The power rows are stated by the specification at typical only, so at a crossing they are given for reference.

The offset and frontend_offset benches ran their 30 fixed-seed mismatch samples at each crossing. The input common mode is the mean of INP and INN, and the common-mode bench converts the centre of every code once at 0 mV and once at 50 mV.

## Corners

| Corner | Process | VDD (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 | 27 | typical |
| slow_cold | ss | 1.7 | -40 | high |
| fast_hot_low | ff | 1.7 | 105 | low |
| ss_hot_passive_low | ss | 1.7 | 105 | low |
| ff_cold_passive_high | ff | 1.9 | -40 | high |

## Figures

The table holds every figure that a row judges and the other figures that each bench is written to report. Intermediate measures that the decks also print (such as eval_start or probe_current) are left out, and each run's sim.log holds them.

| Block | Bench | Figure | Row | Corner | Value | Limit | Status |
|---|---|---|---|---|---|---|---|
| bias | startup | bias_ua | bias_startup | slow_cold | 0.701548 uA | at least 0.5 | met on the schematic |
| bias | startup | bias_ua | bias_startup | fast_hot_low | 1.27663 uA | at least 0.5 | met on the schematic |
| bias | startup | bias_ua | bias_startup | ss_hot_passive_low | 1.38491 uA | at least 0.5 | met on the schematic |
| bias | startup | bias_ua | bias_startup | ff_cold_passive_high | 0.660991 uA | at least 0.5 | met on the schematic |
| bias | startup | supply_ua |  | slow_cold | 23.903 |  | printed, no row |
| bias | startup | supply_ua |  | fast_hot_low | 43.445 |  | printed, no row |
| bias | startup | supply_ua |  | ss_hot_passive_low | 47.069 |  | printed, no row |
| bias | startup | supply_ua |  | ff_cold_passive_high | 22.706 |  | printed, no row |
| front end | stb | pm_deg | phase_margin | slow_cold | 73.0189 deg (2 values from 73.019 to 73.036) | at least 55 | met on the schematic |
| front end | stb | pm_deg | phase_margin | fast_hot_low | 67.7575 deg | at least 55 | met on the schematic |
| front end | stb | pm_deg | phase_margin | ss_hot_passive_low | 66.3809 deg (2 values from 66.381 to 66.387) | at least 55 | met on the schematic |
| front end | stb | pm_deg | phase_margin | ff_cold_passive_high | 73.9279 deg (2 values from 73.928 to 73.945) | at least 55 | met on the schematic |
| front end | stb | gbw_mhz |  | slow_cold | 1.6238..1.6351 |  | printed, no row |
| front end | stb | gbw_mhz |  | fast_hot_low | 2.3459..2.3641 |  | printed, no row |
| front end | stb | gbw_mhz |  | ss_hot_passive_low | 2.4901..2.5093 |  | printed, no row |
| front end | stb | gbw_mhz |  | ff_cold_passive_high | 1.5462..1.557 |  | printed, no row |
| front end | stb | dc_loop_gain_db |  | slow_cold | 74.895..74.895 |  | printed, no row |
| front end | stb | dc_loop_gain_db |  | fast_hot_low | 71.52 |  | printed, no row |
| front end | stb | dc_loop_gain_db |  | ss_hot_passive_low | 71.827 |  | printed, no row |
| front end | stb | dc_loop_gain_db |  | ff_cold_passive_high | 74.66..74.66 |  | printed, no row |
| front end | frontend_offset | offset_mv | frontend_offset_sigma | slow_cold | 3.588807 mV (sigma of 30 samples) | at most 4.5 | met on the schematic |
| front end | frontend_offset | offset_mv | frontend_offset_sigma | fast_hot_low | 3.338563 mV (sigma of 30 samples) | at most 4.5 | met on the schematic |
| front end | frontend_offset | offset_mv | frontend_offset_sigma | ss_hot_passive_low | 3.254769 mV (sigma of 30 samples) | at most 4.5 | met on the schematic |
| front end | frontend_offset | offset_mv | frontend_offset_sigma | ff_cold_passive_high | 3.677909 mV (sigma of 30 samples) | at most 4.5 | met on the schematic |
| comparator | offset | offset_mv | offset_sigma | slow_cold | 2.164898 mV (sigma of 30 samples) | at most 5 | met on the schematic |
| comparator | offset | offset_mv | offset_sigma | fast_hot_low | 2.755939 mV (sigma of 30 samples) | at most 5 | met on the schematic |
| comparator | offset | offset_mv | offset_sigma | ss_hot_passive_low | 2.521207 mV (sigma of 30 samples) | at most 5 | met on the schematic |
| comparator | offset | offset_mv | offset_sigma | ff_cold_passive_high | 2.118796 mV (sigma of 30 samples) | at most 5 | met on the schematic |
| comparator | offset | offset_mv | offset_sigma_stretch | slow_cold | 2.164898 mV (sigma of 30 samples) | at most 3 | met on the schematic (stretch) |
| comparator | offset | offset_mv | offset_sigma_stretch | fast_hot_low | 2.755939 mV (sigma of 30 samples) | at most 3 | met on the schematic (stretch) |
| comparator | offset | offset_mv | offset_sigma_stretch | ss_hot_passive_low | 2.521207 mV (sigma of 30 samples) | at most 3 | met on the schematic (stretch) |
| comparator | offset | offset_mv | offset_sigma_stretch | ff_cold_passive_high | 2.118796 mV (sigma of 30 samples) | at most 3 | met on the schematic (stretch) |
| channel | power | total_uw | power_stretch | slow_cold | 56.4708 uW | at most 100 | met on the schematic (stretch) |
| channel | power | total_uw | power_stretch | fast_hot_low | 105.864 uW | at most 100 | missed on the schematic (stretch) |
| channel | power | total_uw | power_stretch | ss_hot_passive_low | 98.2466 uW | at most 100 | met on the schematic (stretch) |
| channel | power | total_uw | power_stretch | ff_cold_passive_high | 60.9542 uW | at most 100 | met on the schematic (stretch) |
| channel | power | total_uw | power_tt | slow_cold | 56.4708 uW | at most 200 | met on the schematic |
| channel | power | total_uw | power_tt | fast_hot_low | 105.864 uW | at most 200 | met on the schematic |
| channel | power | total_uw | power_tt | ss_hot_passive_low | 98.2466 uW | at most 200 | met on the schematic |
| channel | power | total_uw | power_tt | ff_cold_passive_high | 60.9542 uW | at most 200 | met on the schematic |
| channel | power | supply_uw |  | slow_cold | 50.091 |  | printed, no row |
| channel | power | supply_uw |  | fast_hot_low | 98.074 |  | printed, no row |
| channel | power | supply_uw |  | ss_hot_passive_low | 90.332 |  | printed, no row |
| channel | power | supply_uw |  | ff_cold_passive_high | 54.665 |  | printed, no row |
| channel | power | reference_uw |  | slow_cold | 6.3293 |  | printed, no row |
| channel | power | reference_uw |  | fast_hot_low | 7.7367 |  | printed, no row |
| channel | power | reference_uw |  | ss_hot_passive_low | 7.8577 |  | printed, no row |
| channel | power | reference_uw |  | ff_cold_passive_high | 6.2318 |  | printed, no row |
| channel | power | clock_uw |  | slow_cold | 0.050321 |  | printed, no row |
| channel | power | clock_uw |  | fast_hot_low | 0.053696 |  | printed, no row |
| channel | power | clock_uw |  | ss_hot_passive_low | 0.056588 |  | printed, no row |
| channel | power | clock_uw |  | ff_cold_passive_high | 0.057516 |  | printed, no row |
| quantizer and ROM | bubble | lines | bubble_lines | slow_cold | 1 lines | at least 1, at most 1 | met on the schematic |
| quantizer and ROM | bubble | lines | bubble_lines | fast_hot_low | 1 lines | at least 1, at most 1 | met on the schematic |
| quantizer and ROM | bubble | lines | bubble_lines | ss_hot_passive_low | 1 lines | at least 1, at most 1 | met on the schematic |
| quantizer and ROM | bubble | lines | bubble_lines | ff_cold_passive_high | 1 lines | at least 1, at most 1 | met on the schematic |
| quantizer and ROM | bubble | code_error_lsb | bubble_error | slow_cold | 1 LSB (2 values from 0 to 1) | at most 1 | met on the schematic |
| quantizer and ROM | bubble | code_error_lsb | bubble_error | fast_hot_low | 1 LSB (2 values from 0 to 1) | at most 1 | met on the schematic |
| quantizer and ROM | bubble | code_error_lsb | bubble_error | ss_hot_passive_low | 1 LSB (2 values from 0 to 1) | at most 1 | met on the schematic |
| quantizer and ROM | bubble | code_error_lsb | bubble_error | ff_cold_passive_high | 1 LSB (2 values from 0 to 1) | at most 1 | met on the schematic |
| quantizer and ROM | bubble | hold_mismatches | bubble_hold | slow_cold | 0 conversions | at most 0 | met on the schematic |
| quantizer and ROM | bubble | hold_mismatches | bubble_hold | fast_hot_low | 0 conversions | at most 0 | met on the schematic |
| quantizer and ROM | bubble | hold_mismatches | bubble_hold | ss_hot_passive_low | 0 conversions | at most 0 | met on the schematic |
| quantizer and ROM | bubble | hold_mismatches | bubble_hold | ff_cold_passive_high | 0 conversions | at most 0 | met on the schematic |
| quantizer and ROM | meta | code_error_lsb | meta_error | slow_cold | 0 LSB | at most 1 | met on the schematic |
| quantizer and ROM | meta | code_error_lsb | meta_error | fast_hot_low | 0 LSB | at most 1 | met on the schematic |
| quantizer and ROM | meta | code_error_lsb | meta_error | ss_hot_passive_low | 0 LSB | at most 1 | met on the schematic |
| quantizer and ROM | meta | code_error_lsb | meta_error | ff_cold_passive_high | 0 LSB | at most 1 | met on the schematic |
| quantizer and ROM | meta | lines | meta_lines | slow_cold | 1 lines | at least 1, at most 1 | met on the schematic |
| quantizer and ROM | meta | lines | meta_lines | fast_hot_low | 1 lines | at least 1, at most 1 | met on the schematic |
| quantizer and ROM | meta | lines | meta_lines | ss_hot_passive_low | 1 lines | at least 1, at most 1 | met on the schematic |
| quantizer and ROM | meta | lines | meta_lines | ff_cold_passive_high | 1 lines | at least 1, at most 1 | met on the schematic |
| quantizer and ROM | meta | split_mv | meta_held | slow_cold | 0.0001 mV (2 values from 0 to 0.0001) | at most 100 | met on the schematic |
| quantizer and ROM | meta | split_mv | meta_held | fast_hot_low | 0.0727 mV (15 values from 0 to 0.0727) | at most 100 | met on the schematic |
| quantizer and ROM | meta | split_mv | meta_held | ss_hot_passive_low | 0.0594 mV (15 values from 0.0032 to 0.0594) | at most 100 | met on the schematic |
| quantizer and ROM | meta | split_mv | meta_held | ff_cold_passive_high | 0.0218 mV (15 values from 0.0032 to 0.0218) | at most 100 | met on the schematic |
| quantizer and ROM | meta | late_resolved | meta_late_resolved | slow_cold | 1 cases | at least 1 | met on the schematic |
| quantizer and ROM | meta | late_resolved | meta_late_resolved | fast_hot_low | 1 cases | at least 1 | met on the schematic |
| quantizer and ROM | meta | late_resolved | meta_late_resolved | ss_hot_passive_low | 1 cases | at least 1 | met on the schematic |
| quantizer and ROM | meta | late_resolved | meta_late_resolved | ff_cold_passive_high | 1 cases | at least 1 | met on the schematic |
| quantizer and ROM | meta | late_lines | meta_late_lines | slow_cold | 1 lines | at least 1, at most 1 | met on the schematic |
| quantizer and ROM | meta | late_lines | meta_late_lines | fast_hot_low | 1 lines | at least 1, at most 1 | met on the schematic |
| quantizer and ROM | meta | late_lines | meta_late_lines | ss_hot_passive_low | 1 lines | at least 1, at most 1 | met on the schematic |
| quantizer and ROM | meta | late_lines | meta_late_lines | ff_cold_passive_high | 1 lines | at least 1, at most 1 | met on the schematic |
| quantizer and ROM | meta | late_error_lsb | meta_late_error | slow_cold | 0 LSB | at most 1 | met on the schematic |
| quantizer and ROM | meta | late_error_lsb | meta_late_error | fast_hot_low | 0 LSB | at most 1 | met on the schematic |
| quantizer and ROM | meta | late_error_lsb | meta_late_error | ss_hot_passive_low | 0 LSB | at most 1 | met on the schematic |
| quantizer and ROM | meta | late_error_lsb | meta_late_error | ff_cold_passive_high | 0 LSB | at most 1 | met on the schematic |
| quantizer and ROM | meta | held_error_lsb | meta_held_error | slow_cold | 0 LSB | at most 1 | met on the schematic |
| quantizer and ROM | meta | held_error_lsb | meta_held_error | fast_hot_low | 0 LSB | at most 1 | met on the schematic |
| quantizer and ROM | meta | held_error_lsb | meta_held_error | ss_hot_passive_low | 0 LSB | at most 1 | met on the schematic |
| quantizer and ROM | meta | held_error_lsb | meta_held_error | ff_cold_passive_high | 0 LSB | at most 1 | met on the schematic |
| quantizer and ROM | meta | held_lines | meta_held_lines | slow_cold | 1 lines | at least 1, at most 1 | met on the schematic |
| quantizer and ROM | meta | held_lines | meta_held_lines | fast_hot_low | 1 lines | at least 1, at most 1 | met on the schematic |
| quantizer and ROM | meta | held_lines | meta_held_lines | ss_hot_passive_low | 1 lines | at least 1, at most 1 | met on the schematic |
| quantizer and ROM | meta | held_lines | meta_held_lines | ff_cold_passive_high | 1 lines | at least 1, at most 1 | met on the schematic |
| quantizer and ROM | meta | t_falls | meta_t_falls | slow_cold | 0 falls | at most 0 | met on the schematic |
| quantizer and ROM | meta | t_falls | meta_t_falls | fast_hot_low | 0 falls | at most 0 | met on the schematic |
| quantizer and ROM | meta | t_falls | meta_t_falls | ss_hot_passive_low | 0 falls | at most 0 | met on the schematic |
| quantizer and ROM | meta | t_falls | meta_t_falls | ff_cold_passive_high | 0 falls | at most 0 | met on the schematic |
| channel | common_mode | cm0_code_errors | cm0_codes | tt | 0 conversions | at most 0 | met on the schematic |
| channel | common_mode | cm0_code_errors | cm0_codes | slow_cold | 0 conversions | at most 0 | met on the schematic |
| channel | common_mode | cm50_code_errors | cm50_codes | tt | 0 conversions | at most 0 | met on the schematic |
| channel | common_mode | cm50_code_errors | cm50_codes | slow_cold | 0 conversions | at most 0 | met on the schematic |
| channel | common_mode | cm0_vout_error_lsb |  | tt | -0.045 |  | printed, no row |
| channel | common_mode | cm0_vout_error_lsb |  | slow_cold | -0.0335 |  | printed, no row |
| channel | common_mode | cm50_vout_error_lsb |  | tt | -0.0655 |  | printed, no row |
| channel | common_mode | cm50_vout_error_lsb |  | slow_cold | -0.0381 |  | printed, no row |

## Runs

| Bench | Corner | Wall time (s) | Netlists | Outcome |
|---|---|---|---|---|
| startup | slow_cold | 1 | Schematic of sutel_bias, sutel_ota | rows met |
| startup | fast_hot_low | 1 | Schematic of sutel_bias, sutel_ota | rows met |
| startup | ss_hot_passive_low | 1 | Schematic of sutel_bias, sutel_ota | rows met |
| startup | ff_cold_passive_high | 1 | Schematic of sutel_bias, sutel_ota | rows met |
| stb | slow_cold | 15 | Schematic of sutel_bias, sutel_ota, sutel_ladder, sutel_comparator | rows met |
| stb | fast_hot_low | 9 | Schematic of sutel_bias, sutel_ota, sutel_ladder, sutel_comparator | rows met |
| stb | ss_hot_passive_low | 10 | Schematic of sutel_bias, sutel_ota, sutel_ladder, sutel_comparator | rows met |
| stb | ff_cold_passive_high | 19 | Schematic of sutel_bias, sutel_ota, sutel_ladder, sutel_comparator | rows met |
| frontend_offset | slow_cold | 9 | Schematic of sutel_ladder, sutel_bias, sutel_ota | rows met |
| frontend_offset | fast_hot_low | 10 | Schematic of sutel_ladder, sutel_bias, sutel_ota | rows met |
| frontend_offset | ss_hot_passive_low | 9 | Schematic of sutel_ladder, sutel_bias, sutel_ota | rows met |
| frontend_offset | ff_cold_passive_high | 9 | Schematic of sutel_ladder, sutel_bias, sutel_ota | rows met |
| offset | slow_cold | 137 | Schematic of sutel_ladder, sutel_comparator | rows met |
| offset | fast_hot_low | 124 | Schematic of sutel_ladder, sutel_comparator | rows met |
| offset | ss_hot_passive_low | 122 | Schematic of sutel_ladder, sutel_comparator | rows met |
| offset | ff_cold_passive_high | 128 | Schematic of sutel_ladder, sutel_comparator | rows met |
| power | slow_cold | 60 | Schematic of sutel_ladder, sutel_bias, sutel_ota, sutel_comparator | rows met |
| power | fast_hot_low | 58 | Schematic of sutel_ladder, sutel_bias, sutel_ota, sutel_comparator | rows met |
| power | ss_hot_passive_low | 57 | Schematic of sutel_ladder, sutel_bias, sutel_ota, sutel_comparator | rows met |
| power | ff_cold_passive_high | 74 | Schematic of sutel_ladder, sutel_bias, sutel_ota, sutel_comparator | rows met |
| bubble | slow_cold | 429 | Schematic of sutel_comparator | rows met |
| bubble | fast_hot_low | 428 | Schematic of sutel_comparator | rows met |
| bubble | ss_hot_passive_low | 390 | Schematic of sutel_comparator | rows met |
| bubble | ff_cold_passive_high | 430 | Schematic of sutel_comparator | rows met |
| meta | slow_cold | 271 | Schematic of sutel_comparator | rows met |
| meta | fast_hot_low | 233 | Schematic of sutel_comparator | rows met |
| meta | ss_hot_passive_low | 216 | Schematic of sutel_comparator | rows met |
| meta | ff_cold_passive_high | 299 | Schematic of sutel_comparator | rows met |
| common_mode | tt | 211 | Schematic of sutel_ladder, sutel_bias, sutel_ota, sutel_comparator | rows met |
| common_mode | slow_cold | 211 | Schematic of sutel_ladder, sutel_bias, sutel_ota, sutel_comparator | rows met |
