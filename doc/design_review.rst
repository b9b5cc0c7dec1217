Hesmar design review
====================

The plan was reviewed twice before design work, the design raised more findings while it was simulated, and the landed first channel was reviewed once more, followed by a review of the settle path adopted after it and a review of the channel with its core drawn and extracted. The table keeps each finding with its failing case, its severity, the fix or the reason for none, and the test or run that covers it in this project. A run named as ``signoff sim BENCH`` is ``signoff sim signoff/hesmar.toml BENCH`` on the schematic netlists.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Input-pair headroom. With the gates at vdd/2 a weak-inversion pfet_01v8 pair needs 1.86 V at ss_cold, so the tail source leaves saturation on a 1.62 V supply.
     - high
     - Each gate returns to a level-shifted copy of the opposite output, one NMOS VGS below it. ``make size`` prints the pair's VSG at ss and 0 C.
     - The ``ac`` bench prints ``tail_vsd`` at every corner; rows ``gain`` and ``function`` at ss_cold. The record "Crossing runs" (``make crossings``) has the ss, 0 C, 1.62 V, res-low case with 0.45 V of tail VSD.
   * - 2
     - The pseudo-resistor is set by junction conduction and by gmin. With the default 1 pS gmin, or a well tied to a rail, f_low rises to several hertz.
     - high
     - A chain of eight pfet_01v8 junctions with every well tied inside the chain. ``[spice] options`` first set gmin to 1e-14, not the planned 1e-15, because the operating point at ss_cold did not converge below it; with the single switched device of finding 9 it converges, and gmin is 1e-15 again (failure note "Operating point fails at ss_cold with the junction chain"). gmin only adds conductance, so it can only raise f_low.
     - Row ``f_low`` at every corner. The record "gmin sensitivity of the low corner" shows f_low at ff_hot moving by 1.1% between gmin 1e-15 and 1e-17.
   * - 3
     - ngspice has no junction noise and gmin is noiseless, so ``.noise`` leaves out the pseudo-resistor's 4kT·G.
     - high
     - The ``noise`` bench measures the real part of the gate-node admittance on a probe copy of the input network and adds 4kT·G referred through Cin.
     - Row ``noise`` at every corner; ``tests/test_measure.py`` checks the estimate on a known density and conductance.
   * - 4
     - An ac sweep that starts at 10 mHz finds no low corner when f_low is below it, and a measure that clamps to the sweep start reports a false figure.
     - high
     - The ``ac`` bench sweeps from 10 uHz. The f_low measure fails when there is no falling crossing below 10 Hz.
     - ``tests/test_measure.py``: first-order high-passes at 0.5 mHz and 2 Hz, and a case with no crossing that must fail.
   * - 5
     - The CM loop crosses at 400-800 kHz when cmfb drives the noise-sized sinks, whose gate capacitance adds a pole at 30-110 kHz.
     - high
     - cmfb steers a split-off half of the top PMOS sources, and the CM crossover is kept below 100 kHz.
     - Row ``pm_cm`` at every corner, with ``ugf_hz`` printed.
   * - 6
     - Weak-inversion sense pairs are fully steered beyond ±0.13 V, and neither a pfet_01v8 nor an nfet_01v8 pair can sense near 0.81 V at 1.62 V.
     - medium
     - Source-degenerated nfet_01v8_lvt sense pairs. The input range is ±2.5 mV, so ±0.125 V per output.
     - The record "Common-mode loop at the edge of the input range": ``loop_cm`` with the sense inputs offset by ±0.125 V keeps 0.77 to 0.86 of its loop gain at the three corners. The tran run at 2.5 mV peak with the largest output-CM deviation is not recorded yet.
   * - 7
     - Noise-sized sinks put 18-26 pF on their bias line, and at ss_cold the bias settles in 47-110 us.
     - medium
     - The sinks are degenerated with res_high_po, which keeps their gates small enough for the budget.
     - Row ``bias_settle`` at every corner, measured on the sink line.
   * - 8
     - Power-up and a 300 mV electrode step leave the gates tens of millivolts off for seconds to hours, since they sit behind teraohms.
     - high
     - A ``settle`` input closes a switch across each chain. The ``startup`` bench powers up with settle high.
     - Row ``gate_settle`` (``release`` bench, gate error at the end of a 2 ms settle pulse) at every corner; record "Overload record" (``make overload``, a 300 mV step on the transistors with and without a pulse) and record "ECG record on the channel model" (``make ecg``).

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With settle high the gate switches close a loop of feedback factor near 1 through the level-shift followers, which the OTA is not compensated for. On the first cut it had 5.6 degrees of margin at 84 kHz, and a power-up latched with the outputs at the rails. The ``loop_dm`` break at the OTA outputs leaves that path closed.
     - high
     - An output equalizer switch shorts outp to outn while settle is high, so the loop gain through the followers stays below unity at every frequency. The follower sinks were raised from 50 nA to 0.5 uA, so a gate of 20 pF slews 25 mV/us and a 150 mV gate step settles in about 6 us. The SoC holds settle for at least 100 us, which also covers power-up (``startup`` releases settle at 150 us).
     - Row ``settle_loop`` (``loop_settle`` bench, break at the OTA gate inputs, settle high) at every corner; ``startup`` and ``release`` with settle high for 2 ms. The pulse width after an electrode step is measured by ``make overload``: 4 ms (record "Overload record").
   * - S2
     - A bias that never starts can pass the start-up row, because the 1% band is taken around the dead final value.
     - high
     - The settling time is taken around the live operating point from an ``.op`` before the power-up, and the measure fails when the final value is not within 1% of it or when the live sink drop lies outside 0.15 to 0.45 V (0.5 uA ±50% at the bias output).
     - Row ``bias_settle``; ``tests/test_measure.py`` has a dead-bias case and a not-settled case that must fail.
   * - S3
     - Each floating n-well inside the pseudo-resistor chain leaks to the substrate, which the four-terminal pfet model leaves out. At 70 C the leakage biases the chain's junctions and lowers its resistance.
     - high
     - Every floating well of the chain carries the kit's n-well diode with its expected area and perimeter, and the chain is oriented so that the leakage flows through forward junctions from the return side.
     - Rows ``f_low`` and ``noise`` at every corner include the diodes; ``ac`` prints the gate DC error.

