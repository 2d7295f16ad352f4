# Harmonic rejection model

The model predicts HR3 (3LO - fbb), HR5 (5LO + fbb) and the image (LO - fbb) at rfout from a handful of measured parameters. It treats the core as twelve branches, each a resistor from its baseband node to a branch node and two switches from that node to sum_p and sum_n, closed by complementary LO phases. Each branch node obeys

    d(C w)/dt = Gr (u - w) + a(t) (v_p - w) + c(t) (v_n - w)

where u is the baseband voltage, v_p and v_n are the sum-node voltages, a(t) and c(t) are the switch conductances and C holds the node's wire, junction and coupling capacitance and half the channel of each conducting switch. The current into sum_p is the sum of a(t) (w - v_p) over the branches. With stiff switches and grounded sum nodes this reduces to the familiar form, the sum over the six quads of branch conductance times baseband times the quad's LO waveform. The currents at LO + fbb, LO - fbb, 3LO - fbb and 5LO + fbb then pass through the driver and off-core transfer to rfout.

The sum nodes are not grounded. Their voltage at the wanted tone acts back through the switched core in two ways that set the rejection of the drawn core:

- Charge on the branch nodes. Every LO edge moves each commutated branch node from one sum node to the other, so the node's charge is dumped at that edge. Even edges move one 7-unit quad and odd edges two 5-unit quads, and the wire does not scale with the units, so the charge follows a 4LO pattern. That pattern mixes the output at LO + fbb into 3LO - fbb and 5LO + fbb.
- Crossing of complementary phases. The switch conductances follow each LO phase's measured waveform through the switch's conductance curve, so where lo_k rises while lo_k+4 falls both switches of a quad conduct and short sum_p to sum_n for a few picoseconds.

These terms are solved as a fixed point over every bin 16 k +/- 17 and 16 k +/- 15 up to bin 81. A model that cannot settle raises an error instead of giving a figure.

## Parameters

Every parameter comes from a run at the corner of the figure it is compared with.

| Parameter | Source |
|---|---|
| Edge times of lo0 to lo7, rising and falling, at 5 to 95% of vclk in 5% steps | the chain run itself, averaged over the 16 LO periods of the read-out window |
| Resistor units of each branch | the same run, each unit's resistance as drawn there (`@r...[resistance]`) |
| Full-on switch conductance of each branch towards each sum node | the same run, the mean over the window of the summed `gds` of the branch's switches where that switch is settled on and its complement off |
| Baseband tones at bb_ip, bb_in, bb_qp, bb_qn | the same run, fundamental over the window |
| Driver and off-core transimpedance, sum-node impedances | AC run of the core held with lo0 to lo3 high, baseband buffers, driver and off-core network, current into sum_p and then sum_n |
| Branch-node capacitance | the same AC deck, every switch off, 125 MHz into each branch node. The netlist's couplings between branch nodes are taken from the netlist |
| Switch conductance curve and channel capacitance | one switch device of the netlist, source at 0.35 V, gate swept to vclk |

The edges and switch conductances travel in one record, `lo.dat`, with the columns lo0 to lo7 and g_BRANCH_NODE on the run's time base. `decks.lo_record` writes it and `measure.lo_record` reads it, in the model bench's chain run and in every yield sample alike.

The kit draws mismatch per instance in netlist order, so the edges and conductances must come from the very run whose HR they are compared with. A second deck draws anew. The AC and switch runs share the corner and sample but not the draw, which moves their figures by far less than the rejection needs.

## Mechanisms

The table shows how much each mechanism moves the prediction for one run (`signoff sim` of the model bench through a configuration under `build/work/model`, tt sample 1, extracted core, on the circuits before the final counter and bias mirrors). The chain read 49.03 dB HR3 and 55.96 dB HR5 in the same run. These are model figures at rfout.

| Model variant | HR3 (dB) | HR5 (dB) |
|---|---|---|
| Full model | 48.97 | 57.57 |
| Without the channel charge | 49.56 | 58.12 |
| Without the couplings between branch nodes | 47.40 | 57.11 |
| Without any branch-node capacitance | 57.71 | 68.96 |
| Sum-node voltage ignored (Norton currents only) | 65.72 | 77.64 |
| Edges switched at their 50% times, no transition shape | 37.22 | 46.21 |
| Ideal edge times, lo0's shape on every phase | 49.70 | 58.38 |
| Transfer at LO + fbb used at every bin | 40.07 | 39.69 |
| Branch conductances replaced by their group means | 46.69 | 57.29 |

The branch-node charge sets the figure. The transition shape matters because the switches of a quad turn on near 1.0 V, well above the point where complementary phases cross. Without it the measured 20 ps by which those phases cross at mid-rail would read as a hard overlap and cost 12 dB. The match's shunt capacitor makes rfout read the core's own rejection about 9 dB better, which the transfer holds.

## Agreement

