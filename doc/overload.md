<!-- written by hesmar/overload.py (make overload); do not edit -->
# Overload record

`make overload` steps the offset of lead p's electrode by +300 mV and by -300 mV and records how the channel recovers, without a settle pulse and with one. Every figure on this page comes from the transistors: the input network and the bias as schematics, the OTA and the common-mode amplifier extracted from their layouts (Magic, capacitance only), as `signoff run` simulates them. The corners are tt and ss_cold, and ss_cold with 20 mismatch samples. The runs are in `build/overload/`, made by `python3 -m hesmar.overload` (`make overload`); they took 101 min 28 s of simulation, run 2 at a time.

## What is run

The bench `benches/overload.sp` powers the channel up with settle held for 250 ms, five electrode time constants, so that the output is steady before the step. At 270 ms, 20 ms after the release, lead p's offset steps with a 10 us edge (a source in series with its electrode model, 10 Mohm ∥ 4.7 nF). Either settle stays low, or it is raised 1 ms after the step for a pulse of width Tp. The record runs 3600 s after the step, with a 0.4 s maximum step in the slow tail (9000 steps), a 1 ms grid from power-up to 300 ms after the pulse, and a 20 us grid for 5 ms after the step and after the release.

The band is ±20 mV at the differential output around its value at the step, which is ±0.2 mV at the input. The output has recovered when it stays inside the band from then to the end of the record; with a settle pulse, no earlier than the release, since the output is shorted while settle is high. A pulse restores the channel when both gates are within 1 mV of their returns at the release and the output is inside the band 1 ms after the release.

With the usual 2 ms pulse at power-up and no step at all, the output moves by -77 mV between 22 ms and 322 ms at tt (run `tt_reference_2ms`), while the electrodes recover from the charge that the input capacitors drew at power-up. That drift would mask the step's own recovery, which is why the record holds settle for 250 ms first.

## Without a settle pulse

| Corner | Step | Output at its extreme | Recovery into the band | Run |
|---|---|---|---|---|
| tt | +300 mV | +1565 mV | 71.6 s | `tt_plus300_none` |
| tt | -300 mV | -1564 mV | 583 s (10 min) | `tt_minus300_none` |
| ss_cold | +300 mV | +1402 mV | 470 s (8 min) | `ss_cold_plus300_none` |
| ss_cold | -300 mV | -1398 mV | 1754 s (29 min) | `ss_cold_minus300_none` |

The output rails at the step either way. A positive step forward-biases the junction of the p side's pseudo-resistor (its gate rises above its return), which hands back part of the charge quickly. A negative step reverse-biases that junction by up to about 1 V instead; the output then returns only as the n side's junction, forward-biased by about 0.43 V against the railed follower, pulls gn down after gp, so the negative step recovers several times slower at both corners.

## With a settle pulse

Gate error is the larger of v(gp) − v(lsn) and v(gn) − v(lsp) at the release; gates settled is the time from the start of the pulse after which both stay within 1 mV. Output is relative to its value at the step. Drift is the largest excursion from 1 ms after the release to the end of the record. A gate error well inside 1 mV can still put the output outside the band, since the output moves by about 200 times the gates' error.

