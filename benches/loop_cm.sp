* Hesmar loop_cm: common-mode loop gain, broken at the DDA sense inputs
.include loop_cm.spice
.end
