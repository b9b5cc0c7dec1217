# Hesmar datasheet

Hesmar is a capacitively coupled ECG/EEG front-end channel in SKY130. Each lead reaches a gate node through a 10 pF MIM input capacitor, a 100 fF feedback capacitor from the opposite output sets the gain of 100 (40 dB), and a fully differential folded-cascode OTA with a weak-inversion pfet_01v8 input pair closes the loop. Each gate returns through a bias-set feedback element to a tap of a res_high_po divider between the follower copies of the two outputs. The element is two pfet_01v8_lvt of L = 20 um in series, whose gate a replica servo holds one VSG above their well; the replica's current comes from the bias block's VGS-over-R output, so the element's conductance follows a designed current rather than a junction's leakage. The static input `monitor` moves the return and well taps (0.04 and 0.02 of the swing, or 0.2 and 0.1) and the replica current, and with them the low corner: diagnostic near 0.02 Hz, monitor near 0.4 Hz. A hold device shorts each gate to its return while `settle` is high, and a release device on a slow gate line lets the loop store the OTA's offset after it. An on-chip restore fires when the outputs leave their range and holds the channel in settle for about 0.4 s, with no clock, and `restoring` flags it. A differential-difference amplifier holds the output common mode at VCM, and a beta-multiplier reference biases the channel. The input pair is sized by the capacitive-source noise match, so that each input device's c_iss equals Cin. The block diagram and the ports are in the README.

## Conditions and sources

The corners are those of the specification.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | typical |
| ss_cold | ss | 1.62 V | 0 C | high |
| ff_hot | ff | 1.98 V | 70 C | low |

Each lead sees an electrode of 10 Mohm ∥ 4.7 nF with ±300 mV of offset, the body and VCM come from vdd/2 through 10 kohm, the supply comes through 10 ohm, settle and monitor are driven through 1 kohm, `restoring` drives 1 pF, and each output drives 10 pF. Mismatch rows use 20 fixed-seed samples at tt, and 50 for the release's 3σ row. Unless a row names its mode, it runs in diagnostic mode, the default.

Every figure names its source:

- **extracted core**: the OTA and the common-mode amplifier extracted from their layouts (Magic, capacitance only), the input network, bias and restore as xschem schematics with junction areas and estimated wire loads. This is what `signoff run signoff/hesmar.toml` simulates.
- **schematic**: a block alone from its schematic, in its own bench.
- **model**: the Verilog-A channel model `model/hesmar_channel.va`, compiled with OpenVAF, with every parameter taken at the corner from a run of one block alone.

Unless a row says otherwise, its figures come from `signoff run signoff/hesmar.toml`, the run that CI makes, which ended in SIGNOFF PASS on this design (logs in `build/signoff/hesmar`).

## Specification rows

| Row of the specification | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Midband gain at 10 Hz, ±300 mV electrode offset | 40 ±1 dB | 39.77 dB | 39.77 dB | 39.75 dB | extracted core |
| Input noise, 1 to 150 Hz, electrode included, diagnostic mode | ≤ 6 uVrms | 2.72 uVrms | 2.43 uVrms | 3.61 uVrms | extracted core |
| Input noise at typical (stretch) | ≤ 3 uVrms | 2.72 uVrms | | | extracted core |
| Low -3 dB corner, diagnostic mode | ≤ 1 Hz | 0.0184 Hz | 0.0147 Hz | 0.0296 Hz | extracted core |
| Differential-loop phase margin | ≥ 55 deg | 91.2 deg | 91.2 deg | 91.4 deg | extracted core |
| CMFB-loop phase margin | ≥ 55 deg | 84.4 deg | 84.6 deg | 84.2 deg | extracted core |
| Input-referred PSRR at 100 Hz, worst of 20 samples | ≥ 70 dB | 88.4 dB | | | extracted core, 20 samples |
| Supply to differential output at 1 MHz, worst of 20 samples (stretch) | ≥ 40 dB | 56.2 dB | | | extracted core, 20 samples |
| Bias settling to 1% after a 10 us ramp | ≤ 100 us | 34 us | 44 us | 28 us | extracted core |
| Supply current, restore included | ≤ 20 uA | 12.0 uA | | | extracted core |
| Gain of the 10 Hz fundamental in transient | 40 ±1 dB | 39.77 dB | 39.77 dB | 39.75 dB | extracted core |
| Model noise against transistors | ≤ 15% | 0.65% | 0.75% | 0.89% | model against extracted core |

