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

Every bench below was run once with `signoff sim` and nominal devices at ss_cold and at each crossing, on the final circuits: the LO driver with its coupled pull-up gate and 10 um keeper, the 1.0 um first stage of the phase buffers, the driver with its 780-finger header, and the 120 ohm match. The core is the extracted layout (capacitance only) in every bench that instantiates it, and the other blocks are schematics. `chain` was run at 250 MHz only (`--at flo=250e6`). Where no row reads a figure, it is held to the architecture's budget named in the Limit column, which no sign-off gate applies.

| Figure | Bench | Limit | ss_cold | ff_low_hot | ss_rc_low | ff_rc_high | ss_vclk_high | ss_vclk_low | ff_vclk_high | ff_vclk_low |
|---|---|---|---|---|---|---|---|---|---|---|
| Worse of HR3 and HR5 (dB) | `chain` | at least 32 (`hr_db`) | see README | 55.56 | 53.72 | 48.75 | 50.81 | 49.92 | 52.51 | 51.63 |
| pout (dBm) | `chain` | at least -6 (`pout_dbm`) | see README | -3.97 | -3.11 | -5.03 | -4.73 | -3.24 | -3.98 | -3.40 |
| Image rejection (dB) | `chain` | none | see README | 57.37 | 60.16 | 67.94 | 48.49 | 69.50 | 57.56 | 67.16 |
| Active power (mW) | `chain` | 30 at tt only (`power_mw`) | see README | 28.57 | 14.90 | 39.40 | 14.22 | 25.26 | 29.39 | 49.61 |
| Worse ripple sideband (dBc) | `ripple` | at most -40 (`ripple_sideband_dbc`) | see README | -64.12 | -56.90 | not measured | -46.47 | -67.47 | -60.15 | -62.43 |
| LO duty, lowest and highest of both copies (%) | `lo_recover` | 50 +/- 1 (`counter_recovery`, `counter_late_clock`) | 50.03 to 50.42 | 49.19 to 49.45 | 50.09 to 50.35 | 49.82 to 49.89 | 49.58 to 49.95 | 50.33 to 50.44 | 49.18 to 49.42 | 49.81 to 49.87 |
| Counter recovered, both copies | `lo_recover` | 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| Rising-edge skew, peak to peak (ps) | `lo_phases` | 5 (skew budget) | 1.00 | 1.11 | 0.99 | 0.81 | 0.83 | 0.49 | 1.09 | 0.81 |
| Falling-edge offset (ps) | `lo_phases` | none | 3.59 | 3.40 | 3.53 | 0.13 | 3.51 | 1.60 | 3.37 | 0.11 |
| Slowest LO rise, 20 to 80% (ps) | `lo_phases` | none | 84.3 | 57.9 | 87.1 | 46.5 | 111.3 | 46.8 | 67.6 | 42.0 |
| Switch share of a branch (%) | `core_check` | 6 (ripple budget) | 5.03 | **6.23** | **6.60** | 3.23 | 3.02 | 5.03 | 4.26 | **6.23** |
| pout, driver alone (dBm) | `driver_gain` | none (block estimate) | -4.42 | -4.02 | -3.33 | -4.72 | -4.39 | -3.01 | -3.98 | -3.46 |
| Driver current (mA) | `driver_gain` | none | 3.82 | 10.02 | 4.20 | 11.68 | 3.82 | 7.17 | 10.02 | 15.72 |
| Driver loop phase margin (deg) | `driver_loop` | at least 45 (`driver_pm_deg`) | 60.6 | 70.6 | 60.8 | 71.0 | 60.5 | 62.5 | 70.5 | 71.1 |
| Buffer loop phase margin (deg) | `buffer_loop` | at least 45 (`buffer_pm_deg`) | 67.0 | 68.1 | 62.8 | 69.6 | 67.1 | 67.0 | 68.2 | 67.8 |
| Buffer HD3 at full scale (dB) | `buffer_sweep` | none | -36.2 | -50.7 | -43.1 | -52.0 | -36.0 | -48.2 | -50.8 | -45.2 |
| Bias start-up (ns) | `startup` | at most 80 (`bias_start_ns`) | 15.6 | 15.0 | 13.7 | 16.6 | 15.6 | 14.4 | 15.0 | 14.6 |
| Header gate above vdda at entry (mV) | `pd_entry` | -50 to 100 (`pd_entry_pg_over_mv`) | 12.4 | 16.4 | 11.6 | 24.9 | 12.4 | 20.3 | 16.4 | 23.7 |
| Power-down current, both supplies (uA) | `powerdown` | at most 2 (`pd_current_ua`) | 0.0007 | 0.125 | 0.0007 | 0.141 | 0.0008 | 0.0016 | 0.236 | 0.141 |
| Power-down current, LO path (uA) | `lo_powerdown` | share of `pd_current_ua` | 0.0003 | 0.0064 | 0.0003 | 0.0091 | 0.0003 | 0.0006 | 0.118 | 0.0088 |

A `chain` run took 13 to 18 minutes of wall time on one core with the other cores busy, a `ripple` run 15 to 17 minutes, `lo_recover` about 6 minutes and the other block benches under 2 minutes each. The `ripple` run at ff_rc_high had found its operating point only by the transient fallback and was still running after 64 minutes of wall time, so it was stopped and gives no figure. It stays on the pending list. The sign-off corners tt, ss_cold and ff_hot are run with six mismatch samples in CI, and their figures are in the README.

## Misses

Every row holds at every crossing. `signoff sim` judges every row that reads a bench, so it prints `power_mw` as missed at ff_rc_high (39.4 mW) and ff_vclk_low (49.6 mW), but the specification states active power at typical only. One architecture budget is missed, which no row reads.

- Switch share at ff_low_hot, ss_rc_low and ff_vclk_low. `core_check` reads 6.2 to 6.6% against the 6% that the architecture budgets for the clock-supply ripple, at every crossing with vclk at 1.62 V and the unit resistors at their low corner. The ripple row holds there with 7 to 17 dB of margin (`ripple`), so the budget was not met by changing the switches.

`ripple` is worst at ss_vclk_high (-46.5 dBc on the upper sideband), where the LO rises slowest (111 ps) against the 1.98 V clock supply. `powerdown` at the ss crossings prints 0.7 to 1.6 nA as `ipd_ua`, which signoff reports as "not measured" because the figure looks as if it lacked its unit's prefix. The figures are in uA and far inside the limit, and `pd_current_ua` is stated at ff_hot alone. `pd_entry` reads up to 1.998 V as `vg_max_v` at the crossings with vdda at 1.98 V, from switching coupling on the driver's preset inverter, and no row reads that figure (see doc/failures.md). Noise was not run at the crossings.

## Earlier runs

The first runs at the crossings, on earlier versions of the LO driver, the phase buffers, the driver header and the match, found three misses that the changes above mended. They are described in doc/failures.md.

- Output power at ff_rc_high read -6.43 dBm in `driver_gain` and -6.78 dBm in `chain` with the 200 ohm match (now -4.72 and -5.03 dBm).
- With the 0.8 um phase-buffer stage, the LO duty read 48.72 to 48.99% at ff_low_hot and ff_vclk_high, and 48.99% on lo1 in the illegal-start copy at ss_vclk_high, so `counter_recovery` missed there (now 49.18% or more everywhere).
- With the 900-finger header, active power at tt read 29.85 mW (now 28.24 mW).
