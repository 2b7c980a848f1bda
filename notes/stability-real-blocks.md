# stability: the bench measures copies of the switch networks

- Symptom: benches/stability.sp builds its own copy of each amplifier's switches and capacitors and breaks
  each loop with a series voltage source alone. Its hold part is the single-capacitor hold that the null
  conversion replaced. It reads the OTA in Z at 121 deg.
- Check: a deck on the real ucg_core, integrator and single-capacitor hold, each loop broken at the
  amplifier's output with voltage and current injection and the block's own switch replaced by an
  identical copy outside, read 52-54 deg for the OTA in Z at all four corners (Cx and Cy go to b, which
  OTA2 no longer holds near 100 MHz, where the copy tied them to ground), 65-69 deg for the integrator
  and 52-58 deg for the buffer. Broken at the integrator's input, the H1 loop read 450 deg, because the
  sampling capacitor feeds vint into vcm, the integrator's own reference; broken at its output it reads
  91 deg. That deck took 7 minutes a corner, mostly in the operating point (10.7k equations).
- Fix: open. The rows stay met on the old bench; the real-block deck has to be carried over to the
  four-capacitor hold, whose controls and nets differ.
