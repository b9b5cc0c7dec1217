# Input pair fails the latch-up tap distance

The first draw of the input-pair array put one n-tap ring on `tail` around the 4 x 4 array of units 21 um tall. Magic's full rules reported 356 errors of LU.3 (every p diffusion within 15 um of an n-tap), which the KLayout deck alone did not show.

Cause: the ring was the only tap, and the middle of each unit lay more than 15 um from it.

Fix: an n-tap strip on `tail` above and below every row of the array, inside the same well. DRC is then clean in both decks (`signoff run signoff/hesmar_ota.toml --only drc`).
