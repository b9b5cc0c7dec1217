# Restore does not fire at fs and 70 C

At fs (fast PMOS, slow NMOS) and 70 C the restore never fired after a ±300 mV step on lead p with settle held low. The outputs stayed railed at ±1.42, ±1.59 and ±1.77 V differential on 1.62, 1.8 and 1.98 V to the end of the 1.5 s record, in both modes (`restore_recovery` bench, 12 runs, extracted core).

Cause: on the side of the low output the native follower is off, so its PMOS diode carries no current and the copy device XMCN (pfet_01v8_lvt, W 10 um, L 1 um) sits at VSG = 0. At fs and 70 C its leakage there is at least the 9.6 to 10.4 nA that its one-unit sink can take, so the comparison node stays at 1.54 to 1.88 V and never falls (an operating point of the block alone with its outputs 1.6 V apart, schematic). At ff_hot the same node sits at 33 mV, and at tt and ss_cold below 1 mV.

Fix: none in this release. The README tells the SoC to pulse settle itself for 100 ms when an output leaves its range, which brought the output back within ±20 mV 0.11 s after the step at fs and 70 C at all three supplies and in both modes.

Runs: a scratch copy of `signoff/hesmar.toml` in `build/` with three fs corners at 70 C added (fs, 1.62, 1.8 and 1.98 V, passives typical), and with it `signoff sim ... restore_recovery` (run `build/runs/restore_fs_hot`) and `signoff sim ... overload --at pulse_s=0.1 --at delay_s=0.01 --at step_mv=-300,300 --at monitor=0,1 --at power_s=0.25 --at step_s=0.3 --at record_s=1.5` (run `build/runs/overload_fs_hot_soc`), both with the OTA and the common-mode amplifier extracted and the input network, bias and restore as schematics. The leakage comes from a scratch operating-point deck of the restore alone, schematic, on an ideal 0.1 uA sink with its outputs held 1.6 V apart by ideal sources, at tt, ss_cold, ff_hot and the three fs corners (run `build/runs/restore_leak`). None of these is in the project's configuration or CI.
