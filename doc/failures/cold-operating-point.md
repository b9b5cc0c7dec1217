# Operating point fails at ss_cold with the junction chain

At ss, 1.62 V and 0 C, ngspice found no operating point for the whole channel once the pseudo-resistor chain was in place. Dynamic gmin stepping, true gmin stepping and source stepping all failed, and the transient fallback landed with the bias reference dead (sink drop 0 V) and the gates below ground. The `startup` measure refused that state, because its live sink drop lay outside 0.15 to 0.45 V.

At 0 C a minimum p+ junction conducts about 0.3 fS, below the 1 fS of gmin=1e-15 that ngspice puts across it, so every floating node of the chain is defined by gmin alone. A chain of 1e15 ohm resistors in place of the junctions converged at once, and so did the first-cut input network, whose only junction on the gate was the settle switch's.

Cause: Newton iteration on a ladder of junctions whose currents are far below abstol and whose conductances are at gmin.

Fix: `[spice] options` sets gmin=1e-14. The operating point then converges at every corner (dynamic gmin stepping completes at ss_cold). gmin only adds conductance, so it can only raise f_low and the 4kT·G noise estimate, and it is 0.5% of a junction's conductance at ff_hot, where f_low and the junction noise bind. The attempts that did not converge are recorded in the attempt record for the cold operating point.

Later fix: with the junction chain replaced by one switched device per side, the ss_cold operating point converges at gmin 1e-15, 1e-16 and 1e-17, and `[spice] options` is back at the planned 1e-15 (check record "gmin sensitivity of the low corner").
