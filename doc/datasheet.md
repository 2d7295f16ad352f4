# gosweave datasheet

gosweave is a quadrature harmonic-rejection upconverter hard macro on SKY130. It takes an I/Q baseband pair and puts a single sideband at LO + fbb on a 50 ohm load, for an LO from 100 to 250 MHz. It needs no trimming to hold the 3rd and 5th LO harmonics at least 32 dB below the wanted tone, so you can drive a simple board filter after it in a sub-GHz transmitter.

An eight-phase LO, one eighth of a period apart, drives six passive NMOS switching quads. Three quads carry I at -45, 0 and +45 degrees of LO and three carry Q at +45, +90 and +135 degrees. They are weighted 5 : 7 : 5 in res_high_po unit conductances, close to 1 : sqrt(2) : 1, so each path sees an eight-step sampled sine with no 3rd or 5th harmonic. The weights alone leave HR3 near 55.5 dB and HR5 near 59.9 dB, and edge timing between the phases sets the rest.

## Block diagram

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

The clock buffer squares a differential clock at eight times LO. A four-flop TSPC Johnson counter divides it into the eight phases, and eight LO drivers on their own supply (vclk) switch the quads. Four unity-gain baseband buffers drive the quads' resistor arrays, whose currents sum on sum_p and sum_n. A resistive-feedback class-AB inverter amplifies sum_p and drives rfout. A beta-multiplier bias serves every block, and a small sequencer brings the blocks up in order after pd falls.

## Pins

| Pin | Direction | Domain | Description |
|---|---|---|---|
| vdda | supply | 1.62 to 1.98 V | bias, baseband buffers, driver, clock buffer, counter and sequencer |
| vclk | supply | 1.62 to 1.98 V | LO drivers only, independent of vdda |
| vss | ground | 0 V | |
| clk_p, clk_n | input | 0.8 to 2.0 GHz | differential clock at eight times LO, 0.4 V peak per side around 0.9 V, AC-coupled inside |
| bbi_p, bbi_n, bbq_p, bbq_n | input | 0.35 V common mode | baseband from a DAC, up to 0.15 V peak per side. Drive Q 90 degrees ahead of I (I = -cos, Q = sin) for the tone at LO + fbb; the other order puts it at LO - fbb. |
| seq_clk | input | vdda CMOS | 64 MHz sequencer clock |
| pd | input | vdda CMOS | high powers the macro down and resets the sequencer at once |
| ready | output | vdda CMOS | high once the output has settled |
| rfout | output | 100 to 250 MHz | to the off-core DC block and L-match |

## Operating conditions

| Parameter | Min | Typical | Max | Unit |
|---|---|---|---|---|
| vdda, vclk (each, in any combination) | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| LO frequency | 100 | 250 | 250 | MHz |
| Clock input frequency (8 x LO) | 800 | 2000 | 2000 | MHz |
| Baseband common mode | | 0.35 | | V |
| Baseband swing, each side | | | 0.15 | V peak |
| DAC source resistance | | 1 | | kohm |
| seq_clk | | 64 | | MHz |
| Load after the off-core match | | 50 | | ohm |

Hold pd high while the supplies come up. pd is the sequencer's only reset, so with pd low at power-up its flops start unknown and ready or drv_en can be high for up to 11 seq_clk edges.

## Power-up sequence

After pd falls, bias_en rises at once. A two-flop synchroniser then releases a thermometer of enables: cnt_run follows two seq_clk cycles after the synchroniser, buf_en and drv_en three, and ready ten. Raising pd drops every enable and ready at once.

## Off-core network

Place a 100 pF series DC block at rfout, then a shunt capacitor and a series inductor that transform the 50 ohm load to 120 ohm at the carrier. At 250 MHz the shunt capacitor is 5.39 pF and the inductor 38.21 nH with a Q of 10 (6.0 ohm of loss). Scale the capacitor and the inductor as 1/fc for a carrier fc and keep the DC block at 100 pF. The harmonic figures below assume the impedances that this network presents at rfout.

| Frequency | Impedance at rfout |
|---|---|
| LO (250 MHz) | 120 ohm |
| 3LO (750 MHz) | 3.8 - j51 ohm |
| 5LO (1250 MHz) | 0.4 - j26.8 ohm |

