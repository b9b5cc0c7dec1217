# Hesmar datasheet

Hesmar is a capacitively coupled ECG/EEG front-end channel in SKY130. Each lead reaches a gate node through a 10 pF MIM input capacitor, a 100 fF feedback capacitor from the opposite output sets the gain of 100 (40 dB), and a fully differential folded-cascode OTA with a weak-inversion pfet_01v8 input pair closes the loop. A pfet_01v8_lvt pseudo-resistor from each gate to a follower copy of the opposite output sets the low corner, and the `settle` input turns it on to reset the gates. A differential-difference amplifier holds the output common mode at VCM, and a beta-multiplier reference biases both amplifiers. The input pair is sized by the capacitive-source noise match, so that each input device's c_iss equals Cin. The block diagram and the ports are in the README.

## Conditions and sources

The corners are those of the specification.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | typical |
| ss_cold | ss | 1.62 V | 0 C | high |
| ff_hot | ff | 1.98 V | 70 C | low |

Each lead sees an electrode of 10 Mohm ∥ 4.7 nF with ±300 mV of offset, the body and VCM come from vdd/2 through 10 kohm, the supply comes through 10 ohm, and each output drives 10 pF. Mismatch rows use 20 fixed-seed samples at tt.

Every figure names its source:

- **extracted core**: the OTA and the common-mode amplifier extracted from their layouts (Magic, capacitance only), the input network and the bias as xschem schematics with junction areas and estimated wire loads. This is what `signoff run signoff/hesmar.toml` simulates.
- **model**: the Verilog-A channel model `model/hesmar_channel.va`, compiled with OpenVAF and fitted at the corner from transistor runs of the extracted core.

Unless a row says otherwise, its figures come from `signoff run signoff/hesmar.toml`, the run that CI makes, which ended in SIGNOFF PASS on this design.

## Specification rows

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Midband gain at 10 Hz, electrode offset +300 mV and -300 mV | 40 ±1 dB | 39.79 dB | 39.80 dB | 39.74 dB | extracted core |
| Input noise, 1 to 150 Hz, electrode source included | ≤ 6 uVrms | 2.16 uVrms | 2.04 uVrms | 3.06 uVrms | extracted core |
| Input noise at typical (stretch) | ≤ 3 uVrms | 2.16 uVrms | | | extracted core |
| Low -3 dB corner, electrode offset ±300 mV | ≤ 1 Hz | 0.0052 Hz | 0.0012 Hz | 0.46 Hz | extracted core |
| Differential-loop phase margin | ≥ 55 deg | 91.1 deg | 91.0 deg | 91.4 deg | extracted core |
| CMFB-loop phase margin | ≥ 55 deg | 86.2 deg | 86.2 deg | 86.2 deg | extracted core |
| Input-referred PSRR at 100 Hz, worst of 20 samples | ≥ 70 dB | 94.4 dB | | | extracted core, 20 samples |
| Supply to differential output at 1 MHz, worst of 20 samples (stretch) | ≥ 40 dB | 56.8 dB | | | extracted core, 20 samples |
| Bias settling to 1% after a 10 us supply ramp | ≤ 100 us | 31 us | 43 us | 27 us | extracted core |
| Supply current, from a transient | ≤ 20 uA | 11.9 uA | | | extracted core |
| Gain of a 10 Hz sine in transient, at typical | 40 ±1 dB | 39.79 dB | | | extracted core |
| Gain of a 10 Hz sine in transient, every corner | 40 ±1 dB | 39.79 dB | 39.80 dB | 39.72 dB | extracted core |
| Integrated noise of the model against the transistors | ≤ 15% | 0.005% | 0.012% | 0.037% | model against extracted core |

The gain and low-corner runs with +300 mV and -300 mV of electrode offset give the same figures to the last digit, because Cin blocks the offset and the gates take their DC level from the returns. The noise at ff_hot is 2.36 uVrms from `.noise` and 1.95 uVrms from the gate junctions, added in power: ngspice's junction models make no noise, so the noise bench adds 4kT Re(Y) of each gate node, referred to the lead through Cin. The transient start-up also shows a supply current peak of 23.6 uA at tt (16.7 uA at ss_cold, 29.4 uA at ff_hot) when settle falls at 2 ms (`make plots`); the row judges the mean over 2.5 to 3 ms.

