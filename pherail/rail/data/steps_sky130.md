Made by `python3 -m pherail.rail.steps build/signoff/rail_sky130/spec build/steps --jobs 8` on 2026-12-21, every run's figures in `build/steps/figures.tsv`.

| Bench | Figure | Worst at | At the step | At a quarter | Moved | Tolerance | |
|---|---|---|---|---|---|---|---|
| loop | crossover_footer_hz | tt_iload_100u_temp_-40 | 18744.2 | 18715.5 | 28.7 | 37.431 | within |
| loop | crossover_header_hz | ff_iload_100u_temp_-40 | 37553 | 37494.1 | 58.98 | 74.9881 | within |
| loop | dc_gain_footer_db | ff_iload_0_temp_-40 | 62.5406 | 62.5406 | 0 | 0.125081 | within |
| loop | dc_gain_header_db | ff_iload_0_temp_-40 | 65.6638 | 65.6638 | 0 | 0.131328 | within |
| loop | footer_gate_v | ff_iload_0_temp_-40 | 0.576038 | 0.576038 | 0 | 0.00115208 | within |
| loop | header_gate_v | ff_iload_0_temp_-40 | 1.03678 | 1.03678 | 0 | 0.00207356 | within |
| loop | loop_vddl_drop_mv | ff_iload_0_temp_-40 | 148.486 | 148.486 | 0 | 0.296972 | within |
| loop | loop_vssl_rise_mv | ff_iload_0_temp_-40 | 148.95 | 148.95 | 0 | 0.2979 | within |
| loop | phase_footer_deg | tt_iload_0_temp_-40 | -107.049 | -107.026 | 0.0227 | 0.214052 | within |
| loop | phase_header_deg | ss_iload_0_temp_-40 | -112.901 | -112.876 | 0.0251 | 0.225752 | within |
| loop | pm_footer_deg | tt_iload_0_temp_-40 | 72.9511 | 72.9738 | 0.0227 | 0.1 | within |
| loop | pm_header_deg | ss_iload_0_temp_-40 | 67.099 | 67.1241 | 0.0251 | 0.1 | within |
| recovery | recovery_start_drop_mv | ff_temp_-40 | 148.486 | 148.486 | 0 | 0.296972 | within |
| recovery | recovery_start_rise_mv | ff_temp_-40 | 148.95 | 148.95 | 0 | 0.2979 | within |
| recovery | vddl_ns | ss_temp_-40 | 3.9915 | 3.98535 | 0.00615 | 0.01 | within |
| recovery | vssl_ns | ff_temp_-40 | 2.37983 | 2.37723 | 0.0026 | 0.01 | within |
| sleep_exit | active_ns | ff_temp_-40 | 4.53222 | 4.52572 | 0.0065 | 0.01 | within |
| sleep_exit | standby_us | tt_temp_85 | 77.1575 | 77.1496 | 0.0079 | 0.154299 | within |

| Bench | Step | Quarter | Runs | CPU s at the step | CPU s at a quarter |
|---|---|---|---|---|---|
| loop | 20 a decade | 80 a decade | 30 | 231 | 269 |
| recovery | 100p | 2.5e-11 | 6 | 38 | 53 |
| sleep_exit | 100p 500n | 2.5e-11 1.25e-07 | 6 | 88 | 301 |
