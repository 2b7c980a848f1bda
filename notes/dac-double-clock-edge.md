# dac: every clock edge counted twice by the sequencer

- Symptom: in the first whole-DAC run the bias wait ended after 32 clocks and a frame took 1.35 us.
- Cause: the input bridge had two thresholds (0.35 and 0.65 vddl); between them it passes an unknown
  state, and Verilog takes 0 -> x and x -> 1 each as a rising edge.
- Fix: one threshold at vddl / 2 (`bridge_in` in spice/maecid.spice).
