# Design failures

Each entry is a failure met while designing, with its cause and its fix. Figures name the bench and corner that showed them, and all come from schematic simulation.

## Baseband buffer

**Follower latched at the rail.** The non-inverting input had been placed on the mirror-output side, so the unity-gain loop was positive feedback and the output sat at vdda. The inputs were swapped so that the inverting input is on the diode side.

**Low gain and 18 mV offset.** With a plain mirror load the first-stage output sat one output-NMOS Vgs above ground, and the input pair was left with 0.16 V across it (33 dB of loop gain). The first stage became a folded cascode, which keeps the pair saturated down to a 0.20 V input.

**Class-AB idle current 55% high.** Channel-length modulation in the output PMOS at L = 0.35 um unbalanced the floating control pair (31 uA against 8.5 uA). The output PMOS went to L = 0.5 um and the replicas were re-ratioed.

**High output impedance at LO.** Smaller Miller capacitors raised the output impedance to 150 to 250 ohm at 250 MHz, where the commutated core draws its charge. A 4 pF MIM shunt at the output brought it to about 113 ohm at tt (`buffer_loop`).

**Power-down leakage of 9.4 uA for four buffers at ff_hot.** The lvt floating transistor had the whole supply across it and leaked 1.8 uA per buffer. An hvt header now feeds every lvt current source, with regular-vt footers and sinks, and the leakage is 0.09 uA (scratch deck at ff_hot).

**Header rail held up through a junction.** With the PMOS wells on the gated rail, a clamped node forward-biased a drain junction and held the rail at 1.56 V. The wells now sit on vdda.

**Cascode in triode at ss_cold.** Regular-vt devices in the PMOS mirror left 0.31 V for the cascode. They went back to lvt.

**Replica stack starved at ss_cold.** A replica at L = 1 um with its well on vdda pulled its gate node to 0.05 V and the idle current fell to 190 uA. The replica and the floating PMOS got their own wells at L = 0.5 um.

**Still open: third harmonic of the buffer at ss_cold.** `buffer_sweep` at ss_cold reads HD3 of -36.2 dB for a 0.15 V tone at 15.625 MHz (-56.8 dB at tt). The idle current falls to about 260 uA while the load needs 0.4 mA peak, and the loop gain at 15.6 MHz is only about 2.6. Baseband HD3 lands at LO +/- 3 fbb, which no row of the specification reads, so it is recorded here and not in the pending list.

## Bias

**One-shot start-up.** The first start-up precharged its sense node only while disabled, so the core had no restart after a collapse or when the supply ramped with the enable already high. The sense node now has an always-on weak pull-up (0.42/20 PMOS), held below 10 mV by the core once it runs. It costs 0.3 to 0.9 uA while running and nothing in power-down.

**Start-up bench crashed on the planted fault.** `startup` read the current of the start-up device itself, so the copy without it stopped on a missing vector instead of failing the row. It now reads the current through the enable device in series.

## Core and output driver

**Driver gain 12 to 15 dB with the first sizes.** With a 350 ohm match and Rf near 3.5 kohm, the inverter's output conductance (3.5 to 6 mS) and its input Miller capacitance against the 185 ohm source limited the gain, not gm. The devices went to L = 0.2 um (NMOS) and 0.5 um (PMOS), Rf to 8.9 kohm and the match to 200 ohm, which gives 15.1 dB at tt (`driver_gain`).

**lvt header leaked about 0.4 mA at ff_hot.** An lvt PMOS of header width leaks about 0.2 uA/um at ff, 85 C. The header is hvt, and the powered-down driver draws 0.012 uA at ff_hot with the off-core network attached (scratch deck).

**Header mirror at 60% of its nominal ratio.** The hvt L = 0.15 um header sees 0.3 V where its diode sees 1 V. Its finger count was set from simulation for 5 mA at tt.

**Header gate slow to fall at wake-up.** 20 uA into about 3 pF took 60 to 150 ns. A 3.6 pF capacitor driven by the enable's complement now kicks the gate down, and the inverter's supply is up 10 ns after the enable.

**Cc slow to charge through Rf.** With Rf = 25 kohm the output took 260 ns after drv_en to come within 1 dB. Rf was cut to 8.9 kohm, which gives 79 ns at tt and 140 ns at ss_cold (scratch deck, driver and bias only).

**Driver gain read 1 dB low.** The 16-period window of `driver_gain` ran past the end of the transient. The stop time is now computed in `.control` from the settling time plus 16 periods.

**Header gate pushed above vdda at power-down entry.** When drv_en fell, the 4 um PMOS raised enb in a few ns and the 9 pF kick capacitor pushed pg up while xrelease (1 um) could only hold it through about 2 kohm. `pd_entry` read pg 339 mV above vdda and 2.29 V across xpass gate to drain at ff_hot (288 mV and 2.06 V at tt), and pg took over 80 ns to come back. The kick is now driven fast only on the falling edge of enb, at wake-up. enb rises through a 2 um PMOS, which recharges the kick in 40 to 100 ns, and xrelease is 40 um wide, so it holds pg within 24 mV of vdda meanwhile (`pd_entry` at tt, ss_cold and ff_hot). The header supply still returns within 5% 4.3 to 7.3 ns after drv_en. The largest gate voltage in the driver (`vg_max_v`) still reads 1.99 V at ff_hot, across the setb inverter from gate to drain, because setb is coupled about 10 mV below ground as the enable falls. That is ordinary switching coupling, so no row holds `vg_max_v` to 1.98 V, and `pd_entry_pg_over_mv` holds pg instead.

