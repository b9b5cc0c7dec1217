# Channel model against transistors

The `model` bench (`python3 -m hesmar.model`, a command bench of `signoff/hesmar.toml`) fits every parameter of the Verilog-A channel model `model/hesmar_channel.va` from runs of single blocks, each at its own DC, and then compares the model's prediction with the transistor channel. The channel run is only the reference: no block run and no fit reads its operating point, gain or noise. The card holds both bandwidth modes, and the model's `monitor` pin selects the element parameters and taps of one or the other, as the channel's pin does.

## Block runs

The runs are made in this order at the corner, each deck from the corner's header and the cells of `$SIGNOFF_NETLIST`.

| Run | Deck body | Biased by | Gives |
|---|---|---|---|
| Bias alone | `benches/model_bias.spice` | its own start-up, every output sinking from a held pin swept over 0.3 V to vdd - 0.05 V | the output currents, taken at half the supply to feed the other runs, and its supply current |
| OTA and common-mode amplifier in their own loops | `benches/model_ota.spice` | the bias run's currents; the common-mode amplifier holds the outputs around the bench's VCM, and each gate returns to the opposite follower through 1 TH, so that outputs and gates find their own levels | the operating point, open-loop gain and bandwidth (gm, ro), input-referred noise, input capacitance in antiphase and in common, gate-to-output coupling, the followers' gain and drop, supply current |
| OTA sweeps, outputs held | `benches/model_ota_sweep.spice` | the gates at the levels of the loop run | imax from the output current at ±0.3 V of drive, the slope at balance, the pair's width from the common source over ±25 mV, and gcm and v_out_cm from the current into both outputs held together at 0.1 V to vdd - 0.1 V |
| OTA clip levels, outputs free | `benches/model_ota_clip.spice` | as the sweeps | the output and follower levels at ±0.3 V of drive |
| Feedback element in its input network | `benches/model_element.spice` | the bias run's current; outputs and returns at the loop run's levels, leads at VCM | in each mode the p gate swept over ±0.4 V against its return, the gate current with the gate at balance while the returns split by ±0.1 V, and the conductance with settle high |
| Restore block alone | `benches/model_restore.spice` | the bias run's current | the restoring flag's pull-down and the supply current |
| Restore threshold bench | `benches/restore/threshold.sp`, as it stands | the ideal 0.1 uA sink of the block's own benches | the threshold of all six ramps, against their common mode |
| Restore pulse bench | `benches/restore/pulse.sp`, as it stands | the ideal 0.1 uA sink of the block's own benches | the pulse width after the last overload and its start after the first |
| Input network alone, in the row's mode | `benches/model_input.spice` | the bias run's current; outputs and returns at the loop run's levels, leads at VCM | Cin, Cf, the gate node's own capacitance, the return and well taps of each mode, the output equalizer with settle high, supply current in each mode |

The gate level comes from the OTA's own followers through the return tap: the tap's midpoint is the followers' midpoint, and each gate settles on its return, so in the loop run the gates sit at the followers' level. Each receiving run's bias pin is read back, and the bias run's current at that pin level must lie within 0.5% of the current fed at half the supply, or the bench fails. The restore's ibias pin sits 0.17 V under VDD at ff_hot, so the bias sweep runs to vdd - 0.05 V.

The channel run sets `reltol=2e-4`, as the ac and noise benches do, because the gates have no DC path but the element. The element run sets `reltol=1e-4` and `abstol=1e-20` and starts each sweep from a fresh operating point at balance (failure note "Element sweep continued from another sweep").

The rows model_gain_error and model_f_low_error run at ±0.3 V of electrode offset in both modes, so with model_noise and model_gain a corner has five points. Only the channel run, the input network run and the model run read a row's settings (electrode_offset and monitor). The other block runs read none of them, so they are made once for every point of a corner in one `signoff` run: the first point to come makes them in a folder beside its own (`blocks_KEY`, where KEY is a hash of the header without the rows' settings, the cells, every block deck and `hesmar/model.py`) while it holds a lock, and the other points wait for it and fit from the same files. A corner took 4 min 54 s when each point made its own block runs and takes 2 min 22 s to 2 min 53 s with them shared.

## The feedback element

