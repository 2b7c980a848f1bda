# ota_fc: open-loop gain with one nmos cascode

Symptom: the first cut, with a single nmos cascode (60u/0.45u) on each folding node, gave 71 dB at tt.

Cause: the folding node sees the input pmos drain and the nmos sink in parallel, about 25 kohm at
0.2-0.3 mA. An hv nmos cascode at l = 0.45u has a gm.ro of only 20-40, so the lower half of the
output resistance stayed near 1 Mohm. Longer cascodes add their gate capacitance to the folding
node, which sets the phase margin.

Fix: a second nmos cascode (30u/0.45u) stacked on the first, each biased from its own 2.5 uA
diode-and-triode stack. Gain is 95 dB at tt and at least 86 dB over 1.0-2.0 V out at every corner.
The headroom is still there because the input common mode is 1.5 V and the output low end is 1.0 V.
