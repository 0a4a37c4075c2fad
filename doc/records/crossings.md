Written by scripts/record_table.py (2026-12-24 20:14 UTC) from `make crossings`.
15 rows, 0 not met.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| chopper_in_on_resistance | at most 5 | 4.7269 | kOhm | slow_cold | 0.34596 | 4.7269 | met |
| chopper_fb_on_resistance | at most 10 | 3.6938 | kOhm | slow_cold | 0.60682 | 3.6938 | met |
| chopper_out_on_resistance | at most 5 | 1.5795 | kOhm | slow_cold | 0.91675 | 1.5795 | met |
| array_ratio | at least 39.8, at most 40.2 | 40.023 | dB | fast_hot_low_supply | 40.017 | 40.023 | met |
| stage_transconductance | at least 40 | 49.037 | uS | fast_hot_low_supply | 49.037 | 53.433 | met on the schematic |
| settle_resistance | at least 8.5 | 20.228 | MOhm | slow_cold | 20.228 | 24.842 | met on the schematic |
| core_pm_differential_a | at least 55 | 89.666 | deg | fast_hot_low_supply | 89.666 | 89.746 | met on the schematic |
| core_pm_differential_b | at least 55 | 89.666 | deg | fast_hot_low_supply | 89.666 | 89.746 | met on the schematic |
| core_pm_common_mode_a | at least 55 | 65.811 | deg | fast_hot_low_supply | 65.811 | 80.385 | met on the schematic |
| core_pm_common_mode_b | at least 55 | 65.811 | deg | fast_hot_low_supply | 65.811 | 80.385 | met on the schematic |
| chop_frequency | at least 19.9, at most 20.1 | 20 | kHz | fast_hot_low_supply | 20 | 20 | met on the schematic |
| dead_time_shortest | at least 350, at most 430 | 390.5 | ns | slow_cold | 390.1 | 390.5 | met on the schematic |
| dead_time_longest | at least 1520, at most 1600 | 1562.5 | ns | slow_cold | 1562.1 | 1562.5 | met on the schematic |
| output_chopper_overlap | at least 1, at most 10 | 2.55 | ns | fast_passives_high | 2.55 | 4.8 | met on the schematic |
| feedback_chopper_break | at least 1, at most 10 | 2 | ns | fast_passives_high | 2 | 3.3 | met on the schematic |