Each side's element is two pfet_01v8_lvt in series from gate to return, with their gate held by a replica servo at a fixed voltage over their well, which sits on its own tap of the divider. Swept against its return with the return and well together, the current grows as exp(v / slope) with the gate above its return and saturates with it below, and turns into a power law once the devices leave weak inversion, 0.2 to 0.4 V up. The fit (`hesmar.fit.fit_element`) uses one form for both modes and both signs:

f(u) = element_current · softplus((u - element_knee) / (element_power · element_slope)) ^ element_power

of a terminal's voltage u over the well, by relative least squares with the points within 50 mV of balance weighted three times, since the low corner rests on the slope there. The sweep must reach ±0.3 V, rise in current and follow the sign of the voltage, or the fit fails.

Part of the conductance at balance runs from the gate to the well and not to the return: the junctions of the element's, the release device's and the hold device's drains on the gate node. Their share comes from the split run. With the gate at balance and the returns split by s, the return moves by k_r s / 2 and the well by k_w s / 2, and the gate current by -(g_c k_r + g_w k_w) s / 2, where g_c + g_w is the conductance of the I-V run (`hesmar.fit.well_share`). The model then carries (1 - well_share) of the element from gate to return and well_share from gate to well, each with the fitted shape (failure note "Element's junctions on the well"). At ff_hot the share is 0.44 in the diagnostic mode and 0.14 in the monitor mode. Without it the model's low corner there was 34% and 11% high.

| Corner | Mode | Conductance at balance | I-V rms error | Well share | element_knee | element_slope | element_power | Settle conductance |
|---|---|---|---|---|---|---|---|---|
| tt | diagnostic | 357 fS | 1.9% | 0.047 | 0.269 V | 26.9 mV | 3.46 | 1.34 uS |
| tt | monitor | 1426 fS | 1.4% | 0.005 | 0.187 V | 24.9 mV | 4.50 | 1.34 uS |
| ss_cold | diagnostic | 334 fS | 2.9% | 0.071 | 0.243 V | 24.7 mV | 3.46 | 14.3 nS |
| ss_cold | monitor | 1327 fS | 0.9% | 0.027 | 0.172 V | 23.0 mV | 4.37 | 14.3 nS |
| ff_hot | diagnostic | 620 fS | 1.1% | 0.443 | 0.358 V | 32.9 mV | 3.03 | 7.23 uS |
| ff_hot | monitor | 1823 fS | 1.9% | 0.142 | 0.210 V | 27.9 mV | 5.40 | 7.23 uS |

The taps of the input network's run are 0.0404 (return) and 0.0202 (well) in the diagnostic mode and 0.2007 and 0.1006 in the monitor mode at every corner. The settle conductance is that of the hold and release devices with settle high, measured within ±20 mV of the return; at ss_cold the hold device is barely on.

## The restore

The model's restore is a detector and a one-shot without a clock. The detector fires when |outp - outn| exceeds v_threshold + threshold_slope (output common mode - vdd/2). While it fires, a normalized timing node is charged to 1 within t_charge. It then runs down at a fixed rate and the pulse ends when it reaches timer_end, a first-order lag raises and drops the pulse t_fire later, and the rate is set so that the pulse ends t_restore after the last overload. hold = settle OR the pulse puts the element in its settle state and shorts the outputs through req, and restoring is driven to VDD during the pulse through the measured flag conductance.

| Corner | v_threshold | threshold_slope | t_restore | t_fire |
|---|---|---|---|---|
| tt | 0.8067 V | 0.143 | 0.3671 s | 28.5 us |
| ss_cold | 0.8185 V | 0.151 | 0.3245 s | 31.1 us |
| ff_hot | 0.8277 V | 0.136 | 0.3752 s | 27.3 us |

The threshold and the pulse come from the restore's own benches on their ideal 0.1 uA sink, as the block's benches use it. In the channel the bias block gives the restore 82 nA at tt and 63 nA at ss_cold, and the channel's pulse is longer: 0.44 s at tt and 0.53 s at ss_cold (record "Overload restore", section "The channel").

Transient decks of the model must use `method=gear`: trapezoidal steps far longer than t_charge carried the timing node to 1.08 and lengthened the pulse by 31 ms in the ECG record (failure note "One-shot overshoot under trapezoidal steps").

## Agreement at the three corners

