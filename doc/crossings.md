# Crossings of the specification's ranges

The three sign-off corners move process, supply and temperature together: tt at 1.8 V and 27 C, ss_cold at 1.62 V and -40 C with res and cap high, ff_hot at 1.98 V and 85 C with res and cap low. The specification's ranges also allow crossings of these, and the specification asks for each block's shortest bench to be run once at them, outside CI, before the corners count as closed. `benches/crossings.toml` includes `signoff/gosweave.toml` and adds seven corners, so the crossing runs use the project's own benches, cells and rows. It lies outside `signoff/`, so CI never runs it.

## Crossings

| Corner | Devices | vdda | vclk | Temperature | res and cap |
|---|---|---|---|---|---|
| ss_cold (sign-off corner) | ss | 1.62 V | 1.62 V | -40 C | high |
| ff_low_hot | ff | 1.62 V | 1.62 V | 85 C | low |
| ss_rc_low | ss | 1.62 V | 1.62 V | -40 C | low |
| ff_rc_high | ff | 1.98 V | 1.98 V | 85 C | high |
| ss_vclk_high | ss | 1.62 V | 1.98 V | -40 C | high |
| ss_vclk_low | ss | 1.98 V | 1.62 V | -40 C | high |
| ff_vclk_high | ff | 1.62 V | 1.98 V | 85 C | low |
| ff_vclk_low | ff | 1.98 V | 1.62 V | 85 C | low |

The split-supply corners matter most for power-down current, because the LO drivers sit on vclk while the enables that turn them off come from vdda.

## Running a crossing

Run one bench at one crossing with

```
signoff sim benches/crossings.toml lo_phases --corner ff_low_hot -j 1 --out build/work/crossings/lo_phases_ff_low_hot
```

Check that the file reads with `signoff validate benches/crossings.toml`. A row's `corners` list does not limit `signoff sim`, so every row that reads the bench is judged at the crossing too.

## Results

Each bench below was run once at ss_cold and at each crossing. Every figure comes from the schematic, except where the Netlist column names the extracted core (capacitance only), which the configuration simulates since the core was drawn. The driver is the version that holds pg at power-down entry (see doc/failures.md). Rows are the project's own where the Row column names one. Where no row reads a bench, the figure is held to the architecture's budget named in the column, which no sign-off gate applies.

