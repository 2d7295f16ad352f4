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

## Clock buffer and counter

**Counter divided by nine at tt.** The flop outputs carried the LO drivers' gates (about 110 fF), and the first D path had a NAND, an inverter, an OAI gate and an inverter in series. Phase buffers moved into the counter so the flop outputs stay light, the reset merged into the flop's first stage, and the D3 correction moved onto the third flop's reset.

**Glitch of about 0.5 V on held-low phases.** The TSPC output stage's pull-down was gated by its own precharged node, which is still high just after the clock edge. It is now gated by the other core's first-stage node, which has settled before the edge.

**Phase skew of 5 to 9 ps.** Plain inverter dummies did not copy the Miller swing of a real flop input. Exact copies of the flop input stages now serve as dummies, and the rising-edge skew is below 1.2 ps peak to peak at every corner (`lo_phases`).

**Clock buffer failed at ss_cold, 2 GHz.** The hvt second stage switched about 0.1 V away from the self-biased point (ck duty near 30%) and the ck driver reached only 1.4 V. The second stage became a scaled copy of the self-biased inverter, whose threshold tracks it, and the driver grew to 10/30 um.

**Power-down leakage of 0.24 uA in the clock buffer at ff_hot.** A header shared by both sides of the second stage was held at vdda by the side whose PMOS was on, so the other side's regular PMOS leaked. Each side has its own header, and `lo_powerdown` reads 7 nA.

**LO duty cycle of 51.5 to 51.9%.** A storage node rises through two dynamic stages but falls through one. The first two phase-buffer stages are skewed, and the duty cycle is within 50 +/- 0.7% at every corner.

**Still open: falling-edge offset between complementary phases.** lo0 to lo3 fall about 3.5 ps early and lo4 to lo7 about 3.5 ps late (5.3 ps peak to peak at tt, 7.4 ps at ss_cold, under 0.3 ps at ff_hot). The QB core's storage node rises about 5 ps slower than the Q core's, and the cause is not yet found. Rising edges match within 1.2 ps.

## Wake-up

**Output dead for 150 ns after the driver woke.** In `wakeup` at tt the carrier appeared 13 ns after drv_en, collapsed to under 1 mV for about 120 ns and only came within 1 dB 270 ns after pd fell (the specification's limit is 250 ns). In power-down the buffer outputs float up toward vdda, so when the buffers wake, sum_p falls by more than 1 V and Cc drives the inverter input far below its trip point. The inverter then sits railed and Cc recharges through Rf alone. The driver now shorts its input to its output through two series switches for about 30 ns after its enable rises, timed by an RC from the enable, so the inverter holds its trip point while Cc charges. On the first cut of the driver, `wakeup` then read 100 ns at tt and 120 ns at ss_cold. A diode-connected hvt PMOS from rfout to the inverter input, which conducts only while the inverter is railed, was also tried on the final driver. It read 140, 170 and 130 ns at tt, ss_cold and ff_hot, which left ready only 6.6 ns after the output settled at ss_cold, so the switches were kept instead.

**Wake-up run too slow for CI.** The ff_hot wake-up run, which holds two copies of the macro, did not finish within signoff's 30 minute time-out while other runs shared the cores. The record was shortened from 350 to 250 ns after release, which still covers ready, and the configuration triples the time-outs.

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

## Sign-off configuration

**Planted fault did not apply.** The first whole sign-off run reported the `no_startup` fault as an error, because its patch carried comment lines of `spice/bias.spice` that had since changed, and its hunk failed. The patch was regenerated with `diff -u` against the committed file, and the fault run now fails `bias_start_ns` at all three corners (start_ns reads 300 ns, the record's length).

**Wake-up row could not run.** In the same run `wakeup_ns` stopped with "no file spice/sequencer.spice". A row that sweeps vdd makes signoff read each instantiated cell's schematic for its supply ports, and the sequencer had only its synthesised netlist. The configuration now names that netlist as the sequencer's schematic too.