**pout below -6 dBm at ff devices with res and cap high.** With the drawn core in place of its schematic, `driver_gain` read 1.2 to 1.3 dB less (-5.22 against -3.89 dBm at ss_cold, -6.43 against -5.20 dBm at ff_rc_high), and `chain` with nominal devices at ff_rc_high (ff, 1.98 V, 85 C, res and cap high, a crossing in `benches/crossings.toml`) read -6.78 dBm against the specification's -6 dBm. At that crossing the bias current is lowest against the fast devices, so the header runs as a current source with about 0.39 V across it and the inverter carries 12.9 mA. Raising the match from 200 to 300 ohm raised the voltage gain by only 0.8 dB and lowered pout by 1.2 dB, which puts the driver's output resistance near 70 ohm at 250 MHz. The match now transforms 50 ohm to 120 ohm, which draws more power from that source. `driver_gain` then reads -3.20 dBm at tt (-4.26 with 200 ohm), -4.29 at ss_cold (-4.65), -3.33 at ff_hot (-4.71) and -4.58 at ff_rc_high (-5.89), and 100 ohm read -3.00, -4.35, -2.99 and -4.27 dBm. 120 ohm was kept because it costs about 1.3 dB less 3LO filtering at rfout than 100 ohm does. With the final phase buffers and driver header, `chain` at ff_rc_high with nominal devices reads -5.03 dBm and 48.7 dB, and at tt -3.47 dBm and 49.7 dB (extracted core). The core's own current rejection does not depend on the match.

**Active power 0.15 mW under the limit.** With the 120 ohm match and the 10 um LO keeper, `chain` at tt read 29.85 mW against the specification's 30 mW, and a few mV of offset in the beta multiplier moves every mirrored current by a few percent. The driver's header went from 900 to 780 fingers, which cuts the inverter's current at tt from 9.8 to 9.0 mA (`driver_gain`) and costs 0.13 dB of output power at tt, ss_cold and ff_rc_high. `chain` at tt now reads 28.24 mW.

**Active power above 30 mW on one tt mismatch sample.** The sign-off run read 26.78 to 30.95 mW over the six tt samples (nominal 28.24 mW), and sample 1 drew 1.5 mA more from vdda. Operating points of the upconverter with the clock stopped, over 16 fixed seeds at tt, spread the vdda current by 0.67 mA rms (sample 1: +1.59 mA). The bias's output unit read 19 to 26 uA, and the driver's header current followed it, with its own 1 : 780 mirror from a single 5 um finger adding a few percent. Giving the driver four bias units (80 uA) into a four-finger diode left 0.63 mA rms, and NMOS pairs at L = 2 um left 0.70 mA rms, so neither set the spread. The PMOS mirror of the beta multiplier did: its ratio error moves the loop's current at twice its own size, and at 20/2 in place of 10/1 the spread fell to 0.40 mA rms (worst of 16 +0.67 mA). Making every bias device four times larger as well gave 0.31 mA rms, but `startup` then read 62 to 75 ns at every corner and crossing against the row's 80 ns, so only the PMOS pair and the driver's mirror grew. `startup` now reads 29 to 40 ns over tt, ss_cold, ff_hot and four crossings (13.7 to 16.6 ns before). The project row `power_mw_samples` now holds the six tt samples to the specification's 30 mW. In the sign-off run of `.ci/run` on commit ef1dba8 they read 27.60 to 29.43 mW, with 27.88 mW at nominal devices. The row was seen to fail on the circuits of commit 548762e (`signoff sim` of `chain` at tt with two samples and this configuration): `power_mw_samples` missed with 30.95 mW on sample 1. The devices added against device stress (Device stress, below) changed every fixed-seed sample's mismatch draw, since ngspice draws them in netlist order. In the sign-off run of `.ci/run` on commit d256292 the six tt samples read 27.30 to 30.23 mW, with 27.99 mW at nominal devices as before, so the row is open again with sample 1 at 30.23 mW. Six samples at up to 2.2 mW over nominal put the spread near 0.7 mW rms, as the 16-seed operating points showed, and 30 mW is then only about three sigma above nominal. Trimming the driver's header to move nominal down is the mend in view. The step from 900 to 780 fingers saved 1.6 mW for 0.13 dB of pout.

## Clock buffer and counter

**Counter divided by nine at tt.** The flop outputs carried the LO drivers' gates (about 110 fF), and the first D path had a NAND, an inverter, an OAI gate and an inverter in series. Phase buffers moved into the counter so the flop outputs stay light, the reset merged into the flop's first stage, and the D3 correction moved onto the third flop's reset.

**Glitch of about 0.5 V on held-low phases.** The TSPC output stage's pull-down was gated by its own precharged node, which is still high just after the clock edge. It is now gated by the other core's first-stage node, which has settled before the edge.

**Phase skew of 5 to 9 ps.** Plain inverter dummies did not copy the Miller swing of a real flop input. Exact copies of the flop input stages now serve as dummies, and the rising-edge skew is below 1.2 ps peak to peak at every corner (`lo_phases`).

**Clock buffer failed at ss_cold, 2 GHz.** The hvt second stage switched about 0.1 V away from the self-biased point (ck duty near 30%) and the ck driver reached only 1.4 V. The second stage became a scaled copy of the self-biased inverter, whose threshold tracks it, and the driver grew to 10/30 um.

**Power-down leakage of 0.24 uA in the clock buffer at ff_hot.** A header shared by both sides of the second stage was held at vdda by the side whose PMOS was on, so the other side's regular PMOS leaked. Each side has its own header, and `lo_powerdown` reads 7 nA.

**LO duty cycle of 51.5 to 51.9%.** A storage node rises through two dynamic stages but falls through one. The first two phase-buffer stages are skewed, and the duty cycle is within 50 +/- 0.7% at every corner.