`signoff sim signoff/hesmar.toml model -j 2 --out build/runs/model` runs the bench at every corner, at the fixture's settings and at each electrode offset and mode that the rows model_gain_error and model_f_low_error name. The OTA and the common-mode amplifier are extracted from their layouts (Magic, capacitance only), and the input network, bias and restore block are schematics with estimated wire loads. The runs with -0.3 V and +0.3 V of electrode offset give the same figures to every printed digit, because Cin blocks the offset. It took 3 min 43 s for the three corners.

| Figure | Mode | tt, model | tt, transistors | ss_cold, model | ss_cold, transistors | ff_hot, model | ff_hot, transistors |
|---|---|---|---|---|---|---|---|
| Input noise, 1 to 150 Hz | diagnostic | 2.7339 uVrms | 2.7164 uVrms | 2.4467 uVrms | 2.4285 uVrms | 3.6460 uVrms | 3.6141 uVrms |
| Noise error (row model_noise, ≤ 15%) | diagnostic | 0.65% | | 0.75% | | 0.89% | |
| Input noise, 1 to 150 Hz | monitor | 4.0506 uVrms | 4.0400 uVrms | 3.4279 uVrms | 3.4043 uVrms | 5.3501 uVrms | 5.3397 uVrms |
| Noise error | monitor | 0.26% | | 0.69% | | 0.19% | |
| Gain at 10 Hz | diagnostic | 39.788 dB | 39.769 dB | 39.792 dB | 39.775 dB | 39.773 dB | 39.752 dB |
| Gain error (row model_gain_error, ±0.1 dB) | diagnostic | +0.019 dB | | +0.017 dB | | +0.021 dB | |
| Gain at 10 Hz | monitor | 39.782 dB | 39.753 dB | 39.788 dB | 39.763 dB | 39.762 dB | 39.726 dB |
| Gain error (row model_gain_error) | monitor | +0.029 dB | | +0.025 dB | | +0.036 dB | |
| Low -3 dB corner | diagnostic | 18.93 mHz | 18.42 mHz | 15.06 mHz | 14.75 mHz | 30.99 mHz | 29.58 mHz |
| Low-corner error (row model_f_low_error, ±20%) | diagnostic | +2.8% | | +2.1% | | +4.8% | |
| Low -3 dB corner | monitor | 0.3800 Hz | 0.3707 Hz | 0.3032 Hz | 0.2957 Hz | 0.5271 Hz | 0.5111 Hz |
| Low-corner error (row model_f_low_error) | monitor | +2.5% | | +2.5% | | +3.1% | |
| High -3 dB corner | diagnostic | 3606 Hz | 3618 Hz | 3335 Hz | 3340 Hz | 3915 Hz | 3933 Hz |
| Output common mode | both | 0.89967 V | 0.89968 V | 0.80360 V | 0.80365 V | 0.99625 V | 0.99626 V |
| Gate level | diagnostic | 0.45598 V | 0.45602 V | 0.33813 V | 0.33825 V | 0.58313 V | 0.58314 V |
| Supply current | diagnostic | 12.03 uA | 12.02 uA | 10.03 uA | 10.01 uA | 15.38 uA | 15.38 uA |
| Supply current | monitor | 12.11 uA | 12.10 uA | 10.10 uA | 10.08 uA | 15.49 uA | 15.49 uA |

The model's operating point is that of the model run, and the OTA's own loop run gives the same output common mode within 0.05 mV at every corner. The model's supply current is the sum of the block runs, the input network's in the mode that the pin selects. The channel's probe copy of the input network, which gives the gate admittance for the element's noise as in the noise bench, now runs on its own bias block and supply, so its current is not in the channel's figure.