The gain and low-corner runs with +300 mV and -300 mV of electrode offset give the same figures, because Cin blocks the offset and the gates take their DC level from the returns. Noise is `.noise` plus 4kT Re(Y) of each gate node, referred to the lead through Cin, since ngspice's junction and subthreshold models make little or no noise at these conductances: at tt in diagnostic mode the 2.72 uVrms is 2.11 uVrms from `.noise` and 1.71 uVrms from the gate nodes, added in power, and the gate nodes' part is the element's own thermal noise; in monitor mode the element conducts about four times more and the total is 4.04 uVrms (4.82 uVrms from the gate nodes at ff_hot, where the total is 5.34 uVrms). The supply current includes the restore (0.25 uA).

## Project rows

| Row of the project | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Low corner, diagnostic mode (`f_low_diagnostic`) | 0.01 to 0.05 Hz | 0.0184 Hz | 0.0147 Hz | 0.0296 Hz | extracted core |
| The same, 20 samples | 0.01 to 0.05 Hz | 0.0154 to 0.0274 Hz | | | extracted core, 20 samples |
| Low corner, monitor mode (`f_low_monitor`) | 0.2 to 1 Hz | 0.371 Hz | 0.296 Hz | 0.511 Hz | extracted core |
| The same, 20 samples | 0.2 to 1 Hz | 0.311 to 0.547 Hz | | | extracted core, 20 samples |
| Input noise, monitor mode | ≤ 6 uVrms | 4.04 uVrms | 3.40 uVrms | 5.34 uVrms | extracted core |
| PSRR at 100 Hz, monitor mode, worst of 20 samples | ≥ 70 dB | 88.5 dB | | | extracted core, 20 samples |
| THD, 10 Hz, 5 mV peak through the electrodes with ±300 mV offset, diagnostic / monitor | ≤ 1% | 0.027 / 0.037% | 0.041 / 0.050% | 0.027 / 0.035% | extracted core |
| Gain of that run's fundamental, both modes | 40 ±1 dB | 39.75 to 39.76 dB | 39.76 to 39.77 dB | 39.72 to 39.75 dB | extracted core |
| THD, 1 Hz, 5 mV peak, diagnostic / monitor | ≤ 1% | 0.027 / 0.225% | 0.042 / 0.263% | 0.027 / 0.197% | extracted core |
| Smallest phase margin over the release's states, diagnostic / monitor (`release_pm`) | ≥ 55 deg | 86.5 / 68.0 deg | 90.7 / 88.8 deg | 85.0 / 62.9 deg | extracted core |
| Peak loop gain through the followers with settle high | ≤ -6 dB | -65.1 dB | -55.1 dB | -69.6 dB | extracted core |
| Gate DC error at the end of a 20 ms settle pulse | ±1 mV | 0.0001 mV | 0.022 mV | 0.00003 mV | extracted core |
| Output 1 ms after the channel is back in its normal state, worst of 20 samples | ±100 mV | -60.0 to +32.0 mV | | | extracted core, 20 samples |
| The same, mean ± 3σ of 50 samples | ±100 mV | -85.1 to +58.5 mV | | | extracted core, 50 samples |
| The same without mismatch | ±100 mV | -14.3 mV | -18.7 mV | -9.7 mV | extracted core |
| Recovery into ±20 mV after a ±300 mV electrode step, settle held low, both modes (`restore_recovery`) | ≤ 1 s | 0.441 s | 0.527 s | 0.316 s | extracted core |
| Restore pulses during the 10 Hz and 1 Hz linearity runs, both modes (`restore_false`) | 0 | 0 | 0 | 0 | extracted core |
| Restore threshold on \|outp - outn\|, block alone (20 samples at tt: 0.766 to 0.856 V) | 0.65 to 0.95 V | 0.792 to 0.821 V | 0.803 to 0.833 V | 0.814 to 0.841 V | schematic |
| Restore pulse, block alone on a 0.1 uA sink (20 samples at tt: 0.331 to 0.407 s) | 0.25 to 0.6 s | 0.367 s | 0.324 s | 0.375 s | schematic |
| Restore supply current, its bias included | ≤ 0.4 uA | 0.25 to 0.26 uA | | | schematic |
| c_iss of each input device at its operating point | 9 to 11 pF | 10.23 to 10.24 pF | | | extracted core |
| Midband gain of the model | 40 ±1 dB | 39.79 dB | 39.79 dB | 39.77 dB | model |
| Model gain less the transistors', ±300 mV offset, diagnostic / monitor | ±0.1 dB | +0.019 / +0.029 dB | +0.017 / +0.025 dB | +0.021 / +0.036 dB | model against extracted core |
| Model low corner against the transistors', diagnostic / monitor | ±20% | +2.8 / +2.5% | +2.1 / +2.5% | +4.8 / +3.1% | model against extracted core |
| Model noise with the OTA's input pair at half its units | ≤ 15% | 0.82% | | | model against schematic OTA |