**LO duty of 48.8% at fast devices and 1.62 V.** With the coupled pull-up gate and its 10 um keeper, the phase nets ran at 51.4% duty and the LO nets at 48.7 to 49.0% at ff, 1.62 V, 85 C (`lo_phases` and `lo_recover` at ff_low_hot and ff_vclk_high), against 49.9 to 50.0% at ss_vclk_low. Both `lo_recover` copies then missed the 50 +/- 1% bound. The first stage of every phase buffer, which sets how late a phase falls, was widened from 0.8 um. 1.2 um moved the LO duty by +0.78% and 1.1 um by +0.62%, which centred it over the crossings, but `chain` at tt then read 48.7 dB instead of 50.7 dB. With the LO nets at 50.3 to 50.55% duty, complementary phases overlap, and the overlap conductance on sum_p has the 4LO pattern described above for the split supplies. The width is 1.0 um, which keeps every LO net within 49.18 to 50.44% at every corner and crossing (`lo_recover`), with `chain` at tt reading 49.7 dB. The duty bound and the rejection pull in opposite directions here, because the rejection is best with a small gap between complementary phases (54.4 dB at ff_low_hot, where the duty is near 49.3%).

**Counter correction too slow for one clock cycle.** In the first 200-sample yield run (`make yield`), whose short deck held the counter running from time zero, three samples (seeds 45, 148 and 156) gave no figure, because the counter started from its operating point in the illegal loop 0100, 1010, 1101, 0110, 1011, 0101, 0010, 1001 and stayed there. A copy of the seed-45 deck showed why: on the edge into 0100 Q1 falls, and rst3 must rise and the third flop's rstb fall before the next rising ck edge. Two 0.42 um hvt PMOS in series took rst3 to mid-supply about 240 ps after Q1 fell at tt, so rstb was still at 1.44 V at the edge and D3 = Q2 went through. `lo_recover` had not seen it, because its illegal copy starts in 0100 with the clock stopped, so rst3 has settled before the first edge. A third copy now starts in 1001 with the clock running, so the correction must act within the cycle after the edge into 0100 (`at_speed_recovered`, project row `counter_at_speed`). With 2 um hvt devices and a 1 um rstb inverter the seed-45 copy recovered at tt, but `lo_recover` at ss_cold still stayed in the illegal loop (`at_speed_recovered = 0`, the row `counter_at_speed` missed, all 16 cycles illegal, LO duty 31 to 66%): Q1 falls about 205 ps after the edge there and rst3 crossed mid-supply 180 ps later. The series pull-up is now regular-vt PMOS as strong as a 4 um series pair (below), which carry no voltage in power-down, where Q1 and Q3 are low, and the flop's rstb inverter has a 2 um NMOS. At ss_cold the flop's first-stage node then rises about 75 ps before the next edge, and `lo_recover` reads `at_speed_recovered = 1` at tt, ss_cold and ff_hot with the counter legal from the second edge. Copies of the seed-45, 148 and 156 decks with the 4 um single-branch gate, run at tt from their operating points and from 1001, entered the legal loop within two edges. With the final two-branch gate (below), `lo_recover` reads `at_speed_recovered = 1` at the three corners, at all seven crossings and in two fixed-seed samples at ss_cold. The gate copies on the other six flop outputs grew with it.

**Rising-edge skew from the counter's correction gate.** With the larger correction gate, `lo_phases` read 4.4 ps of rising-edge skew peak to peak at ss_cold and 5.8 ps at ff, 1.62 V, 85 C (1.0 and 1.1 ps before), above the architecture's 5 ps budget, although `chain` still read 51.1 dB at tt. Flops 1 and 2 switched about 2.5 ps later than flops 3 and 4, on both outputs. The other six outputs carried gate copies with their channels tied to their sources, which have no Miller swing, and copies of whole gates, each output driving one input of a NOR whose output swings as rst3 does, only brought it to 5.5 ps. The asymmetry was in the gate itself: Q1 drove the PMOS next to vdda, whose gate sees the full swing against a fixed source, and Q3 the inner one, whose source follows. The pull-up is now two parallel branches of two 2 um devices, Q1 outside in one and inside in the other, and the copies on Q2 and Q4, Q1b and Q3b, and Q2b and Q4b are built the same way. `lo_phases` then reads 2.0 ps at ss_cold and 2.8 to 2.9 ps at the fast 1.62 V crossings. The remaining pattern still puts flops 1 and 2 about 1.2 ps after flops 3 and 4 and has not been traced.

**Counter recovery row checked less than it stated.** `lo_recover` computed `recovered` before its duty-cycle loop, so the duty never entered the figure, and nothing checked that the counter had started in 0100, so an initial condition that did not take would also have passed. `recovered` is now computed after the duty checks. It requires the start state 0100, every measure found, a legal sequence for at least the last eight cycles and every LO phase within 50 +/- 1% duty. A second copy in the same deck covers the start as it happens in use. Its clock buffer is enabled with no clock and no initial condition, cnt_run rises at 1 ns and the clock starts at 4 ns. That copy prints `late_clock_recovered`, held by the project row `counter_late_clock`. Two patched copies of the deck, run outside the project at tt, read `recovered = 0` as they must. In the first, the third flop's correction was removed, and the counter cycled 4, 10, 13, 6, 11, 5, 2, 9 for all 16 cycles. The second was started in the legal state 1000.

| Corner | recovered | recover_cycles | Duty, illegal start (%) | late_clock_recovered | Duty, late clock (%) |
|---|---|---|---|---|---|
| tt | 1 | 1 | 50.15 to 50.27 | 1 | 50.15 to 50.27 |
| ss_cold | 1 | 1 | 50.22 to 50.39 | 1 | 50.22 to 50.39 |
| ff_hot | 1 | 1 | 49.63 to 49.64 | 1 | 49.63 to 49.64 |

These figures come from `lo_recover` on the schematic, with the LO driver's pull-up gate driven straight from ph. In the late-clock copy the counter held 0000 until the clock started and then ran the legal sequence from its first edge.

