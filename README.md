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
| Bias | `spice/bias.spice` | beta multiplier with an always-armed start-up, one 20 uA sink per client |
| Sequencer | `rtl/sequencer.sv` | bias at once, then a two-flop synchroniser and a thermometer of enables, synthesised to sky130_fd_sc_hd |
| Analog top | `spice/upconverter.spice` | every analog block, with the enables as pins and estimated wire loads |
| Macro | `spice/gosweave.spice` | the upconverter and the sequencer's gate netlist |

## Status

The whole chain is transistors and the core is drawn. Every chain-class bench simulates the extracted core (capacitance only), and the core has its own sign-off configuration (`signoff/core.toml`) with DRC, LVS and the row `core_hr_db` on the extracted netlist. The model, the sequencer's self-checking bench, Verilator and the OpenROAD flow are not built yet. Every row that is not met, and every part that is not built, is listed in `signoff/pending`, which CI prints.

Each block's shortest bench has been run once at the crossings of the specification's ranges (`doc/crossings.md`), but the LO path and the core changed after those runs, so the crossings stay on the pending list. Two crossing misses are known. Output power at ff devices with res and cap high (1.98 V, 85 C) read -6.43 dBm in `driver_gain` and -6.78 dBm in `chain` on the first drawn core, against -6 dBm. The switch share of a branch read 6.2 to 6.6% against the 6% budget at ff_low_hot, ss_rc_low and ff_vclk_low (`core_check`), which no row reads.

The drawn core still costs rejection. `core_hr` at tt reads 50.5 dB at rfout and 40.6 dB on the core's own current, against 58.4 and 47.5 dB for the schematic (nominal devices). The charge on the branch wires, which are switched between sum_p and sum_n, sets the difference (`doc/failures.md`, Core layout).

## Results

The figures below were printed by the named bench in the sign-off run of `.ci/run` on a clean clone of commit 4d89b1f, unless the table says otherwise. The core is the extracted layout (capacitance only) in every chain-class bench, and the other blocks are schematics with estimated wire loads and junction areas. Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, res and cap high) and ff_hot (ff, 1.98 V, 85 C, res and cap low), with both supplies at the corner's voltage unless a row says otherwise. "Samples" are the fixed-seed mismatch samples of the row. Limits are the specification's, except the project's own rows. The commit after 4d89b1f widened the LO driver's keeper from 4 to 10 um, which the rows below were not rerun for.

| Figure | Bench | Source | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| Worse of HR3 and HR5, 250 MHz LO, worst of 6 samples | `chain` | extracted core | 50.31 | 52.63 | 51.67 | at least 32 dB |
| Worse of HR3 and HR5, 250 MHz LO, nominal devices | `chain` | extracted core | 51.81 | n/a | n/a | at least 32 dB |
| pout into 50 ohm, 250 MHz LO, worst of 6 samples | `chain` | extracted core | -4.445 | -5.104 | -4.708 | at least -6 dBm |
| Worse of HR3 and HR5, core alone, worst of 6 samples | `core_hr` | extracted core | 50.47 | 51.77 | 49.10 | at least 32 dB |
| Worse of HR3 and HR5, vdda 1.62 V and vclk 1.98 V, worst of 2 samples | `chain` | extracted core | n/a | 51.34 | 53.66 | at least 32 dB (project rows) |
| Worse ripple sideband, 50 mV on vclk | `ripple` | extracted core | -61.65 | -54.47 | | at most -40 dBc |
| Power-down current, both supplies | `powerdown` | extracted core | n/a | n/a | 0.1442 | at most 2 uA |
| Buffer phase margin | `buffer_loop` | extracted core | 66.23 | 67.00 | 67.86 | at least 45 deg (stretch 60) |
| Driver phase margin | `driver_loop` | extracted core | 67.46 | 62.53 | 73.30 | at least 45 deg |
| Bias start-up | `startup` | schematic | 15.07 | 15.57 | 14.62 | at most 80 ns |

