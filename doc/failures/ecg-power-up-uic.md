# ECG record starts with the output railed

The first 12 s ECG run on the model (`python3 -m hesmar.ecg --seconds 12 --step-s 6`) started from `uic` with a supply ramp, as the transistor power-up benches do. The output sat near -0.52 V and reached -1.32 V, and the R-wave gain could not be measured.

Cause: with `uic` the electrodes' 4.7 nF start uncharged, so the ±300 mV offsets reach the leads only through the 47 ms electrode time constant, long after the 2 ms settle pulse has released the gates. The channel amplifies that drift 100 times.

Fix: the record starts from the operating point with the supply at its level, so the electrodes hold their offsets at t = 0. The power-up drift itself is the case that "Overload record" and the settle input section of the README cover.
