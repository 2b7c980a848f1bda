# Review status

The design review is recorded in `doc/design_review.rst`: each case, its severity and the fix the design
carries. This page gives, for each fix, the test or run that shows it and where that run stands now.
"Met" and "missed" are the sign-off run's verdicts on the schematic at the commit that last changed this
page; "open" means the run exists but does not yet pass; "not built" means the run does not exist yet.

| id | fix | shown by | status now |
|---|---|---|---|
| R1 | flip-around hold, two capacitors in turn, buffer inputs at VCM | convert and settle at ss_cold; stability (pm_buf_deg) | open: the hold itself works (powerup, droop met), but convert misses on the conversion; the hold buffer has 44.9 deg at ff_cold |
| R2 | ladder from VREF for vcm, vlo and the step taps; far plates held by the OTAs in transfers | convert at every corner; unit prints the step (vs_mv) | open: the taps work (unit prints vs 7.82 mV at tt), convert misses |
| R3 | units only on the return to rest; a receiver floats in U1 | unit_skew, unit, zero | open: unit_skew 0.40-0.45 %, unit 0.069-0.131 % on the schematic |
| R4 | the same switch events in every digit | convert, zero; model INL | open: the constant charge is about 10 mV of vint a circulation, a thousand times the 10 uV budget (zero -410 mV at tt) |
| R5 | every amplifier in each switched configuration | stability at every corner; settle | open: OTA 60-66 deg and integrator 76 deg met; hold buffer 44.9 deg at ff_cold |
| R6 | 27-phase frame | settle | open: settle 23.6 LSB up and 35.5 LSB down at tt, with the final values at the low rail |
| R7 | top plates on the moving side; signed-digit worst transitions judged | dnl, dnl_worst | open: dnl_worst not recorded yet; the held output sits at the low rail for most codes |
| R8 | itemised code-0 budget | zero, zero_mismatch | open: zero -410 mV at tt, -304 mV at ss_hot |
| R9 | safe state while vddl is not valid and through reset; code 0 after the bias wait; word register copied at Z, last load wins | powerup; seq_cases | shown: powerup met, 9.1-23.5 mV at every corner; seq_cases met |
| R10 | noise stated from .noise | model (noise_lsb) | not built: the model does not exist yet |
| S1 | refresh of the held word every 512 idle clocks | seq_cases (three refresh periods); droop | shown: seq_cases met (three refresh periods); droop met, 0.003 LSB |
| S2 | two Z phases; final values from repeated conversions | settle | open: settle 23.6 LSB up and 35.5 LSB down at tt, with the final values at the low rail |
| S3 | hold buffer follows vlo with its feedback closed while vddl is not valid | powerup | shown: powerup met at every corner |
| S4 | a load restarts the frame unless H has begun | seq_cases; settle (load in H) | shown in logic: seq_cases met; the whole-DAC load in H is in settle: open, as S2 |
