# gosweave

gosweave is a quadrature harmonic-rejection upconverter hard macro on SKY130, for the sub-GHz transmitter of a low-power microcontroller. It turns an I/Q baseband pair into a single sideband at LO + fbb for an LO from 100 to 250 MHz, and rejects the 3rd and 5th LO harmonics without trimming.

An eight-phase LO from a TSPC Johnson counter drives six passive NMOS quads. The I quads sit at -45, 0 and +45 degrees of LO and the Q quads at +45, +90 and +135 degrees, weighted 5 : 7 : 5 res_high_po unit conductances, so each path sees an eight-step sampled sine with no 3rd or 5th harmonic. The quads sum into a resistive-feedback lvt inverter that drives 50 ohm through an off-core DC block and L-match. Edge skew and branch mismatch, not the weights, set the rejection, so the counter's rising edges are matched to about a picosecond and every branch is built from unit devices.

```
clk_p/n (8 x LO) -> clkbuf -> johnson (4 TSPC flops) -> ph[7:0] -> lodrv x8 (vclk) -> lo[7:0]
                                                                                       |
bbi/bbq (DAC, 1 kohm) -> bbbuf x4 -> bb_ip/in/qp/qn ----------------------------> core (6 quads, 68 R units)
                                                                                       | sum_p        | sum_n
                                                                           driver: Cc, lvt inverter, Rf   Cd to vss
                                                                                       |
                                                        rfout -> 100 pF DC block -> L-match (Q 10) -> 50 ohm
pd, seq_clk -> sequencer -> bias_en, cnt_run, buf_en, drv_en, ready;    bias -> one current per client
```

| Block | File | What it is |
|---|---|---|
| Clock buffer | `spice/clkbuf.spice` | AC-coupled self-biased inverters, squared to one clock at vdda levels |
| TSPC flop | `spice/tspc_dff.spice` | two matched TSPC cores, one fed with D and one with its complement, so Q and QB leave through equal paths |
| Johnson counter | `spice/johnson.spice` | four flops with D3 = Q2 (Q1 + Q3), which returns any illegal state to the legal loop, and matched phase buffers |
| LO driver | `spice/lodrv.spice` | one inverter on vclk whose pull-up gate is coupled from ph and restored to vclk, so it switches at the same ph level whatever the two supplies are, and a footer that is off in power-down |
| Baseband buffer | `spice/bbbuf.spice` | lvt PMOS input, folded cascode, floating class-AB output, unity-gain follower |
| Core | `spice/core.spice`, `layout/core.tcl` | 136 lvt switch units, 24 gate dummies and 68 res_high_po units of about 6.3 kohm, drawn in common-centroid form from the kit's generators |
| Output driver | `spice/driver.spice` | Cc into an lvt inverter with Rf, supply current from an hvt header mirrored from the bias, decoupled supply, Cd = Cc on sum_n |
| Bias | `spice/bias.spice` | beta multiplier with an always-armed start-up, a 20 uA sink to each buffer and four to the driver |
| Sequencer | `rtl/sequencer.sv` | bias at once, then a two-flop synchroniser and a thermometer of enables, synthesised to sky130_fd_sc_hd |
| Analog top | `spice/upconverter.spice` | every analog block, with the enables as pins and estimated wire loads |
| Macro | `spice/gosweave.spice` | the upconverter and the sequencer's gate netlist |

## Status

The whole chain is transistors and the core is drawn. Every chain-class bench simulates the extracted core (capacitance only), and the core has its own sign-off configuration (`signoff/core.toml`) with DRC, LVS and the row `core_hr_db` on the extracted netlist. The sequencer has a self-checking bench in Icarus and Verilator, a reset test and a run through the stock OpenROAD flow. The model (`model/`) takes each LO edge and each branch conductance from the very run it is compared with, holds the overlap of complementary phases and the charge on the drawn branch nodes, and agrees with the transistors within 0.93 dB at tt. The noise is an estimate from `.noise`, and `make yield` runs the model over 200 mismatch samples at tt (`doc/yield.md`, recorded on the circuits of commit 548762e, before the last changes to the counter and the bias mirrors, and not yet repeated). Every row that is not met, and every part that is not built, would be listed in `signoff/pending`, which CI prints. The list is empty: every row of the specification and every project row is met in the sign-off run below.

