# Input capacitance over the window once the OTA was drawn

With the OTA extracted, the `ciss` bench read 11.92 pF for each input device at tt (`signoff run signoff/hesmar.toml`), against the project window of 9 to 11 pF and the 10.76 pF of the schematic.

Cause: the pair's source and drain stripes run beside its gates, and the generator's contacts put about 1.2 pF more between each gate and the tail and drain nodes than the bare device model has.

Fix: the pair units are W 450 um instead of the 514.75 um that `make size` gives for the bare device, drawn as 25 fingers of 18 um. The extracted c_iss is then 10.50 pF at tt, 10.28 pF at ss_cold and 10.83 pF at ff_hot, and the noise at ff_hot moved from 3.15 to 3.06 uVrms.
