# Overload restore

`hesmar_restore` watches the channel's outputs and, when they leave their linear range, holds the input network in settle for a fixed time without any clock, so that the channel comes back from an electrode step by itself. Its `hold` output is settle OR its own pulse and drives the input network's settle input, and `restoring` tells the SoC to discard the samples of that time.

| Port | Direction | Function |
|---|---|---|
| outp, outn | in | the channel's outputs, gates only (17 fF each with their wiring) |
| settle | in | the SoC's settle pin |
| hold | out | settle OR the restore pulse, to the input network's settle input |
| restoring | out | high during the restore pulse, 1.8 V logic into 1 pF |
| ibias | in | the bias block's 0.1 uA sink, mirrored by every current in the block |
| VDD, VSS | supply | 1.62 to 1.98 V |

## Detector

Each output drives the gate of a native follower (nfet_05v0_nvt, W/L 4/4), whose source carries a 47 nA tail. Between the two sources runs a string of 1 Mohm, an antiparallel pair of diode-connected nfet_01v8_lvt and another 1 Mohm. A PMOS diode takes each follower's drain current and a copy of it meets a sink of one NMOS unit, 9 nA or a fifth of a tail, so each side's comparison node falls once the string takes the other 38 nA of that side's tail. That happens when |outp - outn| reaches the diode's VGS, plus the pair's n Vt ln 9 and 2 Mohm times 38 nA, about 0.8 V. The diode's VGS falls with temperature and in the fast corner, and the pair's n Vt ln 9 rises with temperature, so the threshold stays within 0.78 to 0.84 V over the corners and crossings and within 0.77 to 0.86 V over 20 mismatch samples. A threshold set by the bias current and a resistor alone moved from 0.50 to 0.91 V (failure note "Restore threshold from the bias current alone").

The native followers keep the low side's source at or above its gate, so its sink has room with that output at 0.3 V (ss_cold, common mode 0.1 V low, at the threshold), and the W/L of 10 of the PMOS diodes keeps the high side's drain above its source with that output at 1.3 V on 1.62 V.

## One-shot

A firing side pulls its comparison node low and a PMOS switch charges the timing node, 18 nfet_01v8 gates of 10 x 10 um (about 12 pF over the ramp), to VDD. A series stack of six NMOS units then drains about 45 pA on the 0.1 uA sink, set from the bias current by an eight-unit PMOS stack and a six-unit NMOS diode, and the pulse ends when the stage-1 NMOS no longer sinks its 16 nA load. The time is C (VDD - VGS) / I: where the bias current is low (ss, cold) VDD - VGS is low too, which keeps the width within 0.29 to 0.53 s on the bias block as on an ideal sink. At its end the stage-1 output turns on MFB, which pulls the timing node to VSS, so the block latches idle and also powers up idle. The pulse starts about 25 us after the timing node trips (MSL's 32 nA against ML1's 16 nA, into CS1), so that the detector still holds the reset on until the node is at VDD, although hold then shorts the channel's outputs and stops the detector (failure note "Restore pulse cut short by the channel's own settle"). A new overload during the pulse charges the node again and extends the pulse.

## Benches

The block benches in `benches/restore/` drive the restore alone from an ideal 0.1 uA sink in place of the bias block, feed its outputs through 1 kohm with 10 pF loads, settle through 1 kohm, and load restoring with 1 pF and hold with 30 fF. `restore_recovery` runs the channel.

| Bench | Does | Figures |
|---|---|---|
| restore_threshold | six ramps of the differential output, 0.5 V in 1 ms then 10 mV/ms to 1.3 V, each sign at common modes vdd/2, vdd/2 - 0.1 V and vdd/2 + 0.1 V, one a second; then an AC run at 1 kHz | threshold_v for each ramp (|outp - outn| where restoring rises), threshold_low_v, threshold_high_v, cin_ff of each input |
| restore_pulse | power-up, then a 1 ms overload of +1.4 V at 1 s and one of -1.4 V at 1.2 s, then settle alone for 10 ms at 2 s | pulse_s from the end of the second overload, extended, fire_delay_us, hold_or, high_v, low_v, rise_ns, idd_ua (idle, then during the pulse) |
| restore_powerup | 10 us supply ramp with settle low, the outputs at vdd/2 (`railed = 0`) or 1.4 V apart for 10 ms (`railed = 1`) | pulses, powerup_pulse_s, hold_follows, low_v |
| restore_recovery | the channel, settle high for 250 ms from power-up and then low, a ±300 mV step on lead p at 0.5 s, 1.5 s after it | recovery_s, pulses, restore_s, fire_delay_us, peak_mv, baseline_mv, end_mv |

