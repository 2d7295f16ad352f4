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

Every bench below was run once with `signoff sim` and nominal devices at ss_cold and at each crossing, on the final circuits: the counter with its correction gate in two balanced branches of regular-vt devices and its three gate copies, the bias with its 20/2 PMOS mirror, the driver with four bias units into a four-finger diode and its 780-finger header, the LO driver with its coupled pull-up gate, and the 120 ohm match. The core is the extracted layout (capacitance only) in every bench that instantiates it, and the other blocks are schematics. `chain` was run at 250 MHz only (`--at flo=250e6`) and with its 1 Tohm operating-point shunt. Where no row reads a figure, it is held to the architecture's budget named in the Limit column, which no sign-off gate applies.

(a) `ripple` at these crossings was run on the circuits before this counter, bias and driver mirror, and without the operating-point shunt. Only ff_rc_high was rerun on the final circuits: it read -52.35 dBc with its operating point from the transient fallback and -62.20 dBc with the shunt, where the operating point came from gmin stepping. (b) `core_check` was run on the circuits before this change. It reads the core and the LO drivers, which did not change.

| Figure | Bench | Limit | ss_cold | ff_low_hot | ss_rc_low | ff_rc_high | ss_vclk_high | ss_vclk_low | ff_vclk_high | ff_vclk_low |
|---|---|---|---|---|---|---|---|---|---|---|
| Worse of HR3 and HR5 (dB) | `chain` | at least 32 (`hr_db`) | see README | 55.24 | 54.69 | 48.85 | 51.98 | 50.04 | 52.54 | 51.67 |
| pout (dBm) | `chain` | at least -6 (`pout_dbm`) | see README | -3.97 | -3.13 | -5.11 | -4.77 | -3.38 | -3.98 | -3.43 |
| Image rejection (dB) | `chain` | none | see README | 65.99 | 71.85 | 66.82 | 74.43 | 72.63 | 59.71 | 66.27 |
| Active power (mW) | `chain` | 30 at tt only (`power_mw`) | see README | 28.57 | 15.07 | 38.20 | 14.31 | 24.30 | 29.40 | 48.45 |
| Worse ripple sideband (dBc) | `ripple` | at most -40 (`ripple_sideband_dbc`) | see README | -64.12 (a) | -56.90 (a) | -62.20 | -46.47 (a) | -67.47 (a) | -60.15 (a) | -62.43 (a) |
| LO duty, lowest and highest of the three copies (%) | `lo_recover` | 50 +/- 1 (`counter_recovery`, `counter_at_speed`, `counter_late_clock`) | 49.95 to 50.38 | 49.06 to 49.42 | 50.02 to 50.31 | 49.74 to 49.87 | 49.49 to 49.91 | 50.27 to 50.45 | 49.05 to 49.38 | 49.73 to 49.85 |
| Counter recovered: from 0100, at speed from 1001, late clock | `lo_recover` | 1 | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 |
| Rising-edge skew, peak to peak (ps) | `lo_phases` | 5 (skew budget) | 2.02 | 2.82 | 2.01 | 2.07 | 1.84 | 1.25 | 2.94 | 1.95 |
| Falling-edge offset (ps) | `lo_phases` | none | 3.41 | 3.93 | 3.34 | 0.52 | 3.35 | 2.34 | 3.91 | 0.54 |
| Slowest LO rise, 20 to 80% (ps) | `lo_phases` | none | 84.1 | 57.8 | 86.9 | 46.4 | 111.1 | 46.8 | 67.5 | 42.0 |
| Switch share of a branch (%) | `core_check` | 6 (ripple budget) | 5.03 (b) | **6.23** (b) | **6.60** (b) | 3.23 (b) | 3.02 (b) | 5.03 (b) | 4.26 (b) | **6.23** (b) |
| pout, driver alone (dBm) | `driver_gain` | none (block estimate) | -4.45 | -4.02 | -3.34 | -4.77 | -4.41 | -3.13 | -3.99 | -3.49 |
| Driver current (mA) | `driver_gain` | none | 3.82 | 10.07 | 4.25 | 11.25 | 3.82 | 6.73 | 10.07 | 15.34 |
| Driver loop phase margin (deg) | `driver_loop` | at least 45 (`driver_pm_deg`) | 60.1 | 70.3 | 60.7 | 70.3 | 60.0 | 61.3 | 70.2 | 70.5 |
| Buffer loop phase margin (deg) | `buffer_loop` | at least 45 (`buffer_pm_deg`) | 67.0 | 68.2 | 62.7 | 69.9 | 67.1 | 67.4 | 68.3 | 67.9 |
| Buffer HD3 at full scale (dB) | `buffer_sweep` | none | -36.1 | -51.5 | -43.4 | -54.0 | -36.0 | -46.8 | -51.7 | -46.1 |
| Bias start-up (ns) | `startup` | at most 80 (`bias_start_ns`) | 33.1 | 35.1 | 29.3 | 39.8 | 33.1 | 31.4 | 35.1 | 34.8 |
| Header gate above vdda at entry (mV) | `pd_entry` | -50 to 100 (`pd_entry_pg_over_mv`) | 12.4 | 16.4 | 11.7 | 24.8 | 12.4 | 20.4 | 16.4 | 23.7 |
| Power-down current, both supplies (uA) | `powerdown` | at most 2 (`pd_current_ua`) | 0.0007 | 0.1202 | 0.0007 | 0.1359 | 0.0008 | 0.0016 | 0.2317 | 0.1355 |
| Power-down current, LO path (uA) | `lo_powerdown` | share of `pd_current_ua` | 0.0003 | 0.0065 | 0.0003 | 0.0093 | 0.0003 | 0.0006 | 0.1181 | 0.0089 |

