# Hesmar

Hesmar is a capacitively coupled biopotential front-end channel (ECG/EEG) in SKY130 for a wearable patch SoC. Each electrode lead reaches the channel through a 10 pF MIM input capacitor, and a 100 fF feedback capacitor sets a gain of 100 (40 dB). A fully differential folded-cascode OTA with a weak-inversion pfet_01v8 input pair closes the loop, a continuous-time differential-difference amplifier holds the output common mode at VCM, and a beta-multiplier reference biases the channel. The input pair is sized by the capacitive-source noise match: each input device's c_iss, with its drawn wiring, equals its source capacitance Cin.

Each gate returns through a bias-set feedback element to a tap of a resistor divider between the level-shifted copies of the outputs. The element is two long pfet_01v8_lvt devices in series whose gate a replica servo holds one VSG above their well, so that its conductance follows a bias current and not a junction's leakage. The `monitor` input selects the bandwidth: diagnostic, with the low corner near 0.02 Hz, or monitor, near 0.4 Hz. An on-chip restore watches the outputs and, when an electrode step drives them out of range, settles the channel for about 0.4 s by itself and flags it on `restoring`.

```
 lead p -[electrode]- inp --||Cin--+-- gp ------> +------------+ outp --+---> outp   10 pF
                    outn --||Cf----+              | hesmar_ota | outn --+---> outn   10 pF
   ret_p --[element: 2 x lvt pfet, gate from a    | folded     |     |
            replica servo; hold and release       | cascode    |     | lsp, lsn: outp, outn
            devices for settle]-------------------+            |     | minus one lvt NMOS VGS
 lead n -[electrode]- inn --||Cin--+-- gn ------> |            |     |
          (gn mirrors gp with outp, ret_n)        +------------+     |
 lsp -3.2M-+-0.4M-+-0.24M-+-80k-+-80k- center -80k-+-80k-+-0.24M-+-0.4M-+-3.2M- lsn
          0.2    0.1    0.04  0.02               0.02  0.04   0.1    0.2   taps: ret, mid by mode
 hesmar_restore: |outp - outn| > 0.8 V -> one-shot 0.4 s -> hold = settle OR pulse, restoring
 hesmar_cmfb (DDA): outp, outn, vcm -> cmfb      hesmar_bias: ib_ota, ib_cmfb, ib_input, ib_restore
```

## Results

The figures below come from `signoff run signoff/hesmar.toml`, the run that CI makes, which passed all 45 of its rows on this design (logs and `spec/values.csv` in `build/signoff/hesmar`). The OTA and the common-mode amplifier are extracted from their layouts (Magic, capacitance only); the input network, bias and restore are simulated as schematics with estimated wire loads. That source is named "extracted core". The model rows come from the Verilog-A model whose parameters are taken from runs of each block alone at the corner, compared with the extracted core. The corners are those of the specification: tt (tt, 1.80 V, 27 C), ss_cold (ss, 1.62 V, 0 C, res and cap high) and ff_hot (ff, 1.98 V, 70 C, res and cap low). Mismatch rows use fixed-seed samples at tt. The datasheet, `doc/datasheet.md`, gives every row with its curves, the model's equations and the long records.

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

The channel's output offset is the OTA's input offset divided by the return tap k, because the element holds each gate on its return at DC: 25 times in diagnostic mode and 5 times in monitor mode. That is most of what the release rows read (σ 24 mV over 50 samples at tt in diagnostic mode), beside a few millivolts of the electrodes' own recovery after the benches' 20 ms power-up pulse. The restore's other rows (its input capacitance, the extended pulse, `hold`, one pulse a step and power-up) are in the datasheet.

The drawn cells pass `signoff run signoff/hesmar_ota.toml` and `signoff run signoff/hesmar_cmfb.toml` (SIGNOFF PASS), which check DRC in the kit's KLayout deck and in Magic's full rules, LVS with netgen, and one phase-margin row each on the channel with that cell extracted:

| Cell | Size | DRC | LVS | Extracted wiring | Row |
|---|---|---|---|---|---|
| hesmar_ota | 63376 um2 | 0 errors | 129 devices match | 5.41 pF | pm_dm 91.2 deg at worst |
| hesmar_cmfb | 10789 um2 | 0 errors | 18 devices match | 0.28 pF | pm_cm 84.5 deg at worst |

