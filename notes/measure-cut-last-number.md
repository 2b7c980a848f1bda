# measure: a file cut inside its last number reads as complete

- Symptom: a wrdata file cut in the middle of the last field of its last row still has the right column
  count and only numeric tokens (`... 0.000`), so a column check alone reads a wrong final value.
- Cause: the cut leaves a shorter but valid number.
- Fix: ngspice ends every row with a newline; read_wrdata rejects a file whose text does not end in one.
