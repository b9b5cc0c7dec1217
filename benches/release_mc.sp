* Hesmar release_mc: release with mismatch, one sample a run
.param mc_mm_switch=1
.include release.spice
.end
