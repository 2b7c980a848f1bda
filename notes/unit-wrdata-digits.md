# unit: wrdata repeats a time point

Symptom: with reltol=1e-5, read_wrdata rejected the waveform: time does not increase at one line.
Cause: wrdata prints 9 significant digits, so two time points less than about 10 fs apart near a switch
edge print the same at 3-6 us.
Fix: `set numdgt=15` before wrdata in the unit benches.