The driver's output resistance is about 70 ohm at 250 MHz, so a 120 ohm load takes about 1 dB more power from it than the 200 ohm of an earlier match. A board filter that presents a different impedance at 3LO and 5LO will change the rejection at rfout. The rejection of the core's own current, which does not depend on the match, is given beside it.

## Electrical characteristics

Every figure names its source and run. "CI" is the sign-off run of `.ci/run` on a clean clone of commit d256292, whose steady-state benches read their window after 200 ns from a converged operating point. "CI ef1dba8" is an earlier sign-off run, on circuits without the device-stress mends and with windows read after 100 ns, often from a transient operating point. The mends added devices, so each fixed-seed mismatch sample of the later run is a different draw from the same-numbered sample of the earlier one. "sim" is a run of the named bench with `signoff sim` and nominal devices, and "crossings" the runs of `doc/crossings.md` on the earlier circuits. Minimum and maximum are taken over the three sign-off corners and the seven crossings unless the conditions say otherwise. The core is the extracted layout (capacitance only), and the other blocks are schematics.

| Parameter | Conditions | Min | Typ | Max | Unit | Source and run |
|---|---|---|---|---|---|---|
| Worse of HR3 and HR5 at rfout | 250 MHz LO, full baseband, nominal devices | 48.85 | 49.01 | 55.24 | dB | extracted, `chain` CI (tt) and crossings |
| Worse of HR3 and HR5 at rfout | tt, ss_cold and ff_hot, six mismatch samples each | 48.66 | | 52.87 | dB | extracted, `chain` CI |
| Worse of HR3 and HR5 at rfout | 100 to 250 MHz LO, tt, nominal devices | 48.19 | | 49.30 | dB | extracted, `chain` CI at 100 and 250 MHz (49.30 and 49.01), sim on the circuits of ef1dba8 at 150 and 200 MHz |
| HR5 at rfout | 250 MHz LO, tt, nominal devices | | 58.69 | | dB | extracted, `chain` CI |
| Worse of HR3 and HR5 on the core's current | six samples at each corner, bench LO | 39.35 | 40.2 | 40.27 | dB | extracted, `core_hr` CI |
| Worse of HR3 and HR5 at rfout, core alone | six samples at each corner, bench LO | 47.69 | 49.1 | 50.56 | dB | extracted, `core_hr` CI |
| Image rejection at rfout | 250 MHz LO, tt, nominal devices | | 68.09 | | dB | extracted, `chain` CI |
| Image rejection at rfout | tt, ss_cold and ff_hot, six mismatch samples each | 37.7 | | 73.5 | dB | extracted, `chain` CI |
| Output power into 50 ohm | 250 MHz LO, full baseband, nominal devices | -5.11 | -3.52 | -3.13 | dBm | extracted, `chain` CI (tt) and crossings |
| Output power into 50 ohm | tt, ss_cold and ff_hot, six mismatch samples each | -4.91 | | -3.36 | dBm | extracted, `chain` CI |
| Active power, both supplies | tt, 250 MHz LO, nominal devices | | 27.99 | | mW | extracted, `chain` CI |
| Active power, both supplies | tt, six mismatch samples | 27.30 | | 30.23 | mW | extracted, `chain` CI |
| Active power, both supplies | ss_cold and ff_hot, six mismatch samples each | 13.16 | | 51.93 | mW | extracted, `chain` CI |
| Active power, both supplies | every crossing, nominal devices | 14.3 | | 48.5 | mW | extracted, `chain` crossings |
| Active power from vclk | tt, 250 MHz LO | | 1.74 | | mW | extracted, `chain` CI |
| Worse ripple sideband | 50 mV peak at 15.625 MHz through 1 ohm on vclk, DC baseband, sign-off corners | -63.3 | | -56.7 | dBc | extracted, `ripple` CI |
| Worse ripple sideband | same, crossings | | | -46.5 | dBc | extracted, `ripple` crossings (circuits before the final counter and bias, except ff_rc_high) |
| Wake-up to within 1 dB | 100 MHz LO, pd released just after a seq_clk edge | 109.9 | 113.9 | 121.2 | ns | extracted, `wakeup` CI |
| ready after the output settled | same runs | 65.8 | 72.9 | 76.8 | ns | extracted, `wakeup` CI |
| Power-down current, both supplies | clocks stopped, ff_hot | | 0.173 | | uA | `powerdown` CI |
| Power-down current, both supplies | clocks stopped, every crossing with fast devices | 0.120 | | 0.232 | uA | `powerdown` crossings |
| Driver loop phase margin | every corner, fed by the real buffers | 60.3 | | 70.5 | deg | `driver_loop` CI |
| Baseband buffer phase margin | every corner, loaded by the real driver | 67.6 | | 69.0 | deg | `buffer_loop` CI |
| Largest voltage across a 1.8 V device | output driver, LO drivers, clock buffer and baseband buffers; running into 40 ns of power-down and back, 100 MHz LO, enables from sources | 1.83 | 1.97 | 2.06 | V | `pd_entry` CI (ss_cold, tt, ff_hot) |
| Bias start-up | every corner and crossing | 29.3 | | 39.8 | ns | `startup` CI, sim and crossings |
| LO rising-edge skew, peak to peak | ss_cold and every crossing | 1.25 | | 2.94 | ps | `lo_phases` crossings |
| Largest distance of an LO edge from its slot, rising and falling | sign-off corners | 0.96 | 2.94 | 3.31 | ps | `lo_phases` CI |
| LO duty cycle | every corner and crossing, all three `lo_recover` copies | 49.05 | | 50.45 | % | `lo_recover` sim and crossings |
| Model against transistors, worse of HR3 and HR5 | tt, two mismatch samples | 0.23 | | 0.23 | dB | model and extracted, `model` CI |
| Output noise at 250 MHz | tt, static LO states, estimate | | 16.8 | 25.8 | nV/sqrt(Hz) | `.noise` estimate, `noise` sim |