| Corner | Step | Tp | Gate error | Gates settled | Output 1 ms after release | Restored | Drift | Recovery into the band |
|---|---|---|---|---|---|---|---|---|
| tt | +300 mV | 0.1 ms | 1.28e-05 mV | 29 us | +1.4 mV | yes | +60 mV | 33.4 s |
| tt | +300 mV | 0.25 ms | 1.48e-05 mV | 29 us | +1.4 mV | yes | +60 mV | 33.3 s |
| tt | +300 mV | 0.5 ms | -1.37e-05 mV | 29 us | +1.4 mV | yes | +60 mV | 33.2 s |
| tt | +300 mV | 1 ms | -6.63e-05 mV | 29 us | +1.4 mV | yes | +59 mV | 32.9 s |
| tt | +300 mV | 2 ms | -3.21e-05 mV | 29 us | +1.4 mV | yes | +58 mV | 32.3 s |
| tt | +300 mV | 4 ms | 7.53e-05 mV | 29 us | +1.3 mV | yes | +55 mV | 31.1 s |
| tt | +300 mV | 250 ms | -3.31e-07 mV | 29 us | +0.2 mV | yes | +1 mV | 251 ms |
| tt | -300 mV | 0.1 ms | -5.31e-05 mV | 29 us | -1.0 mV | yes | -61 mV | 33.8 s |
| tt | -300 mV | 0.25 ms | -1.34e-05 mV | 29 us | -1.0 mV | yes | -61 mV | 33.7 s |
| tt | -300 mV | 0.5 ms | -4.96e-05 mV | 29 us | -1.0 mV | yes | -60 mV | 33.6 s |
| tt | -300 mV | 1 ms | -2.54e-05 mV | 29 us | -1.0 mV | yes | -60 mV | 33.3 s |
| tt | -300 mV | 2 ms | -3.1e-05 mV | 29 us | -1.0 mV | yes | -58 mV | 32.6 s |
| tt | -300 mV | 4 ms | -1.69e-05 mV | 29 us | -0.9 mV | yes | -56 mV | 31.4 s |
| tt | -300 mV | 250 ms | 2.85e-06 mV | 29 us | +0.2 mV | yes | +0 mV | 251 ms |
| ss_cold | +300 mV | 0.1 ms | -6.37 mV | not settled | +1045.0 mV | no | +1045 mV | 500 s (8 min) |
| ss_cold | +300 mV | 0.25 ms | 0.77 mV | 240 us | +288.9 mV | no | +356 mV | 351 s (6 min) |
| ss_cold | +300 mV | 0.5 ms | 0.0247 mV | 240 us | +10.8 mV | yes | +78 mV | 175 s (3 min) |
| ss_cold | +300 mV | 1 ms | 0.000663 mV | 240 us | +1.7 mV | yes | +69 mV | 158 s (3 min) |
| ss_cold | +300 mV | 2 ms | 0.000363 mV | 240 us | +1.7 mV | yes | +67 mV | 155 s (3 min) |
| ss_cold | +300 mV | 4 ms | 0.000846 mV | 240 us | +1.6 mV | yes | +64 mV | 150 s (3 min) |
| ss_cold | +300 mV | 250 ms | 5.63e-05 mV | 240 us | +0.3 mV | yes | +1 mV | 251 ms |
| ss_cold | -300 mV | 0.1 ms | -72.9 mV | not settled | -1397.7 mV | no | -1398 mV | 758 s (13 min) |
| ss_cold | -300 mV | 0.25 ms | -12.7 mV | not settled | -1124.1 mV | no | -1124 mV | 518 s (9 min) |
| ss_cold | -300 mV | 0.5 ms | -0.29 mV | 413 us | -107.6 mV | no | -176 mV | 271 s (5 min) |
| ss_cold | -300 mV | 1 ms | -0.000789 mV | 413 us | -1.4 mV | yes | -69 mV | 157 s (3 min) |
| ss_cold | -300 mV | 2 ms | -0.000767 mV | 413 us | -1.2 mV | yes | -68 mV | 154 s (3 min) |
| ss_cold | -300 mV | 4 ms | 0.000308 mV | 413 us | -1.2 mV | yes | -65 mV | 148 s (2 min) |
| ss_cold | -300 mV | 250 ms | 4.93e-05 mV | 413 us | +0.2 mV | yes | +0 mV | 251 ms |

Run folders are named like `ss_cold_minus300_1ms` and `tt_plus300_0p25ms`.

## With mismatch

20 fixed-seed mismatch samples at ss_cold (`signoff sim ... --samples 20`), record 12 ms after the step. Output is relative to each sample's own value at the step, which holds that sample's release kick from power-up. Worst is the value of largest magnitude over the samples.

| Step | Tp | Restored | Gate error, worst | Gates settled, worst | Output 1 ms after release, worst | Run |
|---|---|---|---|---|---|---|
| +300 mV | 1 ms | 19 of 20 | -0.094 mV | 549 us | +24.6 mV | `ss_cold_plus300_1ms_mismatch` |
| +300 mV | 2 ms | 20 of 20 | 0.00146 mV | 549 us | +1.9 mV | `ss_cold_plus300_2ms_mismatch` |
| +300 mV | 4 ms | 20 of 20 | 0.00135 mV | 549 us | +1.8 mV | `ss_cold_plus300_4ms_mismatch` |
| -300 mV | 1 ms | 15 of 20 | -1.08 mV | 886 us, 1 not settled | -267.7 mV | `ss_cold_minus300_1ms_mismatch` |
| -300 mV | 2 ms | 20 of 20 | 0.00267 mV | 1020 us | -1.9 mV | `ss_cold_minus300_2ms_mismatch` |
| -300 mV | 4 ms | 20 of 20 | -0.00137 mV | 1020 us | -1.3 mV | `ss_cold_minus300_4ms_mismatch` |

## Minimum settle pulse after an electrode step

The shortest pulse that restores both steps is tt 0.1 ms, ss_cold 1 ms, ss_cold with mismatch 2 ms. With a margin of 2 on the worst of these, the minimum settle pulse after an electrode step is **4 ms**, raised 1 ms after the step as in this record. The sweep doubles Tp, so the case that sets it needs more than 1 ms and at most 2 ms.

That pulse restores the channel's own nodes, not the electrode. The charge that the input capacitor passes while its gate is reset leaves the electrode's 4.7 nF charged, and its 47 ms recovery reaches the output 100 times larger. After a 4 ms pulse the output leaves the band 17 to 21 ms after the release, moves by up to -65 mV, and comes back with the channel's low corner, as the recovery column shows. Held for 250 ms, settle covers the electrode's recovery too: the largest excursion after the release is then +0.6 mV.

