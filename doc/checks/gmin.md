# gmin sensitivity of the low corner

The low corner is set by the conduction of the pseudo-resistor's drain junction, so gmin must stay far below that junction's conductance where f_low binds. The `ac` bench was run with `[spice] options` set to each gmin in turn, by `signoff sim` on a copy of `signoff/hesmar.toml` in `build/`, with the schematic netlists (the OTA and common-mode amplifier not yet drawn), electrode offset +0.3 V.

| gmin | f_low at ff_hot | f_low at tt | f_low at ss_cold | gate DC error at tt |
|---|---|---|---|---|
| 1e-15 (configured) | 0.4645 Hz | 0.00519 Hz | 0.00125 Hz | 0.011 mV |
| 1e-16 | 0.4596 Hz | 0.00398 Hz | 0.00021 Hz | 0.014 mV |
| 1e-17 | 0.4595 Hz | 0.00388 Hz | 0.00010 Hz | 0.150 mV |

At ff_hot, where the f_low row binds, f_low moves by 1.1% between 1e-15 and 1e-17, inside the 5% that the plan allows. At tt and ss_cold gmin still sets f_low, but only raises it, far below the limit.
