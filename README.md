# gosweave

gosweave is a quadrature harmonic-rejection upconverter hard macro on SKY130, for the sub-GHz transmitter of a low-power microcontroller. It turns an I/Q baseband pair into a single sideband at LO + fbb for an LO from 100 to 250 MHz, and rejects the 3rd and 5th LO harmonics without trimming.

An eight-phase LO from a TSPC Johnson counter drives six passive NMOS quads. The I quads sit at -45, 0 and +45 degrees of LO and the Q quads at +45, +90 and +135 degrees, weighted 5 : 7 : 5 res_high_po unit conductances, so each path sees an eight-step sampled sine with no 3rd or 5th harmonic. The quads sum into a resistive-feedback lvt inverter that drives 50 ohm through an off-core DC block and L-match. Edge skew and branch mismatch, not the weights, set the rejection, so every LO edge is placed within a few picoseconds of its slot (2.94 ps at tt and 3.31 ps at ss_cold in `lo_phases`) and every branch is built from unit devices.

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

The whole chain is transistors and the core is drawn. Every bench that includes the core simulates its extracted netlist (capacitance only), and the core has its own sign-off configuration (`signoff/core.toml`) with DRC, LVS and the row `core_hr_db`. The sequencer has a self-checking bench in Icarus and Verilator, a reset test and a run through the stock OpenROAD flow. The model (`model/`) takes each LO edge and each switch conductance from the very run it is compared with, and its agreement with the transistors is a row.

Every row of the specification is met in the sign-off run below. Two project rows are not. `pd_entry_stress_max_v` holds the largest voltage across any 1.8 V device of the output driver, LO drivers, clock buffer and baseband buffers from running into power-down and back to 2.03 V, and the clock buffer reads 2.06 V at ff_hot. `power_mw_samples` holds the active power of six fixed-seed mismatch samples at tt to the specification's 30 mW, and one sample draws 30.23 mW (27.99 mW with nominal devices). Both stand in `signoff/pending`, so `signoff/gosweave.toml` ends in SIGNOFF OPEN, and `signoff/core.toml` ends in SIGNOFF PASS. The steady-state benches start from a converged operating point and are held settled by the drift rows, so every figure below is read from a settled circuit.

The drawn core still costs rejection. `core_hr` reads about 49 dB at rfout and 40 dB on the core's own current, against 58.4 and 47.5 dB for the schematic, and the charge on the branch wires, which are switched between sum_p and sum_n, sets the difference (`doc/failures.md`, Core layout). The yield record (`doc/yield.md`) and the crossing runs (`doc/crossings.md`) were made on earlier circuits and have not been repeated.

A sign-off run takes 329 CPU-minutes and `.ci/run` took 43.6 minutes of wall time on 8 cores, against an aim of 240 CPU-minutes and 40 minutes, mainly because the chain-class benches must settle for 200 ns before they read (the CPU table below).

## Results

The table gives the figures of the sign-off run of `.ci/run` on a clean clone of commit d256292 with an empty HOME. The core is its extracted layout (capacitance only) in every bench that includes it, and the other blocks are schematics with estimated wire loads and junction areas. Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, res and cap high) and ff_hot (ff, 1.98 V, 85 C, res and cap low). Samples are the fixed-seed mismatch samples of the row. Limits are the specification's except where the table names a project row. The datasheet (`doc/datasheet.md`) gives the other figures, the crossings of the specification's ranges and the weaknesses a user would meet.

| Figure | Bench | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| Worse of HR3 and HR5, 250 MHz LO, worst of 6 samples | `chain` | 48.66 | 51.68 | 49.25 | at least 32 dB |
| Worse of HR3 and HR5, 250 MHz LO, nominal devices | `chain` | 49.01 | | | at least 32 dB |
| Worse of HR3 and HR5, 100 MHz LO, nominal devices | `chain` | 49.30 | 50.73 | 50.54 | at least 32 dB |
| Worse of HR3 and HR5, vdda 1.62 V and vclk 1.98 V, worst of 2 samples | `chain` | | 51.19 | 52.18 | at least 32 dB (project rows) |
| Worse of HR3 and HR5, core alone at rfout, worst of 6 samples | `core_hr` | 48.97 | 50.33 | 47.69 | at least 32 dB |
| pout into 50 ohm, 250 MHz LO, worst of 6 samples | `chain` | -3.58 | -4.91 | -3.47 | at least -6 dBm |
| Active power, nominal devices | `chain` | 27.99 | | | at most 30 mW |
| Active power, 6 samples | `chain` | 27.30 to 30.23 | | | at most 30 mW (project row, open) |
| Drift of rfout's mean across the window, 250 MHz LO, 6 samples | `chain` | 0.03 to 0.06 | 0.13 to 0.51 | -0.01 to 0.00 | within 1.5 mV (project rows) |
| Worse ripple sideband, nominal devices | `ripple` | -62.09 | -56.74 | -63.34 | at most -40 dBc |
| Wake-up to within 1 dB, 100 MHz LO | `wakeup` | 113.9 | 121.2 | 109.9 | at most 250 ns |
| ready after the output settled | `wakeup` | 72.9 | 65.8 | 76.8 | at least 0 ns (project row) |
| Power-down current, both supplies | `powerdown` | | | 0.173 | at most 2 uA |
| Bias start-up | `startup` | 34.4 | 33.1 | 34.8 | at most 80 ns |
| Driver and buffer loop phase margins, real neighbours | `driver_loop`, `buffer_loop` | 64.7, 67.6 | 60.3, 68.9 | 70.5, 69.0 | at least 45 deg |
| Largest voltage across any 1.8 V device of the output driver, LO drivers, clock buffer and baseband buffers, into power-down and back | `pd_entry` | 1.97 | 1.83 | 2.06 | at most 2.03 V (project row, open) |
| Largest distance of an LO edge from its slot | `lo_phases` | 2.94 | 3.31 | 0.96 | at most 13 ps (project row) |
| Counter recovered from 0100, at speed from 1001, after a late clock | `lo_recover` | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | 1 (project rows) |
| Model against transistors, and the model's own figure, 2 samples | `model` | 0.23, 0.23 dB; 49.90, 49.43 dB | | | at most 3 dB; at least 32 dB (project row) |
| Sequencer bench, reset test, Verilator | `sequencer` | 0, 0, 0 | | | 0 |
| Flow setup and hold slack, slow and fast corners | `flow` | 5.83, 0.149 ns | | | at least 0 ns |