## Noise

ngspice has no periodic noise analysis, and its devices are silent in transient, so the output noise is an estimate from `.noise` with the LO held in each of the eight static states of the counter. It leaves out noise folded by the switching and the LO drivers' own noise. The baseband buffers' folded-cascode sinks give most of it. The `noise` bench also checks that one res_high_po unit alone reads 4kTR in ngspice, so the poly resistors' noise is present.

| Corner | Spot noise at 250 MHz | Spot noise into 50 ohm | Noise in 240 to 260 MHz | Worst LO state |
|---|---|---|---|---|
| tt | 16.8 nV/sqrt(Hz) | -142.5 dBm/Hz | 75.3 uV rms, -69.4 dBm | s7 |
| ss_cold | 7.5 nV/sqrt(Hz) | -149.5 dBm/Hz | 33.6 uV rms, -76.5 dBm | s7 |
| ff_hot | 25.8 nV/sqrt(Hz) | -138.8 dBm/Hz | 115.6 uV rms, -65.7 dBm | s7 |

These come from the `noise` bench with nominal devices and the extracted core, run with `signoff sim` at each corner on the circuits before the device-stress mends. The mends add devices that are off or static while the macro runs, and the noise was not rerun after them. The eight LO states differ by under 0.1 dB. The resistor check read 10.00 nV/sqrt(Hz) for one 6.04 kohm unit at tt, against 10.00 from 4kTR.

## Yield

`make yield` runs the model on 200 fixed-seed mismatch samples at tt, each with its LO edge times and branch conductances from its own short run of the LO path into the extracted core, with the counter released from reset as under the sequencer (`doc/yield.md`). The recorded run was made on the circuits of commit 548762e, before the counter's correction gate, the bias's PMOS mirror and the driver's bias mirror changed, and has not been repeated on the final circuits: a rerun was started and stopped after 11 samples, without a record. On those circuits the worse of HR3 and HR5 had a mean of 49.4 dB and a sigma of 0.6 dB, and the worst sample (seed 124) read 47.7 dB, so all 200 samples were above both 32 and 40 dB. A first run on those circuits, whose deck held the counter running from time zero, lost seeds 45, 148 and 156 to the slow correction gate that the final counter mends (`doc/failures.md`). The model's agreement with the transistors on the final circuits is 0.23 dB at both tt samples of the sign-off run, where the model and the yield now read the same record of each run's LO edges and switch conductances.