`python3 -m hesmar.measure` reads each record (kinds `restore_threshold`, `restore_pulse`, `restore_powerup`, `restore_recovery`), and its tests are in `tests/test_restore.py`. recovery_s counts from the end of the restore pulse at the earliest, because the outputs are shorted while it is high.

## The block, every corner

Runs: `signoff sim signoff/hesmar.toml restore_threshold restore_pulse restore_powerup restore_recovery --samples 0 -j 2 --out build/runs/restore`. Source: schematic.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Threshold, common mode vdd/2 | ±0.807 V | ±0.819 V | ±0.828 V |
| Threshold, vdd/2 - 0.1 V | ±0.792 V | ±0.803 V | ±0.814 V |
| Threshold, vdd/2 + 0.1 V | ±0.821 V | ±0.834 V | ±0.841 V |
| Input capacitance, each input | 16.9 fF | 17.1 fF | 16.7 fF |
| Pulse after the last overload | 0.367 s | 0.324 s | 0.375 s |
| Second overload inside the pulse extends it | yes | yes | yes |
| Start of the pulse after the overload | 28 us | 31 us | 27 us |
| hold = settle OR pulse | yes | yes | yes |
| restoring high, low | 1.80 V, 0.0 mV | 1.62 V, 0.0 mV | 1.98 V, 0.05 mV |
| restoring rise into 1 pF, 10 to 90% | 12.8 ns | 17.9 ns | 13.1 ns |
| Supply current idle, during the pulse | 0.246, 0.262 uA | 0.234, 0.250 uA | 0.328, 0.335 uA |
| Power-up, outputs at vdd/2 | no pulse | no pulse | no pulse |
| Power-up, outputs railed for 10 ms: end of the pulse | 0.376 s | 0.334 s | 0.385 s |

Both signs fire within 0.1 mV of each other. The thresholds come from 10 mV/ms ramps and include the detector's response, about 11 mV more than a DC sweep of the comparison nodes gives. The supply current includes the 0.1 uA that the bias block sinks from ibias. The edge of restoring's fall is not resolved by the bench's grid, which places no fine step at an end it cannot know.

## Mismatch, 20 samples at tt

Runs: `signoff sim signoff/hesmar.toml restore_pulse --samples 20 -j 2 --out build/runs/restore_mc20` and `signoff sim signoff/hesmar.toml restore_threshold --samples 20 -j 2 --out build/runs/restore_threshold_mc20`. Source: schematic.

| Figure | Lowest | Highest | σ |
|---|---|---|---|
| Pulse after the last overload | 0.331 s | 0.407 s | 22 ms |
| Start of the pulse | 23 us | 35 us | 2.7 us |
| Supply current (idle and pulse) | 0.221 uA | 0.292 uA | 0.016 uA |
| Threshold, all six ramps | 0.766 V | 0.856 V | 18 mV |
| Input capacitance | 16.91 fF | 16.92 fF | 0.002 fF |

Every sample extended its pulse and kept hold = settle OR pulse. The threshold's σ includes its ±14 mV over the three common modes; within one sample the two signs agree to a few mV.

## Crossings

Runs: the configuration that `hesmar/crossings.py` writes (`build/crossings.toml`, the four crossings of `make crossings`), `signoff sim build/crossings.toml restore_threshold restore_pulse restore_powerup --corner x_ss_cold_lowv_res_low,x_ff_hot_lowv,x_ss_passives_low,x_ff_passives_high --samples 0 -j 2 --out build/runs/restore_crossings`. Source: schematic.

| Crossing | Threshold, all six ramps | Pulse | Supply, idle | Power-up railed, end |
|---|---|---|---|---|
| ss, 0 C, 1.62 V, res and cap low | 0.781 to 0.811 V | 0.325 s | 0.234 uA | 0.335 s |
| ff, 70 C, 1.62 V | 0.802 to 0.830 V | 0.286 s | 0.286 uA | 0.296 s |
| ss, 27 C, 1.8 V, res and cap low | 0.794 to 0.823 V | 0.371 s | 0.241 uA | 0.381 s |
| ff, 27 C, 1.8 V, res and cap high | 0.795 to 0.823 V | 0.362 s | 0.257 uA | 0.370 s |

At every crossing the block powered up idle with its outputs at vdd/2, and hold followed settle and the pulse. The shortest pulse is at ff, 70 C, 1.62 V, where VDD - VGS is smallest with the full 0.1 uA.

## The channel

Runs: the `restore_recovery` rows of `signoff run signoff/hesmar.toml` (logs in `build/signoff/hesmar`), both modes, and the overload record (`make overload`, `doc/overload.md`, runs in `build/overload/`). Source: the OTA and the common-mode amplifier extracted from their layouts, the input network, bias and restore as schematics.

