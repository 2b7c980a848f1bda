# measure: float() takes tokens ngspice never writes

- Symptom: Python's float() takes `5.000_0000e-01`, `nan`, `infinity`, and numpy takes numeric strings
  such as "2.5" as levels, so garbled data could pass as numbers.
- Cause: Python's number syntax is wider than the `%e` format wrdata writes.
- Fix: tokens must match a plain decimal or exponent pattern; nan and inf tokens are named in the error;
  the measurement functions refuse strings and booleans instead of converting them.