## Plots

![Spectrum at rfout](plots/spectrum_tt.png)

![Rejection against LO frequency](plots/hr_frequency_tt.png)

![Wake-up envelope](plots/wakeup_tt.png)

![Yield histogram](plots/yield_hist.png)

![Drawn core](plots/core_layout.png)

The spectrum, the rejection against LO frequency and the wake-up envelope are written by `scripts/plots.py` (`make plots` runs the benches and draws them); the committed ones were drawn from the tt records of the sign-off run on commit ef1dba8 and, for 150 and 200 MHz, from `signoff sim` runs of `chain` on the same circuits, the histogram by `model/yield.py` (`make yield`) and the layout by `scripts/layout_png.py` (`make layout-plot`). Do not edit them by hand. The tones at twice and three times LO + fbb in the spectrum are harmonics of the wanted tone, which the specification does not limit.

## Known weaknesses

- The drawn core loses about 8 dB of rejection against its schematic. Each branch node carries wire that is switched between sum_p and sum_n at its quad's LO edges, and the charge it dumps follows a 4LO pattern that mixes the output into 3LO - fbb and 5LO + fbb. The rejection at rfout stays near 49 dB at tt, with the core's own current near 40 dB.
- The LO duty at fast devices and vdda 1.62 V sits 0.05 to 0.06% above the 49% bound of the project's counter rows.
- Complementary LO phases must not overlap. Where the LO duty rises above 50% (50.3 to 50.4% at tt and ss_vclk_low), the rejection at rfout falls by 1 to 2 dB, and it is best with a small gap (55.2 dB at ff, 1.62 V, 85 C, where the duty is near 49.2%).
- Output power is set by the driver's swing at the slow corner and by its current at fast devices with high-resistance passives. The margin to -6 dBm is about 0.9 dB there (-5.11 dBm with nominal devices at ff, 1.98 V, 85 C, res and cap high).
- Active power is 28.0 mW at tt with nominal devices and 27.3 to 30.2 mW over the six tt samples, against 30 mW, so one sample in six breaks the specification's limit under mismatch (the project row on the samples is open), and reaches 38 to 51 mW at fast devices with vdda at 1.98 V, where the driver's current is set by the bias mirror.
- Clock-supply ripple is worst with vclk 0.36 V above vdda at slow, cold devices (-46.5 dBc, run on the circuits before the final counter and bias), where the LO rises slowest.
- The counter's correction must act within one clock cycle at eight times LO. It does, at every corner and crossing with nominal devices and in two fixed-seed mismatch samples at ss_cold (`lo_recover`, `counter_at_speed`), with the first-stage node of the third flop rising about 75 ps before the clock edge at ss_cold with nominal devices. An upset that puts the counter in the illegal loop is corrected on the next pass through 0100 or 0101.
- Bias start-up takes 29 to 40 ns from enable to within 5% of the final current, against 80 ns in the row, because the beta multiplier's PMOS mirror is sized for matching (20/2).
- pd is the sequencer's only reset. Hold it high while the supplies come up.
- The switch share of a branch reaches 6.6% at slow, cold devices with low-resistance passives, above the architecture's 6% budget for ripple sensitivity. The ripple figures above include it.
- The noise figures are estimates from `.noise` with a static LO. They leave out noise folded by the switching.
- The image has no limit and reads 68.1 dB at tt with nominal devices, but the baseband buffers' mismatch brings it down to 37.7 dB in one ss_cold sample. These runs are settled to within 0.59 mV of drift, which moves the image by at most about 1 dB, so the spread is mismatch and not settling. Correct I/Q gain and offset ahead of the macro if the image matters.
- With the clock running into power-down, the clock buffer at ff_hot sees up to 2.06 V across a terminal pair at entry and release (`pd_entry`), above the 2.03 V that the project allows, and its running clock overshoots to 2.03 V. At a wake-up from a settled power-down the baseband buffers and the output driver exceed 2.03 V, as do the counter's flops while running, the bias at power-down entry and, under the sequencer, the clock buffer at release. `pd_entry` does not cover these cases. Stop the clock before you raise pd if you can.
