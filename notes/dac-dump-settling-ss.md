# dac: at ss_hot the dump of Cy in C does not settle

- Symptom: the ledger at ss_hot gives a radix error of +5.0 % and 8.5 mV a circulation, and the null
  word ends its frame at 1.07 V, the word (890) at 0.72 V; tt, ss_cold and ff_cold give radix errors of
  -0.19, +0.57 and -0.42 % (`signoff sim signoff/maecid.toml ledger --corner C --samples 0`, c6924c3).
- Cause: at the end of C Cy still holds about 3.9 % of the sum (a time constant of about 25 ns), through
  the dump gates d1, d2 and the loops of OTA1 and OTA2 with the chains as their feedback
  (notes/tg-dummy-balance.md).
- Tried: d1, d2 and Cy's feedback gate i2 at 16/40 um, their dummies scaled with them (ledger, same
  command, c6924c3 with that change): ss_hot still +4.7 % and 10.2 mV, and the balance moved at the other
  corners (tt 3.74 mV, ff_cold 4.97 mV, against 0.41 and 0.21). Not kept: the gates are not what limits
  ss_hot, the OTAs' loops in C are (GBW 55 MHz at ss_hot, notes/ota_fc-output-range.md).
- Fix: open (pending: ledger rows, convert, zero and the 0.5 LSB rows at ss_hot).
