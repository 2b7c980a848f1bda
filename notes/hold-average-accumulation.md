# hold: averaged capacitors accumulate the charge of the loop's switches

- Attempt (not kept): a 15.9 fF averaging capacitor sampled vint against vcm and shared its charge,
  through four equal 0.5/0.45 um nmos joins, with the vcm-side plate of the free word or null
  capacitor while its other plate sat on vint (K about 127); two match phases after H gave the relieved
  capacitor the same value, and the sequencer refreshed without end when idle, null and word in turn.
  seq_cases passed with the new cases, and droop at 110 C read 0.119 (tt), 0.131 (ss_hot) and 0.165 LSB
  (ff_cold).
- Symptom: a bench of the hold alone (vint driven through 1 kohm) with vint unchanged after the load
  moved vout at every refresh: the mean word refresh by +565 uV and the mean null refresh by -1681 uV at
  tt, -1.12 mV a pair of refreshes (ss_hot -0.86, ff_cold -1.31 mV). With the about 1/85 step that the
  same run measured for a 20 mV change of the word, the held value would settle some 94 mV (tt) from
  the replaced one. The join itself moved its plate by about 40 uV only. The whole-DAC zero bench at tt
  did not finish within 60 minutes with it, and was already slow before the first frame (cause not
  found).
- Cause: a replaced capacitor is sampled afresh at every refresh, so the charge that the hold's own
  switches leave on the islands g and m lasts one refresh at most. An averaged capacitor carries it on,
  and each refresh adds its share again, K times over in the settled value. Most of it comes at the
  null's flip: the null that takes the feedback brings the charge of its vint-side gate onto g, and in
  the loop the plate on m takes the opposite charge, which the capacitor keeps when it leaves (-1.1 mV
  at the flip at tt, against 0.24 mV between the two null capacitors). A charge on g moves vout twice
  as much as one on m, and every nmos or transmission gate in the hold leaves charge of one sign, so
  mirrored devices on the word and the null add instead of cancelling in this series hold.
- Also seen: averaging keeps the difference between the two capacitors of a pair, which a replace
  sampled afresh; the vcm kick of a replace from the preset left the word pair 3.9 mV apart, until the
  null was taken outright twice after reset and the word loaded twice.
- Fix: open. For K = 127 a refresh may leave no more than about 15 aC on 2 pF for 1 mV of settled
  error, and a kit gate leaves 0.4-4 fC. Averaging needs a charge path whose error enters as a voltage
  on the sampled conversion, alike for word and null, rather than as a charge on an island of the
  feedback, or an averaging state outside the buffer's loop. The hold and the sequencer keep replacing.
