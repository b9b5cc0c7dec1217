# Common-mode amplifier loses its sum net after the loads grew

When the diode loads ML1 and ML2 went from W 8, L 2 to W 16, L 4, `signoff run signoff/hesmar_cmfb.toml --only drc,lvs` reported the net `sum` split in two, a metal3 minimum-area error, and a metal1 spacing error beside the larger dummy plate.

Cause: the via from ML2's gate pad to the `sum` track is placed from the load's length, and it moved 2 um to the right, past the end of the track, which stopped at the sense pair's drain. The dummy's metal1 plate also became wider than 3 um, so the wide-metal spacing applied to the VDD via placed near its edge.

Fix: the `sum` track now runs to whichever is further, the drain or the via, and the VDD drop sits in the middle of the dummy. DRC and LVS passed again with no device changed.