A `chain` run took 13 to 50 minutes of wall time on one core, depending on how busy the other cores were, `lo_recover` with its three copies about 9 minutes with the cores free, and the other block benches under 3 minutes each. The sign-off corners tt, ss_cold and ff_hot are run with six mismatch samples in CI, and their figures are in the README.

## Misses

Every row holds at every crossing. `signoff sim` judges every row that reads a bench, so it prints `power_mw` as missed at ff_rc_high (38.2 mW) and ff_vclk_low (48.5 mW), but the specification states active power at typical only. One architecture budget is missed, which no row reads.

- Switch share at ff_low_hot, ss_rc_low and ff_vclk_low. `core_check` reads 6.2 to 6.6% against the 6% that the architecture budgets for the clock-supply ripple, at every crossing with vclk at 1.62 V and the unit resistors at their low corner. The ripple row holds there with 7 to 17 dB of margin (`ripple`, previous circuits), so the budget was not met by changing the switches.

`ripple` is worst at ss_vclk_high (-46.5 dBc on the upper sideband, previous circuits), where the LO rises slowest (111 ps) against the 1.98 V clock supply. The LO duty at ff_low_hot and ff_vclk_high comes within 0.06% of the 49% bound. `powerdown` at the ss crossings prints 0.7 to 1.6 nA as `ipd_ua`, which signoff reports as "not measured" because the figure looks as if it lacked its unit's prefix. The figures are in uA and far inside the limit, and `pd_current_ua` is stated at ff_hot alone. `pd_entry` reads up to 1.998 V as `vg_max_v` at the crossings with vdda at 1.98 V, from switching coupling on the driver's preset inverter, and no row reads that figure (see doc/failures.md). Noise was not run at the crossings.

## Earlier runs

The first runs at the crossings, on earlier versions of the LO driver, the phase buffers, the driver header and the match, found three misses that later changes mended. They are described in doc/failures.md.

- Output power at ff_rc_high read -6.43 dBm in `driver_gain` and -6.78 dBm in `chain` with the 200 ohm match (now -4.77 and -5.11 dBm).
- With the 0.8 um phase-buffer stage, the LO duty read 48.72 to 48.99% at ff_low_hot and ff_vclk_high, and 48.99% on lo1 in the illegal-start copy at ss_vclk_high, so `counter_recovery` missed there.
- With the 900-finger header, active power at tt read 29.85 mW.

The runs before the final counter and bias read 48.75 to 55.56 dB and -5.03 to -3.11 dBm in `chain` over the crossings. With the correction gate in one branch, `lo_phases` read up to 5.8 ps of rising-edge skew (see doc/failures.md), and with that gate and its copies' channels tied, `chain` at ss_vclk_high took a transient operating point and read 36.4 dB, which led to the operating-point shunt.
