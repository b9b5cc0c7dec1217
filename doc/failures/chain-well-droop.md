# Switched pseudo-resistor chain droops below its return

The first cut of the switched pseudo-resistor was a chain of eight pfet_01v8_lvt devices (W 0.42, L 0.35) with their gates on the settle line, each floating n-well holding the next junction, as in the landed junction chain. The `ac` bench's operating point put each gate 0.46 V (tt), 0.34 V (ss_cold) and 0.51 V (ff_hot) below its return (`signoff sim signoff/hesmar.toml ac`, schematic, gmin 1e-14), so gp sat at 5 mV at tt.

Cause: every floating well leaks to the substrate through its n-well diode (18 fA at ff, 70 C, 0.3 V reverse), and that current reaches the well only through the forward junctions from the return side. The lvt p+ junction saturates at about 15 fA there, a fifth of pfet_01v8's, so each stage needs a forward drop of several VT for the leakage of the wells beyond it, and the drops add over seven wells. The first device's junction, which faces the other way, then leaves the gate at the level of the first well.

Fix: one switched device per side, with its source and its n-well on the return node. The well's leakage is then taken from the follower, the gate sees only the device's minimum p+ drain at zero bias, and the gate DC error falls below 0.2 mV at every corner, with f_low 0.46 Hz at ff_hot and noise 3.0 uVrms there (`signoff sim signoff/hesmar.toml ac` and `noise`, schematic). A series chain adds no off-resistance once its junctions carry the wells' current forward, so nothing is lost by dropping it.