| Bench | Crossing | Figures | Row | Limit | Met | Netlist |
|---|---|---|---|---|---|---|
| `startup` | ss_cold | start_ns 15.6, ib_ua 13.5 | `bias_start_ns` | at most 80 ns | yes | schematic |
| `startup` | ff_low_hot | start_ns 15.0, ib_ua 30.1 | `bias_start_ns` | at most 80 ns | yes | schematic |
| `startup` | ss_rc_low | start_ns 13.7, ib_ua 20.3 | `bias_start_ns` | at most 80 ns | yes | schematic |
| `startup` | ff_rc_high | start_ns 16.6, ib_ua 22.0 | `bias_start_ns` | at most 80 ns | yes | schematic |
| `startup` | ss_vclk_high | start_ns 15.6, ib_ua 13.5 | `bias_start_ns` | at most 80 ns | yes | schematic |
| `startup` | ss_vclk_low | start_ns 14.4, ib_ua 15.9 | `bias_start_ns` | at most 80 ns | yes | schematic |
| `startup` | ff_vclk_high | start_ns 15.0, ib_ua 30.1 | `bias_start_ns` | at most 80 ns | yes | schematic |
| `startup` | ff_vclk_low | start_ns 14.6, ib_ua 33.5 | `bias_start_ns` | at most 80 ns | yes | schematic |
| `buffer_loop` | ss_cold | pm_deg 67.0, ugf_mhz 40.4 | `buffer_pm_deg` | at least 45 deg | yes | schematic, extracted core |
| `buffer_loop` | ff_low_hot | pm_deg 68.1, ugf_mhz 61.5 | `buffer_pm_deg` | at least 45 deg | yes | schematic, extracted core |
| `buffer_loop` | ss_rc_low | pm_deg 62.8, ugf_mhz 63.0 | `buffer_pm_deg` | at least 45 deg | yes | schematic, extracted core |
| `buffer_loop` | ff_rc_high | pm_deg 69.6, ugf_mhz 47.9 | `buffer_pm_deg` | at least 45 deg | yes | schematic, extracted core |
| `buffer_loop` | ss_vclk_high | pm_deg 67.1, ugf_mhz 40.4 | `buffer_pm_deg` | at least 45 deg | yes | schematic, extracted core |
| `buffer_loop` | ss_vclk_low | pm_deg 67.0, ugf_mhz 53.9 | `buffer_pm_deg` | at least 45 deg | yes | schematic, extracted core |
| `buffer_loop` | ff_vclk_high | pm_deg 68.2, ugf_mhz 61.3 | `buffer_pm_deg` | at least 45 deg | yes | schematic, extracted core |
| `buffer_loop` | ff_vclk_low | pm_deg 67.8, ugf_mhz 69.8 | `buffer_pm_deg` | at least 45 deg | yes | schematic, extracted core |
| `buffer_sweep` | ss_cold | hd3_db -36.1, tail_margin_mv 341.6 | none | none | no row | schematic, extracted core |
| `buffer_sweep` | ff_low_hot | hd3_db -50.7, tail_margin_mv 518.0 | none | none | no row | schematic, extracted core |
| `buffer_sweep` | ss_rc_low | hd3_db -43.1, tail_margin_mv 288.1 | none | none | no row | schematic, extracted core |
| `buffer_sweep` | ff_rc_high | hd3_db -51.9, tail_margin_mv 944.8 | none | none | no row | schematic, extracted core |
| `buffer_sweep` | ss_vclk_high | hd3_db -36.0, tail_margin_mv 341.6 | none | none | no row | schematic, extracted core |
| `buffer_sweep` | ss_vclk_low | hd3_db -48.2, tail_margin_mv 680.7 | none | none | no row | schematic, extracted core |
| `buffer_sweep` | ff_vclk_high | hd3_db -50.8, tail_margin_mv 518.0 | none | none | no row | schematic, extracted core |
| `buffer_sweep` | ff_vclk_low | hd3_db -45.2, tail_margin_mv 855.0 | none | none | no row | schematic, extracted core |
| `driver_loop` | ss_cold | pm_deg 62.5, ugf_mhz 7.793 | `driver_pm_deg` | at least 45 deg | yes | schematic, extracted core |
| `driver_loop` | ff_low_hot | pm_deg 72.3, ugf_mhz 10.1 | `driver_pm_deg` | at least 45 deg | yes | schematic, extracted core |
| `driver_loop` | ss_rc_low | pm_deg 62.2, ugf_mhz 10.7 | `driver_pm_deg` | at least 45 deg | yes | schematic, extracted core |
| `driver_loop` | ff_rc_high | pm_deg 72.8, ugf_mhz 7.564 | `driver_pm_deg` | at least 45 deg | yes | schematic, extracted core |
| `driver_loop` | ss_vclk_high | pm_deg 62.4, ugf_mhz 7.792 | `driver_pm_deg` | at least 45 deg | yes | schematic, extracted core |
| `driver_loop` | ss_vclk_low | pm_deg 64.6, ugf_mhz 8.703 | `driver_pm_deg` | at least 45 deg | yes | schematic, extracted core |
| `driver_loop` | ff_vclk_high | pm_deg 72.2, ugf_mhz 10.1 | `driver_pm_deg` | at least 45 deg | yes | schematic, extracted core |
| `driver_loop` | ff_vclk_low | pm_deg 73.4, ugf_mhz 10.6 | `driver_pm_deg` | at least 45 deg | yes | schematic, extracted core |
| `driver_gain` | ss_cold | pout_dbm -5.22, gain_db 14.0 | `pout_dbm` (block estimate) | at least -6 dBm | yes | schematic, extracted core |
| `driver_gain` | ff_low_hot | pout_dbm -5.582, gain_db 13.6 | `pout_dbm` (block estimate) | at least -6 dBm | yes | schematic, extracted core |
| `driver_gain` | ss_rc_low | pout_dbm -4.109, gain_db 15.1 | `pout_dbm` (block estimate) | at least -6 dBm | yes | schematic, extracted core |
| `driver_gain` | ff_rc_high | pout_dbm -6.428, gain_db 12.8 | `pout_dbm` (block estimate) | at least -6 dBm | **no** | schematic, extracted core |
| `driver_gain` | ss_vclk_high | pout_dbm -5.188, gain_db 14.0 | `pout_dbm` (block estimate) | at least -6 dBm | yes | schematic, extracted core |
| `driver_gain` | ss_vclk_low | pout_dbm -4.28, gain_db 14.9 | `pout_dbm` (block estimate) | at least -6 dBm | yes | schematic, extracted core |
| `driver_gain` | ff_vclk_high | pout_dbm -5.551, gain_db 13.7 | `pout_dbm` (block estimate) | at least -6 dBm | yes | schematic, extracted core |
| `driver_gain` | ff_vclk_low | pout_dbm -5.192, gain_db 14.0 | `pout_dbm` (block estimate) | at least -6 dBm | yes | schematic, extracted core |
| `core_check` | ss_cold | switch_share_pct 5.029, ratio_error_pct 0.0001 | none (switch share budget) | at most 6% | yes | extracted core |
| `core_check` | ff_low_hot | switch_share_pct 6.228, ratio_error_pct 0.00057 | none (switch share budget) | at most 6% | **no** | extracted core |
| `core_check` | ss_rc_low | switch_share_pct 6.6, ratio_error_pct 7.6e-05 | none (switch share budget) | at most 6% | **no** | extracted core |
| `core_check` | ff_rc_high | switch_share_pct 3.225, ratio_error_pct 0.0012 | none (switch share budget) | at most 6% | yes | extracted core |
| `core_check` | ss_vclk_high | switch_share_pct 3.021, ratio_error_pct 0.00059 | none (switch share budget) | at most 6% | yes | extracted core |
| `core_check` | ss_vclk_low | switch_share_pct 5.029, ratio_error_pct 0.0001 | none (switch share budget) | at most 6% | yes | extracted core |
| `core_check` | ff_vclk_high | switch_share_pct 4.257, ratio_error_pct 0.00072 | none (switch share budget) | at most 6% | yes | extracted core |
| `core_check` | ff_vclk_low | switch_share_pct 6.228, ratio_error_pct 0.00057 | none (switch share budget) | at most 6% | **no** | extracted core |
| `lo_phases` | ss_cold | skew_pp_ps 1.07, skew_fall_ps 3.655, duty_err_max 0.34 | none (systematic skew budget) | at most 5 ps | yes | schematic, extracted core |
| `lo_phases` | ff_low_hot | skew_pp_ps 1.09, skew_fall_ps 3.451, duty_err_max 1.383 | none (systematic skew budget) | at most 5 ps | yes | schematic, extracted core |
| `lo_phases` | ss_rc_low | skew_pp_ps 1.06, skew_fall_ps 3.604, duty_err_max 0.33 | none (systematic skew budget) | at most 5 ps | yes | schematic, extracted core |
| `lo_phases` | ff_rc_high | skew_pp_ps 0.83, skew_fall_ps 0.12, duty_err_max 0.7 | none (systematic skew budget) | at most 5 ps | yes | schematic, extracted core |
| `lo_phases` | ss_vclk_high | skew_pp_ps 1.06, skew_fall_ps 3.579, duty_err_max 1.33 | none (systematic skew budget) | at most 5 ps | yes | schematic, extracted core |
| `lo_phases` | ss_vclk_low | skew_pp_ps 0.5, skew_fall_ps 1.589, duty_err_max 0.59 | none (systematic skew budget) | at most 5 ps | yes | schematic, extracted core |
| `lo_phases` | ff_vclk_high | skew_pp_ps 1.1, skew_fall_ps 3.591, duty_err_max 1.416 | none (systematic skew budget) | at most 5 ps | yes | schematic, extracted core |
| `lo_phases` | ff_vclk_low | skew_pp_ps 0.85, skew_fall_ps 0.11, duty_err_max 0.73 | none (systematic skew budget) | at most 5 ps | yes | schematic, extracted core |
| `lo_recover` | ss_cold | recovered 1, late_clock_recovered 1, duty_lo_min 50.2, duty_lo_max 50.3 | `counter_recovery` | at least 1 | yes | schematic, extracted core |
| `lo_recover` | ff_low_hot | recovered 1, late_clock_recovered 1, duty_lo_min 49.1, duty_lo_max 49.3 | `counter_recovery` | at least 1 | yes | schematic, extracted core |
| `lo_recover` | ss_rc_low | recovered 1, late_clock_recovered 1, duty_lo_min 50.2, duty_lo_max 50.3 | `counter_recovery` | at least 1 | yes | schematic, extracted core |
| `lo_recover` | ff_rc_high | recovered 1, late_clock_recovered 1, duty_lo_min 49.8, duty_lo_max 49.8 | `counter_recovery` | at least 1 | yes | schematic, extracted core |
| `lo_recover` | ss_vclk_high | recovered 0, late_clock_recovered 0, duty_lo_min 51.2, duty_lo_max 51.3 | `counter_recovery` | at least 1 | **no** | schematic, extracted core |
| `lo_recover` | ss_vclk_low | recovered 1, late_clock_recovered 1, duty_lo_min 49.4, duty_lo_max 49.5 | `counter_recovery` | at least 1 | yes | schematic, extracted core |
| `lo_recover` | ff_vclk_high | recovered 1, late_clock_recovered 1, duty_lo_min 49.8, duty_lo_max 50.0 | `counter_recovery` | at least 1 | yes | schematic, extracted core |
| `lo_recover` | ff_vclk_low | recovered 1, late_clock_recovered 1, duty_lo_min 49.3, duty_lo_max 49.3 | `counter_recovery` | at least 1 | yes | schematic, extracted core |
| `lo_recover` | ss_cold | as above | `counter_late_clock` | at least 1 | yes | schematic, extracted core |
| `lo_recover` | ff_low_hot | as above | `counter_late_clock` | at least 1 | yes | schematic, extracted core |
| `lo_recover` | ss_rc_low | as above | `counter_late_clock` | at least 1 | yes | schematic, extracted core |
| `lo_recover` | ff_rc_high | as above | `counter_late_clock` | at least 1 | yes | schematic, extracted core |
| `lo_recover` | ss_vclk_high | as above | `counter_late_clock` | at least 1 | **no** | schematic, extracted core |
| `lo_recover` | ss_vclk_low | as above | `counter_late_clock` | at least 1 | yes | schematic, extracted core |
| `lo_recover` | ff_vclk_high | as above | `counter_late_clock` | at least 1 | yes | schematic, extracted core |
| `lo_recover` | ff_vclk_low | as above | `counter_late_clock` | at least 1 | yes | schematic, extracted core |
| `powerdown` | ss_cold | ipd_ua 0.00068, ivclk_ua 1.1e-05 | `pd_current_ua` | at most 2 uA | yes | schematic, extracted core |
| `powerdown` | ff_low_hot | ipd_ua 0.13, ivclk_ua 0.001 | `pd_current_ua` | at most 2 uA | yes | schematic, extracted core |
| `powerdown` | ss_rc_low | ipd_ua 0.00068, ivclk_ua 1.1e-05 | `pd_current_ua` | at most 2 uA | yes | schematic, extracted core |
| `powerdown` | ff_rc_high | ipd_ua 0.14, ivclk_ua 0.0013 | `pd_current_ua` | at most 2 uA | yes | schematic, extracted core |
| `powerdown` | ss_vclk_high | ipd_ua 0.0007, ivclk_ua 2.6e-05 | `pd_current_ua` | at most 2 uA | yes | schematic, extracted core |
| `powerdown` | ss_vclk_low | ipd_ua 0.0015, ivclk_ua 1.2e-05 | `pd_current_ua` | at most 2 uA | yes | schematic, extracted core |
| `powerdown` | ff_vclk_high | ipd_ua 0.13, ivclk_ua 0.0011 | `pd_current_ua` | at most 2 uA | yes | schematic, extracted core |
| `powerdown` | ff_vclk_low | ipd_ua 0.14, ivclk_ua 0.00062 | `pd_current_ua` | at most 2 uA | yes | schematic, extracted core |
| `lo_powerdown` | ss_cold | ipd_ua 0.00025 | `pd_current_ua` (LO path share) | at most 2 uA | yes | schematic, extracted core |
| `lo_powerdown` | ff_low_hot | ipd_ua 0.0061 | `pd_current_ua` (LO path share) | at most 2 uA | yes | schematic, extracted core |
| `lo_powerdown` | ss_rc_low | ipd_ua 0.00025 | `pd_current_ua` (LO path share) | at most 2 uA | yes | schematic, extracted core |
| `lo_powerdown` | ff_rc_high | ipd_ua 0.0085 | `pd_current_ua` (LO path share) | at most 2 uA | yes | schematic, extracted core |
| `lo_powerdown` | ss_vclk_high | ipd_ua 0.00026 | `pd_current_ua` (LO path share) | at most 2 uA | yes | schematic, extracted core |
| `lo_powerdown` | ss_vclk_low | ipd_ua 0.00051 | `pd_current_ua` (LO path share) | at most 2 uA | yes | schematic, extracted core |
| `lo_powerdown` | ff_vclk_high | ipd_ua 0.0061 | `pd_current_ua` (LO path share) | at most 2 uA | yes | schematic, extracted core |
| `lo_powerdown` | ff_vclk_low | ipd_ua 0.0078 | `pd_current_ua` (LO path share) | at most 2 uA | yes | schematic, extracted core |
| `pd_entry` | ss_cold | pg_over_mv 12.2, vg_max_v 1.627, vdi_wake_ns 7.204 | `pd_entry_pg_over_mv` | -50 to 100 mV | yes | schematic, extracted core |
| `pd_entry` | ff_low_hot | pg_over_mv 16.2, vg_max_v 1.629, vdi_wake_ns 6.16 | `pd_entry_pg_over_mv` | -50 to 100 mV | yes | schematic, extracted core |
| `pd_entry` | ss_rc_low | pg_over_mv 11.5, vg_max_v 1.627, vdi_wake_ns 7.898 | `pd_entry_pg_over_mv` | -50 to 100 mV | yes | schematic, extracted core |
| `pd_entry` | ff_rc_high | pg_over_mv 24.6, vg_max_v 1.997, vdi_wake_ns 4.079 | `pd_entry_pg_over_mv` | -50 to 100 mV | yes | schematic, extracted core |
| `pd_entry` | ss_vclk_high | pg_over_mv 12.2, vg_max_v 1.626, vdi_wake_ns 7.635 | `pd_entry_pg_over_mv` | -50 to 100 mV | yes | schematic, extracted core |
| `pd_entry` | ss_vclk_low | pg_over_mv 20.3, vg_max_v 1.988, vdi_wake_ns 4.397 | `pd_entry_pg_over_mv` | -50 to 100 mV | yes | schematic, extracted core |
| `pd_entry` | ff_vclk_high | pg_over_mv 16.2, vg_max_v 1.634, vdi_wake_ns 6.092 | `pd_entry_pg_over_mv` | -50 to 100 mV | yes | schematic, extracted core |
| `pd_entry` | ff_vclk_low | pg_over_mv 23.5, vg_max_v 1.99, vdi_wake_ns 4.254 | `pd_entry_pg_over_mv` | -50 to 100 mV | yes | schematic, extracted core |
| `chain`, nominal devices | ff_rc_high | pout_dbm -6.78, hr_db 41.5, power_mw 41.5 | `pout_dbm` | at least -6 dBm | **no** | schematic, extracted core |

