# Cold operating point of the channel

Figure: convergence of the `.op` of the whole channel at ss_cold (ss, 1.62 V, 0 C, res and cap high), from the `startup` deck that `signoff sim signoff/hesmar.toml startup --corner ss_cold` wrote, rerun by hand in a scratch folder with each change. Schematic netlists, input network with the 8-junction pfet chain.

| Attempt | Change | Result |
|---|---|---|
| 1 | `.nodeset` of the gates, returns, outputs, switch p-well and every chain well | no convergence; transient fallback with the bias dead |
| 2 | gmin 1e-16, 1e-17 and 1e-18 | no convergence |
| 3 | abstol 1e-18 to 1e-20, pivtol 1e-21 and 1e-22, reltol 1e-4 | no convergence |
| 4 | itl1 2000 with gminsteps 50 to 200 and srcsteps 200; the KLU solver | no convergence |
| 5 | chain devices at L 0.15, 0.5, 1 and 4 um, W 0.42 and 1 um; gates tied to the well; 2 or 4 junctions; kit p+ diodes in place of the pfets | no convergence |
| 6 | chain without well diodes, without settle switches, or without the equalizer | no convergence |
| 7 | chain replaced by a 1e15 ohm resistor | converges, live bias (sink drop 0.275 V) |
| 8 | gmin 1e-14 and 1e-13 | converges, live bias (sink drop 0.275 V), gates 91 mV and 111 mV below their returns |

Attempt 8 with gmin 1e-14 is the one kept.

Later: once the chain was replaced by one switched pfet_01v8_lvt per side with its well on the return, the `.op` converged at ss_cold with gmin 1e-15, 1e-16 and 1e-17 (`signoff sim` with `[spice] options` changed in a copy of the configuration in `build/`), and gmin went back to 1e-15.
