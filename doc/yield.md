# Mismatch yield of the model

The model of the harmonic rejection (`model/hrmodel.py`) is run on fixed-seed mismatch samples at the typical corner. Each sample takes its LO edge times and its branch conductances from its own short run of the LO path (clock buffer, counter and LO drivers) driving the extracted core, with the baseband and sum nodes held at 0.35 V. The counter leaves reset at 1 ns, as under the sequencer, and the edges are read over one LO period from 8 ns on. The resistor units are read as drawn in that run, and each switch's conductance is its channel conductance recorded through the run. The driver and off-core transfer, the branch-node capacitance and the switch curve come from one run at typical with nominal devices, shared by every sample. The baseband is the bench DAC's tone, so the image below leaves out any mismatch of the baseband buffers.

You run it with `make yield`, outside CI. It writes this record, failures included, and the histogram below.

## Run

| Item | Value |
|---|---|
| Run | 2026-12-23 21:31 to 2026-12-23 21:56 (UTC), `signoff sim` with `--samples 200` |
| Corner | tt (1.8 V, 27 C), 250 MHz LO |
| Seeds | 1 to 200 (signoff's fixed seeds, one a sample) |
| Cores | 3, one ngspice thread each |
| Wall time | 25.1 min for the samples, 0.2 min for the shared block runs |
| Samples with figures | 200 of 200 |
| Run folders | `build/work/model/yield` |

## Results

The figures are the model's, at rfout, on the extracted core (capacitance only).

| Figure | Mean | Sigma | Lowest | Highest |
|---|---|---|---|---|
| Worse of HR3 and HR5 (dB) | 49.39 | 0.61 | 47.73 | 51.06 |
| HR3 (dB) | 49.39 | 0.61 | 47.73 | 51.06 |
| HR5 (dB) | 58.58 | 0.88 | 56.71 | 61.94 |
| Image (dB) | 60.46 | 5.73 | 50.34 | 82.72 |

The worst sample is sample 124 (seed 124), with HR3 47.73 dB, HR5 56.75 dB and the image 61.74 dB. Its rising LO edges spread over 9.2 ps and its falling edges over 7.3 ps.

| Bar | Samples above it | Share of all samples |
|---|---|---|
| 32 dB (worse of HR3 and HR5) | 200 | 100.0% |
| 40 dB (worse of HR3 and HR5) | 200 | 100.0% |

![Histogram of the model's HR3 and HR5](plots/yield_hist.png)

## Failures

Every sample gave its figures.