A run took 1 to 15 s of wall time on one core for `startup`, `buffer_loop`, `driver_loop`, `core_check`, `powerdown` and `lo_powerdown`, 14 to 55 s for `driver_gain` and `buffer_sweep`, 65 to 111 s for `lo_phases` and `pd_entry`, and 128 to 163 s for `lo_recover`, on a machine shared with other runs. No run was skipped for its length. The last line of the table is a `chain` run, which is not a block bench, made to confirm the `driver_gain` miss. It took 11 minutes for its 250 and 100 MHz variants.

## Misses

Every row of the bias, the baseband buffer and the driver holds at every crossing, except the output power at ff_rc_high. The misses are these.

- Output power at ff_rc_high. `driver_gain` reads -6.43 dBm, and `chain` with nominal devices reads -6.78 dBm, against the specification's -6 dBm. Fast devices with high-resistance passives give the core its highest source resistance and the driver its lowest gain, and the extracted core costs a further 1.2 to 1.3 dB against its schematic at every crossing (see doc/failures.md). The row `pout_dbm` can't carry this case, because res and cap can't be set by `at` and the crossing is not a corner of the sign-off configuration. It is listed here until the driver or the core is changed.
- Counter recovery at ss_vclk_high. The counter leaves 0100 within one cycle, but every LO phase sits at 51.2 to 51.3% duty against the 50 +/- 1% that `counter_recovery` and `counter_late_clock` require. This is the only crossing with vclk 0.36 V above vdda at slow, cold devices. The LO driver's input swings only to vdda there, so its PMOS is probably not fully off while its input is high, which moves its falling edge against its rising edge. At ff_vclk_high the duty is 49.8 to 50.0%. The LO path is not changed here.
- Switch share at ff_low_hot, ss_rc_low and ff_vclk_low. `core_check` reads 6.2 to 6.6% against the 6% that the architecture budgets for the clock-supply ripple, at every crossing with vclk at 1.62 V and the unit resistors at their low corner. No row reads it directly, but the ripple row's AM share grows with it. `ripple` was not run at these crossings.