"n/a" marks a corner where no row states that figure, and an empty cell a figure that this record does not give. In the same run `chain` at 100 MHz LO read 51.77, 52.80 and 53.04 dB at tt, ss_cold and ff_hot (nominal devices), active power at tt read 29.57 mW, and `pd_entry` read pg 19.7, 12.2 and 23.5 mV above vdda. `lo_recover` read recovered = 0 at ss_cold on that commit, with the 4 um keeper, which the 10 um keeper mends (below). `wakeup` read 115.2 and 141.6 ns at tt and ss_cold (ready 71.5 and 45.3 ns after the output settled, final amplitude within 0.03 dB). The ff_hot wake-up run had not finished when this table was written. Runs made with `signoff sim` on the final LO driver, outside CI, read: `chain` at tt with nominal devices and the 10 um keeper reads HR3 52.3 dB, HR5 61.8 dB, image 68.0 dB, pout -4.33 dBm and 29.81 mW of active power (28.06 mW from vdda, 1.75 mW from vclk), against the 30 mW limit (extracted core). That leaves only 0.19 mW of margin. The extracted LO wires (about 100 fF a phase against the 30 fF estimate) and the coupled pull-up gates added about 1.1 mW to the first cut's 28.7 mW. With the 4 um keeper the same bench read 29.57 mW and 51.8 dB at both 250 and 100 MHz. `chain` at ss_cold with vclk 1.98 V reads 53.6 dB at 250 MHz and 52.0 dB at 100 MHz (extracted core, nominal devices), where the first cut read 41.1 dB (schematic). `chain` at ff_hot with vdda 1.62 V reads 69.2 dB (schematic core). Before the LO driver change, `wakeup` read 110.8, 141.9 and 105.2 ns at tt, ss_cold and ff_hot, with ready 75.9, 45.0 and 81.5 ns after the output settled (schematic core).

The rejection of the core's own output current shows what the match hides. `core_hr` at tt with nominal devices reads 50.5 dB at rfout but 40.6 dB on the core's current (58.4 and 47.5 dB with the schematic core). The match's shunt capacitor presents about 43 ohm at 3LO against 200 ohm at LO, so rfout reads the core's rejection about 10 dB better. With the first cut of the LO driver and vclk 1.98 V at ss_cold, `core_current` read 29.2 dB on the core's current and 41.0 dB at rfout, and 47.7 and 60.7 dB after the change (schematic core).

![Spectrum at rfout](doc/plots/spectrum_tt.png)

![Wake-up envelope](doc/plots/wakeup_tt.png)

The spectrum shows the chain at tt. The tones at twice and three times LO + fbb (bins 34 and 51) are harmonics of the wanted tone, which no row reads. The wake-up plot compares the carrier at the load after pd falls with a copy enabled from time zero. The overshoot near 80 ns follows the driver's enable.

One chain run at tt took 268 s of CPU time on one thread with the core's schematic (its ngspice deck timed alone under `/usr/bin/time`, one 64 ns window after 100 ns of settling, 4 ps maximum step). With the extracted core, a chain run at tt took about 8 minutes of wall time under `signoff sim` on a machine with every core busy, and it was not timed alone. Two consecutive windows at tt agreed within 0.19 dB on HR3, HR5 and pout with the schematic core (`chain` at tt with `--at windows=2`). For some chain and ripple runs the operating point is found only by ngspice's transient fallback, which signoff notes.

Noise is not reported yet. ngspice has no periodic noise analysis, so the noise of this clocked circuit will be an estimate from `.noise` when it is added.

## Quick start

You need ngspice, Yosys, Icarus Verilog, Magic, netgen, KLayout, Python 3 and the SKY130 kit under `$PDK_ROOT` (default `/opt/pdk`). You also need `signoff`, the sign-off command that judges every figure against the specification. Only a run whose last line is SIGNOFF PASS is signed off.

Run the chain bench at typical, which prints HR3, HR5, the image, pout and the power:

```
make chain
```

Pass the tests (the read-out's and record reader's pytest cases, after a printed sequencer trace in Icarus that checks nothing):

```
make test
```

Both commands install the Python packages they need and build the core's layout (`make layout`, into `build/layout/core.gds`). `make bench BENCH=ripple CORNER=ss_cold` runs any bench at one corner, and `make signoff` runs the whole sign-off of the macro. CI (`.ci/run`) installs what it uses, builds everything from source, runs `make test` and `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`.

## Benches