Found during design
-------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A settle switch whose isolated p-well is tied to its return node has a zero-bias junction on the gate, and its conductance (about 2 pS at 70 C) sits in parallel with the chain. f_low at ff_hot was 3.4 Hz in the block runs.
     - high
     - Both settle switches share one isolated p-well that is tied to nothing. It sits at the common mode of the gates and returns, carries no differential signal, and so its junctions load the summing nodes without setting f_low.
     - Row ``f_low`` at ff_hot; failure note "Settle switch junction sets the low corner".
   * - D2
     - The junctions on the gate node make noise that ``.noise`` leaves out. At 70 C the settle switch's minimum junction on each gate conducts about 2 pS, seven times the chain, and the noise at ff_hot reaches 6.35 uVrms against 6.
     - high
     - Fixed later by finding 9 of the review of the first channel (no switch junction on the gate). The ``noise`` bench estimates the missing part as 4kT·Re(Y) of the gate admittance over the band. One alternative, which reverse-biases the switch junctions, is recorded but not adopted.
     - Row ``noise`` at ff_hot, met at 3.06 uVrms; attempt record "Input noise at ff_hot".
   * - D3
     - At 0 C the junction chain left the channel without an operating point, and ngspice's transient fallback landed with the bias dead.
     - high
     - gmin 1e-14 in ``[spice] options`` at the time, 1e-15 again once the chain was replaced (finding 2 of the first review); the ``startup`` measure refuses a dead live state.
     - Every row at ss_cold; failure note "Operating point fails at ss_cold with the junction chain" and its attempt record.

Review of the first channel
---------------------------

