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
| bbi_p, bbi_n, bbq_p, bbq_n | input | 0.35 V common mode | baseband from a DAC, up to 0.15 V peak per side |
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

Every figure names its source and run. "sim" is a run of the named bench with `signoff sim` and nominal devices on the final circuits, "CI" the sign-off run of `.ci/run` on a clean clone of commit 1f45ef7, and "crossings" the runs of `doc/crossings.md`. Minimum and maximum are taken over the three sign-off corners and the seven crossings unless the conditions say otherwise. The core is the extracted layout (capacitance only), and the other blocks are schematics.

| Parameter | Conditions | Min | Typ | Max | Unit | Source and run |
|---|---|---|---|---|---|---|
| Worse of HR3 and HR5 at rfout | 250 MHz LO, full baseband, nominal devices | 48.75 | 49.73 | 55.56 | dB | extracted, `chain` sim and crossings |
| Worse of HR3 and HR5 at rfout | tt, ss_cold and ff_hot, six mismatch samples each | 48.66 | | 54.01 | dB | extracted, `chain` CI |
| Worse of HR3 and HR5 at rfout | 100 to 250 MHz LO, tt, nominal devices | 47.91 | | 49.73 | dB | extracted, `chain` sim at 100, 150, 200 and 250 MHz |
| HR5 at rfout | 250 MHz LO, tt, nominal devices | | 58.2 | | dB | extracted, `chain` sim |
| Worse of HR3 and HR5 on the core's current | tt, bench LO, nominal devices | | 40 | | dB | extracted, `core_hr` sim |
| Worse of HR3 and HR5 at rfout, core alone | six samples at each corner, bench LO | 47.72 | 48.9 | 49.46 | dB | extracted, `core_hr` CI |
| Image rejection at rfout | 250 MHz LO, nominal devices | 48.5 | 53.3 | 69.5 | dB | extracted, `chain` sim and crossings |
| Output power into 50 ohm | 250 MHz LO, full baseband, nominal devices | -5.03 | -3.47 | -3.11 | dBm | extracted, `chain` sim and crossings |
| Output power into 50 ohm | tt, ss_cold and ff_hot, six mismatch samples each | -4.97 | | -3.28 | dBm | extracted, `chain` CI |
| Active power, both supplies | tt, 250 MHz LO, nominal devices | | 28.24 | | mW | extracted, `chain` sim |
| Active power, both supplies | tt, six mismatch samples | 26.78 | | 30.95 | mW | extracted, `chain` CI |
| Active power, both supplies | every crossing, nominal devices | 14.2 | | 49.6 | mW | extracted, `chain` crossings |
| Active power from vclk | tt, 250 MHz LO | | 1.75 | | mW | extracted, `chain` sim |
| Worse ripple sideband | 50 mV peak at 15.625 MHz through 1 ohm on vclk, DC baseband | | | -46.5 | dBc | extracted, `ripple` crossings (ff_rc_high not measured) |
| Wake-up to within 1 dB | 100 MHz LO, pd released just after a seq_clk edge, tt | | 110.7 | | ns | extracted, `wakeup` sim |
| ready after the output settled | same run | | 76.1 | | ns | extracted, `wakeup` sim |
| Power-down current, both supplies | clocks stopped, every crossing with fast devices | 0.125 | | 0.236 | uA | `powerdown` crossings |
| Driver loop phase margin | every corner and crossing | 60.5 | | 71.1 | deg | `driver_loop` crossings |
| Baseband buffer phase margin | every corner and crossing | 62.8 | | 69.6 | deg | `buffer_loop` crossings |
| Bias start-up | every crossing | 13.7 | | 16.6 | ns | `startup` crossings |
| LO rising-edge skew, peak to peak | every crossing | 0.49 | | 1.11 | ps | `lo_phases` crossings |
| LO duty cycle | every corner and crossing, both `lo_recover` copies | 49.18 | | 50.44 | % | `lo_recover` sim and crossings |
| Model against transistors, worse of HR3 and HR5 | tt, two mismatch samples | 0.06 | | 0.40 | dB | model and extracted, `model` sim |
| Output noise at 250 MHz | tt, static LO states, estimate | | 17.3 | 26.7 | nV/sqrt(Hz) | `.noise` estimate, `noise` sim |

The sign-off run of `.ci/run` on commit 1f45ef7 had not finished `signoff/gosweave.toml` when this table was written, but every `chain` sample had run. The README's results table says what that run had printed.

