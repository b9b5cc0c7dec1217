# Model bench fails under the two-unit feedback fault

With the planted fault `feedback_two_units` (Cf of two units), the first `signoff run signoff/hesmar.toml` could not judge the row model_gain: at ss_cold the model bench stopped with "no -3 dB point below 10 Hz within the sweep (ends at 0.001 Hz)", so the fault counted as a crash and not as a catch.

Cause: doubling Cf halves the low corner, and at ss_cold it fell from 1.26 mHz to about 0.6 mHz, below the 1 mHz start of the fit's AC sweep.

Fix: the fit and model runs now sweep from 10 uHz, as the ac bench does. The fitted figures of the clean channel did not move.
