# Common-mode loop at the edge of the input range

The DDA must keep at least half of its common-mode gain when each output is 0.125 V from VCM. The `loop_cm` bench offsets the two DDA sense inputs by ±`sense_offset` through the DC value of its probe sources, as a differential output swing would, and measures the CM loop by Tian's method. Run by `signoff sim signoff/hesmar.toml loop_cm --at sense_offset=0,0.125`, with the OTA and the common-mode amplifier extracted from their layouts.

| Corner | ugf at 0 V | ugf at ±0.125 V | Ratio | pm at ±0.125 V |
|---|---|---|---|---|
| tt | 37.7 kHz | 31.2 kHz | 0.83 | 86.8 deg |
| ss_cold | 33.5 kHz | 25.5 kHz | 0.76 | 87.1 deg |
| ff_hot | 42.8 kHz | 37.6 kHz | 0.88 | 86.6 deg |

The loop crosses in its single-pole region, so the ratio of crossovers is the ratio of CM loop gains. It stays above 0.5 at every corner.