An empty cell is a corner where no row reads that figure. Every chain-class run took a converged operating point.

### CPU time of the sign-off

`scripts/run_times.py` sums the time of every run of a sign-off run by bench class, and `.ci/run` prints it. Every ngspice run uses one thread, so a run's time is its CPU time as long as no more runs than cores share the machine. In `.ci/run` both configurations run side by side, ten runs on eight cores, so the figures below overstate the CPU time by up to a quarter. The earlier figures are from a sign-off run of commit 289d4f1 with four jobs on a shared machine, and the ones marked "est." were not run there and are estimated from single runs.

| Bench class | Runs on d256292 | CPU-minutes, commit 289d4f1 | CPU-minutes, commit d256292 |
|---|---|---|---|
| `chain`: 6 samples at 3 corners, nominal tt, 100 MHz at 3 corners, 4 split-supply samples | 26 | 322 (split-supply runs est.) | 179.3 |
| `wakeup` | 3 | 103.6 | 47.2 |
| `core_hr` (core configuration) | 18 | 30 (est.) | 29.5 |
| `ripple` | 3 | 28.0 | 15.9 |
| `lo_recover` | 3 | 34.4 | 12.6 |
| `model` | 2 | 20.8 | 12.3 |
| planted faults | 9 | 34 (est.) | 16.1 |
| `lo_phases`, `pd_entry` | 6 | 10.1 (`pd_entry` alone) | 13.7 |
| every other bench | 12 | 2.5 | 2.0 |
| all | 82 | about 586 | 328.7 |

The steady-state benches now settle for 200 ns rather than 100 ns before they read, which costs about 60% more simulated time per run. KLU, an 8 ps step cap with trtol 3 in place of a 4 ps cap, an 8 ps cap in `lo_recover`, the wake-up reference from its own 250 ns run, and the two configurations side by side more than make up for it. The whole `.ci/run` on a clean clone with an empty HOME took 43.6 minutes of wall time, against 85 minutes on commit ef1dba8. No run took its operating point from ngspice's transient fallback.

## Quick start

You need these tools. `.ci/run` installs make, Python 3, pip, git and patch with apt where they are missing, installs the Python packages of `requirements.txt` with pip, and stops with an error if ngspice, Yosys, Icarus Verilog, Verilator, OpenROAD, KLayout, Magic, netgen or `signoff` is not on the PATH.

| Tool | Used for |
|---|---|
| ngspice | every bench |
| Yosys, Icarus Verilog, Verilator | the sequencer's synthesis, self-checking bench and reset test |
| OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` | the sequencer's place and route and timing |
| Magic, netgen, KLayout | the core's layout, extraction, DRC and LVS |
| SKY130 kit under `$PDK_ROOT` (default `/opt/pdk`) | models, cells and layout rules |
| `signoff` | the sign-off command, which judges every figure against the specification; only a run whose last line is SIGNOFF PASS is signed off |

Run the chain bench at typical, which prints HR3, HR5, the image, pout, the power and the drift of the output's mean:

```
make chain
```

Pass the tests (the sequencer's self-checking bench in Icarus and Verilator, its reset test, and the pytest cases of the read-out, the record reader, the run-time table and the model):

```
make test
```

Both commands install the Python packages they need and build the sequencer's netlist first, and `make chain` also draws the core's layout. `make bench BENCH=ripple CORNER=ss_cold` runs any bench at one corner, and `make signoff` runs `signoff run` on every configuration in `signoff/` in turn (`gosweave.toml` for the macro, `core.toml` for the drawn core). `.ci/run` builds everything from source, runs `make test`, runs both configurations side by side, prints the CPU table and the runs whose operating point came from ngspice's transient fallback, and prints `signoff/pending`.

## Documents

- `doc/datasheet.md` is the user guide: pins, operating conditions, the power-up sequence, the off-core network, electrical characteristics over corners and crossings, noise, yield and known weaknesses.
- `doc/benches.md` lists every bench with its stimulus and figures, and explains the settling check.
- `doc/design_review.rst` holds the reviews of the plan, of the first cut and of the sign-off runs, each finding with its fix and the run that covers it.
- `doc/failures.md` holds the design failures met so far, with their causes and fixes.
- `doc/crossings.md` holds the runs of each block's shortest bench at the crossings of the specification's ranges (`benches/crossings.toml`, which CI does not run).
- `doc/yield.md` holds the record of the model's 200-sample mismatch yield (`make yield`).
- `model/README.md` gives the model's equations, parameters and the mechanisms it holds.
- `doc/plots/` holds the datasheet plots, written by `scripts/plots.py` from bench records (`make plots`), and the core's layout, written from the GDS by `scripts/layout_png.py` (`make layout-plot`). Do not edit them by hand.
