# Release states

While settle is high (the SoC's pin or the restore's pulse), a hold device shorts each gate to its return, the divider's outer resistors are bypassed, and the outputs are shorted together. When settle falls, the hold device turns off at once, while a release device from each gate to its return keeps conducting with its gate on a slow line: the line sits one replica VSG below the divider's center during settle and is pulled to VDD by 0.27 nA into 3 pF of MIM, so it climbs in 6 to 8 ms. While it climbs, the loop through the return divider stores the OTA's offset as offset / k at the output. Once the line is up, the bias-set element alone remains. The loop passes through every level of that ramp, so each is probed.

## Phase margin in every state

The `release_pm` bench opens the channel between the input network and the OTA's gates, injects the two balanced Tian probes there, reads the line's settle level with settle high, and then, with settle low, forces the line in 11 steps from that level to VDD and takes the phase margin at each. Run: `signoff sim signoff/hesmar.toml release_pm -j 3 --out build/runs/release_pm` (OTA and common-mode amplifier extracted, input network, bias and restore schematic).

| Corner | Mode | Smallest margin | Line level there | Crossover |
|---|---|---|---|---|
| tt | diagnostic | 86.5 deg | 0.212 V | 3.54 kHz |
| tt | monitor | 68.0 deg | 0.212 V | 3.86 kHz |
| ss_cold | diagnostic | 90.7 deg | 0.019 V | 3.26 kHz |
| ss_cold | monitor | 88.8 deg | 0.019 V | 3.26 kHz |
| ff_hot | diagnostic | 85.0 deg | 0.531 V | 3.85 kHz |
| ff_hot | monitor | 62.9 deg | 0.531 V | 4.38 kHz |

The smallest margin is at the line's settle level, the instant of the release, where the release device conducts most and the return path through the divider is strongest; in monitor mode the return taps are five times higher, so that path counts more. With the line at VDD every state agrees with `pm_dm` (91 deg). The row release_pm holds at least 55 deg at every corner in both modes; the crossing runs give at least 67.1 deg (record "Crossing runs"). The state with settle high is the row settle_loop (`loop_settle` bench).

## Release on a fine time grid

The `release` bench was run with its maximum time step cut from 10 us to 2 us, about 50 points a period at the loop's crossover: `signoff sim signoff/hesmar.toml release --at max_step=2u --at monitor=0,1 -j 6 --out build/runs/release_fine`. Over 19.5 to 30 ms, from just before the release through the line's climb, the differential output moves one way only, and no sample rises against its trend by more than 14 uV (ff_hot), 10 uV (tt) or 7 uV (ss_cold), in either mode: there is no ringing. The slope that remains is the electrodes' recovery from the charge that Cin drew at power-up, since the bench releases 20 ms after power-up; it reaches -37 to -56 mV by 40 ms after the release. The kick read 1 ms after the line is back was -14.3 and -13.8 mV at tt, -18.7 and -18.2 mV at ss_cold and -9.7 and -9.2 mV at ff_hot (diagnostic and monitor), and both gates were within 1 mV of their returns 75 us, 3.25 ms and 44 us after power-up.

## Settle device over 400 draws

The hold and release devices set the time constant of each gate while settle is high. The command bench `settle_device` (`python3 -m hesmar.settle_device`) places 400 element cells in their settle state, each with its own mismatch draw, at the line and mid-tap levels that the channel gives at the corner, and reads each cell's conductance from gate to return with 1 mV across it. The gate's time constant is its 21.5 pF (Cin, Cf, c_iss and wiring) over that conductance. Run: `signoff sim signoff/hesmar.toml settle_device --samples 2 --corner tt,ss_cold,ff_hot -j 3 --out build/runs/settle_device` (two seeds of 400 cells each, schematic). The table gives the worse seed.

| Corner | Median | σ of ln g | Lowest of 400 | 4.5σ device | Time constant at 4.5σ |
|---|---|---|---|---|---|
| tt | 1.32 uS | 0.033 | 1.21 uS | 1.14 uS | 0.019 ms |
| ss_cold | 14.6 nS | 0.078 | 11.7 nS | 10.2 nS | 2.10 ms |
| ff_hot | 7.16 uS | 0.008 | 7.00 uS | 6.89 uS | 0.003 ms |

The two seeds agree within 1.6% at the 4.5σ device. A gate 300 mV off its return comes within 1 mV in ln(300) = 5.7 time constants, 12 ms at ss_cold for a 4.5σ device, which the 100 ms settle pulse that the SoC gives and the restore's one-shot of at least 0.29 s cover.

## Changing the mode while the channel runs

The `mode_change` bench powers up with a 250 ms settle pulse, raises `monitor` at 0.8 s and lowers it at 1.8 s, and reads the differential output's largest move from its level just before each change. Run: `signoff sim signoff/hesmar.toml mode_change --out build/runs/mode_change` (schematic input network, extracted OTA and CMFB).

| Corner | Output before | Largest move, to monitor | Largest move, to diagnostic |
|---|---|---|---|
| tt | -0.60 mV | 0.54 mV | 0.010 mV |
| ss_cold | -0.70 mV | 0.59 mV | 0.017 mV |
| ff_hot | -0.50 mV | 0.48 mV | 0.005 mV |

A change of `monitor` moves the output by under 1 mV, far inside ±20 mV, so the SoC may change the mode at any time without a settle pulse; the new low corner then applies from the change on.