## Project rows

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Differential output 1 ms after release, worst of 20 samples | ±100 mV | -79 to +66 mV | | | extracted core, 20 samples |
| The same without mismatch | ±100 mV | -2.4 mV | -3.0 mV | -2.0 mV | extracted core |
| Gate DC error at the end of a 2 ms settle pulse | ±1 mV | 0.00004 mV | 0.0014 mV | 0.00001 mV | extracted core |
| Peak loop gain through the followers with settle high | ≤ -6 dB | -63.6 dB | -47.9 dB | -70.3 dB | extracted core |
| c_iss of each input device at its operating point | 9 to 11 pF | 10.49 to 10.50 pF | | | extracted core |
| Midband gain of the fitted model | 40 ±1 dB | 39.77 dB | 39.80 dB | 39.65 dB | model |

## Model against transistors

`make model` compiles `model/hesmar_channel.va` into `build/model/hesmar_channel.osdi` and runs the `model` bench at each corner (`signoff sim signoff/hesmar.toml model`). The bench simulates the extracted core, fits the model, writes its card (`build/model/CORNER.spice`) and runs the model's `.ac` and `.noise` through OSDI with the same electrodes and loads. The figures below are from that bench in `signoff run signoff/hesmar.toml`; the transistor column is the bench's own fit run, whose operating point of the floating gates differs slightly from the ac bench's.

| Figure | tt, transistors | tt, model | ss_cold, transistors | ss_cold, model | ff_hot, transistors | ff_hot, model |
|---|---|---|---|---|---|---|
| Gain at 10 Hz | 39.79 dB | 39.77 dB | 39.82 dB | 39.80 dB | 39.66 dB | 39.65 dB |
| Low -3 dB corner | 0.0052 Hz | 0.0053 Hz | 0.0013 Hz | 0.0013 Hz | 0.45 Hz | 0.46 Hz |
| High -3 dB corner | 3618 Hz | 3613 Hz | 3346 Hz | 3342 Hz | 3971 Hz | 3969 Hz |
| Input noise, 1 to 150 Hz | 2.165 uVrms | 2.165 uVrms | 2.034 uVrms | 2.034 uVrms | 3.061 uVrms | 3.062 uVrms |

The model reads like the channel's equations:

- Cin from each lead to its gate, Cf from the gate to the opposite output, and the OTA's input capacitance Cg to ground. Cin and Cg come from AC probes of the input network and the OTA at the operating point. Cf is the value that gives the transistors' gain at 10 Hz with the OTA's own gain in the loop, G = Cin A / (Cf (A + 1) + Cin + Cg); it is 2% above the probed 100 fF because of the extracted OTA's wiring.
- Each pseudo-resistor carries i = Is (exp(v / nVt) - 1) + Gleak v off and Gon v on, where v is the gate minus its return, fitted to a DC sweep of `hesmar_pseudo` with its return at the channel's level and its line at VDD (off) and VSS (on). The return is the opposite output times the follower's gain (0.86 at tt), less its DC drop, limited to the followers' swing, so the pseudo-resistor closes the DC loop in parallel with Cf and conducts hard when an output rails. Settle above half the supply turns it on and shorts the outputs through 3 kohm.
- The OTA is a transconductor gm into each load with output resistance ro, limited to ±imax by the weak-inversion pair, fitted to the in-loop open-loop gain A0 and its gain-bandwidth (A0 = 2 gm ro, GBW = gm / (π C) with the 10 pF load), and a common-mode loop that holds the outputs at VCM plus the transistors' offset. Each output clips softly at the levels that a clipped 60 mV sine reaches.
- The input-referred noise is s_white + k_flicker / f from `white_noise` and `flicker_noise` at the OTA input, fitted to the transistors' `.noise` less the electrodes' own 4kTR, and the junction part is a `white_noise` current 4kT Gj at each gate, with Gj the real part of the probed gate admittance.

Because the noise densities are fitted to the same transistor spectrum, the agreement row checks the fit's form (white, 1/f and junction) and the model's noise transfer through OSDI, not a prediction. The constants that are not fitted are the pair's slope factor (1.3, for imax), the clip knee (20 mV), the settle threshold width (50 mV) and the output equalizer (3 kohm).