Each bench is a plain ngspice deck in `benches/` and prints its figures as `name = number`. Signals come through real source impedances (the DAC through 1 kohm, the clocks from 50 ohm), and every block is loaded by its next stage. The steady-state benches instantiate the upconverter with its enables held at vdda. The wakeup and powerdown benches instantiate the macro with the sequencer acting.

| Bench | Stimulus | Figures |
|---|---|---|
| `chain` | I/Q tone at LO/16, 250 MHz LO | `hr3_db`, `hr5_db`, `hr_db`, `image_db`, `pout_dbm`, `power_mw`, `rfout_dc_mv`, and `window_delta_db` when run with two windows (printed, judged by no row) |
| `ripple` | DC baseband, 50 mV at 15.625 MHz through 1 ohm on vclk | `sideband_lower_dbc`, `sideband_upper_dbc`, `sideband_dbc` |
| `wakeup` | pd released just after a seq_clk edge under the sequencer, 100 MHz LO, against a copy enabled from time zero, 350 ns after release | `wakeup_ns`, `ready_ns`, `ready_margin_ns`, `final_db`, `final_error_db` |
| `powerdown` | pd high, clocks stopped | `ivdda_ua`, `ivclk_ua`, `ipd_ua` |
| `buffer_loop` | follower loop broken at its inverting input, real core load | `pm_deg`, `ugf_mhz`, `dc_gain_db` |
| `driver_loop` | driver loop broken inside Rf, with Cc, DC block, match and 50 ohm | `pm_deg`, `ugf_mhz`, `loop_gain_db_250mhz` |
| `startup` | bias enabled from all nodes at zero, against a copy steered into its running state | `start_ns`, `ramp_ns`, `ib_ua` |
| `lo_phases` | clock buffer, counter and LO drivers into the real core | duty cycle, edge times and skew of every phase |
| `lo_recover` | counter started in the illegal state 0100, and a copy whose clock starts after cnt_run | `recover_cycles`, `recovered`, `late_clock_recovered` |
| `lo_powerdown` | LO path in power-down, clocks stopped | `ivdda_ua`, `ivclk_ua` |
| `buffer_sweep` | follower swept from 0.20 to 0.50 V, and a full-scale tone | `tail_vds_min_mv`, `hd3_db` |
| `driver_gain` | driver fed from the core at a static LO state, off-core network | `gain_db`, `pout_dbm`, `idrv_ma` |
| `core_check` | core with static LO and stiff baseband | `switch_share_pct`, `r_unit_ohm`, `ratio_error_pct` |
| `core_hr` | core alone, eight bench LO phases through 60 ohm, stiff baseband, real driver and off-core network (the core's own configuration) | `hr_db` at rfout, `core_hr3_db`, `core_hr5_db`, `core_hr_db` on the core's current |
| `core_current` | as `core_hr`, but with the real clock buffer, counter and LO drivers | the same figures |
| `pd_entry` | enables dropped from running into power-down and raised again, 100 MHz LO | `pg_over_mv`, `vg_max_v`, `vdi_wake_ns` |

The off-core network of every bench (`benches/offcore.inc`) is a 100 pF DC block, a shunt capacitor and a series inductor with a Q of 10 that transform 50 ohm to about 200 ohm at the carrier. Harmonics are read at rfout, ahead of the match, by a coherent FFT over exactly 16 LO periods (`scripts/harmonics.py`), in bins 17 (LO + fbb), 47 (3LO - fbb), 81 (5LO + fbb) and 15 (the image).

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

After pd falls, bias_en rises at once, cnt_run follows the synchroniser by two seq_clk cycles, buf_en and drv_en by three, and ready by ten (`make test` prints the trace).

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
| Match input impedance at the carrier | | 200 | | ohm |

## Documents

- `doc/design_review.rst` holds the review of the plan and of the first cut, each finding with its fix and the run that covers it.
- `doc/failures.md` holds the design failures met so far, with their causes and fixes.
- `doc/crossings.md` holds the runs of each block's shortest bench at the crossings of the specification's ranges (`benches/crossings.toml`, which CI does not run).
- `doc/plots/core_layout.png` shows the drawn core, written from the GDS by `scripts/layout_png.py` (`make layout-plot`).
- `doc/plots/` holds the datasheet plots, written by `scripts/plots.py` from bench records (`make plots`). Do not edit them by hand.