Each block's shortest bench has been run once at the crossings of the specification's ranges (`doc/crossings.md`), on the final circuits except for the ripple, switch-share and buffer-distortion figures that the table there marks. Every row holds there. The switch share of a branch reads 6.2 to 6.6% against the architecture's 6% budget at three crossings with vclk at 1.62 V and the resistors at their low corner, and no row reads it.

The drawn core still costs rejection. `core_hr` at tt reads about 49 dB at rfout and 40 dB on the core's own current, against 58.4 and 47.5 dB for the schematic (nominal devices). The charge on the branch wires, which are switched between sum_p and sum_n, sets the difference (`doc/failures.md`, Core layout). The datasheet (`doc/datasheet.md`) lists the figures over corners and crossings, and the weaknesses a user would meet.

## Results

The table gives the figures of the final circuits. "CI" marks a figure printed by the named bench in the sign-off run of `.ci/run` on a clean clone of commit ef1dba8, with an empty HOME, and "sim" a run of the same bench with `signoff sim` and nominal devices on the same circuits. The core is the extracted layout (capacitance only) in every chain-class bench, and the other blocks are schematics with estimated wire loads and junction areas. Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, res and cap high) and ff_hot (ff, 1.98 V, 85 C, res and cap low). "Samples" are the fixed-seed mismatch samples of the row. Limits are the specification's, except the project's own rows.

| Figure | Bench | Source | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| Worse of HR3 and HR5, 250 MHz LO, worst of 6 samples | `chain` | extracted core, CI | 48.53 | 51.64 | 49.19 | at least 32 dB |
| Worse of HR3 and HR5, 250 MHz LO, nominal devices | `chain` | extracted core, CI | 50.78 | n/a | n/a | at least 32 dB |
| Worse of HR3 and HR5, 100 MHz LO, nominal devices | `chain` | extracted core, CI | 49.55 | 50.95 | 50.58 | at least 32 dB |
| Worse of HR3 and HR5, vclk 1.98 V over vdda 1.62 V, 2 samples | `chain` | extracted core, CI | n/a | 51.00 | n/a | at least 32 dB (project row) |
| Worse of HR3 and HR5, vdda 1.62 V under vclk 1.98 V, 2 samples | `chain` | extracted core, CI | n/a | n/a | 51.22 | at least 32 dB (project row) |
| Worse of HR3 and HR5, core alone, worst of 6 samples | `core_hr` | extracted core, CI | 48.78 | 49.19 | 47.73 | at least 32 dB |
| Worse of HR3 and HR5 on the core's own current, 6 samples | `core_hr` | extracted core, CI | 39.97 to 40.07 | 39.39 to 39.53 | 39.57 to 39.72 | none |
| pout into 50 ohm, 250 MHz LO, worst of 6 samples | `chain` | extracted core, CI | -3.58 | -4.86 | -3.45 | at least -6 dBm |
| pout into 50 ohm, 250 MHz LO, nominal devices | `chain` | extracted core, CI | -3.53 | n/a | n/a | at least -6 dBm |
| Active power, nominal devices | `chain` | extracted core, CI | 27.88 | n/a | n/a | at most 30 mW |
| Active power over the 6 samples | `chain` | extracted core, CI | 27.60 to 29.43 | n/a | n/a | at most 30 mW (project row) |
| Worse ripple sideband, nominal devices | `ripple` | extracted core, CI | -48.97 | -56.67 | -63.38 | at most -40 dBc |
| Wake-up to within 1 dB, 100 MHz LO | `wakeup` | extracted core, CI | 113.4 | 128.5 | 104.7 | at most 250 ns |
| Ready after the output settled | `wakeup` | extracted core, CI | 73.4 | 58.4 | 82.0 | at least 0 ns (project row) |
| Power-down current, both supplies | `powerdown` | schematic, CI | n/a | n/a | 0.136 | at most 2 uA |
| Bias start-up | `startup` | schematic, CI | 34.4 | 33.1 | 34.8 | at most 80 ns |
| Driver and buffer loop phase margins | `driver_loop`, `buffer_loop` | schematic, CI | 64.6, 66.4 | 60.1, 67.0 | 70.3, 68.0 | at least 45 deg |
| Counter recovered from 0100, at speed from 1001, after a late clock | `lo_recover` | schematic, CI | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | 1 (project rows) |
| Model against transistors, 2 samples | `model` | model and extracted core, CI | 0.14, 0.93 | n/a | n/a | at most 3 dB |
| Sequencer bench, reset test, Verilator | `sequencer` | RTL, CI | 0, 0, 0 | n/a | n/a | 0 |
| Flow setup and hold slack, slow and fast corners | `flow` | routed sequencer, CI | 5.83, 0.149 ns | n/a | n/a | at least 0 ns |
| Flow violations | `flow` | routed sequencer, CI | 0 | n/a | n/a | 0 |

