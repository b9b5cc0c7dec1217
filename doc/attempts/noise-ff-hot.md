# Input noise at ff_hot

Figure: `noise.vn_uvrms` at ff_hot (ff, 1.98 V, 70 C, res and cap low), limit 6 uVrms, from `signoff sim signoff/hesmar.toml noise --corner ff_hot` on the schematic netlists.

## Attempt 1: shared floating p-well for the settle switches, 8-junction chain

The `noise` bench adds to ngspice's `.noise` the junction noise of the gate node, 4kT·Re(Y) of the gate admittance over 1 to 150 Hz referred to the lead through Cin. With Re(Y) taken at 1 uHz the total read 5.45 uVrms; with Re(Y) over the band, which is what the junctions inject there, it reads 6.35 uVrms: 3.54 uVrms from `.noise` and 5.27 uVrms from the junctions. Re(Y) is 2.13 pS at 1 Hz. The chain alone is 0.27 pS, and the rest is the settle switch's minimum n+ junction on the gate, seen through the shared p-well (0.75 of its 2 pS, because the well reaches AC ground through three more junctions of the same size).

A per-device summary of the same `.noise` run (ngspice's noise summary, rerun by hand from the deck that `signoff sim` wrote) puts 58% of the 3.54 uVrms in the input network's diodes, that is the shot noise of the n-well leakage of the chain's seven floating wells, 28% in the transistors and 13% in the electrodes.

Analysis: a minimum junction costs about 2 pS at 70 C whatever the nfet flavour (nfet_01v8, nfet_01v8_lvt and nfet_g5v0d10v5 gave 1.89 to 1.98 pS in a DC sweep at ff and 70 C), and its noise current flows into the gate unless the node on its other side has a much smaller admittance than the junction itself. The switch's own second diffusion already gives that node one junction's admittance, so the switch contributes at least half a junction. A well per side would give half a junction but add a differential path from each return to its gate, which raises f_low at ff_hot to about 2.3 Hz. Sharing wells over more switch stages lowers the switch's share only slowly: a ladder of k stages, each a shared well, passes 0.75, 0.63, 0.58 and 0.56 of a junction for k = 1 to 4, by nodal analysis. Without the settle switch the estimate drops to about 4 uVrms, but the gates then take minutes to settle after power-up at ss_cold (f_low 0.0007 Hz), which is the failure that the settle input was added to cure.

Result: unmet, best figure 6.35 uVrms.

## Attempt 2: shared p-well pulled toward VSS

A minimum n+ diode (`sky130_fd_pr__diode_pw2nd_05v5`, area 0.12 um2, perimeter 1.42 um) from the shared p-well to VSS pulls the well to about 0 V, so the switch junctions on the gates are reverse-biased. A reverse-biased junction has almost no conductance and makes the shot noise 2qI of its leakage, half of the 4qIs of a junction at zero bias. Its leakage, about Is, flows out of each gate and is supplied through the chain.

Run: the `ac` decks that `signoff sim signoff/hesmar.toml ac` wrote at tt and ff_hot, rerun by hand in a scratch folder with the diode added to the cells. f_low rose from 0.40 Hz to 0.53 Hz at ff_hot (0.0032 Hz at tt), the gain stayed at 39.84 dB (tt) and 40.05 dB (ff_hot), and the gates moved 0.20 V (tt) to 0.29 V (ff_hot) below their returns, to 0.10 V and 0.13 V. The noise figure was not computed: the `noise` bench measures 4kT·Re(Y) of the gate node, which leaves out the shot noise of a reverse-biased junction, and a bench that measures the gate's leakage current is not written yet. The p-well level in this run also rests on the kit's level-3 diode model, which the first input cut found to return its anode current to ground when the anode is not at ground.

Result: not adopted. The noise figure is unknown until the bench can count the leakage's shot noise.

## Attempt 3: the pseudo-resistor as the settle switch

The settle switches, their floating p-well and the junction chain were replaced by one pfet_01v8_lvt per side (W 0.42, L 0.35 um), drain on the gate, source and n-well on the return, gate on a line held at VDD while settle is low and at VSS while it is high. The gate node then carries one minimum p+ junction at zero bias. Part of the gain rests on the kit's lvt p+ junction model, which saturates at about a fifth of pfet_01v8's current. Run: `signoff sim signoff/hesmar.toml noise --corner ff_hot`, schematic: 3.02 uVrms, of which 2.31 uVrms from `.noise` and 1.95 uVrms from the junction estimate. A per-device summary of the same `.noise` run (ngspice's integrated noise per device, rerun by hand from the deck) gives over 1 to 150 Hz: input pair 1.49 uVrms, electrodes 1.26, top sources 0.84, sinks 0.69, NMOS cascodes 0.60, and nothing from the input network's diodes.

Result: met, 3.02 uVrms against 6 (design target 4.5).