`powerdown` at the ss crossings prints 0.7 to 1.5 nA as `ipd_ua`, which signoff reports as "not measured" because the figure looks as if it lacked its unit's prefix. The figures are in uA and far inside the limit, and `pd_current_ua` is stated at ff_hot alone. At the ff crossings, with the supplies split either way, the macro draws 0.13 to 0.14 uA. `lo_phases` shows a phase-net duty error of 1.38% at ff_low_hot, against 0.34% at ss_cold, but no row reads it and the LO nets stay within 50 +/- 1% in `lo_recover`. `pd_entry` reads up to 1.997 V as `vg_max_v` at the crossings with vdda at 1.98 V, from switching coupling on the driver's preset inverter, and no row reads that figure (see doc/failures.md). Noise and `ripple` were not run at the crossings.

## Changes during the runs

`spice/johnson.spice`, `spice/tspc_dff.spice` and `spice/clkbuf.spice` did not change during any run (their modification times were read before and after every run). Every `lo_phases`, `lo_recover` and `core_check` result in the table was taken before the change to `spice/lodrv.spice` that shifts the pull-up gate to vclk. The last two table runs (`lo_recover` at ss_cold and ff_low_hot) started 2 s before that change, and the cells they simulated match the earlier LO driver. While the table was made, the configuration also began to simulate the extracted core, and `benches/lo_recover.sp` gained its late-clock copy. Every run in the table was repeated after both of those changes.

