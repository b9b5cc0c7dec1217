* Hesmar release: power-up with settle, then release
.include release.spice
.end