The landed channel was read (leaf netlists, benches, measures, records) and run: ``.ci/run`` on a clean clone, ``make size``, the ``noise`` bench at ff_hot with a per-device summary, the ``startup`` bench at ss_cold, and a settle-and-release transient at tt with 10 fixed-seed mismatch samples.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - Noise at ff_hot is 6.35 uVrms against 6. The settle switch's minimum n+ junction on each gate conducts about 1.9 pS at 70 C and gives most of the 5.27 uVrms junction estimate, and the chain's well diodes give about 2.6 uVrms of the 3.47 uVrms that ``.noise`` sees.
     - high
     - No switch diffusion and no floating well on a gate. The pseudo-resistor is its own settle switch: one pfet_01v8_lvt per side (W 0.42, L 0.35 um), drain on the gate, source and n-well on the return, gate on a line at VDD while settle is low and at VSS while it is high. The review proposed a chain of eight such devices; that chain drooped 0.46 to 0.51 V below its return (failure note "Switched pseudo-resistor chain droops below its return"), so one device with its well on the return was adopted and reviewed (next section). Noise at ff_hot is now about 3 uVrms. Part of the gain rests on the kit's lvt p+ junction model.
     - Row ``noise`` at every corner; attempt record "Input noise at ff_hot", attempt 3, with the per-device summary at ff_hot.
   * - 10
     - The settle switches' floating isolated p-well has no p-well to deep n-well diode in the netlist.
     - high
     - No isolated p-well is left in the design. The n-well of each pseudo-resistor is tied to its return and carries the kit's n-well diode.
     - Rows ``noise`` and ``f_low`` at ff_hot; ``ac`` prints the gate DC error (below 0.2 mV at every corner).
   * - 11
     - Releasing settle kicks the outputs by about 200 times the followers' VGS mismatch, -0.52 to +0.46 V over 10 samples.
     - high
     - The return equalizer XMRQ (W 8, L 0.15 um) shorts lsp to lsn while settle is high. The remaining kick is the OTA's own offset times about 200, so the sink resistors, top sources and the common-mode amplifier's loads were resized for matching.
     - Rows ``release_kick`` (20 samples at tt), ``release_kick_corners`` and ``gate_settle`` (every corner, no mismatch); attempt record "Release kick"; failure note "Release kick over the range with mismatch".
   * - 12
     - With the chain as the switch the settling time depends on its level and on mismatch, and the ``startup`` bench's gate error at 1 ms moved with the electrode's 47 ms RC.
     - high
     - The minimum settle pulse is 2 ms, from ``release_mc`` at ss_cold with 20 samples (gates within 1 mV of their returns by 586 us at worst, extracted core). ``startup`` holds settle for 2 ms and measures the bias and the supply current only. The gate error is measured by ``release`` at the end of the settle pulse, which is where it says what settle achieved.
     - Rows ``gate_settle`` and ``release_kick_corners``; ``signoff sim signoff/hesmar.toml release_mc --samples 20 --corner ss_cold``, recorded in the README.
   * - 13
     - The leaf schematics are a generated grid of devices with a label on every pin.
     - medium
     - The five leaf cells are drawn in xschem by hand, signal left to right, with wires inside each group, one vector instance for each unit array and the reason for each size beside its group. The device lists and their writer were removed.
     - The new netlists were compared with the old ones device by device, in order, with only the instance names changed; LVS of both drawn cells and every figure of ``signoff run`` stayed the same.

Review of the adopted settle path
---------------------------------

