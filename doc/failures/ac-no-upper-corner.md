# ac bench gives no figure under the pseudo-resistor gate fault

With the planted fault `pseudo_gate_on_settle` (the pseudo-resistors' gates on settle), `signoff sim signoff/hesmar.toml ac --corner tt` in a patched copy reported the rows gain and f_low as not measured: `measure ac` stopped with "no -3 dB point above 10 Hz within the sweep". A fault that only stops a bench counts as a crash, not a catch.

Cause: with the pseudo-resistors on, the response is a high pass far above the band, so the gain rises through 10 Hz and never falls by 3 dB before 100 kHz. The measure raised on the missing upper corner and dropped the gain and f_low that it had found.

Fix: the ac command leaves out f_high_hz, with a note on stderr, when there is no upper corner, and still prints gain_db and f_low_hz. The same patched run then gave f_low = 7.07 Hz and a gain of -76.7 dB, and the row f_low catches the fault. No row judges f_high.