After the LO driver change, `lo_powerdown` and `powerdown` were run again at ss_cold and every crossing, and `lo_recover` and `lo_phases` at ss_vclk_high. The power-down figures moved by under 2 nA (0.126 to 0.144 uA at the ff crossings). At ss_vclk_high the changed LO driver misses edges on lo1, lo4, lo5, lo6 and lo7, so `lo_recover` gives no value for `counter_recovery` and `counter_late_clock`, and `lo_phases` reports 6 failed measures. The ss_vclk_high duty miss above therefore stays open with the changed driver.

## Runs with the final LO driver

The LO driver was changed twice more after the runs above: its pull-up gate is now preset in reset, and its keeper is a 10 um hvt device. These runs were made with `signoff sim` on the schematic LO path.

| Bench | Crossing | Figures | Row | Met | Netlist |
|---|---|---|---|---|---|
| `lo_phases` | ss_vclk_high | skew_ps 1.13, duty_err_max 0.17, rise_ps_max 97.1 (4 um keeper) | skew budget 5 ps | yes | schematic |
| `lo_phases` | ss_cold | skew_ps 0.63, duty_err_max 0.34 | skew budget 5 ps | yes | schematic |
| `lo_recover` | ss_vclk_high | recovered 0 (lo1 at 48.99%), late_clock_recovered 1 | `counter_recovery` | **no** | schematic |
| `lo_recover` | ss_cold | recovered 1 (49.44 to 49.83%), late_clock_recovered 1 | `counter_recovery`, `counter_late_clock` | yes | schematic |
| `powerdown` | ff_vclk_high | ipd_ua 0.238 (vclk 0.113) with the 4 um keeper | `pd_current_ua` | yes | schematic, extracted core |

The counter-recovery miss at ss_vclk_high is the illegal-start copy only. A counter that starts in 0100 begins with the wrong charge on the coupling capacitors of the phases whose state it forces, and at the end of the run lo1 is still 0.01% outside the bound. A counter released from reset, as in use, meets it (`late_clock_recovered`). `core_check`, `ripple` and the chain were not rerun at the crossings other than the split supplies.
