# Benches

Each bench is a plain ngspice deck in `benches/`, or a short Python command around such decks, and prints its figures as `name = number`. Signals come through real source impedances (the DAC through 1 kohm, the clocks from 50 ohm), and every block is loaded by its next stage. The steady-state benches instantiate the upconverter with its buffer and driver enables held at vdda and the counter held in reset until 2 ns, so that ngspice finds a true operating point, and they read their window after 200 ns. The wake-up, power-down and power-down entry benches drive the enables as the sequencer does.

| Bench | Stimulus | Figures |
|---|---|---|
| `chain` | I/Q tone at LO/16 starting from the common mode, 250 MHz LO | `hr3_db`, `hr5_db`, `hr_db`, `image_db`, `pout_dbm`, `power_mw`, `rfout_dc_mv`, `drift_mv`, and `window_delta_db` when run with two windows |
| `ripple` | DC baseband stepped out from the common mode, 50 mV at LO/16 through 1 ohm on vclk | `sideband_lower_dbc`, `sideband_upper_dbc`, `sideband_dbc`, `drift_mv` |
| `wakeup` | the macro from power-down under the sequencer, pd released just after a seq_clk edge, 100 MHz LO, then the upconverter alone for 250 ns as the settled reference (`scripts/wakeup.py`) | `wakeup_ns`, `ready_ns`, `ready_margin_ns`, `final_db`, `final_error_db`, `reference_drift_db` |
| `powerdown` | pd high, clocks stopped | `ivdda_ua`, `ivclk_ua`, `ipd_ua` |
| `pd_entry` | enables dropped from running into power-down and raised again, clock running, 100 MHz LO | `pg_over_mv`, `vg_max_v`, `stress_max_v`, `vdi_wake_ns` |
| `buffer_loop` | follower loop broken at its inverting input, loaded by the core and the real driver with its off-core network | `pm_deg`, `ugf_mhz`, `dc_gain_db` |
| `driver_loop` | driver loop broken inside Rf, fed by the core from the four real buffers, with Cc, DC block, match and 50 ohm | `pm_deg`, `ugf_mhz`, `loop_gain_db_250mhz` |
| `startup` | bias enabled from all nodes at zero, against a copy steered into its running state | `start_ns`, `ramp_ns`, `ib_ua` |
| `lo_phases` | clock buffer, counter and LO drivers into the real core | duty cycle, edge times, `skew_ps` and `edge_skew_ps` |
| `lo_recover` | counter started in 0100 with its clock stopped, in 1001 with its clock running, and with its clock starting after cnt_run | `recover_cycles`, `recovered`, `at_speed_recovered`, `late_clock_recovered` |
| `lo_powerdown` | LO path in power-down, clocks stopped | `ivdda_ua`, `ivclk_ua` |
| `buffer_sweep` | follower swept from 0.20 to 0.50 V, and a full-scale tone, with the real driver load | `tail_vds_min_mv`, `hd3_db` |
| `driver_gain` | driver fed from the core at a static LO state, off-core network | `gain_db`, `pout_dbm`, `idrv_ma` |
| `core_check` | core with static LO and stiff baseband | `switch_share_pct`, `r_unit_ohm`, `ratio_error_pct` |
| `core_hr` | core alone, eight bench LO phases through 60 ohm, stiff baseband, real driver and off-core network (the core's own configuration) | `hr_db` at rfout, `core_current_hr3_db`, `core_current_hr5_db`, `core_current_hr_db` on the core's current, `drift_mv` |
| `core_current` | as `core_hr`, with the real clock buffer, counter and LO drivers | the same figures |
| `noise` | `.noise` at the load with the LO held in each of its eight static states, and one res_high_po unit against 4kTR | spot density and band noise per state, `noise_dbm_hz_max` (an estimate) |
| `sequencer` | self-checking bench and reset test in Icarus, the same bench in Verilator (`scripts/sequencer_check.py`) | `icarus_failures`, `reset_unknowns`, `verilator_failures` |
| `flow` | the stock OpenROAD flow on sky130_fd_sc_hd, timed at its slow and fast corners with a 5% derate (`scripts/flow.py`, `flow/`) | `setup_slack_ns`, `hold_slack_ns`, `violations` |
| `model` | its own transistor chain, with the LO edges and switch conductances read from that run, and the model's prediction (`model/`) | `hr_error_db`, `model_hr_db`, `chain_hr_db`, `chain_drift_mv` |

The off-core network of every bench (`benches/offcore.inc`) is a 100 pF DC block, a shunt capacitor and a series inductor with a Q of 10 that transform 50 ohm to 120 ohm at the carrier. Harmonics are read at rfout, ahead of the match, by a coherent FFT over exactly 16 LO periods (`scripts/harmonics.py`), in bins 17 (LO + fbb), 47 (3LO - fbb), 81 (5LO + fbb) and 15 (the image). The read-out fails unless LO is exactly 16 times the tone.

`drift_mv` is the mean of rfout over the LO period that ends the window, less its mean over the LO period just before the window, one baseband period earlier. Every steady tone cancels in it, so it shows only settling. Wherever it is within 1.5 mV, HR3, HR5 and pout lie within 0.2 dB of a run settled for longer (`doc/failures.md`, Sign-off configuration), and the drift rows hold every chain-class run to that. The image is far more sensitive and is settled to 0.2 dB only under 0.1 mV.

`scripts/run_times.py` prints the CPU time of every bench class of a sign-off run and lists every run whose operating point ngspice found only by its transient fallback. `.ci/run` prints both after the sign-off.