Five planted faults are run by `signoff run`, each a patch applied to a copy: one pair unit's gate on inn in the OTA's layout script (caught by LVS), Cf drawn as two units (caught by the model's gain row), the element's replica gate labelled on the element's gate (caught by f_low_diagnostic), and two faults of the model alone, a swapped sign of the gate-to-output coupling and a halved return tap (caught by model_gain_error and model_f_low_error).

`.ci/run` builds the netlists, the layouts and the model from source, runs the unit tests, and then runs `signoff run` on the three configurations. It needs no HOME of its own.

## Status

| Stage | State |
|---|---|
| Leaf schematics | done, drawn in xschem |
| Schematic simulation, every corner, both modes, 20 and 50 mismatch samples | done |
| Crossing runs | done, record "Crossing runs" in `doc/checks/` |
| Layout of the OTA and common-mode amplifier | done |
| DRC and LVS | done, zero errors and a match |
| Extracted simulation | done, the results above |
| Layout of the input network, bias and restore | not planned for the first release |
| Verilog-A model from block runs and its agreement rows | done, both modes, restore included |
| `make ecg`, `make overload` | done, records in `doc/` |
| Datasheet | done, `doc/datasheet.md` |
| Gain ranges, right-leg drive, CMRR row | not built, listed in `signoff/pending` |
| Planted faults | done: one in the layout, circuit faults and model-only faults |

## Getting started

The project needs the tools of this machine image: ngspice 45, OpenVAF, xschem, Magic, netgen, KLayout, Python 3.11 with NumPy and Matplotlib, SKY130 under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the machine. `signoff` judges the benches against the locked rows. Only its last line SIGNOFF PASS means signed off, and SIGNOFF OPEN means every failure is in `signoff/pending`.

Two commands set up and run everything on a fresh machine:

```
make typ     # netlist the schematics, draw the core and run every bench at tt
make test    # unit tests, then signoff run on every configuration in signoff/
```

Both install the Python packages of `requirements.txt` first. `.ci/run` runs `make test` as CI does.

## Make targets

| Target | Does |
|---|---|
| `make size` | sweeps pfet_01v8, fits gm, f_T, c_iss and K_F, and prints W, L, I_D, the gm window and VSG at ss and 0 C, or SHOW STOPPER |
| `make netlist` | netlists the xschem schematics into `build/xschem/`, and again as subcircuits into `build/xschem_sub/` for the decks of the drawn cells |
| `make gds` | draws the OTA and common-mode amplifier with one Magic script each into `build/layout/` |
| `make layout` | `make gds`, then DRC, LVS and extraction of both cells, then `.noise` and AC of the channel with the core extracted |
| `make png` | the pictures of the drawn cells in `doc/layout/` |
| `make typ` | runs every bench at tt with `signoff sim` |
| `make corners` | runs every bench at every corner |
| `make mc` | runs the 20 mismatch samples of the PSRR bench, the settle device over two draws of 400 at every corner, and the 50 samples of the release bench at tt |
| `make crossings` | runs the channel benches once at the four crossings of the supply, temperature and passive ranges |
| `make gmin` | the low corner at gmin 1e-15 and 1e-17 in both modes, every corner and 20 samples |
| `make test` | the unit tests and `signoff run` on every configuration |
| `make model` | compiles `model/hesmar_channel.va` with OpenVAF, takes its parameters at every corner from runs of each block alone and compares its prediction with the channel, cards in `build/model/` |
| `make model_variant` | refits the model on patched copies of the OTA at tt |
| `make ecg` | 60 s of synthetic ECG with a 300 mV electrode step on the model at every corner, record in `doc/ecg.md` |
| `make overload` | ±300 mV electrode steps and power-up pulses on the transistors, record in `doc/overload.md` |
| `make plots` | the datasheet's curves in `doc/plots/` |

## Ports

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | electrode leads, through the 10 pF input capacitors |
| outp, outn | out | differential output, 100 times the lead difference, each able to drive 10 pF |
| vcm | in | output common-mode reference, vdd/2 |
| settle | in | 1.8 V logic, high to settle the gate nodes and short the outputs; see "Settle input and restore" |
| monitor | in | 1.8 V logic, static: low selects the diagnostic bandwidth, high the monitor bandwidth; default low |
| restoring | out | 1.8 V logic, high while the on-chip restore holds the channel in settle; discard those samples |
| VDD, VSS | supply | 1.62 to 1.98 V |

## Bandwidth modes

| Mode | `monitor` | Low -3 dB corner, ss_cold / tt / ff_hot | Over 20 samples at tt | Limit |
|---|---|---|---|---|
| diagnostic | low | 0.0147 / 0.0184 / 0.0296 Hz | 0.0154 to 0.0274 Hz | 0.01 to 0.05 Hz |
| monitor | high | 0.296 / 0.371 / 0.511 Hz | 0.311 to 0.547 Hz | 0.2 to 1 Hz |

In diagnostic mode each element returns to the divider's 0.04 tap and its well sits on the 0.02 tap; in monitor mode they move to 0.2 and 0.1, and the replica current that sets the element's gate rises 4.25 times. The replica's current comes from the bias block's VGS-over-R output (107 nA at tt, 104 nA at ss_cold and 111 nA at ff_hot in the model bench's bias run), so the corners stay within a factor of two. Noise, THD, PSRR and the release margin hold in both modes (table above). The monitor input may change at any time: the output moves by under 1 mV (record "Release states"), and the new corner applies from then on. The element's conductance, at least 0.19 pS in diagnostic mode, is 190 times or more the simulator's gmin and the gate node's leakage budget of 1 fS and 0.1 fA net; 0.1 fA moves the output by at most 10 mV in diagnostic mode and 0.6 mV in monitor mode. An electrode may drift by 17 mV a minute (38 mV a minute before the restore fires) in diagnostic mode, and 270 mV a minute (617 mV a minute) in monitor mode, before a 5 mV ECG loses its room below the restore's threshold (records "Drift and offset against gate-node leakage" and "gmin sensitivity of the low corner").

## Settle input and restore

After an electrode step the restore brings the channel back by itself. When |outp - outn| exceeds its threshold (0.77 to 0.86 V, 7.7 to 8.6 mV at the input), the restore raises `restoring` and holds the channel in settle for 0.32 s (ff_hot) to 0.53 s (ss_cold), and for up to 0.70 s over 20 samples at ss_cold. A new overload during the pulse extends it. Discard the samples while `restoring` is high, because they carry the shorted outputs and not the signal.

After a ±300 mV step with `settle` held low and no signal on the leads, the output is back within ±20 mV as soon as the pulse ends, at the latest 527 ms after the step at the corners and 0.70 s over 20 samples at ss_cold, in both modes (row restore_recovery, overload record). A release stores the input of that instant, so a full-scale signal present at the end of a pulse can carry the output past the threshold again. With a 5 mV-peak 10 Hz sine on the leads the restore fired three times in the 1.5 s after the step at ss_cold in both modes and five times at ff_hot in diagnostic mode, and was still in a pulse at the end (failure note "Restore fires again on a full-scale signal", extracted core). `restoring` marks every pulse. The restore never fired during the 5 mV linearity runs, whose sine starts after the release (rows restore_false and restore_false_1hz).

The restore was run at tt, ss_cold and ff_hot in both modes, over 20 samples at ss_cold in diagnostic mode, and at the four crossings of the record "Crossing runs". At fs (fast PMOS, slow NMOS) and 70 C it does not fire at 1.62, 1.8 or 1.98 V, and after a ±300 mV step the outputs stay railed (failure note "Restore does not fire at fs and 70 C", extracted core).

What the SoC must do:

- Hold `settle` high for at least 100 ms at power-up. The electrodes recover with their own 47 ms time constant from the charge that Cin draws through them at power-up, and 100 ms keeps the output within ±20 mV after the release at every corner in both modes (250 ms within 0.7 mV). A 2 ms pulse leaves up to -206 mV, which decays only with the low corner (overload record, power-up section). At ss_cold the hold devices are barely on, and a 4.5σ device needs 12 ms to bring its gate within 1 mV (record "Release states"), so a pulse of a few milliseconds also leaves mismatched gates unsettled there.
- Pulse `settle` for at least 100 ms when an output leaves its range and `restoring` has not risen, as at fs and 70 C. A 100 ms pulse 10 ms after a ±300 mV step brought the output back within ±20 mV 0.11 s after the step there, at every supply and in both modes (the same failure note, extracted core).

The SoC may pulse `settle` at any other time, and its pulse is ORed with the restore's.

While settle is high, a hold device in each element shorts its gate to its return, the divider's outer resistors are bypassed, and switches short outp to outn and lsp to lsn, so both gates come to one level and the output is not valid. When settle falls, the hold device turns off at once, and a release device from each gate to its return keeps conducting while its gate line climbs to VDD in 6 to 8 ms, so that the loop through the divider stores the OTA's offset as offset / k at the output. The loop keeps at least 62.9 deg of phase margin in every state of that ramp (row release_pm), and a release on a 2 us grid shows no ringing (record "Release states"). The output is valid from 1 ms after the line is back: the output then carries the channel's own offset (section "Results") and the tail of the electrodes' recovery.

## Sizing of the input pair

`make size` applies the capacitive-source noise match (Montagne, "CS stage noise design", section "CS stage driven from a capacitive voltage source"). The pair's budget is 2 uVrms over 1 to 150 Hz, and the allowed 1/f corner is 300 Hz, since the band is only 150 Hz wide and is dominated by flicker noise. That gives a floor of 34.8 nV/rtHz for each device, referred to the lead. The figures that follow are printed by `make size`, from ngspice sweeps of the kit's pfet_01v8 model at tt and 27 C, with the VSG run at ss and 0 C. At I_D = 2 uA only L = 1 um passes: W = 4118 um for c_iss = 10 pF, gm = 48.1 uS inside the window of 33.0 to 71.9 uS, K_F = 6.3e-25 J, and VSG = 0.80 V at ss and 0 C. L = 2 um lies outside its window, and L = 4 and 8 um fail the show-stopper test.

The drawn pair's source and drain stripes beside the gates add about 1.2 pF to each side's input capacitance, so the OTA uses 8 units of W = 450 um (3600 um a side) rather than 514.75 um, and the match holds with the wiring included. The `ciss` bench measures each side's c_iss at the channel's operating point on the extracted OTA as 10.23 to 10.24 pF at tt (the sign-off run, row ciss_match), and 9.99 to 10.00 pF at ss_cold and 10.59 to 10.60 pF at ff_hot (`signoff sim signoff/hesmar.toml ciss --corner ss_cold,ff_hot`, run `build/runs/ciss`), where Cin itself is 11.45 pF and 8.66 pF.

## Layout

`layout/hesmar_ota.tcl` and `layout/hesmar_cmfb.tcl` place the kit's Magic device generators and draw their own wires. The input pair is a 4 x 4 common-centroid array of 25-finger units in an ABBA and BAAB pattern with dummies at the ends of each row, in its own n-well on `tail`, with an n-tap strip above and below every row. The sinks, cascodes, followers, top sources and the common-mode amplifier's sense pairs are interdigitated in matched groups with dummies, and matched resistors sit side by side. Every port is labelled on metal in the top cell. The input network (MIM capacitors, feedback elements, return divider and line ramp), the bias and the restore stay schematic in the first release.

| OTA | Common-mode amplifier |
|---|---|
| ![hesmar_ota](doc/layout/hesmar_ota.png) | ![hesmar_cmfb](doc/layout/hesmar_cmfb.png) |

## Layout of the repository

| Path | Holds |
|---|---|
| `xschem/` | the leaf schematics and symbols, drawn in xschem, with the reason for each size beside its group |
| `model/` | the Verilog-A channel model |
| `spice/hesmar_channel.spice` | the channel top, hand-written |
| `layout/` | the Magic script of each drawn cell and the picture script |
| `benches/` | ngspice decks and the fixture they share; `ota/` and `cmfb/` hold the decks of the drawn cells' configurations |
| `hesmar/` | sizing, measures, the model fit, the ECG and overload records, the plots and the crossings |
| `tests/` | unit tests, with the inputs they use in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the configurations, the locked limits and `pending` |
| `doc/` | the datasheet, the records, the design review, failure notes, attempt records, check records, curves and layout pictures |

Netlists, GDS, extraction, the compiled model and the record waveforms go to `build/` and are never committed.

## Open items

`signoff/pending` lists what is not met or not built, and CI prints it after each run. It holds no sign-off row now. It lists the parts that later work adds, which are the gain ranges, the right-leg drive and a CMRR row. The design review, with each finding and the test or run that covers it, is in `doc/design_review.rst`.

Known limits that no row covers:

- At fs and 70 C the restore does not fire, and the SoC must pulse settle itself (section "Settle input and restore").
- A full-scale signal at the end of a restore pulse can fire the restore again, so a pulse can follow a pulse.
- The input network, bias and restore are not drawn.
- The model is not compared with the transistors on supply rejection or mismatch.