The channel's output offset is the OTA's input offset divided by the return tap k, because the element holds each gate on its return at DC: 25 times in diagnostic mode and 5 times in monitor mode. The release rows read it (σ 24 mV over 50 samples at tt in diagnostic mode), beside a few millivolts of the electrodes' own recovery after the benches' 20 ms power-up pulse. Further rows of the same run: the restore's input capacitance is 16.7 to 17.1 fF, a second overload during its pulse extends it, `hold` follows settle OR the pulse, and at power-up it stays idle unless the outputs come up railed (then 0.33 to 0.39 s).

## Bandwidth modes

![Gain and phase in both modes](plots/gain.png)

| Mode | `monitor` | Low -3 dB corner, ss_cold / tt / ff_hot | Over 20 samples at tt | Limit |
|---|---|---|---|---|
| diagnostic | low | 0.0147 / 0.0184 / 0.0296 Hz | 0.0154 to 0.0274 Hz | 0.01 to 0.05 Hz |
| monitor | high | 0.296 / 0.371 / 0.511 Hz | 0.311 to 0.547 Hz | 0.2 to 1 Hz |

At the crossings of the ranges (record "Crossing runs") the corners over 20 samples span 0.0110 to 0.0397 Hz and 0.221 to 0.790 Hz; the lowest diagnostic corner is at ff, 27 C with res and cap high. Between gmin 1e-15 and 1e-17 the low corner moves by at most 0.195% (record "gmin sensitivity of the low corner", `make gmin`). The element's conductance at balance is 0.33 to 0.62 pS in diagnostic mode and 1.3 to 1.8 pS in monitor mode (model record), at least 190 times gmin and the gate node's leakage budget of 1 fS.

The drift of an electrode's offset puts Cin times its rate into the gate, and the output moves until the element carries it. In diagnostic mode a drift of 17 mV a minute leaves a 5 mV ECG its room below the restore's threshold and 38 mV a minute fires the restore; in monitor mode 270 and 617 mV a minute. A net leakage of 0.1 fA into one gate moves the output by at most 10 mV in diagnostic mode and 0.6 mV in monitor mode (record "Drift and offset against gate-node leakage", `drift` bench, extracted core).

A change of `monitor` while the channel runs moves the output by at most 0.59 mV (`mode_change` bench, record "Release states"), so no settle pulse is needed around it.

## Noise

![Input noise density and its integral](plots/noise.png)

## Linearity

