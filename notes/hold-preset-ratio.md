# hold: preset 30 mV above vlo

- Symptom: the hold bench at tt held the preset at 0.5297 V.
- Cause: each resistor meets g through an nmos of about 3 kohm, which turns the 100k/50k ratio into 103k/53k.
- Fix: the switch of the 50 kohm resistor is twice as wide as that of the 100 kohm pair, so that both
  arms keep the 2:1 ratio; the preset now reads 0.4978 V at tt.
