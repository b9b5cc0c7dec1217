# Input noise at ff_hot over its limit

Once the `noise` bench took the junction noise from the gate admittance over the band, not from its value at 1 uHz, the input noise at ff_hot read 6.35 uVrms against 6 (`signoff run`, schematic). ngspice's `.noise` gives 3.54 uVrms, of which 58% is the shot noise of the n-well leakage of the chain's floating wells, and the junctions on the gate add 5.27 uVrms.

Cause: at 70 C the settle switch's minimum n+ junction on each gate conducts about 2 pS, seven times the whole pseudo-resistor chain, and its noise current flows into the gate. The shared floating p-well passes 0.75 of it.

Fix at the time: none. The row stood in `signoff/pending` with its best figure, and the attempts are in the attempt record "Input noise at ff_hot".

Later fix: the pseudo-resistor became its own settle switch, one pfet_01v8_lvt per side with its well on the return, so no switch diffusion and no floating well touches the gate. The noise at ff_hot fell to 3.0 uVrms (`signoff sim signoff/hesmar.toml noise`, schematic), and the attempt record "Input noise at ff_hot" has it as attempt 3.
