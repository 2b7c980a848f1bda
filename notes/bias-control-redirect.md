# bias: comparison in a control line wrote a file

- Symptom: a `let above = v(x) > 0.9` in a .control block gave a wrong vector and left a file named 0.9.
- Cause: ngspice takes > and < in control lines as output redirection.
- Fix: write gt, lt, ge, le in control-line comparisons.
