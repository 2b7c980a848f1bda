# amp2: loop bench operating point failed at ss_cold

Symptom: at ss_cold the transfer loop never crossed 0 dB and its output sat at 3.0 V.
Cause: the plain Newton solve of the whole deck failed, gmin and source stepping then failed as well, and
ngspice went on from the last iterate. Each configuration alone converged.
Fix: `.option noopiter` starts from gmin stepping, and the bench stops with an error when any output
is more than 0.1 V from its level before the ac analyses.