| Corner | Restore pulses | Start | Pulse | Recovery into ±20 mV, diagnostic | Recovery into ±20 mV, monitor |
|---|---|---|---|---|---|
| tt | 1 | 33 us | 0.440 s | 0.440 to 0.441 s | 0.441 s |
| ss_cold | 1 | 45 us | 0.526 s | 0.526 to 0.527 s | 0.526 to 0.527 s |
| ff_hot | 1 | 24 us | 0.316 s | 0.316 s | 0.316 s |

The output is within ±20 mV as soon as the pulse ends and stays within 0.6 mV of its resting level, since the pulse lasts more than five of the electrodes' 47 ms time constants. The pulse is longer here than in the block benches because the bias block gives the restore 82 nA at tt and 63 nA at ss_cold, and shorter at ff_hot with 113 nA. Over 20 mismatch samples at ss_cold in diagnostic mode the pulse lasts 0.43 to 0.70 s and every sample is back at its release (overload record); the block rows restore_pulse and restore_pulse_mc, which hold 0.25 to 0.6 s, judge the block on an ideal 0.1 uA sink at tt. The railed output is 1.46 to 1.76 V differential, well beyond the threshold. The restore never fired during the linearity runs at 10 Hz and 1 Hz in either mode (rows restore_false and restore_false_1hz), nor after any power-up pulse of the overload record.

These recovery times hold with no signal on the leads. A release stores the input of that instant, so a signal present at the end of the pulse can carry the output past the threshold again. With a 5 mV-peak 10 Hz sine on the leads the restore fired three times in the 1.5 s after a ±300 mV step at ss_cold in both modes and five times at ff_hot in diagnostic mode, and once at tt and at ff_hot in monitor mode (failure note "Restore fires again on a full-scale signal").

The restore was shown at tt, ss_cold and ff_hot in both modes, over 20 samples at ss_cold in diagnostic mode, and at the four crossings above. At fs (fast PMOS, slow NMOS) and 70 C it does not fire at 1.62, 1.8 or 1.98 V: after a ±300 mV step with settle held low the outputs stay railed at up to ±1.77 V, because the copy device XMCN at VSG = 0 leaks as much as its one-unit sink takes (failure note "Restore does not fire at fs and 70 C"). There the SoC must pulse settle itself when an output leaves its range.

## The whole configuration

`signoff run signoff/hesmar.toml` with the restore, the bias-set element and both modes ended in SIGNOFF PASS: 45 of 45 items and 4 of 4 planted faults. The channel's supply current row reads 12.0 uA at tt, the restore included.

## Area and current

The timing gates take 1800 um2, the two 920 um strips of 0.35 um res_high_po about 1500 um2 with their spacing, CS1 144 um2 of MIM, and the units, native followers and logic about 1000 um2, so the block needs about 5000 um2 with its wiring. Its supply current at tt is 0.246 uA idle and 0.262 uA during a pulse, the bias block's 0.1 uA included, within the architecture's 0.5 uA budget for the restore.

## What was tried

- A threshold from the bias current and 15 Mohm alone: 0.50 to 0.91 V over the corners (failure note "Restore threshold from the bias current alone"). The diode pair with 2 Mohm replaced it. With the string's resistor on one side only, the two signs fired 14 mV apart, from the diode's body effect; splitting it into two 1 Mohm halves made them equal.
- The pair's device was chosen from device runs at 5 and 95 nA. nfet_01v8_lvt followers (VGS 0.31 to 0.40 V) would leave the low side's sink no room at ss_cold with the common mode 0.1 V low. 3.3 V natives (L at most 0.9 um) sit up to 0.22 V below their source at 5 nA, and at 95 nA on the high side at ss_cold their source would sit 0.05 V above the PMOS diode's drain. The 5 V natives with L = 4 (VGS 0.02 to 0.34 V) lie between.
- A pulse that started at the trip of the timing node was cut short in the channel (failure note "Restore pulse cut short by the channel's own settle"); the start is now delayed by about 25 us.
- A pulse at every power-up held the `release` bench in settle (failure note "Power-up restore pulse holds the channel in settle"); the block now powers up idle.
- A first recovery measure counted the shorted output during the pulse as recovered (11 us after the step); it now counts from the end of the pulse.
- The pulse bench at a 5 ms maximum step gave widths 1% apart between runs with different fine windows; at 1 ms they agree within 0.1%.

## Open items

- The block is a schematic. It is not drawn.
- At fs and 70 C the restore does not fire.
- A full-scale signal at the end of a pulse can fire the restore again.
- The pulse width in the channel follows the bias block's ib_restore output, which is PTAT and moves from 63 to 113 nA over the corners. The recovery row holds with 0.3 s of margin at the slowest sample.
