# hold: a preset held by charge alone moves g

- Symptom: a preset that holds vlo on a word capacitor needs that charge while vddl is not valid and at
  power-up, when nothing has sampled it, so the buffer must first follow vlo with g at vlo. Moving g to
  vcm afterwards takes about 48 fC from the capacitors in the feedback, about 48 mV through the series
  word and null pair.
- Cause: only a DC path can hold vout 1 V below g, and capacitors give none.
- Fix: the preset is an inverting stage of gain 2 from vref around vcm_g (50 kohm in, 100 kohm back, kit
  rppd), vout = 3 vcm_g - 2 vref = vref / 4. g stays at vcm from power-up on. Word 0 stays in the
  feedback as its lead capacitor; without it the g node's own capacitance and the resistors put a pole
  inside the loop.
