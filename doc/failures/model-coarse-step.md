# Model step record jumps across the rails

A 3600 s run of the model after a -300 mV step at tt with a 0.4 s maximum time step showed the output jump from -1.28 V to +0.89 V between 0.5 s and 1.3 s after the step.

Cause: a numerical artefact of gear integration over steps far longer than the gate's forward-junction time constant. The same run with a 1 ms maximum step falls smoothly from -1.30 V to -0.64 V over 3 s.

Fix: `hesmar/model_step.py` runs the model with a 10 ms maximum step. The model is small, so each 3600 s record still takes about 5 s.