## Time grid

The grids and the coarse step in the tail were checked against finer runs of the same case:

| Figure | Record run | Value | Finer run | Value |
|---|---|---|---|---|
| output at the step (mV) | `ss_cold_minus300_1ms` | -0.246 | `ss_cold_minus300_1ms_step5us`, max step 5e-06 s, record 0.03 s | -0.246 |
| gate error at the release (mV) | `ss_cold_minus300_1ms` | -0.0007895 | `ss_cold_minus300_1ms_step5us`, max step 5e-06 s, record 0.03 s | -0.0008129 |
| output 1 ms after the release (mV) | `ss_cold_minus300_1ms` | -1.359 | `ss_cold_minus300_1ms_step5us`, max step 5e-06 s, record 0.03 s | -1.358 |
| output at its extreme (mV) | `ss_cold_minus300_none` | -1398 | `ss_cold_minus300_none_step0p1s`, max step 0.1 s, record 3600 s | -1398 |
| recovery into the band (s) | `ss_cold_minus300_none` | 1754 | `ss_cold_minus300_none_step0p1s`, max step 0.1 s, record 3600 s | 1755 |
| output at the end (mV) | `ss_cold_minus300_none` | 0.2263 | `ss_cold_minus300_none_step0p1s`, max step 0.1 s, record 3600 s | 0.1171 |

## Not run

ff_hot; a step on lead n; step sizes other than ±300 mV; a settle pulse raised later than 1 ms after the step; mismatch at tt, without a pulse or with pulses shorter than 1 ms. The same steps on the Verilog-A model are run by `python3 -m hesmar.model_step` and compared in the datasheet.

## Runs

Each case is one `signoff sim` call, for example

```
signoff sim signoff/hesmar.toml overload --corner ss_cold -j 1 --out build/overload/ss_cold_minus300_1ms --at step_mv=-300 --at pulse_s=0.001 --at record_s=3600 --at max_step_s=0.4 --at power_s=0.25 --at step_s=0.27 --at delay_s=0.001 --at edge_s=1e-05
```

| Run | Time |
|---|---|
| `tt_plus300_none` | 1 min 23 s |
| `tt_plus300_0p1ms` | 1 min 26 s |
| `tt_plus300_0p25ms` | 1 min 31 s |
| `tt_plus300_0p5ms` | 1 min 37 s |
| `tt_plus300_1ms` | 1 min 41 s |
| `tt_plus300_2ms` | 1 min 29 s |
| `tt_plus300_4ms` | 1 min 48 s |
| `tt_plus300_250ms` | 2 min 16 s |
| `tt_minus300_none` | 1 min 39 s |
| `tt_minus300_0p1ms` | 1 min 38 s |
| `tt_minus300_0p25ms` | 2 min 1 s |
| `tt_minus300_0p5ms` | 2 min 2 s |
| `tt_minus300_1ms` | 2 min 6 s |
| `tt_minus300_2ms` | 2 min 30 s |
| `tt_minus300_4ms` | 2 min 21 s |
| `tt_minus300_250ms` | 2 min 33 s |
| `ss_cold_plus300_none` | 1 min 44 s |
| `ss_cold_plus300_0p1ms` | 2 min 10 s |
| `ss_cold_plus300_0p25ms` | 1 min 49 s |
| `ss_cold_plus300_0p5ms` | 1 min 59 s |
| `ss_cold_plus300_1ms` | 1 min 39 s |
| `ss_cold_plus300_2ms` | 1 min 40 s |
| `ss_cold_plus300_4ms` | 1 min 57 s |
| `ss_cold_plus300_250ms` | 2 min 8 s |
| `ss_cold_minus300_none` | 1 min 40 s |
| `ss_cold_minus300_0p1ms` | 1 min 27 s |
| `ss_cold_minus300_0p25ms` | 1 min 19 s |
| `ss_cold_minus300_0p5ms` | 1 min 26 s |
| `ss_cold_minus300_1ms` | 1 min 32 s |
| `ss_cold_minus300_2ms` | 1 min 34 s |
| `ss_cold_minus300_4ms` | 1 min 59 s |
| `ss_cold_minus300_250ms` | 2 min 5 s |
| `tt_reference_2ms` | 32 s |
| `ss_cold_minus300_1ms_step5us` | 8 min 10 s |
| `ss_cold_minus300_none_step0p1s` | 4 min 43 s |
| `ss_cold_plus300_1ms_mismatch` | 4 min 18 s |
| `ss_cold_plus300_2ms_mismatch` | 4 min 13 s |
| `ss_cold_plus300_4ms_mismatch` | 5 min 56 s |
| `ss_cold_minus300_1ms_mismatch` | 4 min 53 s |
| `ss_cold_minus300_2ms_mismatch` | 5 min 10 s |
| `ss_cold_minus300_4ms_mismatch` | 5 min 26 s |
