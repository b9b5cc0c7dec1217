# Crossing runs

The channel benches were run once outside CI at the crossings of the specification's ranges, by `make crossings` (`hesmar/crossings.py` adds the four corners below to a copy of the configuration in `build/` and runs `signoff sim`), with the OTA and the common-mode amplifier extracted from their layouts and the input network and bias as schematics.

| Crossing | Gain | f_low | Noise | pm_dm | pm_cm | Bias settling | Supply | Tail VSD | Gates settled | Kick |
|---|---|---|---|---|---|---|---|---|---|---|
| ss, 0 C, 1.62 V, res and cap low | 39.74 dB | 0.0016 Hz | 2.31 uVrms | 91.4 deg | 86.2 deg | 38 us | 13.2 uA | 0.45 V | 132 us | -2.2 mV |
| ff, 70 C, 1.62 V | 39.53 dB | 0.38 Hz | 2.79 uVrms | 92.8 deg | 86.4 deg | 32 us | 12.8 uA | 0.57 V | 46 us | -2.3 mV |
| ss, 27 C, 1.8 V, res and cap low | 39.76 dB | 0.0059 Hz | 2.31 uVrms | 91.3 deg | 86.1 deg | 29 us | 14.3 uA | 0.58 V | 49 us | -2.1 mV |
| ff, 27 C, 1.8 V, res and cap high | 39.80 dB | 0.0045 Hz | 2.06 uVrms | 91.0 deg | 86.3 deg | 35 us | 10.2 uA | 0.61 V | 49 us | -2.7 mV |

Every block kept working and every row of the specification and of the project held at each crossing. "Gates settled" is the time from power-up after which both gates stay within 1 mV of their returns while settle is held (`release` bench, 2 ms pulse), and "Kick" the differential output 1 ms after release, both without mismatch. The kit moves res and cap together, so each crossing sets both. The sweep at ss, 0 C, 1.62 V with res low is the headroom case of the plan's first finding, and its tail source keeps 0.45 V.
