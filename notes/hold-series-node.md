# hold: the series node moved at the first word

- Symptom: the first word after the preset was 4.6 mV off in the hold bench at tt, while later words of
  the same value were within 1-3 mV.
- Cause: m (about 18 fF of wire and junctions) floated at 1.0 V during the preset, between vout at 0.5 V
  and g at 1.5 V, and jumped to 2 vcm - vint_n at the flip. Its charge came out of word 1 and null 1.
- Tried: m held on vcm_g through the preset. Null 0 then hung from g to a fixed node, a pole inside the
  loop, and the preset rang down to 0.354 V.
- Fix: m is shorted to g through the preset (xprm), which empties null 0 and leaves word 0 alone as the
  feedback capacitor. m then starts every hold at vcm.