The settle path above (one switched pfet_01v8_lvt per side with its well on the return, the line driver, the return and output equalizers) was given with the specification and the netlists to one reviewer who had no part in it and tried to break it by hand and with ngspice runs of its own (start-up, settle and release at ss_cold and ff_hot, a 300 mV electrode step, leakage, f_low and noise at 70 C, mismatch, supply ripple through the line, charge injection at the settle edges).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Release kick with mismatch: over 10 seeds σ 72 mV (tt), 60 mV (ss_cold), 83 mV (ff_hot), worst 158 mV, one output outside ±0.125 V.
     - high
     - Offset sources resized (finding 11). A two-step release that keeps the pseudo-resistors on after the equalizers open stores the offset, but its middle state has about 9° of margin and was not adopted (attempt record "Release kick", attempt 2).
     - Rows ``release_kick`` and ``release_kick_corners``.
   * - R2
     - A 150 us settle pulse leaves a gate 21 mV from its return at ss_cold with mismatch, and the outputs rail. After power-up the gates need 731 us at worst of 10 seeds, after a 300 mV electrode step 1385 us.
     - high
     - The minimum settle pulse is 2 ms. The ``startup`` and ``release`` benches hold settle for 2 ms, and ``release`` fails when a gate is more than 1 mV from its return at the release.
     - Row ``gate_settle``; record "Overload record" (``make overload``): after a 300 mV step a 2 ms pulse restored all 20 samples at ss_cold, and the README asks for 4 ms.
   * - R3
     - The electrode's own 47 ms recovery is not covered by the settle pulse. After power-up and a 1 ms release the output drifts to -120 mV by 200 ms at tt without mismatch, because the charge that Cin drew through the electrode leaves 4.7 nF charged.
     - medium
     - Documented: where the electrode's recovery must not reach the output, settle is held for 250 ms (five electrode time constants) after power-up or an electrode step; the reviewer's run with a 250 ms hold left -0.6 mV at 150 ms. The 2 ms minimum covers the channel's own nodes.
     - README, section on the settle input; record "Overload record", where a 250 ms pulse brought the output back into ±20 mV at the release after a ±300 mV step at tt and ss_cold.
   * - R4
     - The corner recipe given to the reviewer kept parameters_fet_tt at the other corners.
     - low
     - None needed in the project: ``signoff`` writes every corner's header itself.
     - Every bench run at ss_cold and ff_hot.
   * - R5
     - Trapezoidal integration rings on the floating gates with settle high (±0.15 mV step to step), too coarse for a 1 mV criterion.
     - low
     - The ``release`` bench sets gear integration.
     - Row ``gate_settle``.

Found sound by that review: the device turns on at the lowest return (0.34 V at ss, 0 C, 1.62 V, weak inversion, 0.17 uS); it is off with the line at VDD (below 1e-20 S); f_low is at most 0.45 Hz; noise at 70 C is within 6 uVrms; the line adds under 0.05% to the gates' common-mode ripple and PSRR stays above 90 dB; charge injection at the settle edges is common mode, under 5 uV differential at the gates; tail VSD is at least 0.456 V in steady state at ss_cold over 10 seeds; the bias starts with settle high; the return equalizer removes the followers' mismatch from the kick; supply current is 9.9 to 15.2 uA. The kit's models have no GIDL and no gate tunnelling for these devices, so neither could be shown or ruled out by simulation.

Review of the drawn core
------------------------

