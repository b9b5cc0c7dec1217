# Restore fires again on a full-scale signal

With a 5 mV-peak 10 Hz differential sine through the electrodes and a ±300 mV step on lead p, settle held low, the restore fired three times in the 1.5 s after the step at ss_cold in both modes and five times at ff_hot in diagnostic mode. At ss_cold the second pulse ran from 0.56 to 1.09 s after the step and a third began at 1.12 s, and at ff_hot a new pulse began 39 to 52 ms after each one ended. Both were still in a pulse at the end of the record. At tt in both modes and at ff_hot in monitor mode the restore fired once (`restore_recovery` bench with `--at sine_peak=5m --at monitor=0,1`, 12 runs, extracted core).

Cause: a release stores the input of that instant. The output afterwards carries the signal less its value at the release, which reaches 1 V when the release falls near a peak of the sine, past the 0.77 to 0.86 V threshold. A new pulse starts where the output crosses the threshold, at the same phase of the sine each time, and lasts as long as the one before, so it ends at the same phase too.

Fix: none in this release. `restoring` marks every pulse, and the README states that a signal present at the release can fire the restore again. A run without a signal is the case that the row restore_recovery holds.

Runs: `signoff sim signoff/hesmar.toml restore_recovery --corner tt,ss_cold,ff_hot --at sine_peak=5m --at monitor=0,1 -j 3 --out build/runs/restore_sine`, made from a scratch copy of the configuration that differs only by corners these runs do not use. The sine runs from power-up, and the pulse edges were read from each run's `recovery.txt`. The bench's recovery measure does not apply with a signal on, so the row restore_recovery printed no value for these runs.