The `linearity` bench drives a differential sine through both electrode models after the power-up settle pulse, and the THD is harmonics 2 to 9 fitted with a slow drift over the last three whole periods. `make plots` runs it at 2.5, 5, 6 and 7.5 mV in both modes at every corner (run `build/plots/linearity`, extracted core). The THD stays under 0.44% up to 7.5 mV. Above 7.7 mV peak (0.77 V at the output, the restore's lowest threshold over corners and samples) the restore can fire and hold the channel in settle, so the input range ends there rather than at the OTA's swing. In monitor mode the 1 Hz THD is higher (0.20 to 0.26% at 5 mV) because the element then carries a larger share of the 1 Hz signal.

![THD and gain against amplitude](plots/linearity.png)

## Supply rejection and start-up

![PSRR](plots/psrr.png)

![Bias start-up](plots/startup.png)

## Settle input, restore and overload

After an electrode step the restore brings the channel back by itself. It fires 24 to 45 us after the outputs pass its threshold (0.77 to 0.86 V differential) and holds the channel in settle for 0.32 s (ff_hot) to 0.53 s (ss_cold) on the bias block's current, and for up to 0.70 s over 20 samples at ss_cold. With no signal on the leads the output is back within ±20 mV as the pulse ends, in both modes. An SoC settle pulse of 1, 4 or 16 ms after the step changes nothing, since the restore's pulse covers it. The record is "Overload record" (`doc/overload.md`, `make overload`, extracted core, runs in `build/overload/`).

![Recovery from an electrode step](plots/restore.png)

![Overload record](plots/overload.png)

A release stores the input of that instant, so a full-scale signal at the end of a pulse can fire the restore again. With a 5 mV-peak 10 Hz sine on the leads and a ±300 mV step, the restore fired three times in 1.5 s at ss_cold in both modes and five times at ff_hot in diagnostic mode, and once at tt and at ff_hot in monitor mode, and `restoring` marked every pulse (failure note "Restore fires again on a full-scale signal", extracted core).

The restore was run at tt, ss_cold and ff_hot, over 20 samples at ss_cold, and at the four crossings. At fs and 70 C it does not fire at 1.62, 1.8 or 1.98 V, and the outputs stay railed after a ±300 mV step. There the SoC must pulse settle itself for 100 ms when an output leaves its range, which brought the output back within ±20 mV 0.11 s after the step at every supply in both modes (failure note "Restore does not fire at fs and 70 C", extracted core).

At power-up the SoC holds settle high for at least 100 ms. That keeps the output within ±20 mV after the release at every corner in both modes, and 250 ms keeps it within 0.7 mV, since the electrodes recover with their own 47 ms time constant from the charge that Cin drew at power-up. A 2 ms pulse leaves up to -206 mV at ss_cold in diagnostic mode. With mismatch at ss_cold a pulse of a few milliseconds is too short for the gates as well, because the hold devices are barely on there: a 4.5σ device gives its gate a time constant of 2.1 ms and needs 12 ms to bring it within 1 mV (`settle_device` bench, 400 draws, schematic).

When settle falls the hold device turns off at once, and the release device keeps conducting while its gate line climbs to VDD in 6 to 8 ms, so that the loop stores the OTA's offset. The smallest phase margin over the line's ramp is 62.9 deg (ff_hot, monitor mode; row release_pm), and a release on a 2 us grid shows no ringing (record "Release states").

## Model against transistors

`make model` compiles `model/hesmar_channel.va` and runs the `model` bench at each corner. The bench fits every parameter from runs of single blocks, each at its own DC: the bias alone, the OTA and common-mode amplifier in their own loops, the OTA's current and clip sweeps, the feedback element in its input network in both modes, the input network alone, and the restore's own threshold and pulse benches. It then runs the model through OSDI beside the transistor channel. The record is "Channel model against transistors" (`doc/checks/model.md`, run `build/runs/model`).

| Figure | Mode | tt, model | tt, transistors | ss_cold, model | ss_cold, transistors | ff_hot, model | ff_hot, transistors |
|---|---|---|---|---|---|---|---|
| Gain at 10 Hz | diagnostic | 39.788 dB | 39.769 dB | 39.792 dB | 39.775 dB | 39.773 dB | 39.752 dB |
| Gain at 10 Hz | monitor | 39.782 dB | 39.753 dB | 39.788 dB | 39.763 dB | 39.762 dB | 39.726 dB |
| Low -3 dB corner | diagnostic | 18.93 mHz | 18.42 mHz | 15.06 mHz | 14.75 mHz | 30.99 mHz | 29.58 mHz |
| Low -3 dB corner | monitor | 0.380 Hz | 0.371 Hz | 0.303 Hz | 0.296 Hz | 0.527 Hz | 0.511 Hz |
| Input noise, 1 to 150 Hz | diagnostic | 2.734 uVrms | 2.716 uVrms | 2.447 uVrms | 2.429 uVrms | 3.646 uVrms | 3.614 uVrms |
| Input noise, 1 to 150 Hz | monitor | 4.051 uVrms | 4.040 uVrms | 3.428 uVrms | 3.404 uVrms | 5.350 uVrms | 5.340 uVrms |
| Output common mode | both | 0.89967 V | 0.89968 V | 0.80360 V | 0.80365 V | 0.99625 V | 0.99626 V |
| Gate level | diagnostic | 0.45598 V | 0.45602 V | 0.33813 V | 0.33825 V | 0.58313 V | 0.58314 V |

The model is a single-pole transconductor with a tanh limit of imax, a linear common-mode loop, the gate capacitance split between the pair's common source and ground, followers with their clip levels, the return and well taps of each mode, an element whose current grows exponentially above its return, saturates below it and turns into a power law past a knee, a part of the element's conductance from the gate to its well, a linear settle state, and a restore of a detector and a clock-free one-shot. The parameters that no run gives are listed in the record with their values (the clip knee, the logic thresholds' width, the detector's width and the one-shot's timing-node constants). The model leaves out the gate line's climb after settle, and with it the storing of the offset at the release. The variant bench refits the model on a copy of the OTA with its input pair at half its units and agrees with the transistors in noise within 0.82% (row model_variant), and two planted faults of the model alone, a swapped sign of the gate-to-output coupling and a halved tap reading, fail the rows model_gain_error and model_f_low_error.

Electrode steps of ±300 mV with settle held low, run on the model at tt in diagnostic mode (`make overload_model`, `python3 -m hesmar.model_step`), fire one restore pulse and bring the output back within ±20 mV after 0.368 s, against 0.440 s on the transistors: the model's pulse comes from the restore's bench on its ideal 0.1 uA sink, while in the channel the bias block gives it 82 nA.

## ECG record

`make ecg` runs 60 s of synthetic ECG through the model in diagnostic mode at each corner, with a 300 mV step on lead p at 30 s and settle held low. The record "ECG record on the channel model" (`doc/ecg.md`, model, cards of the corner's model run) holds the run at tt only. There the step fired one restore pulse of 0.367 s, the baseline was back 0.50 s after the step, and the R-wave gain was 39.79 dB. The model leaves out the gate line's climb after the release, so the record shows no release kick.

![ECG record at tt](plots/ecg.png)

## Layout

`signoff run signoff/hesmar_ota.toml` and `signoff run signoff/hesmar_cmfb.toml` end in SIGNOFF PASS: DRC in the kit's KLayout deck and Magic's full rules, LVS with netgen, extraction, and one phase-margin row each with that cell extracted. The planted layout fault of the OTA (one pair unit's gate on inn) is caught by LVS.

| Cell | Area | DRC | LVS | Row |
|---|---|---|---|---|
| hesmar_ota | 63376 um2 | 0 errors | 129 devices, 10 ports match | pm_dm 91.2 deg at worst |
| hesmar_cmfb | 10789 um2 | 0 errors | 18 devices, 7 ports match | pm_cm 84.5 deg at worst |

| OTA | Common-mode amplifier |
|---|---|
| ![hesmar_ota](layout/hesmar_ota.png) | ![hesmar_cmfb](layout/hesmar_cmfb.png) |

## Not run

Antenna and density rules are not run on the drawn cells. The input network (MIM capacitors, feedback elements, return divider and line ramp), the bias and the restore are not drawn, so their figures are from the schematics with estimated wire loads. Wire resistance is not extracted. ngspice has no noise in transient, so the ECG and overload records carry no noise. The model is not compared with the transistors on supply rejection, on mismatch or on the release. Mismatch at ss_cold and ff_hot is run outside the rows only (the overload record, and the crossing runs). The gain ranges, the right-leg drive and a CMRR row are not built (`signoff/pending`).
