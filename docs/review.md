# Review status

The design review is recorded in `doc/design_review.rst`: each case, its severity and the fix the design
carries. This page gives, for each fix, the test or run that shows it and where that run stands now.
"Met" and "missed" are the sign-off run's verdicts on the schematic at the commit that last changed this
page; "open" means the run exists but does not yet pass; "not built" means the run does not exist yet.

| id | fix | shown by | status now |
|---|---|---|---|
| R1 | flip-around hold, two capacitors in turn, buffer inputs at VCM | convert and settle at ss_cold; stability (pm_buf_deg) | STATUS_R1 |
| R2 | ladder from VREF for vcm, vlo and the step taps; far plates held by the OTAs in transfers | convert at every corner; unit prints the step (vs_mv) | STATUS_R2 |
| R3 | units only on the return to rest; a receiver floats in U1 | unit_skew, unit, zero | STATUS_R3 |
| R4 | the same switch events in every digit | convert, zero; model INL | STATUS_R4 |
| R5 | every amplifier in each switched configuration | stability at every corner; settle | STATUS_R5 |
| R6 | 27-phase frame | settle | STATUS_R6 |
| R7 | top plates on the moving side; signed-digit worst transitions judged | dnl, dnl_worst | STATUS_R7 |
| R8 | itemised code-0 budget | zero, zero_mismatch | STATUS_R8 |
| R9 | safe state while vddl is not valid and through reset; code 0 after the bias wait; word register copied at Z, last load wins | powerup; seq_cases | STATUS_R9 |
| R10 | noise stated from .noise | model (noise_lsb) | not built: the model does not exist yet |
| S1 | refresh of the held word every 512 idle clocks | seq_cases (three refresh periods); droop | STATUS_S1 |
| S2 | two Z phases; final values from repeated conversions | settle | STATUS_S2 |
| S3 | hold buffer follows vlo with its feedback closed while vddl is not valid | powerup | STATUS_S3 |
| S4 | a load restarts the frame unless H has begun | seq_cases; settle (load in H) | STATUS_S4 |
