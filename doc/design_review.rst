Design review
=============

The plan was reviewed by reading it against the specification (R1-R10, S1-S4), the first whole-DAC
runs were reviewed with one simulation of the landed circuit at tt (F1-F14), and the null conversion was
reviewed against the sequencer and the hold as landed (R11-R16), and the circuit that converts at tt
was reviewed against its ledger at every corner (G1-G6). Each accepted case is listed with its
severity, the fix the design now carries (or the reason there is none), the test or run that covers it,
and its status. Severity is *high* where a binding row or the output itself fails, *medium* where
accuracy suffers within the rows' reach, *low* where only a margin shrinks. Figures in the status column
are from the runs named in the README's results table; a row still missed stands in ``signoff/pending``.

First round (R1-R10)
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 26 16 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - The hold follower's inputs sit at the output (0.5-2.5 V), which no single input pair covers at 3.0
       V, so codes near 0 and 1023 clip.
     - high
     - Flip-around hold; the buffer's inputs stay at VCM.
     - convert, settle; stability (hold buffer)
     - Built. Convert met at tt (3.8 LSB, CI run fe08cd9), missed at the other corners; settle missed
       (4.7 LSB at tt).
   * - R2
     - vs_hi above VREF cannot come from a ladder; nothing drives the transfer's far plates.
     - high
     - VREF = 2.0 V from the bench, one ladder for VCM and VCM +- Vs/2; the transfer's far plates are held
       by the OTAs on loop-hold.
     - convert at every corner; unit (prints vs_mv)
     - Built; unit prints the taps; vs raised 2.8 % for the whole conversion's gain at tt
       (notes/dac-cy-dump.md). Convert met at tt, missed at the other corners.
   * - R3
     - Units carry the parasitic of A or B, and of a receiver opened while A is displaced.
     - high
     - Units only on the return to rest; a receiver floats through U1 and closes at the displaced level.
     - unit_skew, unit, zero
     - Open: see F7 for the receiver's bottom plate.
   * - R4
     - A receiver's switch charge has one sign whatever the unit's, so a digit adds nonlinearly.
     - high
     - Same switch events in every digit: a receiver or an idle capacitor on each side in U2; and U1 in two
       halves, so that every digit leaves T4 alike and the idle capacitors join at its middle
       (notes/dac-receiver-island.md).
     - ledger (ledger_digit), convert, zero; seq_cases (first half of every U1)
     - Open: ledger_digit 19.0 % at tt (CI run, fe08cd9; 91 % before the split U1): a unit on the A side and one on the B
       side differ by a constant; the first digit of -1 that landed 6 % large came from the frame before
       (notes/dac-cy-dump.md); a B-side plate still follows OTA2's output through a switching gap
       (notes/dac-gap-drag.md, two switch orders tried).
   * - R5
     - The integrator was sized only at beta = 1/9 and is unstable at beta = 1.
     - high
     - Cy = C1..C4 = 8 pF, Cx = 2 pF; every amplifier checked in each switched configuration.
     - stability, amp2_loops, ota_fc
     - Shown on the amplifier benches at every corner; the stability row's own figures are in the sign-off
       run.
   * - R6
     - 30 phases leave no margin on the 3.2 us settling row.
     - medium
     - One T4 a digit: a 27-phase frame.
     - settle
     - Built; settle misses on the conversion.
   * - R7
     - Moving plates (Cy's output plate, chain middles, far plates) give a radix error near 2e-3.
     - medium
     - Top plates on the moving side; the signed-digit worst transitions have their own row.
     - ledger (radix_error_pct), dnl, dnl_worst
     - Open: the chain middles and Cy's VINT plate gave a radix of 4.05 at tt; a 0.2 pF capacitor switched
       across each chain's o-side capacitor in C takes that charge back (notes/dac-chain-middle.md): the
       ledger fits -0.13 % at tt; dnl and dnl_worst in the sign-off run.
   * - R8
     - The code-0 budget did not close.
     - medium
     - Itemised budget: radix, constant charge a digit, gain, offsets, ladder; the null conversion (R11).
     - zero, zero_mismatch
     - Met at tt: zero -5.0 mV (CI run, fe08cd9); open: one of the 16 mismatch samples at -16.2 mV (-10.6
       to +0.5 mV before the gain was set by vs), and the other corners (0.28-0.67 V).
   * - R9
     - With vddl low any switch set can close; nothing converts after reset; a load before the bias or
       during a frame holds a wrong word.
     - high
     - Safe state while vddl is not valid; the monitor also resets the sequencer; the word register is
       copied at Z and the last load wins.
     - powerup, seq_cases
     - seq_cases met; powerup in the sign-off run.
   * - R10
     - kT/C of the first circulations is multiplied by up to 256: about 10 LSB rms per word.
     - high
     - Stated, not hidden: the model prints the estimate and the datasheet gives it on its first page.
     - model (noise_lsb)
     - Not built: the model does not exist yet.

Second round (S1-S4)
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 26 16 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - S1
     - A code held for milliseconds drifts, since nothing refreshes the held output.
     - high
     - The stored word is converted again after 512 idle clocks; a null is due every 512 clocks (R14).
     - seq_cases, droop
     - Shown in logic (seq_cases); droop in the sign-off run.
   * - S2
     - Charge left on Cy after Z is multiplied by 256 in the next word.
     - high
     - Two Z phases; settle takes its final values from repeated conversions.
     - settle
     - Built; settle misses on the conversion.
   * - S3
     - With vddl low the hold buffer loses its feedback.
     - high
     - The preset: a resistive inverting stage around the buffer holds vout at VREF/4 (R15).
     - powerup
     - In the sign-off run.
   * - S4
     - A load during a frame waits for it to end: 5.1 us against 3.2 us.
     - high
     - A load restarts the frame unless H has begun.
     - seq_cases, settle
     - Shown in logic (seq_cases).

First whole-DAC runs (F1-F14)
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 26 16 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - F1
     - Switch charge of about -10 mV of VINT a circulation puts every code at the low rail.
     - high
     - Transmission gates with Wp = 2.5 Wn, whose opening charge crosses zero at 1.5 V at tt, ss 110 C and
       ff 0 C (notes/tg-charge-balance.md); mirrored widths on A and B; the null conversion; the ledger
       bench with its two rows.
     - ledger, zero, convert
     - Open: the constant a circulation is 3.5 mV at tt (ledger_circulation 0.3 mV); with the first
       digit's constant it leaves the null word's VINT within 0.1 V of VCM at tt, where the subtraction
       holds.
   * - F2
     - The integrator's transfer settles with a 26 ns time constant, so units read 3 % low at 100 ns.
     - high
     - amp2 with a 185 uA tail: beta-0.2 crossover 27 MHz at tt, 19.5 MHz at ss_hot; unit benches read at
       the end of a 100 ns transfer.
     - amp2_loops, unit, ledger
     - Met for the units; the tail T4 leaves on C1..C4 reaches Cy at the next Td and is not lost
       (notes/dac-transfer-ringing.md); what the last Td of a frame leaves is taken off in Z.
   * - F3
     - The OTA input pair (0.95 pF at A and B) adds 10 % to the unit.
     - high
     - One 600/0.4 um device a side with bootstrapped drains: 5.5 fF per volt at inn; 0.33 mA an OTA.
     - ota_fc_step, unit
     - Fixed for the OTA (unit 16.6 fC against 17.27); the Vs tap is not yet set from the measured unit.
   * - F4
     - The dnl bench was kept out of the sign-off run.
     - medium
     - Back in signoff/maecid.toml.
     - dnl, dnl_mismatch
     - Fixed: both rows run in CI.
   * - F5
     - Every bench spent 8.4 us before its first word.
     - medium
     - A 16-clock bias wait and 4 rest clocks: the first null starts at 4.05 us.
     - sign-off report times
     - Fixed.
   * - F6
     - Hold buffer margin 44.9 deg at ff_cold.
     - high
     - amp2 takes its own compensation for the hold (4.1 pF Miller, 290 uA output).
     - stability (pm_buf_deg), amp2_loops
     - Met on the stability bench: 76-86 deg at every corner, measured on copies of the hold
       (notes/stability-real-blocks.md).
   * - F7
     - unit_skew 0.40-0.45 %: a receiver's bottom plate scales with the capacitor and sits on A or B in U2.
     - high
     - Not made: on the A side the plate on A during U2 and the plate that reaches S in Td are opposite
       plates of one capacitor, so one of them carries the bottom plate (notes/unit-plate-orientation.md).
     - unit_skew
     - Open.
   * - F8
     - The hold's two pre switches shared one control.
     - medium
     - The preset no longer switches the buffer's input.
     - powerup
     - Fixed by the resistive preset.
   * - F9
     - The start-up bench passed without the start-up device.
     - medium
     - The bench holds the core off with 10 Mohm as leakage may; without m14 it reports that the core never
       started.
     - startup
     - Fixed (notes/bias-self-start.md).
   * - F10
     - Two document folders, copied unit decks, summary headers.
     - low
     - One doc/ folder; one unit deck body included by both unit benches.
     - reading
     - Fixed.
   * - F11
     - The null word's ledger: -8.9 mV every T4 and a 1.2 % radix error.
     - high
     - As F1 and F2.
     - ledger
     - Open (see F1, R7): radix error -0.13 % at tt.
   * - F12
     - Connecting a hold capacitor clips the integrator and pulls vcm down; the bottom plate opens before
       either has recovered.
     - high
     - The hold's vcm side opens at mid-H2; vcm from a 2 kohm, 10 pF tap; the buffer's reference on its own
       0.75 VREF divider with a 0.2 us filter.
     - hold, convert, zero
     - Open: the hold bench shows the kick on vcm; the buffer's reference now has its own divider, so its
       kicks no longer drag vcm (notes/dac-hold-reference-drag.md).
   * - F13
     - The clean-clone sign-off run took 151 minutes.
     - high
     - Shorter wait, smaller OTA, longest benches first.
     - sign-off report times
     - Open: the sign-off run took 93 minutes on 8 cores (README); the longest whole-DAC runs start last.
   * - F14
     - The null alone does not rescue the landed circuit: the null's VINT drifts 1.1 V.
     - high
     - The constant a circulation first (F1); then the null.
     - ledger, convert, zero
     - Open: the null word ends within 0.1 V of VCM at tt (ledger); ledger_circulation still misses (F1).

Null conversion (R11-R16)
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 26 16 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R11
     - A constant error E reaches VINT multiplied up to 341 times.
     - high
     - The sequencer converts a null word; the hold keeps two word and two null capacitors and holds VCM +
       VINT_W - VINT_N.
     - hold, zero, convert
     - Built; the hold bench tracks within 3.7 mV for nulls near VCM at tt.
   * - R12
     - The first frame after the safe state starts with C1..C4 shorted.
     - high
     - Four rest clocks with C1..C4 on S before the first Z; in every frame C1..C4 on S through the first
       Z and the first half of the second, which takes what the last frame left, and Cy emptied round its
       own loop in Z rather than through OTA1 and OTA2 (notes/dac-frame-memory.md, notes/dac-cy-dump.md).
     - seq_cases (both Z phases), zero, convert
     - Built; C1 and C3 at the end of their rest agree to 0.003 mV in every frame of convert at tt, and
       convert_typical is met (figures in the README).
   * - R13
     - No valid null is guaranteed after reset or a vddl dip.
     - high
     - A null-valid flag cleared by reset and by the monitor; a load waits for the first null.
     - seq_cases
     - Shown in logic.
   * - R14
     - The null is refreshed only after 512 idle clocks.
     - medium
     - A null is due every 512 clocks whatever the loads.
     - seq_cases
     - Shown in logic.
   * - R15
     - Releasing the preset moves the buffer's inverting input from vlo to VCM.
     - medium
     - The resistive preset keeps g at VCM from power-up.
     - powerup, zero
     - Built.
   * - R16
     - Every refresh redraws the held value's frozen noise.
     - high
     - Refreshes that average into the held value.
     - droop, model
     - Open. An averaging capacitor shared with the free hold capacitor drifted 0.86-1.31 mV a pair of
       refreshes at unchanged input: the charge the hold's own switches leave on g and m accumulates K
       times, and the word's and the null's add in the series hold instead of cancelling
       (notes/hold-average-accumulation.md). Not kept; the hold replaces at every refresh.

Circuit that converts at tt (G1-G6)
-----------------------------------

The landed circuit was read against its ledger at each corner. Every balance that made tt work (the
width ratio of the gates, the Vs tap, the chain-middle capacitor) had been set at tt.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 26 16 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - G1
     - The null is sampled through a lone nmos, which at ss and 3.0 V passes little above 1.8-2.0 V and
       does not settle 2 pF in H, so the null is held short and code 0 lands 0.28-0.67 V high at the ss
       corners.
     - high
     - Transmission gates for the null's sampling switches, with a 0.35 um pmos; the four pmos on m
       narrowed to match, for the well leakage (notes/hold-null-switch.md).
     - hold (a null 0.5 V above VCM), droop at 110 C, zero
     - Built. A null 0.5 V above VCM at ss_hot is held within 12-15 mV (49-52 mV with the nmos); droop
       0.120-0.166 LSB at the four corners (signoff sim, 6ae7566). Code 0 at the
       corners -25.1 (ss_hot), +30.6 (ss_cold), -48.2 mV (ff_cold), from +667, +278 and +464 mV (CI run,
       39509f7).
   * - G2
     - The constant charge a circulation rests on the nmos/pmos width ratio: +2.8 mV at ss_hot and
       -7.3 mV at ff_cold, so the null's VINT leaves its range.
     - high
     - Half-size dummies of each type, driven by the complementary edges, on s, y2, near1 and near3
       (``spice/tg_dummy.spice``, notes/tg-dummy-balance.md); not on a, b or the moving plates, where
       they moved the unit and the radix. The idle side's waste capacitor is not built.
     - ledger at every corner (ledger_circulation), zero, convert
     - Open: 0.41 (tt), 8.49 (ss_hot), 0.39 (ss_cold) and 0.21 mV a circulation (ff_cold, met), from 3.54 at
       tt and 2.8 to -7.3 mV at the corners; the null's VINT ends within 40 mV of VCM except at ss_hot,
       where the dump of Cy in C does not settle (notes/dac-dump-settling-ss.md) (CI run, 39509f7).
   * - G3
     - A and B units differ (unit_drawn 1.8 % at tt, 7.9 % at ss_hot).
     - high
     - The unit bench splits the spread into the charge each capacitor received (from its plates) and
       what reached Cy (notes/unit-receive-transfer.md). The transfer is the larger part at tt and
       ss_hot; C1, whose far plate is the chain's middle, delivers most. No architecture change is built.
     - unit, unit_skew at every corner
     - Open: unit 2.19 % (received 1.38 %, transfer 1.80 %) at tt and 8.14 % at ss_hot (signoff sim,
       fa1d4b9).
   * - G4
     - The first digit's U1 followed Z2, every other digit's T4, so d4 came out 3 % small and the Vs tap
       was raised for it.
     - high
     - The second half of Z2 repeats T4's pattern; seq_cases checks it against every T4
       (notes/dac-first-digit-history.md).
     - seq_cases, ledger, dnl_worst
     - Built. At tt the constant a circulation fell from 3.54 to 0.92 mV and ledger_digit from 19.0 to
       13.8 % (signoff sim, 4086f12). dnl_worst at tt is 9.0 LSB (127/128) and 8.2 LSB (895/896)
       (signoff sim, 1645ee3), now set by the A-side against the B-side unit (G3). The Vs tap is not yet
       set again from the measured unit.
   * - G5
     - The dnl rows sit below what reltol 1e-3 resolves, and most of the dnl figure follows the order in
       which a pair is converted.
     - high
     - ``make accuracy`` (doc/accuracy.md): dnl in both orders, zero and the ledger at reltol 1e-3, 1e-4
       and 3e-5. The OTAs still swing open loop in the break-before-make gaps, and the memory is not
       found (notes/dac-idle-memory.md).
     - make accuracy; dnl
     - Open. At 9b68ad4 the pairs flip sign with the order (511/512: -1.46 against +1.47 LSB at 1e-4), and
       no tolerance looser than 3e-5 holds dnl within 0.05 LSB of it (1e-3 is 0.37 LSB off), so CI keeps
       1e-3 and spice-accuracy stays pending.
   * - G6
     - At ss_hot the chain OTAs leave their output range and the integrator's transfer does not settle.
     - high
     - ota_fc's pmos cascodes widened: output range 0.87-2.10 V at ss_hot, a 0.5 V chain step each way
       settles to 1e-4 within 77 ns at every corner (notes/ota_fc-output-range.md).
     - ota_fc, ota_fc_step, amp2_loops, ledger
     - Open for the integrator: with the real gate sizes amp2_loops leaves 117 (tt), 2098 (ss_hot) and
       236 ppm (ss_cold) of a T4 step at 90 ns, set by Cy's feedback gates
       (notes/amp2-transfer-core-gates.md); at ss_hot Cy keeps 3.9 % of the sum after C, through d1, d2 and
       the OTA loops (notes/tg-dummy-balance.md).