"n/a" marks a corner where no row states that figure. The sign-off run of `.ci/run` on commit ef1dba8 passed `make test` (70 pytest cases, and 0 for each of the three sequencer figures), ended `signoff/core.toml` in SIGNOFF PASS (DRC and LVS clean, `core_hr_db` as above, the planted layout fault caught) and ended `signoff/gosweave.toml` in SIGNOFF PASS (27 of 27 row checks, the three planted faults caught), with `signoff/pending` empty. Every figure in the table is read from that run's records.

The crossing runs (`doc/crossings.md`) give the other figures with nominal devices: the worse of HR3 and HR5 stays between 48.85 and 55.24 dB and pout between -5.11 and -3.13 dBm over the seven crossings, every phase margin is at least 60 degrees, and power-down current is at most 0.232 uA.

The image has no limit in the specification and reads 50.6 dB at tt with nominal devices, but mismatch of the baseband buffers spreads it: 42.1 to 54.2 dB over the tt samples and 35.0 to 52.5 dB over the ss_cold samples. Active power spreads by about 0.66 mW rms over the tt samples since the beta multiplier's PMOS mirror went to 20/2 (26.78 to 30.95 mW before, `doc/failures.md`).

The rejection of the core's own output current shows what the driver and the match hide. `core_hr` reads about 49 dB at rfout but 40 dB on the core's current (58.4 and 47.5 dB with the schematic core, before the match went to 120 ohm). With the first cut of the LO driver and vclk 1.98 V at ss_cold, `core_current` read 29.2 dB on the core's current and 41.0 dB at rfout, and 47.7 and 60.7 dB after the change (schematic core).

About half of the `chain` and every `ripple` run of the sign-off run took its operating point from ngspice's transient fallback, which signoff notes. Their output DC levels lie within the spread of the runs that converged, but the benches do not yet check that the output's DC level has settled (`doc/failures.md`).

![Spectrum at rfout](doc/plots/spectrum_tt.png)

![Wake-up envelope](doc/plots/wakeup_tt.png)

Both plots are drawn by `scripts/plots.py` from the tt records of that sign-off run. The spectrum shows the chain at tt. The tones at twice and three times LO + fbb (bins 34 and 51) are harmonics of the wanted tone, which no row reads. The wake-up plot compares the carrier at the load after pd falls with a copy enabled from time zero.

One chain run at tt with the extracted core took 607 s of CPU time on one thread (its ngspice deck timed alone under `/usr/bin/time`, one 64 ns window after 100 ns of settling, 4 ps maximum step, in an earlier session on the same core). The sign-off configuration runs 18 such runs for the six-sample rows, 7 more for the 100 MHz and split-supply rows, 2 for the model and 3 wake-up runs, so `.ci/run` took 85 minutes of wall time on 8 cores (455 minutes of CPU), with three crossing runs at low priority sharing the machine, against the 30 minutes it aims at. The samples of the project's own rows are already at the two that their cases need, and the locked rows' samples are not thinned.

## Quick start

