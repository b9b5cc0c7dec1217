* Hesmar loop_dm: differential loop gain, broken at both OTA outputs
.include loop_dm.spice
.end