## Curves

The curves below come from `make plots`, which runs the ac, noise and start-up benches at every corner and the PSRR bench on 20 mismatch samples at tt with `signoff sim`, on the extracted core.

![Gain and phase](plots/gain.png)

![Input noise density and its integral](plots/noise.png)

![PSRR](plots/psrr.png)

![Bias start-up](plots/startup.png)

## Settle input and overload

Assert `settle` for at least 2 ms at power-up and for at least 4 ms, starting within 1 ms, after an electrode step. `make overload` steps lead p's offset by ±300 mV on the transistors at tt and ss_cold, after a 250 ms settle pulse at power-up, and records the recovery into ±20 mV at the output (±0.2 mV at the input); the record, with every pulse width and 20 mismatch samples at ss_cold, is "Overload record" (`doc/overload.md`). The same steps without a pulse were run on the model at each corner's fitted card with `python3 -m hesmar.model_step` (3600 s records, 10 ms maximum step).

| Corner | Step | No pulse, transistors | No pulse, model | 4 ms pulse, transistors | 250 ms pulse, transistors |
|---|---|---|---|---|---|
| tt | +300 mV | 72 s | 66 s | 31 s | 0.25 s |
| tt | -300 mV | 583 s | 352 s | 31 s | 0.25 s |
| ss_cold | +300 mV | 470 s | 362 s | 150 s | 0.25 s |
| ss_cold | -300 mV | 1754 s | 715 s | 148 s | 0.25 s |

A short pulse restores the gates at once, and what is left is the electrode's own recovery through its 4.7 nF, which the channel's low corner then removes; a 250 ms pulse takes that in as well. The model follows the transistors within 8% at tt for a positive step but recovers up to 2.5 times faster from a negative one. There the far gate's junction does the work, and its forward bias just after the step is 0.43 V in the transistors (the overload bench's gate error at tt) against 0.46 V in the model, and with the fitted nVt of 35.5 mV that is a factor of 2.3 in current. The model puts each gate's capacitance to ground, while in the transistors most of it goes to the pair's shared tail, which is the likely path that moves the far gate at the step; this was not probed further.

![Overload recovery](plots/overload.png)

## ECG record

`make ecg` runs 60 s of synthetic ECG through the model at each corner, with a 300 mV step on lead p at 30 s, once without a settle pulse and once with each of a 2 ms and a 250 ms pulse; the record is in "ECG record on the channel model" (`doc/ecg.md`). At tt the R-wave gain is 39.77 dB. Without a pulse the output rails at the step and is back at the baseline 19.5 s later at tt, 1.3 s at ff_hot, and not within the 30 s left at ss_cold. With a 250 ms pulse every corner is back at the first beat after the release. A 2 ms pulse leaves 0.2% of the step, which still arrives through the electrode's 4.7 nF, and at tt that takes 4.0 s to fall inside the 1 mV band.

![ECG record at tt](plots/ecg.png)

## Layout

`signoff run signoff/hesmar_ota.toml` and `signoff run signoff/hesmar_cmfb.toml` end in SIGNOFF PASS: DRC in the kit's KLayout deck and Magic's full rules, LVS with netgen, extraction, and one phase-margin row each with that cell extracted. The planted layout fault of the OTA (one pair unit's gate on inn) is caught by LVS.

| Cell | Area | DRC | LVS | Row |
|---|---|---|---|---|
| hesmar_ota | 53697 um2 | 0 errors | 132 devices, 10 ports match | pm_dm 91.0 deg at worst |
| hesmar_cmfb | 3053 um2 | 0 errors | 18 devices, 7 ports match | pm_cm 86.2 deg at worst |

| OTA | Common-mode amplifier |
|---|---|
| ![hesmar_ota](layout/hesmar_ota.png) | ![hesmar_cmfb](layout/hesmar_cmfb.png) |

## Not run

Antenna and density rules are not run on the drawn cells. The input network (MIM capacitors and pseudo-resistors) and the bias are not drawn, so their figures are from the schematics with estimated wire loads. Wire resistance is not extracted. ngspice has no noise in transient, so the ECG and overload records carry no noise. The model is not compared with the transistors on supply rejection or on mismatch.