**Rejection lost with vclk above vdda.** With vdda at 1.62 V and vclk at 1.98 V, `chain` at ss_cold read HR3 41.1 dB and HR5 50.8 dB at 250 MHz (41.4 dB HR3 at 100 MHz), against 58.8 dB with both supplies at 1.62 V. The LO driver's pull-up gate was driven straight from ph at vdda levels, so its switching point moved with vclk - vdda and every LO high time grew by about 40 ps. Complementary phases then overlapped at the switch threshold. While two phases overlap, both branches of that quad are connected to sum_p, and the extra conductance seen by sum_p follows a pattern of 7, 10, 7, 10 units over the eight phase edges (even phases drive one 7-unit quad, odd phases two 5-unit quads). That pattern has a 4LO component, which mixes the output at LO + fbb on sum_p into 3LO - fbb and 5LO + fbb, so HR3 and HR5 fall together and the loss does not scale with LO frequency. `core_current` (the real LO path, stiff baseband, the core's current sensed into the driver, schematic core) separates the cause: at ss_cold with vclk 1.98 V it read 41.0 dB at rfout and 29.2 dB on the core's current, while `core_hr` with bench LO phases at 1.98 V read 57.1 dB. The pull-up gate is now coupled from ph through 1.8 pF and restored to vclk by a keeper while lo is low, so the PMOS switches at the same ph level whatever the two supplies are. `core_current` then reads 60.7 dB at rfout and 47.7 dB on the core's current at ss_cold with vclk 1.98 V, and 62.5 and 49.1 dB with both supplies at 1.62 V. `chain` at ss_cold with vclk 1.98 V reads 54.7 dB (schematic core) and 53.6 dB (extracted core), both with the first cut of the coupled driver below, and at ff_hot with vdda 1.62 V 69.2 dB (schematic core). The worst `ripple` sideband improved from -50.4 to -55.5 dBc at ss_cold, because the pull-up's drive no longer follows vclk.

