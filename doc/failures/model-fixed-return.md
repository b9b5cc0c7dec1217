# Channel model shows no low corner

The first cut of `model/hesmar_channel.va` tied each pseudo-resistor from its gate to a fixed return level. Its gain at tt stayed at 99.6 from 100 kHz down to 1 mHz, while the transistors fall to 18.5 at 1 mHz, and even a leak of 100 pS moved the model's corner to only 3 mHz (run in a scratch folder with `build/model/hesmar_channel.osdi`).

Cause: a conductance from a virtual ground to a fixed level carries almost no signal current. In the channel the returns lsp and lsn are source-follower copies of the opposite outputs, so the pseudo-resistor closes the DC feedback from output to gate, in parallel with Cf.

Fix: each return is now the follower of the opposite output, with the follower's gain read from the transistors' AC run (0.86 at tt) and its swing limited to the returns' measured range (10 mV to 1.11 V at tt). The model's f_low came within 2% of the transistors' at every corner (`signoff sim signoff/hesmar.toml model`).