## Noise

ngspice has no periodic noise analysis, and its devices are silent in transient, so the output noise is an estimate from `.noise` with the LO held in each of the eight static states of the counter. It leaves out noise folded by the switching and the LO drivers' own noise. The baseband buffers' folded-cascode sinks give most of it. The `noise` bench also checks that one res_high_po unit alone reads 4kTR in ngspice, so the poly resistors' noise is present.

| Corner | Spot noise at 250 MHz | Spot noise into 50 ohm | Noise in 240 to 260 MHz | Worst LO state |
|---|---|---|---|---|
| tt | 17.3 nV/sqrt(Hz) | -142.2 dBm/Hz | 77.8 uV rms, -69.2 dBm | s7 |
| ss_cold | 7.5 nV/sqrt(Hz) | -149.5 dBm/Hz | 33.8 uV rms, -76.4 dBm | s7 |
| ff_hot | 26.7 nV/sqrt(Hz) | -138.5 dBm/Hz | 119.5 uV rms, -65.4 dBm | s7 |

These come from the `noise` bench with nominal devices, the extracted core and the final driver, run with `signoff sim` at each corner. The eight LO states differ by under 0.08 dB. The resistor check read 10.00 nV/sqrt(Hz) for one 6.04 kohm unit at tt, against 10.00 from 4kTR.

## Yield

`make yield` runs the model on 200 fixed-seed mismatch samples at tt, each with its LO edge times and branch conductances from its own short run of the LO path into the extracted core, with the counter released from reset as under the sequencer (`doc/yield.md`). The worse of HR3 and HR5 has a mean of 49.4 dB and a sigma of 0.6 dB, and the worst sample (seed 124) reads 47.7 dB, so all 200 samples are above both 32 and 40 dB. A first run, whose deck held the counter running from time zero, lost seeds 45, 148 and 156 to the counter fault described under Known weaknesses.

## Plots

![Spectrum at rfout](plots/spectrum_tt.png)

![Rejection against LO frequency](plots/hr_frequency_tt.png)

![Wake-up envelope](plots/wakeup_tt.png)

![Yield histogram](plots/yield_hist.png)

![Drawn core](plots/core_layout.png)

The spectrum, the rejection against LO frequency and the wake-up envelope are written by `scripts/plots.py` (`make plots`), the histogram by `model/yield.py` (`make yield`) and the layout by `scripts/layout_png.py` (`make layout-plot`). Do not edit them by hand. The tones at twice and three times LO + fbb in the spectrum are harmonics of the wanted tone, which the specification does not limit.

## Known weaknesses

- The drawn core loses about 8 dB of rejection against its schematic. Each branch node carries wire that is switched between sum_p and sum_n at its quad's LO edges, and the charge it dumps follows a 4LO pattern that mixes the output into 3LO - fbb and 5LO + fbb. The rejection at rfout stays near 49 dB at tt, with the core's own current near 40 dB.
- Complementary LO phases must not overlap. Where the LO duty rises above 50% (50.3 to 50.4% at tt and ss_vclk_low), the rejection at rfout falls by 1 to 2 dB, and it is best with a small gap (55.6 dB at ff, 1.62 V, 85 C, where the duty is near 49.3%).
- Output power is set by the driver's swing at the slow corner and by its current at fast devices with high-resistance passives. The margin to -6 dBm is about 1 dB there (-5.03 dBm with nominal devices at ff, 1.98 V, 85 C, res and cap high).
- Active power is 28.2 mW at tt, against 30 mW, and reaches 39 to 50 mW at fast devices with vdda at 1.98 V, where the driver's current is set by the bias mirror.
- Clock-supply ripple is worst with vclk 0.36 V above vdda at slow, cold devices (-46.5 dBc), where the LO rises slowest.
- In 3 of 200 mismatch samples the counter's correction did not return it from the illegal loop 0100, 1010, 1101, 0110, 1011, 0101, 0010, 1001 within 80 clock cycles. The counter starts from reset in the legal loop, so only an upset or a bad clock start can reach that loop, but the macro does not recover from it without a power-down cycle in those samples. Raise pd and release it again if the output is lost.
- pd is the sequencer's only reset. Hold it high while the supplies come up.
- The switch share of a branch reaches 6.6% at slow, cold devices with low-resistance passives, above the architecture's 6% budget for ripple sensitivity. The ripple figures above include it.
- The noise figures are estimates from `.noise` with a static LO. They leave out noise folded by the switching.