The channel with the OTA and the common-mode amplifier drawn and extracted was run as CI runs it (``.ci/run`` on a clean clone with an empty HOME, all three configurations SIGNOFF PASS), its leaf netlists, extracted OTA, model and model fit were read, and benches of the review's own were run on it with ``signoff sim``: a 10 Hz sine of 2.5, 5 and 10 mV through the electrodes at each corner, a DC sweep of the pseudo-resistor alone at ff_hot, open-loop sweeps of the OTA and the common-mode amplifier over the output swing, and settle-and-release transients at tt and ss_cold with 10 mismatch samples. The figures in the "Covered by" column are from the channel after the fixes, extracted core, by the runs named there.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The pseudo-resistor's drain junction carries the full output swing and conducts one way only: 0.13 pA at +0.1 V, 20 pA at +0.3 V and -12 fA at -0.3 V at ff_hot. A 5 mV, 10 Hz sine through the electrodes gave 0.24% THD at tt, 1.09% at ss_cold and 4.0% at ff_hot, with the gain down to 39.23 dB; 10 mV gave 7 to 11%.
     - high
     - Each pseudo-resistor returns to a tap of a res_high_po divider between the two followers (3.6, 0.4, 0.4 and 3.6 Mohm), so its junction sees a tenth of the follower's swing. The divider adds no junction and no switch diffusion on a gate, and at DC both of its ends are equal, so the gate level is unchanged. A switch across each 3.6 Mohm resistor while settle is high keeps the settling time (failure note "Return divider slows the gates while settling").
     - Rows ``linearity`` (0.029%, 0.042% and 0.034% at tt, ss_cold and ff_hot), ``linearity_gain`` (39.75 to 39.77 dB) and ``linearity_1hz`` (0.027 to 0.042%); failure note "Pseudo-resistor rectifies the signal"; record "Linearity" with THD against amplitude; rows ``f_low`` and ``noise``. Runs: ``signoff sim signoff/hesmar.toml linearity linearity_1hz``.
   * - C2
     - The cascodes held each output to about 0.54 to 1.10 V at ss_cold, and the common-mode amplifier's sense pairs were fully steered at ±0.1 V a side, so at ss_cold and 5 mV the output common mode rose by 69 mV and the OTA lost its gain. The 1% THD point was at 6.5 mV at tt, 4.9 mV at ss_cold and 3.0 mV at ff_hot.
     - high
     - Sink degeneration at 0.24 V drawn as six strips a side, 0.12 to 0.15 V across sinks and top sources, W 4 cascodes in weak inversion, every top source steered by cmfb, and the common-mode amplifier's degeneration tripled with longer tails and loads matched to the OTA's top resistors (failure note "Output swing and common-mode sense range too small for an ECG").
     - Record "Output swing and linearity": at least 77.7 dB of open-loop gain over ±0.3 V a side at every corner and the crossing of the ranges, extracted. Record "Common-mode loop at the edge of the input range". Rows ``linearity`` and ``linearity_gain``; the THD curve of ``make plots`` to 10 mV.
   * - C3
     - f_low at ff_hot (0.46 Hz) rested on one minimum junction's zero-bias current, 2.2 times under the limit, and at tt and ss_cold the element's conductance was comparable with gmin.
     - medium
     - With the return divider the element's conductance counts a tenth in the loop, and f_low at ff_hot is 0.045 Hz, 22 times under the limit. The low corner at every corner is recorded at gmin 1e-15, 1e-16 and 1e-17, and at ss_cold down to 1e-19.
     - Row ``f_low``; record "gmin sensitivity of the low corner": at ff_hot f_low moves by 0.8% over the gmin range, at tt and ss_cold gmin still sets it, only upward. The README and the overload record cite it where they give recovery times.
   * - C4
     - The one-step release stored the OTA's offset times (Cin + c_iss + Cf)/Cf, about 200, at the output: σ 48 mV over 10 samples at tt, so two or three parts in a hundred outside ±100 mV.
     - high
     - A two-step release with no new control input: when settle falls the pseudo-resistors' gate line is charged by about 0.4 nA into a MOS capacitor and climbs through their subthreshold range in 1 to 3 ms, so the loop through the divider, with a DC gain of A·k, stores the offset as offset / k while the element turns off. The sink resistors' redraw of C2 also lowered the offset (attempt record "Release kick", attempts 3 and 4).
     - Rows ``release_kick`` (worst of 20 samples -11.0 to +0.9 mV), ``release_kick_3sigma`` (mean ± 3σ of 50 samples -14.1 to +3.9 mV), ``release_kick_corners`` (-6.1 to -4.2 mV) and ``gate_settle``; ``signoff sim signoff/hesmar.toml release_mc --corner tt --samples 50``. Both now read the output 1 ms after the line is back within 1% of VDD.
   * - C5
     - The model's noise densities and Cf were fitted to the channel it was compared with, so ``model_noise`` and ``model_gain`` compared the fit with its own data, and the model put the gate capacitance to ground.
     - high
     - Every model parameter comes from a run of one block at the channel's operating point: the OTA alone (open-loop gain, gain-bandwidth, input-referred noise, input capacitance split between the pair's common source and the rest, swing), the input network alone (Cin, Cf, the gate node's own capacitance, the return tap), the pseudo-resistor alone (its off and on I-V), the common-mode amplifier and bias alone (current), and the electrode from the fixture's constants. The gate capacitance goes to the pair's common source (failure notes "Model agreement compared the fit with its own data" and "Model recovered too fast from a negative electrode step").
     - Rows ``model_noise`` (0.33 to 0.39%) and ``model_gain`` (within 0.0001 dB), ``signoff sim signoff/hesmar.toml model``; ``tests/test_model_noise.py``, where a block parameter changed by a factor of 2 must move the predicted noise; the planted fault ``feedback_two_units``.
   * - C6
     - Found while fixing C1: with the return divider a railed output no longer forward-biases a junction hard, so without a settle pulse the output did not come back within an hour after a ±300 mV electrode step at tt or at ss_cold (72 s to 29 min before).
     - medium
     - None in the circuit, since a feedback element that conducts hard at large swing is the rectifier of C1. The README states that settle must be pulsed after an overload, and that an output outside its range is the sign for it.
     - Record "Overload record" (``make overload``), section without a settle pulse; README, section on the settle input.
   * - C7
     - Found while rerunning the overload record: the bench's 1 ms grid at the power-up release integrated the gate line's climb too coarsely, so each sample's value at the step, and with it the restored count, was off by up to 22 mV.
     - low
     - A 20 us grid for 5 ms after the power-up release (failure note "Coarse time grid at the power-up release").
     - Record "Overload record"; the same 10 samples with a 20 us grid throughout agree to 0.01 mV.
   * - C8
     - Found while rerunning the overload record with 20 mismatch samples at ss_cold: one sample's gates approach their returns slowly while settle is high (a time constant of about 0.6 ms), and need 2.09 ms after power-up and 4.9 ms after a -300 mV step to come within 1 mV. With the 2 ms power-up pulse of the ``release`` bench that sample is 1.13 mV off at the release, and a 4 ms pulse after the step leaves it 3.6 mV off with the output at -314 mV.
     - medium
     - The settle input's minimum pulses are set from 20 samples at ss_cold: 16 ms after an electrode step (twice the 8 ms that restored all 20), and 100 ms at power-up, which the electrodes' own recovery needs anyway for a usable output. The rows at tt and without mismatch keep their 2 ms pulse, which they meet.
     - Record "Overload record" (``make overload``, 20 samples at ss_cold, pulses of 1 to 8 ms); ``signoff sim signoff/hesmar.toml release_mc --corner ss_cold --samples 20 --at release_s=4m`` (run ``build/runs/mc20ss4``); README, section on the settle input.

Review of the low corner
------------------------

The channel with its core drawn was reviewed once more for what happens below 1 Hz. The review ran ``.ci/run`` on a clean clone with an empty HOME (all three configurations SIGNOFF PASS), read the input network, the pseudo-resistor and the model, and ran benches of its own with ``signoff sim`` and plain ngspice: the pseudo-resistor alone at gmin 1e-20, electrode steps at ss_cold with 10 samples, the differential loop broken at the OTA's gate inputs with the gate line forced along its ramp, the settle device alone over 400 mismatch draws, and the model with the OTA's tail at 12 of 16 units. The fixes below replaced the pseudo-resistor by a bias-set element with two bandwidth modes, added the on-chip restore and refitted the model from each block's own DC. "Covered by" names the rows and records of the fixed channel, extracted core unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The low corner rested on the zero-bias junction of one minimum lvt device: 2.95 fS at tt, 0.095 fS at ss_cold and 298 fS at ff_hot, a spread of 3000 over the corners, and at ss_cold ten times below the benches' gmin. The output railed on an electrode drift of about 1 mV a minute at tt and 34 uV a minute at ss_cold, 30 aA into a gate moved it by 100 mV at tt, and after each settle pulse it slid by 40 to 60 mV for minutes with the electrodes' recovery.
     - high
     - A bias-set element (``hesmar_element``): two pfet_01v8_lvt of L = 20 um in series, whose gate a servo holds one replica VSG above their well, the replica's current coming from the bias block's VGS-over-R output through a mirror chain. A static input ``monitor`` selects diagnostic mode (return on the divider's 0.04 tap, well on 0.02, replica at its low current) or monitor mode (0.2 and 0.1 taps, replica 4.25 times higher). Nothing is added on a gate but the element's own drains at zero DC bias to their well.
     - Rows ``f_low_diagnostic`` (0.0147, 0.0184, 0.0296 Hz at ss_cold, tt, ff_hot) and ``f_low_monitor`` (0.296, 0.371, 0.511 Hz), each also over 20 samples at tt (``_mc``); rows ``noise_monitor``, ``linearity``, ``linearity_1hz`` and ``psrr_monitor`` in both modes. Record "gmin sensitivity of the low corner" (``make gmin``, at most 0.195% between gmin 1e-15 and 1e-17) and record "Drift and offset against gate-node leakage" (``drift`` bench: 17 mV a minute in diagnostic mode and 270 mV a minute in monitor mode before a 5 mV ECG loses its room; the element is at least 190 times the 1 fS leakage budget and gmin).
   * - L2
     - On its way back from settle the differential loop, broken at the OTA's gate inputs with the gate line forced along its ramp, had 27.0 deg of margin at tt (line 0.25 V), 31.7 deg at ss_cold and 25.8 deg at ff_hot, worst min|1 + T| 0.44. ``loop_dm`` breaks the loop at the outputs and kept the divider loop closed inside its break, and ``loop_settle`` covered settle high only.
     - high
     - While settle is high a hold device shorts each gate to its return and the divider's outer resistors are bypassed; at the release the hold device turns off at once, and a release device with its gate on a slow line (0.27 nA into 3 pF of MIM) conducts while the line climbs, so that the loop stores the OTA's offset through a return path whose conductance the divider scales down. The states between settle and normal are those of the line's ramp.
     - Row ``release_pm`` (the ``release_pm`` bench breaks the loop at the gate inputs with the line forced from its settle level to VDD in steps, both modes): 62.9 deg at worst (ff_hot, monitor mode) and at least 85 deg in diagnostic mode. Record "Release states": the release on a 2 us grid at every corner in both modes shows no ringing (no reversal above 14 uV against the output's trend).
   * - L3
     - After a ±300 mV electrode step the output stayed railed for over an hour at tt and ss_cold. The README asked the SoC to detect the overload and pulse settle within 1 ms, which an ADC sampling at 250 to 500 S/s cannot do, and one missed event left the channel dead.
     - high
     - An on-chip restore (``hesmar_restore``): a detector with native followers on the outputs fires at |outp - outn| of about 0.8 V and starts a one-shot of about 0.37 s, a current into a gate capacitor with no clock, ORed with ``settle`` into the input network's settle input. ``restoring`` flags it to the SoC.
     - Rows ``restore_recovery`` (0.44 s at tt, at most 1 s, both modes, every corner), ``restore_single``, ``restore_threshold`` and ``_mc`` (0.77 to 0.86 V), ``restore_pulse`` and ``_mc``, ``restore_false`` and ``restore_false_1hz`` (no pulse over the linearity runs, both modes), ``restore_supply`` (0.25 uA); record "Overload restore" and the overload record (``make overload``).
   * - L4
     - The settle device at ss_cold conducted in weak inversion: over 400 draws σ(ln g) was 0.48 and a 4.5σ device 8.7 times slower than the median, while the README's 16 ms pulse rested on the slowest of 20 samples, which is typically only about 3 times slower.
     - medium
     - The hold device is an lvt pfet of W 2.5 um in two fingers and L 4 um, 12 times the area of the former device, whose gate its own inverter drives to VSS while settle is high; its area cuts the threshold mismatch and with it the spread of its conductance. The pulse widths of the README and the restore's one-shot are set from its 4.5σ conductance.
     - Command bench ``settle_device`` (400 element cells, run with ``--samples 2``): at ss_cold median 14.6 nS, σ(ln g) 0.078, 4.5σ device 10.3 nS, gate time constant 2.1 ms; at tt 1.32 uS and 0.019 ms. Row ``gate_settle``; record "Release states".
   * - L5
     - The model's block runs took their operating point from the whole channel, the same run that judged the model: with the OTA's tail at 12 of 16 units the channel sat in a broken DC state (outputs 0.446 V against 0.90 V, open-loop gain 55.7 dB) while the model still agreed within 0.32% in noise, and the model's own operating point was never compared.
     - high
     - Each block runs at its own DC: the bias alone, the OTA and common-mode amplifier in their own loops around VCM, the gates from the OTA's own followers through the input network's return tap. The bench prints the model's operating point beside the channel's.
     - Rows ``model_noise``, ``model_gain_error`` and ``model_f_low_error``; bench ``model_variant_tail`` (record "Channel model against transistors").
   * - L6
     - ``model_gain`` held the model to 39 to 41 dB, not to the transistors, so a model wrong by -0.77 or +1.23 dB passed at tt, and the planted fault ``feedback_two_units`` was caught by the channel's own gain.
     - high
     - Rows on the model's agreement: gain at 10 Hz within 0.1 dB and the low corner within 20%, at every corner, ±300 mV offset, both modes.
     - Rows ``model_gain_error`` and ``model_f_low_error``; the model-only planted faults (record "Channel model against transistors").
   * - L7
     - The factor-of-two tests compared the model with its own equation on a stale card (``return_tap`` 0.99999 against 0.1003, ``ro`` and ``cg_tail`` off).
     - medium
     - A command bench applies a patch to a copy of the OTA in its run folder (input pair at half its units), reruns the block fits and the channel, and compares the noise. The stale card was removed.
     - Row ``model_variant`` (at tt, at most 15%).
   * - L8
     - ``imax`` and ``tail_width`` came from an assumed slope factor of 1.3 (``imax`` 56% high at tt), ``gcm`` was copied from the differential gm, and ``v_out_cm``, ``req``, ``v_settle_width`` and ``v_knee`` stayed at their defaults, while the ECG and overload records run on them.
     - medium
     - ``imax`` and the pair's width from an OTA-alone current sweep, ``gcm`` and ``v_out_cm`` from the common-mode sweep, ``req`` from the input network with settle high, the element's I-V in both modes from the input network alone. The parameters that no run gives are listed with their values.
     - Record "Channel model against transistors", section on parameters from no run; ``python3 -m hesmar.model --assumed``.
   * - L9
     - Minor: ideal wire-load capacitors sat inside the leaf schematics, so a drawn input network would count them twice; the line-ramp replicas had L = 8 against the L = 1 they copied, so the stated ratio was not one; ``doc/failures/model-own-data.md`` gave old figures.
     - low
     - The wire loads of the leaves' internal nets are in ``spice/hesmar_channel.spice`` (hierarchical node names), none in a leaf. The ramp replica was replaced: the line's pull-up is two series pfet units of L = 20 um from the bias mirror and its settle level comes from a replica of the release device of the same L. The failure note carries the refitted figures.
     - ``spice/hesmar_channel.spice``; ``xschem/hesmar_input.sch``; failure note "Model agreement compared the fit with its own data".
   * - L10
     - Found while recording gmin: with ngspice's default reltol the op left each gate up to 0.4 mV off its return, and since the element's conductance moves by about 2% per millivolt across it, f_low at ff_hot in diagnostic mode moved by 1.07% between gmin 1e-15 and 1e-17 for that reason alone.
     - medium
     - The ``ac`` and ``noise`` benches set reltol 2e-4 (at 1e-4 and 1e-5 the op failed on some mismatch samples).
     - Record "gmin sensitivity of the low corner"; failure note "Loose op at the gates".
   * - L11
     - At fs and 70 C the restore stays idle, and a full-scale signal at a release refires it. Documents described the former element.
     - medium
     - Documents restated from the sign-off run. SoC pulses settle 100 ms.
     - Both restore failure notes.