You need ngspice, Yosys, Icarus Verilog, Verilator, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, netgen, KLayout, Python 3 and the SKY130 kit under `$PDK_ROOT` (default `/opt/pdk`). You also need `signoff`, the sign-off command that judges every figure against the specification. Only a run whose last line is SIGNOFF PASS is signed off.

Run the chain bench at typical, which prints HR3, HR5, the image, pout and the power:

```
make chain
```

Pass the tests (the sequencer's self-checking bench in Icarus and Verilator, its reset test, and the pytest cases of the read-out, the record reader and the model):

```
make test
```

Both commands install the Python packages they need and build the core's layout (`make layout`, into `build/layout/core.gds`). `make bench BENCH=ripple CORNER=ss_cold` runs any bench at one corner, and `make signoff` runs the whole sign-off of the macro. CI (`.ci/run`) installs what it uses, builds everything from source, runs `make test` and `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`.

## Benches

Each bench is a plain ngspice deck in `benches/` and prints its figures as `name = number`. Signals come through real source impedances (the DAC through 1 kohm, the clocks from 50 ohm), and every block is loaded by its next stage. The steady-state benches instantiate the upconverter with its enables held at vdda. The wakeup and powerdown benches instantiate the macro with the sequencer acting.

| Bench | Stimulus | Figures |
|---|---|---|
| `chain` | I/Q tone at LO/16, 250 MHz LO, operating point with 1 Tohm from every node to ground so that gmin stepping converges | `hr3_db`, `hr5_db`, `hr_db`, `image_db`, `pout_dbm`, `power_mw`, `rfout_dc_mv`, and `window_delta_db` when run with two windows (printed, judged by no row) |
| `ripple` | DC baseband, 50 mV at 15.625 MHz through 1 ohm on vclk | `sideband_lower_dbc`, `sideband_upper_dbc`, `sideband_dbc` |
| `wakeup` | pd released just after a seq_clk edge under the sequencer, 100 MHz LO, against a copy enabled from time zero, 350 ns after release | `wakeup_ns`, `ready_ns`, `ready_margin_ns`, `final_db`, `final_error_db` |
| `powerdown` | pd high, clocks stopped | `ivdda_ua`, `ivclk_ua`, `ipd_ua` |
| `buffer_loop` | follower loop broken at its inverting input, real core load | `pm_deg`, `ugf_mhz`, `dc_gain_db` |
| `driver_loop` | driver loop broken inside Rf, with Cc, DC block, match and 50 ohm | `pm_deg`, `ugf_mhz`, `loop_gain_db_250mhz` |
| `startup` | bias enabled from all nodes at zero, against a copy steered into its running state | `start_ns`, `ramp_ns`, `ib_ua` |
| `lo_phases` | clock buffer, counter and LO drivers into the real core | duty cycle, edge times and skew of every phase |
| `lo_recover` | counter started in the illegal state 0100 with its clock stopped, a copy started in 1001 with its clock running so that the correction must act within one cycle, and a copy whose clock starts after cnt_run | `recover_cycles`, `recovered`, `at_speed_recovered`, `late_clock_recovered` |
| `lo_powerdown` | LO path in power-down, clocks stopped | `ivdda_ua`, `ivclk_ua` |
| `buffer_sweep` | follower swept from 0.20 to 0.50 V, and a full-scale tone | `tail_vds_min_mv`, `hd3_db` |
| `driver_gain` | driver fed from the core at a static LO state, off-core network | `gain_db`, `pout_dbm`, `idrv_ma` |
| `core_check` | core with static LO and stiff baseband | `switch_share_pct`, `r_unit_ohm`, `ratio_error_pct` |
| `core_hr` | core alone, eight bench LO phases through 60 ohm, stiff baseband, real driver and off-core network (the core's own configuration) | `hr_db` at rfout, `core_hr3_db`, `core_hr5_db`, `core_hr_db` on the core's current |
| `core_current` | as `core_hr`, but with the real clock buffer, counter and LO drivers | the same figures |
| `pd_entry` | enables dropped from running into power-down and raised again, 100 MHz LO | `pg_over_mv`, `vg_max_v`, `vdi_wake_ns` |
| `noise` | `.noise` at the load with the LO held in each of its eight static states, and one res_high_po unit against 4kTR | spot density and band noise per state, `noise_dbm_hz_max` (an estimate) |
| `sequencer` | self-checking bench and reset test in Icarus, the same bench in Verilator (`scripts/sequencer_check.py`) | `icarus_failures`, `reset_unknowns`, `verilator_failures` |
| `flow` | the stock OpenROAD flow on sky130_fd_sc_hd, timed at its slow and fast corners with a 5% derate (`scripts/flow.py`, `flow/`) | `setup_slack_ns`, `hold_slack_ns`, `violations` |
| `model` | its own transistor chain, the edge times and branch conductances read from that same run, and the model's prediction (`model/`) | `hr_error_db`, `model_hr_db`, `chain_hr_db` |

The off-core network of every bench (`benches/offcore.inc`) is a 100 pF DC block, a shunt capacitor and a series inductor with a Q of 10 that transform 50 ohm to 120 ohm at the carrier (see the datasheet). Harmonics are read at rfout, ahead of the match, by a coherent FFT over exactly 16 LO periods (`scripts/harmonics.py`), in bins 17 (LO + fbb), 47 (3LO - fbb), 81 (5LO + fbb) and 15 (the image).

## Signal interface

| Signal | Direction | Domain | Description |
|---|---|---|---|
| vdda | supply | 1.62 to 1.98 V | bias, buffers, driver, clock buffer, counter, sequencer |
| vclk | supply | 1.62 to 1.98 V | LO drivers only, independent of vdda |
| vss | ground | 0 V | |
| clk_p, clk_n | input | 0.8 to 2.0 GHz | differential clock at eight times LO, 0.4 V peak per side around 0.9 V, AC-coupled inside |
| bbi_p, bbi_n, bbq_p, bbq_n | input | 0.35 V common mode | up to 0.15 V peak per side |
| seq_clk | input | vdda CMOS | 64 MHz sequencer clock |
| pd | input | vdda CMOS | high powers the macro down and resets the sequencer at once |
| ready | output | vdda CMOS | high once the output has settled |
| rfout | output | 100 to 250 MHz | to the off-core DC block and L-match |

After pd falls, bias_en rises at once, cnt_run follows the synchroniser by two seq_clk cycles, buf_en and drv_en by three, and ready by ten. Hold pd high while the supplies come up, because pd is the sequencer's only reset.

## Key parameters

| Parameter | Min | Typical | Max | Unit |
|---|---|---|---|---|
| LO frequency | 100 | 250 | 250 | MHz |
| Clock input frequency (8 x LO) | 800 | 2000 | 2000 | MHz |
| Baseband frequency in the benches (LO/16) | | 15.625 | | MHz |
| Baseband common mode | | 0.35 | | V |
| Baseband swing, each side | | | 0.15 | V peak |
| vdda, vclk | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| seq_clk | | 64 | | MHz |
| Load after the off-core match | | 50 | | ohm |
| Match input impedance at the carrier | | 120 | | ohm |

## Documents

- `doc/datasheet.md` is the user guide: pins, operating conditions, the off-core network, electrical characteristics over corners and crossings, noise, yield and known weaknesses.

- `doc/yield.md` holds the record of the model's 200-sample mismatch yield (`make yield`), failures included.
- `model/README.md` gives the model's equations, parameters and the mechanisms it holds.
- `doc/design_review.rst` holds the review of the plan and of the first cut, each finding with its fix and the run that covers it.
- `doc/failures.md` holds the design failures met so far, with their causes and fixes.
- `doc/crossings.md` holds the runs of each block's shortest bench at the crossings of the specification's ranges (`benches/crossings.toml`, which CI does not run).
- `doc/plots/core_layout.png` shows the drawn core, written from the GDS by `scripts/layout_png.py` (`make layout-plot`).
- `doc/plots/` holds the datasheet plots, written by `scripts/plots.py` from bench records (`make plots`). Do not edit them by hand.
