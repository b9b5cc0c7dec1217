# Release kick over the range with mismatch

The `release_mc` bench (settle held 2 ms from power-up, 20 fixed-seed mismatch samples at tt) gave a differential output from −137 to +137 mV 1 ms after settle fell on the schematic, and down to −150 mV with the OTA extracted, against the project limit of ±100 mV.

Cause: while settle is high both gates sit at one level, and after release the OTA restores its own balance, so the outputs move by its input offset times (Cin + c_iss + Cf)/Cf, about 200. The offset was dominated by the sink degeneration resistors (0.35% mismatch on a 0.3 V drop) and by the return equalizer's 5 kohm, which passed part of the followers' VGS mismatch to the gates. The input pair itself gives about 20 mV of kick.

Fix: the sink resistors are W 1.41, L 443.5 um (same value, 16 times the area), the top sources, their diode and the common-mode amplifier's loads are W 16, L 4 um, and the return equalizer is W 8, L 0.15 um. The worst of the 20 samples is then −90 mV with the OTA extracted. The attempt record "Release kick" has the group-by-group runs and the two-step release that was tried and not adopted.
