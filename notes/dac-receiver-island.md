# dac: a unit digit lost the charge of its receiver's opening switches

- Symptom: in the ledger at tt (word 890, digits 1 2 0 -1 -2) the word's digit steps, less the null
  word's, came out 1.35 mV short at d = +2, 0.63 mV at d = -1 and 1.57 mV at d = -2 (a unit is 1.95 mV),
  and VINT fell 0.3 mV more at the T4-to-U1 edge of a unit digit than of an idle one (ledger_digit 91 %).
- Cause: at that edge a unit side opened both its capacitors together with t, so each floated as an
  island that kept the opening charge of its n and t gates (the island of C2 fell 65 mV); at U2 the
  receiver took that charge into its loop and on to S at Td. An idle side kept one capacitor in its loop,
  so its opening charge split another way. R4 had made the events at the end of U2 the same on every
  side, not those at its start.
- Fix: U1 in two halves (`rtl/maecid_seq.sv`): in the first every digit leaves T4 alike, both
  amplifiers on loop-hold and C1..C4 off; at the middle the inputs step and an idle side's capacitor joins
  its loop. Each side now has one loop-hold opening and one capacitor joining, in every digit; the ledger
  at tt gives digit steps within 0.1-0.3 mV of digit x unit (ledger_digit 10-16 %), a seq_cases case
  checks the first half of every U1.