**Coupled pull-up gates slow to settle after reset.** In the first cut of the coupled driver, a driver whose ph rests low in reset started with vclk across its coupling capacitor, so the first ph edge lifted its gate to 3.3 V, about vdda above vclk, and a 1 um keeper took over 20 ns to bring it back. `lo_recover` read phases stuck for five cycles and duty of 37.6 to 42.0% at ss_cold. The gate is now preset in reset, to vss where ph rests low and to vclk where ph rests high, and the keeper is wider. A regular-threshold keeper leaked 0.59 uA from vclk in power-down at ff, 85 C into the preset gates (`powerdown` at ff_hot with vdda 1.62 V), so it is hvt. With both presets vclk draws 0.11 uA there and the macro 0.24 uA. A counter started in the illegal state 0100 (`lo_recover`) begins with the wrong charge on some coupling capacitors, which the keeper must remove. With a 4 um hvt keeper lo1 still read 48.5% duty at the end of the run at ss_cold with vclk 1.98 V, and with 10 um it reads 49.0% there (the row's bound is 49%, so that crossing still misses) and 49.4 to 49.8% at ss_cold.

**Still open: falling-edge offset between complementary phases.** lo0 to lo3 fall about 3.5 ps early and lo4 to lo7 about 3.5 ps late (5.3 ps peak to peak at tt, 7.4 ps at ss_cold, under 0.3 ps at ff_hot). The QB core's storage node rises about 5 ps slower than the Q core's, and the cause is not yet found. Rising edges match within 1.2 ps.

## Wake-up

**Output dead for 150 ns after the driver woke.** In `wakeup` at tt the carrier appeared 13 ns after drv_en, collapsed to under 1 mV for about 120 ns and only came within 1 dB 270 ns after pd fell (the specification's limit is 250 ns). In power-down the buffer outputs float up toward vdda, so when the buffers wake, sum_p falls by more than 1 V and Cc drives the inverter input far below its trip point. The inverter then sits railed and Cc recharges through Rf alone. The driver now shorts its input to its output through two series switches for about 30 ns after its enable rises, timed by an RC from the enable, so the inverter holds its trip point while Cc charges. On the first cut of the driver, `wakeup` then read 100 ns at tt and 120 ns at ss_cold. A diode-connected hvt PMOS from rfout to the inverter input, which conducts only while the inverter is railed, was also tried on the final driver. It read 140, 170 and 130 ns at tt, ss_cold and ff_hot, which left ready only 6.6 ns after the output settled at ss_cold, so the switches were kept instead.

**Wake-up run too slow for CI.** The ff_hot wake-up run, which holds two copies of the macro, did not finish within signoff's 30 minute time-out while other runs shared the cores. The record was shortened from 350 to 250 ns after release, which still covers ready, and the configuration triples the time-outs.

**Wake-up read-out could not fail.** When the carrier never came within 1 dB of the reference copy, `scripts/envelope.py` printed the record's length after release as wakeup_ns (249.95 ns against the specification's 250 ns), so a dead output met the row. The read-out now prints no figure and exits non-zero whenever the settling time cannot be measured. The record runs 350 ns after release, and pd is released 1 ns after a seq_clk rising edge. That is the worst phase, because the synchroniser then waits almost a whole cycle, and it delays ready by about 10 ns. Two project rows hold the final amplitude within 1 dB of the reference copy (`wakeup_final_error_db`) and ready after the output has settled (`wakeup_ready_margin_ns`). The envelope is now read in one-period windows slid in steps of 1/16 period, with the 1 dB crossing interpolated between them. The earlier windows were fixed to the record's start and could report the crossing early, so the new read-out gives 103.84 ns on the earlier tt record where the old one gave 99.95 ns.

| Corner | Deck and read-out | wakeup_ns | ready_ns | ready_margin_ns | final_db |
|---|---|---|---|---|---|
| tt | release at 30 ns, 250 ns record, fixed windows | 99.95 | 176.39 | 76.44 | 0.0004 |
| tt | release 1 ns after a seq_clk edge, 350 ns record, sliding windows | 110.83 | 186.76 | 75.93 | -0.0025 |
| ss_cold | release 1 ns after a seq_clk edge, 350 ns record, sliding windows | 141.91 | 186.93 | 45.02 | 0.0294 |
| ff_hot | release 1 ns after a seq_clk edge, 350 ns record, sliding windows | 105.23 | 186.70 | 81.47 | -0.0165 |

These figures come from `wakeup` on the schematic. The earlier deck was not run at ss_cold or ff_hot. With the longer record one run takes 861 s of CPU time at tt, 1329 s at ss_cold and 1125 s at ff_hot.

**Reference copy doubled the wake-up run.** `wakeup` simulated a second upconverter, enabled from time zero, beside the macro for the whole 385 ns record, and the pair fell back to a transient operating point that started the powered-down baseband and core nodes at 0.34 V instead of 1.79 V. The bench is now a command (`scripts/wakeup.py`) that runs the macro deck, then the upconverter alone for 250 ns (`benches/wakeup_reference.sp`), and reads the settled carrier over that run's last five periods. The read-out fails if that carrier still moves by more than 0.02 dB against the five periods before. At 250 ns the reference reads within 0.001 dB of a 385 ns run at tt, ss_cold and ff_hot, and at 200 ns it still moved 0.03 dB at tt. The macro alone converges to its operating point at every corner, and `wakeup` reads 110.2, 125.6 and 104.7 ns at tt, ss_cold and ff_hot against 113.4, 128.5 and 104.7 ns before (extracted core). One run at tt took 1447 s of CPU time against 2231 s.

**Reference run hung on its operating point.** The first sign-off run with the separate reference ran the upconverter with its counter running from time zero. At tt ngspice found no operating point, fell back to a transient one, and had not finished it after 36 minutes of CPU time, where the same deck at ss_cold and ff_hot took 8 to 15 minutes in all. The reference now holds the counter in reset at the operating point and steps its I pair out from the common mode at 2 ns, as the chain bench does. Its operating point then converges by dynamic gmin stepping, the run takes 260 s at tt, and the read-out gives the same carrier within 0.02% (294.61 against 294.66 mV).

## Output power at ss_cold

**pout 0.04 dB short at ss_cold.** The first whole-chain sign-off run read pout from -5.17 to -6.04 dBm over the six ss_cold samples against the specification's -6 dBm, with -3.8 to -4.3 dBm at tt and ff_hot. At ss_cold the inverter needed about 1.55 V, so its header ran in triode with 72 mV across it and the current (2.2 mA) was set by the inverter's own threshold. The gain is limited by the inverter's input capacitance through Cc against the core's 185 ohm, not by gm, so a smaller PMOS at a shorter length gains twice. The attempts, all on `driver_gain` (pout in dBm at tt, ss_cold and ff_hot):

| Attempt | Change | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| first cut | NMOS 400/0.2, PMOS 500/0.5, 400 header fingers, Rf 8.9 kohm | -4.10 | -5.44 | -4.31 |
| 1 | PMOS L 0.35 | -4.67 | -5.00 | -5.16 |
| 2 | PMOS L 0.35, 800 header fingers | -4.04 | -4.05 | -4.63 |
| 3 | PMOS 700/0.5, 800 header fingers | -3.79 | -4.65 | -4.38 |
| 4 | PMOS 400/0.35, 800 header fingers | -3.79 | -4.09 | -4.26 |
| 5 | PMOS 400/0.35, NMOS 350/0.2, 900 header fingers, Rf 10.1 kohm | -3.66 | -3.91 | -4.20 |

Attempt 1 moved the limit to the header (156 mV across it at ss_cold) and raised gds, which cost 0.6 to 0.85 dB at tt and ff_hot. Attempt 5 is the design, and `chain` at ss_cold reads -3.87 to -4.30 dBm over the six samples. The larger header gate needed 9 pF of wake-up kick instead of 3.6 pF, or vdi came up slowly and the ss_cold wake-up grew from 158 to 173 ns. More current alone does not help at ff_hot, where 17 mA reads below 9 mA with the same devices, because of large-signal compression.

## Device stress

**Clock inputs past the rails in power-down.** In power-down b_p is pinned to vdda and b_n to vss, so a_p and a_n settle on those rails through the 20 kohm feedback resistors, and the 200 fF coupling capacitors keep about 0.38 V of a running clock on them. `pd_entry` read `stress_max_v` 2.18, 2.00 and 2.36 V at tt, ss_cold and ff_hot, across gate and bulk of xsn_p (schematic blocks, extracted core), against the 2.03 V of the project row. Each input is now shunted in power-down to the rail it rests on (40 um PMOS on a_p, 8 um NMOS on a_n), and each side carries the other side's shunt as an off dummy whose source sits on its own rail, so the loads match while running and nothing leaks in power-down. A first wiring of the dummies leaked 1.7 uA from vdda at ff_hot.

**LO driver foot below vss at entry.** When ph fell with the footer already off, xpd's gate pulled the foot node 0.24 V below vss, and xpd read 2.05 V (tt) and 2.14 V (ff_hot) from drain to source. The foot is now held at vss in reset through two minimum NMOS in series, the one on foot gated by rest, because a hold under a resting-high ph opened a 5 uA leak from vclk through the off pull-up at ff_hot. With both fixes `stress_max_v` reads 1.985 V at tt and 1.836 V at ss_cold. ff_hot still reads 2.138 V: the drivers of lo0 to lo3 (foot below vss when ph falls after the footer is off), the baseband buffers' bn at wake-up (2.135 V), the LO driver preset at counter start (2.12 V), the driver's setb after drv_en (2.06 V) and release kicks in the clock buffer (up to 2.056 V). The row stands in `signoff/pending` at ff_hot. `lo_phases` moved by under 0.06 ps on every edge and `powerdown` reads 0.141 uA at ff_hot.

**LO driver foot below vss when ph rises on a stopped footer.** In the drivers of lo0 to lo3, en falling pulled the isolated foot 0.15 V below vss through the footer's gate overlap. About 1 ns later the counter's reset edge raised ph with the footer already off, so lo could not fall, ph lifted lo and pgate about 60 mV above vclk, and xpd read 2.138 V from drain to source at ff_hot. The footer's gate now follows en through about 30 kohm onto 100 fF, so the footer stays on past the reset edge, and a 4 um diode-connected NMOS from en lifts the gate at counter start. A first try with 100 kohm on the footer's gate alone let the gate ride 0.1 V above vdda on every lo fall (2.09 V from gate to bulk). With the capacitor but no diode, the footer turned on too slowly at counter start and ph lifted lo4 to 2.053 V. xenb_p went from 0.42 to 1.5 um, because pgate swinging with ph through the on xpre_a lifted the weakly held enb 0.1 V above vclk.

**LO driver preset at counter start.** In the drivers of lo4 to lo7 the node between xpre_c and xpre_d sat at vclk between two off devices, and en rising at counter start lifted it to 2.09 V while pgate sat at vss (2.12 V across xpre_c). The two PMOS swapped places, so the en-gated one sits on pgate and the middle node stays at vclk or follows pgate. Swapping the NMOS pair the same way was tried and dropped, because the node between xpre_a and xpre_b then fell below vss at counter start and xpre_b read 2.245 V. With both changes the LO drivers' largest voltage at ff_hot is 2.029 V (xpre_a, gate to drain), every LO duty moved by under 0.01% and every edge by under 0.17 ps in `lo_phases`, and `lo_recover` recovers at ss_cold and ff_hot.

**Clock buffer past the rails at ff_hot, not mended.** The clock buffer reads up to 2.056 V at ff_hot: fcp is pulled 50 mV below vss at entry while c_p overshoots (xcp_n), a_p rides up on vdda as xsh_p releases, c_n and c_p meet the first full-swing edges while their headers are only partly on, hcp floats above vdda at entry, and ck itself overshoots to 2.031 V in steady running. Three mends were tried on a bench of the clock buffer alone and backed out. A slower shunt release (20 kohm and 130 fF on the gate of xsh_p) raised a_p to 2.095 V. A faster enb (xenb_n 2 um, xenb_p 4 um) raised c_n to 2.077 V. Larger pins on c_p and their dummies (2 um) brought the c_p kick to -0.035 V but raised hcp at entry to 2.075 V. A mend must power the second stage before the first stage's outputs swing at release, and lower the running overshoot of ck, which touches the clock's signal path.

**Baseband buffer bn below vss at wake-up.** Once the bias is on, its sink pulls the buffer's ib to vss while the header is still off. When buf_en rose, the header lifted vbuf from 0.35 to 1.9 V in about 0.25 ns with the mirror gates near 0 V, the channel charge of xsrcn was drawn out of bn, which fell to -0.15 V (2.135 V across xsrcn at ff_hot), and the surge that followed drove x1 and bp 60 mV above vdda. A longer enable-inverter pull-down (xinvn at L 1 and 2 um), so that xoffn still holds bn while the header opens, left bn at -0.03 V but x1 still at 2.051 V. A switched diode matched to xdiode, which holds ib at its running level while en is low, kept x1 and bp within 30 mV of vdda, but bn still fell to -0.066 V (2.053 V). Both are kept, and the buffer's largest voltage at ff_hot is 2.011 V. The phase margin moved by under 0.03 degrees. The cost is a slower wake-up at ff_hot (128.9 against 104.7 ns, with a 7.7 dB dip in the envelope about 38 ns after the enables, against 2.1 dB) and 0.173 against 0.141 uA of power-down current at ff_hot.

**Driver preset gate above vdda.** setb is the gate of xset2, whose channel follows rfout. When the header opens, rfout rises by about 0.8 V in 1 ns and coupled setb 82 mV above vdda through a 1 um pull-up (2.062 V at ff_hot). A 4 um pull-up holds it to 2.010 V and lengthens the preset by 2 to 3 ns at tt and ff_hot. Widening the pull-down as well cut the preset at ss_cold from 29.4 to 23.6 ns, so it stays at 1 um.

## Sign-off configuration

**Planted fault did not apply.** The first whole sign-off run reported the `no_startup` fault as an error, because its patch carried comment lines of `spice/bias.spice` that had since changed, and its hunk failed. The patch was regenerated with `diff -u` against the committed file, and the fault run now fails `bias_start_ns` at all three corners (start_ns reads 300 ns, the record's length).

**Wake-up row could not run.** In the same run `wakeup_ns` stopped with "no file spice/sequencer.spice". A row that sweeps vdd makes signoff read each instantiated cell's schematic for its supply ports, and the sequencer had only its synthesised netlist. The configuration now names that netlist as the sequencer's schematic too.

**Chain figures taken before the output settled.** With the final counter and bias, `chain` at the ss_vclk_high crossing (ss, vdda 1.62 V, vclk 1.98 V, -40 C) read HR3 36.4 dB, HR5 39.7 dB and the image 27.0 dB, against 50.8, 55.6 and 48.5 dB on the circuits before. ngspice had found no operating point by gmin or source stepping and had fallen back to a transient one, which started sum_p at 0.79 V and left the driver's Cc still charging in the 100 to 164 ns window. `.option rshunt=1e12` made that one run converge, but in the sign-off run of `.ci/run` on commit ef1dba8, 15 of the 26 `chain` runs and all three `ripple` runs still fell back. A rerun of `chain` at tt with nominal devices and windows from 20 to 404 ns showed that even figures from converged runs moved after 100 ns: HR3 read 50.76 dB, the image 50.6 dB and pout -3.527 dBm at 100 ns, against 49.10 dB, 68.8 dB and -3.521 dBm from 250 ns on.

The cause of the fallback is the counter. With it running at time zero, the dynamic flop nodes and the mid-rail clock buffer have no DC solution near the running state. The steady-state benches now hold the counter in reset at the operating point and release it at 2 ns, as the sequencer raises cnt_run, and the operating point converges by gmin stepping at tt, ss_cold, ff_hot and both split-supply corners. In reset the LO drivers' footers are off and lo0 to lo3 float, at 0.41 V at ss_cold, so a baseband tone already at full scale left sum_p at 0.320 V and sum_n at 0.382 V there, charged into Cc and Cd. Each baseband sine now starts from the common mode (Q at time zero, I a quarter period later), and the ripple bench steps its I pair out from the common mode at 2 ns, so both sum nodes start at their running level.

A converged start does not settle at once. Starting the LO and the tone kicks the mean of rfout by 5 to 15 mV, and the driver's loop (unity gain near 8 MHz) rings it out over about 150 ns at tt and 200 ns at ss_cold. `scripts/harmonics.py` prints `drift_mv`, the mean of rfout over the LO period that ends the window against the one just before the window, one baseband period earlier, so that every steady tone cancels. A plain mean over two LO periods of the window keeps about 6% of the tone at LO + fbb, which is not a whole number of cycles in an LO period. The sensitivity was taken from five long records at 250 MHz, nominal devices, read in windows starting every 10 ns from 40 ns and compared with the record's last window (the earlier bench with the transient start, at tt, to 340 ns; the counter released at 2 ns with the tone running, at tt, to 340 ns; the final bench at tt, ss_cold and ff_hot, to 212 ns):

| Drift within | Windows | Worst HR3, HR5 or pout error | Worst image error |
|---|---|---|---|
| 0.1 mV | 41 | 0.01 dB | 0.10 dB |
| 0.2 mV | 47 | 0.02 dB | 0.23 dB |
| 0.5 mV | 61 | 0.05 dB | 0.97 dB |
| 1.0 mV | 73 | 0.09 dB | 5.63 dB |
| 1.5 mV | 79 | 0.11 dB | 5.63 dB |
| 2.0 mV | 81 | 0.27 dB | 5.63 dB |
| 3.0 mV | 87 | 0.33 dB | 14.13 dB |

So HR3, HR5 and pout stay within 0.2 dB of the longest window wherever the drift is within 1.5 mV, which the drift rows hold. The image, 69 dB down at tt, moves by about 1 dB per 0.5 mV of drift, because a ramp leaks into bin 15 at about 1/(15 pi) of its size. It stays within 0.2 dB only under 0.1 mV, which needs 150 ns at tt and over 210 ns at ss_cold, so no row holds it. The settle is now 200 ns. The final bench then reads drift of 0.06 mV at tt and 0.39 mV at ss_cold at 250 MHz, 0.41 mV at ss_cold at 100 MHz, 0.27 mV in `core_hr` at ss_cold and 0.46 mV in `ripple` at ss_cold (nominal devices). At 100 ns the same benches read up to -3.3 mV (100 MHz, ss_cold, 150 ns) and -2.5 mV (`core_hr`, ss_cold), which would fail the rows.

**Coarser time step missed the accuracy bound.** A step cap of 1/(512 flo) halves the CPU time of a chain run, and moved HR3 by 0.03 dB at tt and 250 MHz, but by 0.19 dB at ss_cold and 0.46 dB at tt and 100 MHz, against the 0.1 dB bound, so the cap stays at 1/(1000 flo). That is 4 ps at 250 MHz as before, and 10 ps at 100 MHz, where HR3 and HR5 moved by 0.07 and 0.09 dB at tt and 0.01 and 0.02 dB at ss_cold against 4 ps, and pout by under 0.01 dB.

**Step cap alone was the wrong lever.** The step cap binds only between edges, where ngspice's truncation-error control would allow far longer steps. Tightening that control and loosening the cap together gave the accuracy for less CPU time. Runs of the chain deck alone, nominal devices, 200 ns of settling, timed with `/usr/bin/time` on a machine shared with two other simulations (so the times are rough), compared with the 4 ps cap and ngspice's default trtol of 7:

| Cap | trtol | tt, 250 MHz: CPU s, HR3, HR5 error | ss_cold, 250 MHz: CPU s, HR3, HR5 error | tt, 100 MHz: CPU s, HR3, HR5 error |
|---|---|---|---|---|
| 4 ps (10 ps at 100 MHz) | 7 | 508, reference | 625, reference | 342, reference |
| 16 ps | 7 | 160, -0.11, -0.18 dB | not run | not run |
| 16 ps | 2 | 295, -0.23, -0.07 dB | not run | not run |
| 16 ps | 1 | 346, -0.06, -0.03 dB | 362, -0.05, +0.03 dB | 412, +0.01, 0.00 dB |
| 12 ps | 1 | 327, -0.08, -0.03 dB | not run | not run |
| 8 ps | 1 | 375, -0.03, -0.03 dB | not run | not run |
| 8 ps | 3 | 316, -0.05, -0.06 dB | 352, -0.01, -0.02 dB | 467, +0.03, +0.04 dB |

pout moved by under 0.003 dB in every run. The steady-state benches (`chain`, `ripple`, `core_hr`, `core_current`, and the model bench's own chain) now use an 8 ps cap with trtol 3 at every LO frequency. It costs more than the old cap at 100 MHz, where 10 ps was already coarse, but three runs there are outweighed by the 250 MHz runs. With it `ripple` at ss_cold read -56.69 dBc against -56.71 dBc, and `core_hr` at tt read 49.03 dB at rfout against 49.02 dB (40.13 against 39.95 dB on the core's current, which no row reads). A run that settles with the default trtol and tightens it only for the window (`stop` and `resume` in the deck) read within 0.04 dB in about the same time under that load, so the simpler setting was kept. `lo_recover` went from a 2 ps to an 8 ps cap, which read every duty within 0.004% and the same cycle counts at tt (127 s of CPU time against 437 s) and at ss_cold (within 0.001%).

**Planted phase-7 fault caught through a duty check.** The fault that leaves the phase-7 buffer's final pull-up at one sixth of its width (`tests/faults/phase7_weak_pullup.patch`) makes lo3 fall late, but it was caught only by the duty check of `counter_recovery`, and its effect on the model existed only as a record. `lo_phases` now prints `edge_skew_ps`, the largest distance of any of the 16 LO edges from its slot, which reads 111, 203 and 90 ps under the fault at tt, ss_cold and ff_hot against 2.9, 3.4 and 1.0 ps without it, and the row `lo_edge_skew_ps` (13 ps) fails at every corner. On the model bench's two samples at tt the model reads 25.77 and 26.04 dB under the fault, against 48.67 and 49.06 dB without it, so the row `model_hr_db` (at least 32 dB) fails too. In the sign-off run of `.ci/run` on commit d256292, after the LO drivers' stress mends and with new mismatch draws, the fault reads 131, 241 and 106 ps against 2.9, 3.3 and 1.0 ps, and the model 24.77 and 25.07 dB against 49.90 and 49.43 dB.

## Core layout

These figures come from the extracted layout (`signoff extract signoff/core.toml core`, capacitance only), not from a bench.

**Latch-up rule in Magic's full deck.** With only the outer tap ring, 246 places in the switch rows lay more than 15 um from a p-tap (LU.2), while KLayout's deck was clean. A p-tap strip now runs along the outer side of each switch row.

**LO shields drawn on one track.** The shield tracks were placed by looking up the net name, which always found the first vss entry, so all nine shields landed on one track between sum_p and lo0. The extraction showed 9.2 fF between neighbouring phases and 17 fF more on lo0 than on the other phases. The shields are now placed by their index in the bus.

**Phase load set by column neighbours.** With the switch kinds spread by kind alone, a long gate stub of one phase ran beside the stubs of other phases in the same column, and lo0 carried 89.7 fF against 82 fF on lo1 to lo6. Each column pair now holds one phase in both rows, and the eight phases load their tracks with 100.0 to 100.9 fF.

**Unequal branch-node load at the bus edges.** The outermost tracks of each branch bus had one neighbour, so im45_p carried 102 fF against 122 fF on im45_n. A vss track now closes each side of both branch buses, which brought every p and n pair of that layout within 3%.

**Branch-node wire costs harmonic rejection.** Each branch node is switched between sum_p and sum_n at its quad's LO edges, so the charge on its wire is dumped into the sum nodes at the sampling instants of that quad, with a weight set by the wire and not by the 5 : 7 : 5 resistor ratio. With full-width branch tracks at 0.9 um pitch and spines at both array ends, every branch node carried 120 to 143 fF and neighbouring tracks coupled by 42 to 46 fF. core_hr at tt with nominal devices then read hr_db 41.9 dB at rfout (core_hr3_db 31.9 dB, core_hr5_db 32.4 dB) on the extracted core, against 58.4 dB (47.5 dB, 52.2 dB) on the schematic. Edited copies of that extracted netlist, run through the same deck at tt, located the loss:

| Branch-node wire capacitance in the copy | hr_db | core_hr3_db | core_hr5_db |
|---|---|---|---|
| as extracted | 41.9 dB | 31.9 dB | 32.4 dB |
| couplings between branch nodes moved to vss | 45.1 dB | 34.7 dB | 35.3 dB |
| as above, padded in proportion to unit count | 48.0 dB | 37.4 dB | 38.4 dB |
| as above without padding, halved | 49.1 dB | 39.0 dB | 40.1 dB |
| removed | 58.1 dB | 47.9 dB | 52.3 dB |

The LO-to-sum couplings (11.5 to 13.4 fF per phase) were left in every copy and cost nothing measurable. The total wire on the branch nodes sets most of the figure, and the charge that crosses a coupling at an LO edge sets the rest. Three changes address both:

- Each branch joins its two tracks with a single metal4 spine in a switch column gap near the axis, and each track ends at its outermost unit.
- The tracks are 0.34 um wide at a 1.8 um pitch.
- The tracks are stacked in the order of the LO phase that ties each branch to sum_p (im45_p, qp135_n, i0_p, ip45_p, qp45_p, q90_p, qp135_p, im45_n, i0_n, ip45_n, qp45_n, q90_n). Neighbours are then tied to the same sum node at the same phase or one phase apart, and the p and n tracks of a quad, which swap sum nodes at every edge, are no longer adjacent.

vss shields between the branch tracks were tried as well and gave 47.1 dB at tt, because the added capacitance to vss undid the lost coupling. The extracted branch nodes now carry 73 to 101 fF, and an n branch carries up to 7% more than its p branch because its track lies further from the resistor row. The largest coupling between two branch nodes is 18.3 fF (i0_n to im45_n, one phase apart). core_hr on the extracted core with nominal devices reads:

| Corner | hr_db | core_hr3_db | core_hr5_db |
|---|---|---|---|
| tt | 50.5 dB | 40.6 dB | 40.8 dB |
| ss_cold | 51.7 dB | 40.2 dB | 40.3 dB |
| ff_hot | 49.2 dB | 40.0 dB | 40.3 dB |

This is still 8 dB below the schematic at tt. The remaining branch wire is set by the floorplan, with every branch spread over the full array width in both switch rows, so closing the gap needs each branch's resistors and switches on one side of the LO bus.
