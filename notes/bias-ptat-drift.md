# bias: plain beta multiplier drifts too far with temperature

- Symptom: a plain weak-inversion beta multiplier gave +24 % from 27 C to 110 C at tt, and +41 % against
  tt 27 C at ff 110 C, outside the +-25 % budget. In strong inversion it was worse (+38 % at tt).
- Cause: its current is n Vt ln K / R, close to proportional to absolute temperature; rppd adds only
  +170 ppm/K.
- Fix: outputs take one quarter from the beta multiplier and three quarters from a vgs-over-r2 current
  that falls with temperature. Simulated spread is now 9.22 to 10.88 uA over ss/ff/sf/fs, 3.0-3.6 V, 0-110 C.
