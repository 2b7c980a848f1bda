Design review
=============

The plan was reviewed twice by reading it against the specification; nothing was simulated in either
round. Each accepted case is listed with the fix that the design now carries and the test or run that
covers it. Severity is *high* where a binding row or the output itself fails, *medium* where accuracy
suffers within the rows' reach, *low* where only a margin shrinks.

First round (R1-R10)
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The hold follower's inputs sit at the output (0.5-2.5 V), which no single input pair covers at
       3.0 V, so codes near 0 and 1023 clip.
     - high
     - Flip-around hold with two capacitors used in turn; the buffer's inputs stay at VCM.
     - convert, settle; stability (hold buffer in both states)
   * - R2
     - vs_hi above VREF cannot come from a ladder; nothing drives the transfer's far plates.
     - high
     - VREF = 2.0 V from the bench, one ladder for VCM, vlo and VCM +- Vs/2. The transfer's far plates
       are held by the OTAs on loop-hold instead of a separate VCM node.
     - convert at every corner; unit (prints the step taps)
   * - R3
     - Units carry the parasitic of A or B, and of a receiver opened while A is displaced.
     - high
     - Units only on the return to rest; a receiver floats through U1 and closes at the displaced level.
     - unit_skew, unit, zero
   * - R4
     - A receiver's switch charge has one sign whatever the unit's, so a digit adds nonlinearly.
     - high
     - Same switch events in every digit: a receiver or an idle capacitor on each side in U2.
     - convert, zero; model INL when the model exists
   * - R5
     - The integrator was sized only at beta = 1/9 and is unstable at beta = 1.
     - high
     - Cy = C1..C4 = 8 pF, Cx = 2 pF; every amplifier checked in each switched configuration.
     - stability, settle
   * - R6
     - 30 phases leave no margin on the 3.2 us settling row.
     - medium
     - One T4 a digit: 23 phases a word, 27 a frame with two Z and two H phases.
     - settle
   * - R7
     - Moving plates (Cy's output plate, chain middles, far plates) give a radix error near 2e-3.
     - medium
     - Top plates on the moving side; the signed-digit worst transitions have their own row.
     - dnl, dnl_worst
   * - R8
     - The code-0 budget did not close.
     - medium
     - Itemised budget: radix, constant charge a digit, gain, amplifier offsets, ladder.
     - zero, zero_mismatch
   * - R9
     - With vddl still low any switch set can close; nothing converts after reset; a load before the
       bias or during a frame holds a wrong word.
     - high
     - While vddl is not valid every capacitor is shorted, every amplifier is at unity and vout follows
       vlo; after reset the sequencer waits 64 clocks and converts code 0; the word register is copied at
       Z and the last load wins.
     - powerup, seq_cases
   * - R10
     - kT/C of the first circulations is multiplied by up to 256: about 10 LSB rms per word.
     - high
     - Stated, not hidden: the model prints the estimate; the datasheet gives it on its first page.
     - model (noise_lsb), when the model exists

Second round (S1-S4)
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A VID code held for milliseconds drifts towards a rail, since nothing refreshes the held output.
     - high
     - The sequencer converts the stored word again after 512 idle clocks (51.2 us); a refresh leaves
       busy low.
     - seq_cases (three refresh periods), droop
   * - S2
     - Charge left on Cy after Z is multiplied by 256 in the next word, and a settle bench that compares
       the output with its own later value cannot see it.
     - high
     - Two Z phases; the settle bench takes each final value from a repeated conversion of the same code.
     - settle
   * - S3
     - With vddl low every switch opens, the hold buffer loses its feedback and vout can reach a rail.
     - high
     - The safe state above: the hold buffer follows vlo with its feedback closed, through reset and the
       bias wait.
     - powerup
   * - S4
     - A load during a frame waits for it to end: 5.1 us against the 3.2 us row.
     - high
     - A load restarts the frame at Z unless H has begun; in H the new frame follows directly.
     - seq_cases, settle (loads early, midway and in H)