The gain error is about +0.02 dB at every corner: the Cf that the block runs give (Cf and the gate's coupling to the opposite output, 101.34 fF at tt) is 0.4 fF under the Cf that the transistors' gain implies with the OTA alone in the loop (101.74 fF), which the bench prints as a cross-check (`cf_block_ff`, `cf_gain_ff`). The low corner is 2 to 3% high at tt and ss_cold in both modes, about what the former junction element's model showed too, and 4.8% high in the diagnostic mode at ff_hot, where the well share is largest.

## Parameters from the OTA runs

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| Open-loop gain | 87.02 dB | 85.90 dB | 87.45 dB |
| gm from the gain-bandwidth into 10 pF | 22.76 uS | 19.54 uS | 27.04 uS |
| Slope of the held output current at balance | 23.15 uS | 19.87 uS | 27.50 uS |
| imax, output current a side at ±0.3 V | 0.985 uA | 0.824 uA | 1.246 uA |
| Linear range imax / gm | 43.3 mV | 42.2 mV | 46.1 mV |
| Width of the pair's common source (tail_width) | 47.3 mV | 46.9 mV | 49.2 mV |
| gcm, common-mode transconductance a side | 2.16 uS | 1.95 uS | 2.43 uS |
| v_out_cm, output common mode less VCM | -0.33 mV | -6.40 mV | +6.25 mV |
| Output equalizer with settle high (req) | 4.81 kohm | 16.2 kohm | 2.77 kohm |

The held output current is linear up to about 40 mV of drive and flat from about 50 mV, at the folding branch's current and not at half the tail's; the model's tanh with imax and gm has the same slope and limit with a softer knee.

## Parameters from no run

`python3 -m hesmar.model --assumed` prints the model parameters that no run gives; the model card lists them in its second line.

| Parameter | Value | Sets |
|---|---|---|
| `v_knee` | 0.02 V | knee of the soft clips at the output and follower levels |
| `v_logic_width` | 0.05 V | width of the settle and monitor thresholds, which sit at half the supply |
| `v_detect_width` | 0.002 V | width of the restore detector's threshold |
| `t_charge` | 1e-06 s | time constant of the one-shot's timing node while the detector fires |
| `timer_end` | 0.05 | timing-node level, of its full scale, at which the pulse ends |
| `timer_floor` | 0.005 | timing-node level under which its run-down current fades |

The electrodes (10 Mohm ∥ 4.7 nF) and the 10 pF loads are the fixture's constants. The model's form is itself assumed: a single-pole transconductor with a tanh limit, a linear common-mode loop, the gate capacitance to the common source following a soft minimum of the gates, an element whose gate-to-well part has the same shape as its channel, a settle state that is linear, and a restore whose detector sees |outp - outn| and the output common mode alone. It leaves out the gate line's climb after settle and with it the release kick.

## Block variants

The benches `model_variant` and `model_variant_tail` (`python3 -m hesmar.model --variant PATCH`, with `tests/cases/model_variant_half_pair.patch` and `tests/cases/model_variant_tail_12.patch`) copy `xschem/` into the run folder, apply the patch, netlist the OTA there with xschem, put it in place of the extracted OTA, and rerun the channel, every block run and the fit. Each bench also runs the unpatched schematic the same way, so that both sides of each comparison use the schematic OTA. The figures come from `signoff sim signoff/hesmar.toml model_variant --corner tt --out build/runs/variant` (row model_variant, 1 min 48 s) and `signoff sim signoff/hesmar.toml model_variant --corner ss_cold,ff_hot --out build/runs/variant_corners` and `signoff sim signoff/hesmar.toml model_variant_tail --out build/runs/variant_tail` (the tail variant has no row), each in the diagnostic mode.

| Corner | OTA | Transistors | Model | Noise error | Gain error | Low-corner error | Output common mode, model / transistors |
|---|---|---|---|---|---|---|---|
| tt | schematic as drawn | 2.6640 uVrms | 2.6843 uVrms | 0.76% | | | |
| tt | input pair at 4 of 8 units a side (row model_variant, ≤ 15%) | 2.7266 uVrms | 2.7489 uVrms | 0.82% | +0.004 dB | +2.5% | 0.9060 / 0.9061 V |
| ss_cold | input pair at 4 of 8 units a side | 2.4804 uVrms | 2.5009 uVrms | 0.83% | +0.012 dB | +2.0% | 0.8102 / 0.8102 V |
| ff_hot | input pair at 4 of 8 units a side | 3.5782 uVrms | 3.6181 uVrms | 1.11% | +0.015 dB | +4.7% | 1.0027 / 1.0027 V |
| tt | tail at 12 of 16 units | 2.6645 uVrms | 2.6647 uVrms | 0.01% | -0.016 dB | +0.1% | 0.4606 / 0.4609 V |
| ss_cold | tail at 12 of 16 units | | | fit stops | | | |
| ff_hot | tail at 12 of 16 units | 3.5545 uVrms | 3.5499 uVrms | 0.13% | +0.021 dB | +2.0% | 0.5563 / 0.5564 V |

Halving the input pair raised the transistors' noise by 2.35% at tt, 4.21% at ss_cold and 0.44% at ff_hot, and the model's by 2.40%, 4.22% and 0.51%. The shifts are smaller than with the junction element, because the bias-set element's own noise is now a larger part of the total.

With the tail at 12 units the channel's common-mode loop cannot hold the outputs. At tt they sit at 0.461 V against VCM at 0.90 V and the gates at 85 mV, and the OTA and common-mode amplifier in their own loops come to the same state, and so does the model (output common mode 0.4606 V, gates 85 mV). The model therefore agrees with the broken channel within the agreement rows, and the broken operating point shows in the figures of both. At ss_cold the outputs fall further and the followers with them, and the element's run, whose gate sweep reaches 0.4 V below the followers' level, fails its operating point ("Note: Transient op started"), so the bench fails there.

## Model faults

Two patches in `tests/faults/` change only the model, so that only the agreement rows can catch them, and `signoff/hesmar.toml` lists each as a `[[fault]]` beside the configuration's two circuit faults: `model_fault_coupling_sign.patch` subtracts the gate's coupling to the opposite output from Cf in the Verilog-A model, and `model_fault_tap_half.patch` reads the return and well taps against the whole split of the returns. The first lines of each say that it is a deliberate test bug.

`signoff run signoff/hesmar.toml --only faults -j 2 --out build/runs/faults` ran for 68 min and judged no fault. Its run of the clean copy (`--only =spec`, which runs every row of the configuration one simulation at a time) had not finished after signoff's 60 minutes, so all four faults ended in that error, and the circuit fault `feedback_two_units` was refused besides, because its patch does not begin with the words that mark a deliberate test bug. The faulted copies themselves ran beside it: `model_fault_coupling_sign` failed its row in 415 s, and `replica_gate_on_element` failed its row too. `model_fault_tap_half` had not started, so it was applied to a copy of the tree and its rows run there with `signoff sim signoff/hesmar.toml model -j 2` (4 min 13 s).

| Fault | Row | Figure under the fault, every corner, offset and mode | Run |
|---|---|---|---|
| model_fault_coupling_sign | model_gain_error (±0.1 dB) | +0.239 to +0.308 dB, 12 of 12 outside | `build/runs/faults/faults/model_fault_coupling_sign` |
| model_fault_tap_half | model_f_low_error (±20%) | -48.9 to -47.5%, 12 of 12 outside | copy of the tree, `build/runs/fault_tap` |

Under the coupling fault the model's gain at tt is about 40.03 dB, inside the row model_gain, so only the error row catches it. Under the tap fault the other model rows still pass, since the taps set only the low corner.

## Records on the model

`make ecg` (`python3 -m hesmar.ecg`, record `doc/ecg.md`) and the model half of `make overload` (`python3 -m hesmar.model_step`) run the fitted cards of `make model` in the diagnostic mode with settle low after power-up, so that the electrode step fires the model's restore. Both were run once at tt with the cards of the agreement run above (`--corners tt`).

In the ECG record the 300 mV step at 30 s fires one restore pulse 44 us after it, 0.367 s long, with no pulse in the 30 s before it; the R-wave gain is 39.79 dB and the baseline is back with the first beat after the pulse, 0.50 s after the step (runs in `build/ecg/tt/`).

The step record (`build/overload/model/`) steps lead p by ±300 mV with settle low. The model fires one pulse of 0.368 s after either sign and is inside ±20 mV when it ends, 0.368 s after the step. The channel's `restore_recovery` bench at tt in the diagnostic mode (`signoff sim signoff/hesmar.toml restore_recovery --corner tt,ss_cold --at monitor=0 -j 2 --out build/runs/recovery_ref`) recovers in 0.441 s (+300 mV) and 0.440 s (-300 mV), with one pulse each, so the model's recovery is 0.84 of the transistors'. The difference is the pulse width alone, taken from the restore's bench on its ideal 0.1 uA sink and not on the bias block's 82 nA.
