# Settle switch junction sets the low corner

The plan put each settle switch in an isolated p-well tied to its return node, so that its junctions carry no DC bias. A junction at zero bias still has a conductance of Is/VT, and this conductance sits in parallel with the whole pseudo-resistor chain.

A DC sweep of a minimum drain (W = 0.42 um, ad = 0.12 um2, pd = 1.42 um) at ±10 mV gave these conductances at zero bias, with gmin at 1e-15 (run folder `/work/runs/main`, deck `junc.sp`, not committed):

| Corner | nfet_01v8 n+ drain, 27 C | 70 C | pfet_01v8 p+ drain, 27 C | 70 C |
|---|---|---|---|---|
| tt | 0.022 pS | 2.00 pS | 0.020 pS | 1.81 pS |
| ff | 0.022 pS | 2.00 pS | 0.023 pS | 1.94 pS |
| ss | 0.022 pS | 2.00 pS | 0.019 pS | 1.74 pS |

At ff_hot the low corner must stay at or below 0.6 Hz with Cf at cap low, so the whole gate node may carry only about 0.34 pS. One switch junction alone gives about 2 pS and would put f_low near 4 Hz.

Cause: a junction on the gate node was taken to be harmless because it has no DC bias. What matters for the low corner is its small-signal conductance to a node other than the gate.

Fix: both settle switches sit in one isolated p-well that is tied to nothing. Its junctions reach gp, gn, lsp and lsn, so it settles at their common mode and carries no differential signal. A conductance from the gate to a node with no differential signal does not set f_low, because the gate is a virtual ground for the differential loop. With this switch and the 8-junction chain, f_low at ff_hot is 0.40 Hz (`signoff run`, ac bench, schematic). The junction still makes noise, and the `noise` bench counts it through 4kT·Re(Y) of the gate node.

Later fix: the settle switches and their floating p-well were removed. The pseudo-resistor itself is the settle switch, so the only junction on the gate is its own minimum p+ drain (failure note "Switched pseudo-resistor chain droops below its return").