The model bench (`model/bench.py`) runs the circuit of `benches/chain.sp` as it stands, read at run time, with its own records and control block, then the AC and switch decks, and prints `hr_error_db` with the model's and the transistors' figures. The chain deck's `.param` lines can be set from the row, and `.save` lines are dropped so that the records stay the model's own. Every other deck line (`.ic`, `.nodeset`, `.option`, PWL sources, continuation lines) is passed through.

The table gives the two fixed-seed samples at tt (`signoff sim` of the model bench with `--samples 2`, extracted core, circuits of commit 289d4f1 with the chain deck's counter released from reset at 2 ns). Neither chain run took a transient operating point.

| Sample | model_hr_db | chain_hr_db | hr_error_db | model_hr5_db | chain_hr5_db | model_image_db | chain_image_db |
|---|---|---|---|---|---|---|---|
| tt sample 1 | 48.67 | 48.69 | 0.01 | 58.04 | 58.24 | 48.87 | 50.59 |
| tt sample 2 | 49.06 | 48.98 | 0.08 | 58.15 | 58.66 | 55.48 | 56.69 |

The sign-off run on commit ef1dba8, with the switch conductances fitted to the branch-node and sum-node voltages, read 0.14 and 0.93 dB on the same samples.

The model does not hold the driver's compression. It reads the wanted tone at rfout about 0.4 dB higher than the chain, while the harmonics pass at the small-signal gain.

A planted fault that leaves the phase-7 buffer's pull-up at one sixth of its width (`tests/faults/phase7_weak_pullup.patch`) leaves lo3 high about 4.4% of a period too long, with its falling edge about 130 ps late and its rising edge about 45 ps early. On the same samples the model then reads 25.77 and 26.04 dB against 28.76 and 29.27 dB from the chain, 3.0 and 3.2 dB pessimistic, because a long hard overlap stretches the first-order treatment of the sum-node voltage. The project row `model_hr_db` holds the model's own figure to at least 32 dB on these samples, so the fault fails it by about 6 dB.

## Skew check

The architecture gives 20 log10(2.81 / (2 pi dt f_LO)) for one outer quad late by dt, where 2.81 is the composite fundamental over an outer quad's weight (14.07 / 5, or 2.83 for exact 1 : sqrt(2) : 1 weights). The model with ideal switches gives the following, and `tests/test_model.py` checks the first, second, fourth and fifth rows within 0.5 dB at dt = 20 ps.

| Case | HR3 and HR5 | Checked with |
|---|---|---|
| I path alone (Q baseband off), lo1 and lo5 late by dt, so the +45 degree I quad is late | 20 log10(2.83 / (2 pi dt f_LO)) | exact weights |
| Both paths, lo1 and lo5 late by dt, so both +45 degree quads are late | 3 dB better, 20 log10(3.98 / (2 pi dt f_LO)) | 5 : 7 : 5 |
| Both paths, one quad alone late by dt | 6 dB better, 20 log10(5.63 / (2 pi dt f_LO)) | derived, not simulated |
| lo1 alone late by dt | as lo1 and lo5 late by dt / 2 | exact weights |
| One edge alone late by dt (lo3 falling) | 9 dB better than one quad, 20 log10(16.0 / (2 pi dt f_LO)) | exact weights |

The formula therefore holds for one path. In the single-sideband output each path carries half the wanted tone, so one late quad costs 6 dB less. With 5 : 7 : 5 weights on one path the 7/5 residue adds partly in phase with the skew error and reads about 0.9 dB worse at 20 ps, so that case is checked with exact weights. A single late phase opens a gap at one edge of its quads and an overlap at the other, which moves each quad's effective edge by half the delay. One late edge moves one transition of each of its two quads (one I and one Q) by half the delay, and the two errors add in quadrature. With 5 : 7 : 5 weights that case reads 20 log10(2.53 / (dt f_LO)).

The project row on `lo_phases.edge_skew_ps` rests on that case. The figure is the largest distance of any of the 16 LO edges from its eighth-period slot, each direction about its own mean. In the worst arrangement all 16 edges sit at that distance s with signs that add at 3LO, so the rejection left by the skew is at least 20 log10(2.53 / (16 s f_LO)). The chain's worst sample reads 48.53 dB at tt, and the skew may add at most the rest of the 32 dB budget in phase with it (10^(-32/20) - 10^(-48.53/20) = 0.0214, or 33.4 dB). At 250 MHz this gives s = 13.5 ps, and the row's limit is 13 ps.

## Running

You run the bench through a configuration that includes `signoff/gosweave.toml` and adds the bench, for example `signoff sim CONFIG model --corner tt -j 1`. It exits non-zero and prints no figure when a run fails, an edge is missing or a record is garbled. `make yield` runs the mismatch yield (`model/yield.py`, record in `doc/yield.md`). Each yield sample runs the LO path of `benches/lo_path.inc` into the core for 8 ns and then the 16 LO periods of the bench's window, and writes the same LO record as the bench, so the yield and the agreement share one measurement path. A sample costs about 100 s of CPU time at tt, so 200 samples take about 1.9 hours on 3 cores. The pytest cases are in `tests/test_model.py`.
